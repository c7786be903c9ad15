PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_RUN := build/signoff/vari_slope.sim.shape/spec/shape/tt

.PHONY: ladder main test signoff check

ladder:
	$(PYTHON) -m varislope.ladder --out cells/vs_ladder.spice

# Shape search at typical, then the gain plot of the best code.
main: ladder
	mkdir -p build
	signoff sim signoff/vari_slope.toml shape --corner tt | tee build/main.log
	$(PYTHON) -m varislope.plot $(MAIN_RUN)/gain_$$(sed -n 's/^code = //p' $(MAIN_RUN)/command.log).txt --out doc/gain_tt.png

test:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: ladder test signoff
	@echo "== signoff/pending"
	@cat signoff/pending
