CONFIG := signoff/intvtc.toml
CORNER ?= tt_1p20V_27C
RUN ?= build/signoff/intvtc/spec
PYTHON_EXE ?= python3

.PHONY: check test pending signoff chain bench layout crossings plots trim-loop

# what CI runs
check: test pending signoff

test:
	tclsh tests/all.tcl

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every configuration in signoff/, the limits files aside
signoff:
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# the whole channel at one corner, printing the staircase's codes
chain:
	signoff sim $(CONFIG) chain --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=trim CORNER=ss_1p08V_m40C
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the drawn core, build/layout/vtc_core.gds
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		../../layout/vtc_core.tcl > magic.log 2>&1 < /dev/null
	test -s build/layout/vtc_core.gds

# each block's shortest bench at the crossing corners, outside CI, e.g. make crossings BENCHES=clock_gen
crossings:
	tclsh crossings/run.tcl $(if $(BENCHES),-benches "$(BENCHES)")

# the datasheet's plots in doc/ from a spec run folder and the drawn core's GDS, with gnuplot
# (PLOTS picks some of transfer, trim_shifts and model_spectrum, all three by default)
plots:
	tclsh scripts/plots.tcl $(RUN) doc $(PLOTS)
	test -s build/layout/vtc_core.gds || { echo "build/layout/vtc_core.gds is missing, run make layout" >&2; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py build/layout/vtc_core.gds doc/vtc_core.png

# the flow's netlist of the trim search in the fsm bench, then on the whole transistor channel at
# each corner, outside CI
trim-loop:
	tclsh flow/run.tcl
	mkdir -p build/fsm_netlist
	SIGNOFF_DIR=build/fsm_netlist tclsh benches/fsm.tcl build/flow/results/ihp-sg13g2/trim_search/base/6_final.v
	signoff sim trimloop/trimloop.toml trimloop --corner tt_1p20V_27C,ss_1p08V_110C,ss_1p08V_m40C,ff_1p32V_m40C -j 2
