Trim search
===========

``rtl/trim_search.sv`` finds the channel's trim code on the tester. On a start request it puts the channel in short mode, where both inputs sit at vref, and binary-searches trim[4:0] from the most significant bit on the channel's ``first``. Its result is the lowest code at which core N is no longer behind (``first`` = 0), which lands within half a step of the normal-mode null because core N's half unit is lifted in short mode only. The highest code with ``first`` = 1 would sit one step lower and leave -0.5 to -1.5 steps. The offset bench's search (``measure::trim_search``) uses the same definition.

When the search ends, the search returns tmode to normal with the result on the trim pins, raises ``done`` and shifts the result out on ``sdo``.

Ports
-----

==========  =========  ==========================================================================
pin         direction  description
==========  =========  ==========================================================================
clk         input      the channel's 100 MHz clock
rst_n       input      reset, active low, asynchronous
start       input      search request, taken on a rising edge of clk that sees it high after low
first       input      the channel's ``first``, 1 when core P fired first
tmode[1:0]  output     to the channel, 01 (short) during a search, 00 (normal) otherwise
trim[4:0]   output     to the channel, the trial code during a search, then the result
sdo         output     the result, most significant bit first, from the cycle in which done rises
done        output     high from the end of a search until the next start or reset
==========  =========  ==========================================================================

Every register is cleared by rst_n without the clock. After reset tmode is 00, trim is 16, and sdo and done are low. A start that arrives during a search is ignored, and a start held high begins one search only.

Search
------

Each trial code is held for VOTES + 2 clock cycles (VOTES = 3, an odd parameter). ``first`` is registered at the pin and decided one cycle later, because it settles only 0.5 ns before the edge that reads it. The decision therefore lags the channel by one conversion. After a code change, the conversion that ran on the old code and the one that starts with the new code are both skipped, and the next VOTES conversions are counted. The first conversion after a code change must be discarded because a jump of 16 codes leaves about 0.3 mV in the next conversion at ss_1p08V_110C. A trial code is kept when most of the counted conversions have core N first.

The first trial is code 15, with the upper bits of the result taken as 1. Each kept trial clears its bit, and the next trial clears the bit below it. A search takes 25 cycles for the five bits, so done rises at the 25th edge after the one that takes start. tmode changes to short together with the first trial code, so the conversion that sees the mode change is a discarded one too.

The word on sdo follows done as below, where edge 0 is the first rising edge that reads done high.

=====  ========  ====
edge   sdo       done
=====  ========  ====
0      trim[4]   1
1      trim[3]   1
2      trim[2]   1
3      trim[1]   1
4      trim[0]   1
5 on   0         1
=====  ========  ====

Timing
------

``flow/trim_search.sdc`` times the search against the channel's clock at the clk pin, with 5% early and late derates and a clock uncertainty of 0.2 ns for setup and 0.05 ns for hold.

===============  ==========  ==========  =============================================================
ports            min (ns)    max (ns)    reason
===============  ==========  ==========  =============================================================
first            4.0         9.5         settled 4.0 to 9.5 ns after the rising edge of its conversion
start, rst_n     0.5         2.0         driven by the tester from the rising edge
tmode, trim      0.0         1.0         settled before the next edge, with 1 ns for the wiring to the channel
sdo, done        0.0         2.0         strobed by the tester at the next rising edge
===============  ==========  ==========  =============================================================

tmode and trim change only at the edge that starts a discarded conversion, so a late trim pin reaches no counted conversion. The setup slack of ``first`` at the slow corner includes the latency of the search's own clock tree (0.33 ns of the 0.35 ns in the run below), because the input delay counts from the clk pin.

Flow
----

