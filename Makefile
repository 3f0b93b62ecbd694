CONFIG := signoff/intvtc.toml
CORNER ?= tt_1p20V_27C
RUN ?= build/signoff/intvtc/spec
PYTHON_EXE ?= python3
GDS := build/layout/vtc_core.gds
KIT_MAGIC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic

.PHONY: check test pending signoff chain bench layout crossings plots trim-loop

# a failed draw leaves no GDS behind to pass for a current one
.DELETE_ON_ERROR:

# what CI runs
check: test pending signoff

test:
	tclsh tests/all.tcl

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every configuration in signoff/, the limits files aside
signoff: $(GDS)
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# the whole channel at one corner, printing the staircase's codes
chain: $(GDS)
	signoff sim $(CONFIG) chain --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=trim CORNER=ss_1p08V_m40C
bench: $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the drawn core, redrawn on every call
layout:
	rm -f $(GDS)
	$(MAKE) $(GDS)

# the kit's Magic files hold the device generators that the scripts call
$(GDS): $(wildcard layout/*.tcl) $(wildcard $(KIT_MAGIC)/*.magicrc $(KIT_MAGIC)/*.tech $(KIT_MAGIC)/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(KIT_MAGIC)/ihp-sg13g2.magicrc \
		../../layout/vtc_core.tcl > magic.log 2>&1 < /dev/null
	test -s $@

# each block's shortest bench at the crossing corners, outside CI, e.g. make crossings BENCHES=clock_gen
crossings: $(GDS)
	tclsh crossings/run.tcl $(if $(BENCHES),-benches "$(BENCHES)")

# the datasheet's plots in doc/ from a spec run folder and the drawn core's GDS, with gnuplot
# (PLOTS picks some of transfer, trim_shifts and model_spectrum, all three by default)
plots: $(GDS)
	tclsh scripts/plots.tcl $(RUN) doc $(PLOTS)
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) doc/vtc_core.png

# the flow's netlist of the trim search in the fsm bench, then on the whole transistor channel at
# each corner, outside CI
trim-loop: $(GDS)
	tclsh flow/run.tcl
	mkdir -p build/fsm_netlist
	SIGNOFF_DIR=build/fsm_netlist tclsh benches/fsm.tcl build/flow/results/ihp-sg13g2/trim_search/base/6_final.v
	signoff sim trimloop/trimloop.toml trimloop --corner tt_1p20V_27C,ss_1p08V_110C,ss_1p08V_m40C,ff_1p32V_m40C -j 2
