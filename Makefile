PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_RUN := build/signoff/vari_slope.sim.shape/spec/shape/tt
# The kit's PCell library writes a preprocessed module under a fixed name in the temporary
# folder, so builds that run side by side (the planted faults) each keep their own.
KLAYOUT := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: ladder model main test lint signoff check layout picture crossings datasheet hd3_300m wires

ladder:
	$(PYTHON) -m varislope.ladder --out cells/vs_ladder.spice

model:
	mkdir -p build/model
	for source in model/*.va; do openvaf $$source -o build/model/$$(basename $$source .va).osdi || exit 1; done

# Shape search at typical, then the gain plot of the best code.
main: ladder
	mkdir -p build
	signoff sim signoff/vari_slope.toml shape --corner tt | tee build/main.log
	$(PYTHON) -m varislope.plot $(MAIN_RUN)/gain_$$(sed -n 's/^code = //p' $(MAIN_RUN)/command.log).txt --out doc/gain_tt.png

test:
	$(PYTHON) -m pytest -q

# The search logic: Verilator's lint, then a synthesis that must leave no latch.
lint:
	verilator --lint-only -Wall rtl/vs_search.sv
	yosys -q -p 'read_slang rtl/vs_search.sv; synth -top vs_search; check -assert; select -assert-none t:$$dlatch* t:$$_DLATCH*'

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: lint ladder layout model test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

layout:
	mkdir -p build/layout build/tmp
	$(KLAYOUT) -r layout/vs_core.py -rd out=build/layout/vs_core.gds
	$(KLAYOUT) -r layout/vs_buffer.py -rd out=build/layout/vs_buffer.gds
	$(KLAYOUT) -r layout/vs_bias.py -rd out=build/layout/vs_bias.gds
	$(KLAYOUT) -r layout/vs_input.py -rd out=build/layout/vs_input.gds
	$(KLAYOUT) -r layout/vari_slope.py -rd out=build/layout/vari_slope.gds

# The datasheet's table and plots from the last signoff run; RUN names that run in them.
RUN ?= the last local signoff run
datasheet:
	$(PYTHON) -m varislope.datasheet --run build/signoff/vari_slope $(foreach run,vs_core vs_input vs_buffer vs_bias vari_slope_macro,--block build/signoff/$(run)) --label "$(RUN)" --out doc

picture: layout
	$(KLAYOUT) -r layout/picture.py -rd gds=build/layout/vari_slope.gds -rd png=doc/vari_slope_layout.png -rd width=400

# Once, outside CI: the short benches at the corners that cross the locked ones.
CROSSINGS := ss_low_cold_typical_passives,ff_low_hot,ss_cold_best_passives,ff_hot_worst_passives,ss_hot_best_passives,tt_low_hot
CROSSING_RUN := signoff sim benches/crossings.toml shape cmfb dmloop startup hd3 headroom --corner $(CROSSINGS) --out build/crossings

# signoff sim exits with 1 when a row is missed, which the table records, and with 2 when it
# cannot run, which stops here.
crossings: ladder layout
	$(CROSSING_RUN) > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; [ $$status -le 1 ]
	$(PYTHON) -m varislope.crossings build/crossings --command "$(CROSSING_RUN)" --out doc/crossings_table.rst

# Once, outside CI: the largest input at 300 MHz for -36 dBc of third harmonic, at ss_cold,
# code 15 and every reach, for the datasheet. No row reads the bench; signoff sim exits with 2
# when it cannot run.
HD3_300M_RUN := signoff sim benches/datasheet.toml hd3_300m --corner ss_cold --at code=15 --at reach=0,1,2,3 --out build/hd3_300m

hd3_300m: layout
	mkdir -p build
	$(HD3_300M_RUN) > build/hd3_300m.log 2>&1; status=$$?; cat build/hd3_300m.log; exit $$status

# The routes between the blocks, from the drawn macro's extraction less each block's own; run
# after the layout changes, outside CI, and commit cells/wires/vari_slope_wires.spice. LAYOUT names
# the commit whose layout scripts drew the extractions.
LAYOUT ?= the working tree
wires: layout
	signoff extract signoff/vari_slope.toml vs_input vs_core vs_buffer vs_bias
	signoff extract signoff/vari_slope_macro.toml vari_slope
	$(PYTHON) -m varislope.wires --macro build/extracted/vari_slope.spice \
		$(foreach cell,vs_input vs_core vs_buffer vs_bias,--leaf $(cell)=build/extracted/$(cell).spice) \
		--run "signoff extract of the four blocks and of the macro, layout of $(LAYOUT)" \
		--out cells/wires/vari_slope_wires.spice