``flow/run.tcl`` runs the stock OpenROAD flow for ihp-sg13g2 on the RTL in a fresh build folder (``build/flow``, or the bench's run folder), with NUM_CORES = 2 unless it is set. It then reads the final database, both Liberty corners, the SDC and the extracted SPEF in one OpenROAD session (``flow/report.tcl``), applies the 5% derate again, and prints the worst setup and hold slack at each corner and the violations left by the detailed router.

====================  =================================================================================
setting               value
====================  =================================================================================
CORNERS               slow (sg13g2_stdcell_slow_1p08V_125C), fast (sg13g2_stdcell_fast_1p32V_m40C), from the kit
synthesis             Yosys with read_slang, timed at the slow corner
CORE_UTILIZATION      30%, PLACE_DENSITY 0.60
HOLD_SLACK_MARGIN     0.1 ns (SETUP_SLACK_MARGIN 0.2 ns)
CTS_CLUSTER_SIZE      8, with CTS_BUF_DISTANCE 100 um, for the fanout limit of 8 on the clock tree
MAKE_TRACKS           0.48 um in x and 0.42 um in y on Metal1 to Metal5 (``flow/tracks.tcl``)
FASTROUTE_TCL         layer adjustment 0.3 on Metal2 to Metal5 (``flow/fastroute.tcl``)
FILL_CELLS            sg13g2_fill_1 and sg13g2_fill_2, no decap cells
====================  =================================================================================

The result has 149 standard cells (25 flip-flops) with 2386 um² of cell area in a core of 7105 um².

Verification
------------

The ``fsm`` bench (``benches/fsm.tcl``) compiles ``benches/fsm_tb.sv``, the RTL and the real-number model (``model/intvtc_model.sv``) in Icarus and runs them. The testbench first measures the model itself, with the trim pins under its own control:

- the trim step, from the normal-mode nulls at codes 0 and 31
- for every code, the model offset (``offset_mv``) at which short mode turns core N first, and the sense of that change

It then sweeps the model offset from -20 to +20 steps in 0.71 mV steps, runs a search at each offset and checks that:

- the code lies between the lowest code at which core N can be first and the lowest at which it is always first, with a margin of three times the model's noise
- the code is 0 or 31 beyond ±17 steps
- the word on sdo equals the trim pins, and tmode is 00 when done rises
- the remaining normal-mode null, found by bisection with majority votes at the result, is within half a step plus three times the model's noise wherever the offset is within ±15 steps
- every trial code is held exactly VOTES + 2 cycles

The conversion that starts with a new code reaches the search as x, so a search that counted it would put x on its trim pins and fail. The testbench also checks a start during a search and a reset in the middle of a search followed by a full search. The reset test counts the output bits that are x or z in reset before any clock edge, three cycles after reset and in a reset during a search. The testbench prints ``failures`` and ``reset_unknowns``.

The planted fault ``tests/faults/highest_code_first_one.patch`` turns the search into one that counts up and keeps the highest code with ``first`` = 1, and the fsm_bench row catches it. On a copy of commit 5b5a5de with the patch applied, the fsm bench printed ``failures = 54``.

Results
-------

The fsm figures are from run E of the datasheet (``make signoff`` in a clean clone of commit 176072c), whose model carries the parameter set of the model bench at tt_1p20V_27C on the channel with the tdc's wiring and the reset at the end of the period. The flow figures are from ``tclsh flow/run.tcl``, the first step of ``make trim-loop``, on commit 761ecca, which has the same RTL, SDC and flow settings. ``signoff sim signoff/intvtc.toml flow`` on commit 1e18072, with the same RTL, SDC and flow settings, printed the same values.

=============================  =======  =============
figure                         limit    value
=============================  =======  =============
fsm.failures                   0        0
fsm.reset_unknowns             0        0
flow.setup_slack_slow_ns       min 0    0.3474
flow.hold_slack_slow_ns        min 0    0.2334
flow.setup_slack_fast_ns       min 0    0.3235
flow.hold_slack_fast_ns        min 0    0.1369
flow.route_violations          0        0
=============================  =======  =============

The model's trim step measured by the testbench was 2.848 mV and its noise 0.68 mV rms, so the tolerance on the remaining null was 3.47 mV. Over the sweep the remaining nulls ran from -2.85 to +1.76 mV with a mean of -0.43 mV. They lean to one side because the model's half unit lifts 0.95 mV where half a step is 1.42 mV. The fsm bench took 109 s of wall time in that run and the flow 59 s with NUM_CORES = 2. The second step of ``make trim-loop`` runs the same testbench on the flow's ``6_final.v`` with the kit's cell models. On commit 761ecca, with the model's first cut (0.3 mV of noise), it also gave 0 failures and 0 unknown outputs.
