intvtc datasheet
================

intvtc is a 100 MS/s voltage-to-time converter channel for on-die supply-droop sensing, built on IHP SG13G2 with sg13_lv devices at 1.2 V. A differential input of ±150 mV is turned into a firing-time difference by two matched ramp cores, and the time difference into a 63-level thermometer code by a differential delay line with sense-amplifier samplers. The midpoint is trimmed by a switched cap_cmim divider on one ramp with a 5-bit code, which a production tester finds in a test mode, either through the trim-search logic or directly.

Block diagram
-------------

::

                  +-----------+  inp  +-------------------+ firep
   vinp, vinn --->|           |------>| vtc_core          |-------+--> replica (24 stages) --> stop tree ---+
   frcp, frcn --->| input_mux |  inn  |  ramp core P, N   | firen |                                        | clock
   vref --------->|           |------>|  comparator P, N  |----+--|--> start tree --> line (63 stages) --> 64 samplers --> code[62:0]
   tmode[1:0] --->|           |  shrt |  trim array P, N  |    |  |                                        ^             first
                  +-----------+------>|                   |    +--+--> arbiter ------- pfirst -------------+
   trim[4:0] ------------------------>|                   |
                                      +-------------------+

   iref --> bias (Wilson mirror) --> vbp, vbc, vbt, vbl        clk --> clock_gen --> rst, plate

Core P compares its ramp with inp and core N with inn. Core P's trim array holds 15.5 units at vref in every mode, and core N's array takes trim[4:0] and, in short mode only, its half unit (shrt). The 64th sampler holds the arbiter's decision as ``first``.

Pins
----

The channel:

==========  =========  ================================================================================
pin         direction  description
==========  =========  ================================================================================
vdd, vss    supply     1.2 V, 1.08 to 1.32 V
iref        input      reference current, 10 uA drawn out of the pin
vinp, vinn  input      differential input, ±150 mV around vref
vref        input      0.25 V reference and input common mode, decoupled on chip by 30 pF (4 x 7.5 pF)
frcp, frcn  input      force inputs, selected in force mode
tmode[1:0]  input      test mode (see Test modes)
trim[4:0]   input      trim code, static while converting
clk         input      100 MHz, 50% duty
code[62:0]  output     thermometer code, captured at the next rising clock edge
first       output     1 when core P fired first, with the same timing as code
==========  =========  ================================================================================

The trim-search logic, which sits between the tester and the channel's test pins:

==========  =========  ===========================================================================
pin         direction  description
==========  =========  ===========================================================================
clk         input      the channel's clock
rst_n       input      reset, active low, asynchronous
start       input      starts a search, taken at a rising clock edge that sees it high after low
first       input      the channel's first
tmode[1:0]  output     to the channel, short during the search and normal afterwards
trim[4:0]   output     to the channel, the trial code during the search and the result afterwards
sdo         output     the result, MSB first, one bit a clock cycle from the cycle in which done rises
done        output     high from the end of the search until the next start or reset
==========  =========  ===========================================================================

Operating conditions
--------------------

==================  ======================================================
quantity            value
==================  ======================================================
supply              1.08 to 1.32 V, 1.2 V typical
temperature         -40 to 110 C
clock               100 MHz, 50% duty, 50 ps edges
reference current   10 uA drawn out of iref
vref                0.25 V, driven through 1 kohm
inputs              ±150 mV differential around vref, each driven through 1 kohm
==================  ======================================================

The figures in this datasheet are given at the four corners below. The passives are the kit's resistor, MIM capacitor and HBT corners, taken together.

===============  ===========  ======  ===========  ========
corner           transistors  supply  temperature  passives
===============  ===========  ======  ===========  ========
tt_1p20V_27C     tt           1.2 V   27 C         typical
ss_1p08V_110C    ss           1.08 V  110 C        wcs
ss_1p08V_m40C    ss           1.08 V  -40 C        wcs
ff_1p32V_m40C    ff           1.32 V  -40 C        bcs
===============  ===========  ======  ===========  ========

Conversion
----------

One conversion takes one clock period. Each rising clock edge starts a reset pulse that clears both ramp capacitors, both comparators, the line and the trim plates. When the pulse ends, each ramp rises at about 100 mV/ns, and the selected trim plates move to vref shortly after, which lifts each ramp by its array's share of vref. Each comparator fires when its ramp crosses its input, so core P fires later than core N by G (vinp - vinn), with a gain G of about 10 ps/mV. Core N's edge starts the delay line, and core P's edge, delayed by a replica of 24 stages, clocks the samplers. The code is the number of stages that core N's edge has passed by then, so it sits near 24 at zero input and rises with the input. Its input-referred step is tau/G, about 7.4 mV at typical (tau of 75.5 ps in run B and G of 10.16 ps/mV in run E, both under Electrical characteristics).

