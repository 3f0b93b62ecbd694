CONFIG := signoff/intvtc.toml
CORNER ?= tt_1p20V_27C

.PHONY: check test pending signoff chain bench crossings

# what CI runs
check: test pending signoff

test:
	tclsh tests/all.tcl

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

# the whole channel at one corner, printing the staircase's codes
chain:
	signoff sim $(CONFIG) chain --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=trim CORNER=ss_1p08V_m40C
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossing corners, outside CI, e.g. make crossings BENCHES=clock_gen
crossings:
	tclsh crossings/run.tcl $(if $(BENCHES),-benches "$(BENCHES)")
