// Closed loop of the power-up search against a sampler of the buffer outputs.
`timescale 1ps / 1fs

module search_tb;

  parameter int SAMPLES = 1024;
  parameter int HOLD = 1024;

  localparam int SETTINGS = 64;
  localparam int POINTS = 4064;               // one PRBS7 period, 32 points a bit
  localparam real STEP_PS = 31.25;
  localparam real PATTERN_PS = 127000.0;
  localparam int NOISE_UV = 400;              // comparator noise, rms
  localparam real HIT_DELAY_PS = 1000.0;
  localparam real SLOWEST = 1.18;             // both dither legs on
  localparam int LONGEST = 2 + 20 * (HOLD + 24 * (SAMPLES + 3) + 2);

  // DEVICE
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

  // SETTINGS OF THE RUN
  logic signed [31:0] wave [0:SETTINGS*POINTS-1];
  string wave_path;
  string log_path;
  real period_ps = 10000.0;
  real share0 = 0.07;
  real share1 = 0.11;
  integer seed = 1;
  integer offset_uv = 0;
  integer log_file;
  integer failures = 0;

  task automatic fail(input string text);
    failures = failures + 1;
    $fdisplay(log_file, "fail %s", text);
  endtask

  // RING
  // The clock is held low while en is low, starts one base period after en rises and always
  // finishes the cycle that it has begun.
  integer edges = 0;
  real cycle_ps;

  initial clk = 1'b0;

  always begin
    wait (en === 1'b1);
    #(period_ps);
    while (en === 1'b1) begin
      cycle_ps = period_ps * (1.0 + share0 * dither[0] + share1 * dither[1]);
      edges = edges + 1;
      clk = 1'b1;
      #(cycle_ps / 2.0);
      clk = 1'b0;
      #(cycle_ps / 2.0);
    end
  end

  // SAMPLER
  function automatic real level(input integer setting, input real time_ps);
    real position;
    real fraction;
    integer index;
    integer following;
    integer base;
    position = (time_ps - PATTERN_PS * $floor(time_ps / PATTERN_PS)) / STEP_PS;
    index = $rtoi(position);
    fraction = position - index;
    index = index % POINTS;
    following = (index + 1) % POINTS;
    base = setting * POINTS;
    level = wave[base + index] + fraction * (wave[base + following] - wave[base + index]);
  endfunction

  // The comparator decides at each rising edge on the threshold and setting driven before it,
  // and the logic reads that decision one edge later.
  integer threshold_uv;
  real sample_uv;
  logic decision;
  logic record_hit;
  logic [7:0] record_th;
  logic record_range;
  logic record_sign;
  logic [1:0] record_reach;
  logic [3:0] record_trim;
  logic have_record = 1'b0;

  always @(posedge clk) begin
    if (dut.counted === 1'b1) begin
      if (!have_record || hit !== record_hit) fail("the logic counted a decision that the comparator did not make");
      $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d",
                record_hit, record_th, record_range, record_sign, record_reach, record_trim);
    end

    threshold_uv = th;
    threshold_uv = threshold_uv * (range ? 1250 : 625);
    if (sign) threshold_uv = -threshold_uv;
    sample_uv = level(reach * 16 + trim, $realtime) + $dist_normal(seed, 0, NOISE_UV);
    decision = sample_uv > threshold_uv + offset_uv;
    hit <= #(HIT_DELAY_PS) decision;

    record_hit = decision;
    record_th = th;
    record_range = range;
    record_sign = sign;
    record_reach = reach;
    record_trim = trim;
    have_record = 1'b1;
  end

  // SEARCH MONITOR
  integer search_count = 0;
  integer start_edges = 0;
  logic searching = 1'b0;
  logic [5:0] last_setting;
  logic [15:0] lfsr_model;
  logic dither_failed;

  task automatic begin_search;
    search_count = search_count + 1;
    start_edges = edges;
    searching = 1'b1;
    last_setting = {2'd0, 4'd8};
    lfsr_model = 16'hACE1;
    dither_failed = 1'b0;
    $fdisplay(log_file, "search %0d", search_count);
  endtask

  task automatic log_setting(input logic [5:0] setting);
    $fdisplay(log_file, "setting %0d %0d %0d %0d %0d", setting[5:4], setting[3:0], dut.peak, dut.p30, dut.range_q);
  endtask

  // The dither register holds its seed through the two synchronizer edges and the first
  // edge of the search, then advances once an edge.
  always @(posedge clk) begin
    if (searching && done === 1'b0) begin
      if (dither !== lfsr_model[1:0] && !dither_failed) begin
        dither_failed = 1'b1;
        fail($sformatf("search %0d: dither %b at edge %0d, expected %b", search_count, dither,
                       edges - start_edges, lfsr_model[1:0]));
      end
      if (edges - start_edges >= 3)
        lfsr_model = {lfsr_model[14:0], lfsr_model[15] ^ lfsr_model[13] ^ lfsr_model[12] ^ lfsr_model[10]};
    end
  end

  // A change of the driven setting closes the one before it, whose figures stay in the logic
  // through the next hold.
  always @(negedge clk) begin
    if (searching && done === 1'b0) begin
      if (en !== 1'b1) fail($sformatf("search %0d: en low while searching", search_count));
      if ({reach, trim} !== last_setting) begin
        log_setting(last_setting);
        last_setting = {reach, trim};
      end
    end
  end

  // CHECKS
  task automatic expect_off(input string where);
    if ({trim, reach, en, th, range, sign, dither, done} !== 21'd0)
      fail($sformatf("%s: outputs not all low with pd (trim %b reach %b en %b th %b range %b sign %b dither %b done %b)",
                     where, trim, reach, en, th, range, sign, dither, done));
  endtask

  task automatic expect_pins(input string where);
    if (trim !== trim_pin || reach !== reach_pin)
      fail($sformatf("%s: trim %b reach %b with cal low, pins %b %b", where, trim, reach, trim_pin, reach_pin));
    if ({en, th, range, sign, dither, done} !== 15'd0)
      fail($sformatf("%s: monitor outputs or done not low with cal low", where));
  endtask

  task automatic expect_stopped(input string where);
    integer previous;
    previous = edges;
    #(4.0 * SLOWEST * period_ps);
    if (edges != previous) fail($sformatf("%s: the clock ran with en low", where));
  endtask

  task automatic expect_started(input string where);
    integer previous;
    previous = edges;
    #1;
    if (en !== 1'b1) fail($sformatf("%s: en %b after cal rose", where, en));
    if (trim !== 4'd8 || reach !== 2'd0)
      fail($sformatf("%s: reach %0d trim %0d driven at the start, not reach 0 code 8", where, reach, trim));
    #(2.0 * period_ps);
    if (edges == previous) fail($sformatf("%s: no clock within two periods of en", where));
  endtask

  task automatic wait_edges(input integer count);
    while (en === 1'b1 && edges - start_edges < count) #(period_ps);
  endtask

  task automatic full_search;
    real deadline;
    logic [3:0] chosen_trim;
    logic [1:0] chosen_reach;
    cal = 1'b1;
    begin_search;
    expect_started($sformatf("search %0d", search_count));
    deadline = $realtime + (LONGEST + 16) * SLOWEST * period_ps;
    while (done !== 1'b1 && $realtime < deadline) #(period_ps);
    if (done !== 1'b1) begin
      fail($sformatf("search %0d: no done after %0d cycles", search_count, edges - start_edges));
      searching = 1'b0;
      return;
    end
    searching = 1'b0;
    log_setting(last_setting);
    chosen_trim = trim;
    chosen_reach = reach;
    $fdisplay(log_file, "done %0d %0d %0d", reach, trim, edges - start_edges);
    if (en !== 1'b0) fail($sformatf("search %0d: en high after done", search_count));
    if ({th, range, sign, dither} !== 12'd0) fail($sformatf("search %0d: monitor outputs high after done", search_count));
    expect_stopped($sformatf("search %0d after done", search_count));
    if (done !== 1'b1 || trim !== chosen_trim || reach !== chosen_reach)
      fail($sformatf("search %0d: the result was not held", search_count));
  endtask

  // SEQUENCES
  initial begin
    if (!$value$plusargs("waves=%s", wave_path)) $fatal(1, "search_tb: no +waves");
    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "search_tb: no +log");
    void'($value$plusargs("period=%f", period_ps));
    void'($value$plusargs("share0=%f", share0));
    void'($value$plusargs("share1=%f", share1));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("offset=%d", offset_uv));
    log_file = $fopen(log_path, "w");
    if (log_file == 0) $fatal(1, "search_tb: cannot write %s", log_path);
    $readmemh(wave_path, wave);
    for (integer index = 0; index < SETTINGS * POINTS; index = index + 1)
      if ($isunknown(wave[index])) $fatal(1, "search_tb: %s holds no word %0d", wave_path, index);
    $fdisplay(log_file, "run samples %0d hold %0d period %0.3f seed %0d offset %0d", SAMPLES, HOLD, period_ps,
              seed, offset_uv);

    // Every input starts unknown so that pd rising is an edge at the registers.
    pd = 1'bx;
    cal = 1'bx;
    hit = 1'b0;
    trim_pin = 4'd5;
    reach_pin = 2'd2;
    #1;
    pd = 1'b1;
    cal = 1'b0;
    #(2.0 * period_ps);
    expect_off("pd at start");
    cal = 1'b1;
    #(period_ps);
    expect_off("pd with cal high");
    expect_stopped("pd with cal high");

    // pass-through
    cal = 1'b0;
    pd = 1'b0;
    #(period_ps);
    expect_pins("pins after pd");
    trim_pin = 4'd12;
    reach_pin = 2'd1;
    #(period_ps);
    expect_pins("pins changed");
    trim_pin = 4'd3;
    reach_pin = 2'd3;
    #(period_ps);
    expect_pins("pins changed again");
    expect_stopped("cal low");

    full_search;
    cal = 1'b0;
    #(period_ps);
    expect_pins("cal low after a search");

    // The loss benches need the first search alone.
    if ($test$plusargs("single")) begin
      $fdisplay(log_file, "end %0d", failures);
      $fclose(log_file);
      $finish;
    end

    full_search;
    cal = 1'b0;
    #(period_ps);
    expect_pins("cal low after the second search");

    // pd in the middle of a count, then released with cal still high
    cal = 1'b1;
    begin_search;
    expect_started("search before pd");
    wait_edges(2 + HOLD + 2 * (SAMPLES + 3) + SAMPLES / 2);
    pd = 1'b1;
    searching = 1'b0;
    #(period_ps);
    expect_off("pd during a search");
    expect_stopped("pd during a search");
    pd = 1'b0;
    begin_search;
    expect_started("search after pd");

    // cal dropped in the middle of a count
    wait_edges(2 + HOLD + 3 * (SAMPLES + 3) + SAMPLES / 3);
    cal = 1'b0;
    searching = 1'b0;
    #(period_ps);
    expect_pins("cal dropped during a search");
    expect_stopped("cal dropped during a search");

    $fdisplay(log_file, "end %0d", failures);
    $fclose(log_file);
    $finish;
  end

endmodule