The code and ``first`` of the conversion started at one rising edge are settled before the next rising edge, where they are captured. The samplers hold them through the next reset pulse.

Timing of the schematic blocks (run B):

==============================================================  ============  =============  =============  =============
figure                                                          tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
==============================================================  ============  =============  =============  =============
reset pulse (ns, ``clock_gen.reset_ns``)                        0.869         1.054          1.155          0.742
reset low to plates moving (ns, ``clock_gen.gap_ns``)           0.167         0.268          0.198          0.111
line stage delay tau (ps, ``tdc.tau_ps``)                       75.5          106.7          105.1          62.5
core P's fire to the code settled (ns, ``tdc.settle_path_ns``)  2.30          3.18           3.19           1.77
==============================================================  ============  =============  =============  =============

The code must settle at least 0.5 ns before the next rising edge for a full-scale input moving at the steepest slope of a full-scale 10 MHz sine, which the chain bench shows (``settle_margin`` under Whole channel).

Test modes
----------

======  ======  ==================================================================
tmode   mode    ramp inputs
======  ======  ==================================================================
00      normal  vinp and vinn
01      short   both sides to vref, and core N's half trim unit switched in
10      force   frcp and frcn
11      normal  vinp and vinn
======  ======  ==================================================================

The input mux is under 300 ohm in every mode (``input_mux.ron_ohm`` from 34.5 ohm at ff_1p32V_m40C to 228 ohm at ss_1p08V_m40C, run B).

Trim
----

Core N's array lifts its ramp by vref times the selected share of the ramp node's capacitance, while core P's lift stays at 15.5 units. In normal mode the input-referred offset therefore moves by (trim - 15.5) steps, and the shift rises with the code. The mean step over the 31 steps is 2.72 to 2.89 mV at the four corners (run E). Because the step is a capacitor ratio times vref, it moves little with supply, temperature and process. In short mode core N's half unit is added, so a search on ``first`` flips before the normal-mode null. The shift between the two modes is 0.96 to 0.99 mV at the four corners (``model.trim_half_mv``, run E), about 0.35 of a step rather than the half step that the unit's area gives, so the search lands between 0.35 of a step below and 0.65 of a step above the null. The offset left after trim is within 1.4 mV at every corner (Offset).

.. image:: trim_shifts.png

The shift is the time difference at zero input at each code, less the mean of codes 15 and 16, divided by the gain fitted at code 16.

Tester procedure
----------------

Power-up
   vdd, vref at 0.25 V and the 10 uA reference current are applied, and the clock is run at 100 MHz. The benches start from the operating point with every source on, so the settling time after power-up has not been simulated. The first conversion after start-up is discarded, as in the benches.

Trim search through the logic
   The logic's tmode and trim outputs are connected to the channel, and the channel's first to the logic. rst_n is pulsed low, which sets tmode to 00 and trim to 16, then start is raised. The logic sets tmode to short and binary-searches trim[4:0] MSB first on ``first``. Each trial code is held for five clock cycles. The conversion that ran on the old code and the first one on the new code are skipped, and the majority of the next three decides the bit. The result is the lowest code with first = 0 (core N no longer behind). At the 25th rising edge after the one that took start, the logic returns tmode to 00 with the result on trim and raises done. sdo then gives trim[4] at the first edge that reads done high and trim[3] to trim[0] at the four edges after it, and 0 from then on. doc/trim_search.rst describes the logic and its timing.

Trim search from the tester
   The tester can make the same search by driving tmode to 01 and trim[4:0] itself and reading first. The search starts from code 31. For each bit from trim[4] down to trim[0], the bit is cleared and kept cleared if first is 0, or set again if first is 1. Each code change is made inside the reset pulse (the benches move the trim bits 0.6 ns after the rising edge), and the first conversion after every change is discarded, because a jump of 16 codes leaves about 0.3 mV in the next conversion at ss_1p08V_110C. A majority over an odd number of the following conversions gives first for each bit. The result is the lowest code with first = 0. The highest code with first = 1 would leave the offset 0.5 to 1.5 steps low.

Programming the trim
   The result is driven onto trim[4:0] with tmode at 00, and must stay static while the channel converts.

