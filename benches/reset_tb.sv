// Outputs of the power-up search known under pd with every input unknown, and after release.
`timescale 1ns / 1ps

module reset_tb;

  localparam int SAMPLES = 8;
  localparam int HOLD = 4;
  localparam int LONGEST = 2 + 20 * (HOLD + 24 * (SAMPLES + 3) + 2);

  logic clk;
  logic pd;
  logic cal;
  logic hit;
  logic [3:0] trim_pin;
  logic [1:0] reach_pin;
  logic [3:0] trim;
  logic [1:0] reach;
  logic en;
  logic [7:0] th;
  logic range;
  logic sign;
  logic [1:0] dither;
  logic done;

  vs_search #(.SAMPLES(SAMPLES), .HOLD(HOLD)) dut (
    .clk(clk), .pd(pd), .cal(cal), .hit(hit), .trim_pin(trim_pin), .reach_pin(reach_pin),
    .trim(trim), .reach(reach), .en(en), .th(th), .range(range), .sign(sign), .dither(dither),
    .done(done)
  );

  // CHECKS
  integer unknowns = 0;
  integer checks = 0;
  logic [7:0] seen = '0;

  task automatic note(input integer index, input string name, input logic parity, input string phase);
    if (parity === 1'bx && !seen[index]) begin
      seen[index] = 1'b1;
      unknowns = unknowns + 1;
      $display("unknown %s %s %0t", name, phase, $time);
    end
  endtask

  task automatic inspect(input string phase);
    checks = checks + 1;
    note(0, "trim", ^trim, phase);
    note(1, "reach", ^reach, phase);
    note(2, "en", ^en, phase);
    note(3, "th", ^th, phase);
    note(4, "range", ^range, phase);
    note(5, "sign", ^sign, phase);
    note(6, "dither", ^dither, phase);
    note(7, "done", ^done, phase);
  endtask

  task automatic cycle(input string phase);
    #5 clk = 1'b1;
    #1 inspect(phase);
    #4 clk = 1'b0;
    #1 inspect(phase);
  endtask

  integer seed = 7;
  integer cycles;

  initial begin
    // every input unknown, then pd alone known
    {clk, pd, cal, hit, trim_pin, reach_pin} = 'x;
    #1 pd = 1'b1;
    #1 inspect("pd");
    repeat (4) cycle("pd");
    clk = 1'bx;
    #5 inspect("pd");
    clk = 1'bz;
    {cal, hit, trim_pin, reach_pin} = 'z;
    #5 inspect("pd");
    {cal, hit, trim_pin, reach_pin} = 'x;
    repeat (4) cycle("pd");

    // released with known inputs, cal low, then a whole search with random decisions
    clk = 1'b0;
    hit = 1'b0;
    trim_pin = 4'd9;
    reach_pin = 2'd1;
    cal = 1'b0;
    #5 inspect("release");
    pd = 1'b0;
    #5 inspect("release");
    repeat (4) cycle("release");
    cal = 1'b1;
    #1 inspect("release");
    cycles = 0;
    while (done !== 1'b1 && cycles < 2 * LONGEST) begin
      hit = $random(seed);
      cycle("release");
      cycles = cycles + 1;
    end
    if (done !== 1'b1) $display("error: no done after %0d cycles", cycles);
    else $display("finished after %0d cycles", cycles);
    repeat (4) cycle("release");
    cal = 1'b0;
    #1 inspect("release");
    pd = 1'b1;
    #1 inspect("release");

    $display("unknowns %0d checks %0d", unknowns, checks);
    $finish;
  end

endmodule