Force-mode check
   With tmode at 10, frcp and frcn are driven at known differential levels around 0.25 V, and each code is compared with the expected code for that level. The chain bench's staircase (Whole channel) gives the simulated codes in normal mode at trim code 16. At another trim code they move by the difference of the two codes' shifts divided by the code step. Force mode itself was simulated only in the input_mux bench. Limits for this check have not been set.

Electrical characteristics
--------------------------

Each figure comes from one of these runs:

=====  ======================================================================================  ==========
run    command                                                                                 view
=====  ======================================================================================  ==========
E      ``signoff run signoff/intvtc.toml`` in the clean-clone CI run of commit 55eb7aa         extracted,
       (``HOME=$(mktemp -d) CI=true bash .ci/run``), whose figures for the channel's rows      model,
       are the same, value for value, as those of the CI run of commit 77a65af                 logic
S      ``signoff sim signoff/intvtc.toml bias vtc comparator comparator_threshold trim         schematic
       offset chain --schematic -j 8`` on commit de5c441, the same circuits
B      ``signoff sim signoff/intvtc.toml clock_gen arbiter input_mux tdc --samples 0 -j 8``    schematic
       on commit e447e7b
L      ``make trim-loop`` on commit 761ecca (doc/trim_loop.rst)                                extracted,
                                                                                               logic
=====  ======================================================================================  ==========

In the extracted view, vtc_core is simulated from its C-only extraction in every bench that holds it, and the other blocks from their schematics. The model takes its parameters from the same extracted core. Unless a table says otherwise, extracted, model and logic figures are from run E and schematic figures from run S. The plots are drawn by ``make plots`` from the data files of run E.

Transfer
~~~~~~~~

===========================  =========  =========  ============  =============  =============  =============
figure                       limit      view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
===========================  =========  =========  ============  =============  =============  =============
gain (ps/mV)                 7 to 13    extracted  10.16         10.69          11.65          9.533
gain (ps/mV)                            schematic  9.109         9.663          10.5           8.499
linearity (% of full scale)  at most 3  extracted  0.0597        0.0883         0.0465         0.0592
linearity (% of full scale)             schematic  0.0367        0.0916         0.0393         0.0477
===========================  =========  =========  ============  =============  =============  =============

The gain is the slope of the least-squares line of the time difference over 13 inputs from -150 to +150 mV. The linearity is the largest residual from that line in percent of full scale, which is the gain times 300 mV.

.. image:: transfer.png

.. image:: transfer_residual.png

Trim range
~~~~~~~~~~

=====================  ===========  =========  ============  =============  =============  =============
figure                 limit        view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
=====================  ===========  =========  ============  =============  =============  =============
shift at code 0 (mV)   at most -40  extracted  -43.44        -43.70         -44.76         -42.40
shift at code 0 (mV)                schematic  -46.87        -47.63         -48.17         -45.88
shift at code 31 (mV)  at least 40  extracted  43.06         43.01          44.76          41.78
shift at code 31 (mV)               schematic  46.71         47.16          48.36          45.58
largest step (mV)      at most 3    extracted  2.884         2.900          2.979          2.832
largest step (mV)                   schematic  3.099         3.132          3.205          3.016
monotonic (1 yes)      1            extracted  1             1              1              1
monotonic (1 yes)                   schematic  1             1              1              1
step spread (%)        at most 2    extracted  1.808         2.952          0.1259         2.522
step spread (%)                     schematic  0.6965        1.562          0.5324         1.034
=====================  ===========  =========  ============  =============  =============  =============

The project's own rows hold the span to ±41.5 mV and the step spread (the mean step of codes 0 to 8 against codes 23 to 31) to 2%. The step spread is missed on the extracted core at ss_1p08V_110C and ff_1p32V_m40C after three recorded attempts. The schematic carries none of the core's wiring, so its steps are larger and the largest step misses 3 mV there. Over the 10 fixed-seed mismatch samples at tt_1p20V_27C the largest step is 2.862 to 2.921 mV extracted (3.083 to 3.141 mV schematic), and every sample is monotonic.

Offset
~~~~~~

=======================================  ======  =========  ============  =============  =============  =============
figure                                   limit   view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
=======================================  ======  =========  ============  =============  =============  =============
offset after a trim search (mV)          ±3      extracted  -1.389        1.302          1.276          -1.181
offset after a trim search (mV)                  schematic  1.534         -1.464         -1.474         1.504
trim code found                                  extracted  17            16             16             17
trim code found                                  schematic  15            16             16             15
untrimmed offset (mV)                            extracted  2.79          2.66           2.70           2.90
untrimmed offset (mV)                            schematic  0.02          0.02           0.04           0.02
offset with the code found at 27 C (mV)          extracted  -1.39         1.29           1.27           -1.16
offset with the code found at 27 C (mV)          schematic  1.53          -1.49          -1.50          -1.44
=======================================  ======  =========  ============  =============  =============  =============

The search is made in short mode at each corner, and the offset is the normal-mode input at which both comparators fire together. Over the 10 fixed-seed mismatch samples at tt_1p20V_27C the offset after trim is -1.216 to 1.349 mV extracted and -1.133 to 1.677 mV schematic. The stretch limit of ±1.5 mV is met on the extracted core at every corner and missed on the schematic at tt_1p20V_27C and ff_1p32V_m40C.

Whole channel
~~~~~~~~~~~~~

The chain bench runs the whole channel in normal mode at trim code 16: one warm-up conversion, a staircase of 12 evenly spaced levels from -140 to +140 mV, a conversion at zero input and a conversion whose input rises at the steepest slope of a full-scale 10 MHz sine.

=========================================  ============  =========  ============  =============  =============  =============
figure                                     limit         view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
=========================================  ============  =========  ============  =============  =============  =============
staircase strictly increasing (1 yes)      1             extracted  1             1              1              1
staircase strictly increasing (1 yes)                    schematic  1             1              1              1
lowest staircase code                      at least 1    extracted  5             9              8              2
lowest staircase code                                    schematic  7             11             10             4
highest staircase code                     at most 62    extracted  42            38             39             44
highest staircase code                                   schematic  41            37             38             43
code at zero input                                       extracted  23            24             24             23
code at zero input                                       schematic  24            24             24             24
settling margin to the next edge (ns)      at least 0.5  extracted  2.691         1.088          0.6128         3.711
settling margin to the next edge (ns)                    schematic  3.152         1.865          1.451          4.329
supply power (mW)                          at most 1.5   extracted  1.445         1.132          1.065          1.795
supply power (mW)                                        schematic  1.357         1.075          1.009          1.689
=========================================  ============  =========  ============  =============  =============  =============

The power limit applies at tt_1p20V_27C alone. ``first`` matched the sign of the input at all 12 levels at every corner in both views. The staircase codes, for the force-mode check:

=============  ============================================  ============================================
corner         extracted, -140 to +140 mV                    schematic, -140 to +140 mV
=============  ============================================  ============================================
tt_1p20V_27C   5 8 11 15 18 22 25 28 32 35 39 42             7 10 13 16 19 22 25 28 31 34 38 41
ss_1p08V_110C  9 12 15 17 20 22 25 28 30 33 35 38            11 13 16 18 20 23 25 27 30 32 34 37
ss_1p08V_m40C  8 11 14 17 19 22 25 28 31 33 36 39            10 13 15 18 20 23 25 28 30 33 35 38
ff_1p32V_m40C  2 6 9 13 17 21 25 29 33 37 41 44              4 8 11 15 18 22 25 29 32 36 39 43
=============  ============================================  ============================================

Comparator and bias
~~~~~~~~~~~~~~~~~~~

==========================================  ===========  =========  ============  =============  =============  =============
figure                                      limit        view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
==========================================  ===========  =========  ============  =============  =============  =============
comparator delay (ns)                       at most 0.5  extracted  0.9346        1.063          1.108          0.7966
comparator delay (ns)                                    schematic  0.6759        0.7591         0.7968         0.586
bias overshoot after a 10% iref step (%)    at most 10   both       0.1115        0.4966         0.1547         0.1494
iref pin voltage (V)                                     both       0.543         0.481          0.227          0.657
==========================================  ===========  =========  ============  =============  =============  =============

The comparator delay is missed at every corner, and at typical against the project's own 0.35 ns, after three recorded attempts. The sampling deadline is held by the shorter reset pulse and the 24-stage replica instead (settling margin above). The sigma of comparator P's threshold over 30 fixed-seed mismatch samples at tt_1p20V_27C is 3.548 mV extracted and 3.142 mV schematic, against at most 4 mV.

Model
~~~~~

model/intvtc_model.sv is a real-number SystemVerilog model of the channel for system simulation in Icarus. It has the channel's pins, with the analog pins as real ports in volts, and the channel's timing: the code and ``first`` of the conversion started at one rising edge change when they settle, and a conversion that would settle after the next rising edge is read there as the previous code. Its parameters are taken at each corner by the model bench from block simulations of the extracted core and the schematic blocks: the core's transfer with its curvature and each comparator's delay against the input level (the vtc deck), the weight of each trim bit and the shift of short mode (``benches/trim_bits.sp``), the line's stage delay and zero position (``benches/line.sp``), and the input-referred noise (``benches/noise.sp``). The module's defaults are the parameter set at tt_1p20V_27C.

The model's ENOB is taken from 1024 conversions of a coherent full-scale sine of 103 cycles (10.06 MHz, ±150 mV differential) by a least-squares sine fit. Its conversion gain is compared with a whole-channel transistor run of the chain deck, made by the same bench at the same corner, as the absolute difference of the least-squares codes per mV over the 12-level staircase.

==========================================  ===========  ============  =============  =============  =============
figure                                      limit        tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
==========================================  ===========  ============  =============  =============  =============
ENOB (bit)                                  see below    5.273         4.866          5.056          5.307
SINAD (dB)                                               33.51         31.06          32.20          33.71
sine amplitude (codes)                                   20.34         15.32          16.72          23.46
gain against the transistors (%)            at most 5    1.132         0.000          0.876          2.785
model codes per mV                                       0.13503       0.10220        0.11071        0.15714
transistor codes per mV                                  0.13352       0.10220        0.10975        0.15288
conversions read late                                    0             0              0              0
noise, .noise estimate (uV rms)                          682.5         800.2          589.8          587.3
core gain (ps/mV)                                        10.166        10.691         11.654         9.548
stage delay tau (ps)                                     74.88         104.68         104.45         60.67
zero position (codes)                                    23.53         23.38          23.30          23.37
comparator delay at zero input (ps)                      930           1058           1105           794
trim step (mV)                                           2.824         2.882          2.905          2.752
short-mode shift (mV)                                    0.993         0.985          0.961          0.982
untrimmed offset (mV)                                    2.510         2.324          2.469          2.591
core P's fire to the code settled (ps)                   2251          3170           3177           1787
==========================================  ===========  ============  =============  =============  =============

The ENOB limit is 4.8 bits at tt_1p20V_27C and 3.8 bits at every corner. The stretch limit of 5.5 bits at typical is missed, because about ±20 codes for the full-scale input leave quantization alone near 5.3 bits. The remaining gain difference comes from the stage delay, which the model takes over the taps that the start edge passes before the samplers' clock, and which is 1.6 to 3% shorter than the delay implied by the chain's code slope.

ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise, input-referred, and not a simulation of the clocked channel. It adds the comparator's output noise at its crossing point, integrated from 100 kHz to 100 GHz and divided by its low-frequency gain, and the ramp source's current noise integrated on the ramp node over the ramp time, for each side. The estimate exceeds the plan's budget of 0.7 mV at ss_1p08V_110C. The model draws a seeded normal sample of it for each side and conversion.

.. image:: model_spectrum.png

Trim-search logic
~~~~~~~~~~~~~~~~~

rtl/trim_search.sv is described in doc/trim_search.rst. It is checked by the fsm bench around the model, which sweeps the initial offset over the trim span and beyond both ends, checks the code found, the word on sdo and the offset left in normal mode, and repeats a search after a reset in the middle of one. It goes through the stock OpenROAD flow at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners.

===========================================  ==========  ======
figure                                       limit       value
===========================================  ==========  ======
conversions counted for each bit                         3
conversions skipped after each code change               2
search time (clock cycles)                               25
failed checks of the self-checking bench     0           0
outputs unknown after reset                  0           0
setup slack, slow corner, 5% derate (ns)     at least 0  0.3474
hold slack, slow corner, 5% derate (ns)      at least 0  0.2334
setup slack, fast corner, 5% derate (ns)     at least 0  0.3235
hold slack, fast corner, 5% derate (ns)      at least 0  0.1369
violations after detailed routing            0           0
===========================================  ==========  ======

The synthesized search, run against the whole transistor channel at each corner (run L), found the same code as the offset bench at every corner and left -1.404, 1.254, 1.234 and -1.187 mV at tt_1p20V_27C, ss_1p08V_110C, ss_1p08V_m40C and ff_1p32V_m40C.

Drawn core
----------

vtc_core holds both ramp cores with their comparators, both ramp capacitors and both trim arrays, with the capacitors in common centroid. It covers 62592 um², and its extraction adds 2408 fF of wiring (``signoff run signoff/vtc_core.toml`` in run E). doc/vtc_core.rst describes the layout.

.. image:: vtc_core.png
