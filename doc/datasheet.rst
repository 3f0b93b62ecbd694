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

   iref --> bias (Wilson mirror) --> vbp, vbc, vbt, vbl        clk, done (tdc) --> clock_gen --> rst, plate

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
code[62:0]  output     thermometer code, captured at the next rising clock edge, 3 fF load each
first       output     1 when core P fired first, with the same timing and load as code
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

One conversion takes one clock period. Each rising clock edge ends the reset that cleared both ramp capacitors, both comparators, the line and the trim plates. Each ramp then rises at about 100 mV/ns, and the selected trim plates move to vref shortly after, which lifts each ramp by its array's share of vref. Each comparator fires when its ramp crosses its input, so core P fires later than core N by G (vinp - vinn), with a gain G of about 10 ps/mV. Core N's edge starts the delay line, and core P's edge, delayed by a replica of 24 stages, clocks the samplers. The code is the number of stages that core N's edge has passed by then, so it sits near 24 at zero input and rises with the input. Its input-referred step is tau/G, about 8.6 mV at typical (tau of 87.2 ps and G of 10.11 ps/mV, both in run E under Electrical characteristics). Once the stop tree has clocked the samplers, the tdc raises ``done``, and the clock generator starts the reset from it while the clock is low. The reset lasts until the next rising edge.

The code and ``first`` of the conversion started at one rising edge are settled before the next rising edge, where they are captured. The samplers hold them through the reset and the next conversion until the stop tree clocks them again.

Timing of the schematic blocks (clock generator from run S, tdc from run E):

==============================================================  ============  =============  =============  =============
figure                                                          tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
==============================================================  ============  =============  =============  =============
rising edge to reset low (ns, ``clock_gen.reset_end_ns``)       0.203         0.308          0.304          0.141
done to reset high (ns, ``clock_gen.reset_start_ns``)           0.295         0.460          0.459          0.197
reset low to plates moving (ns, ``clock_gen.gap_ns``)           0.170         0.272          0.281          0.111
line stage delay tau (ps, ``tdc.tau_ps``)                       87.2          119.4          120.3          70.3
core P's fire to the code settled (ns, ``tdc.settle_path_ns``)  2.57          3.65           3.65           2.04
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

Core N's array lifts its ramp by vref times the selected share of the ramp node's capacitance, while core P's lift stays at 15.5 units. In normal mode the input-referred offset therefore moves by (trim - 15.5) steps, and the shift rises with the code. The mean step over the 31 steps is 2.75 to 2.88 mV at the four corners (run E). Because the step is a capacitor ratio times vref, it moves little with supply, temperature and process. In short mode core N's half unit is added, so a search on ``first`` flips before the normal-mode null. The shift between the two modes is 0.88 to 0.95 mV at the four corners when it is read at trim code 0 on the second short-mode conversion (``model.trim_half_mv``, run E). At code 0, core P's 15.5 units against core N's 0.5 make that reading follow vref, which the comparators' kickback moves in short mode. Near the codes where the search flips, the shift is larger, close to the half step that the unit's area gives, so the search lands about half a step either side of the null. The offset left after trim is within 1.5 mV at every corner (Offset).

.. image:: trim_shifts.png

The shift is the time difference at zero input at each code, less the mean of codes 15 and 16, divided by the gain fitted at code 16.

Tester procedure
----------------

Power-up
   vdd, vref at 0.25 V and the 10 uA reference current are applied, and the clock is run at 100 MHz. Conversions read wrong after power-up until the ramp cascodes' bias vbc has reached its operating point. vbc is decoupled to vdd by about 5 pF, so it starts at the supply, and only the 2.5 uA of its bias branch pulls it down. Until then the cascodes starve the ramp sources and the ramps run slow. At 2.5 uA into about 5 pF this takes well over a microsecond, and the tester waits for it before a trim search or any conversion that is read.

Trim search through the logic
   The logic's tmode and trim outputs are connected to the channel, and the channel's first to the logic. rst_n is pulsed low, which sets tmode to 00 and trim to 16, then start is raised. The logic sets tmode to short and binary-searches trim[4:0] MSB first on ``first``. Each trial code is held for five clock cycles. The conversion that ran on the old code and the first one on the new code are skipped, and the majority of the next three decides the bit. The result is the lowest code with first = 0 (core N no longer behind). At the 25th rising edge after the one that took start, the logic returns tmode to 00 with the result on trim and raises done. sdo then gives trim[4] at the first edge that reads done high and trim[3] to trim[0] at the four edges after it, and 0 from then on. doc/trim_search.rst describes the logic and its timing.

Trim search from the tester
   The tester can make the same search by driving tmode to 01 and trim[4:0] itself and reading first. The search starts from code 31. For each bit from trim[4] down to trim[0], the bit is cleared and kept cleared if first is 0, or set again if first is 1. Each code change is made inside the reset, before the rising edge that starts a conversion (the benches move the trim bits 0.6 ns before it), and the first conversion after every change is discarded, because a jump of 16 codes leaves about 0.3 mV in the next conversion at ss_1p08V_110C. A majority over an odd number of the following conversions gives first for each bit. The result is the lowest code with first = 0. The highest code with first = 1 would leave the offset 0.5 to 1.5 steps low.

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
E      ``make signoff`` (``signoff run`` on each configuration in ``signoff/``)                extracted,
       in a clean clone of commit 176072c with an empty HOME                                   model,
                                                                                               logic
S      ``signoff sim signoff/intvtc.toml bias vtc comparator comparator_threshold trim         schematic
       offset chain clock_gen --schematic -j 6`` on commit d24f972, the same circuits
B      ``signoff sim signoff/intvtc.toml clock_gen arbiter input_mux tdc --samples 0 -j 8``    schematic
       on commit e447e7b, for the arbiter and the input mux, which have not changed since
L      ``make trim-loop`` on commit 761ecca (doc/trim_loop.rst), before the tdc's wiring and   extracted,
       the reset at the end of the period                                                      logic
=====  ======================================================================================  ==========

In the extracted view, vtc_core is simulated from its C-only extraction in every bench that holds it, and the other blocks from their schematics. The model takes its parameters from the same extracted core. Unless a table says otherwise, extracted, model and logic figures are from run E and schematic figures from run S. The plots are drawn by ``make plots`` from the data files of run E.

Transfer
~~~~~~~~

===========================  =========  =========  ============  =============  =============  =============
figure                       limit      view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
===========================  =========  =========  ============  =============  =============  =============
gain (ps/mV)                 7 to 13    extracted  10.11         10.67          11.62          9.494
gain (ps/mV)                            schematic  9.086         9.649          10.48          8.484
linearity (% of full scale)  at most 3  extracted  0.0572        0.0832         0.0632         0.0404
linearity (% of full scale)             schematic  0.0437        0.0866         0.0394         0.0704
===========================  =========  =========  ============  =============  =============  =============

The gain is the slope of the least-squares line of the time difference over 13 inputs from -150 to +150 mV. The linearity is the largest residual from that line in percent of full scale, which is the gain times 300 mV.

.. image:: transfer.png

.. image:: transfer_residual.png

Trim range
~~~~~~~~~~

=====================  ===========  =========  ============  =============  =============  =============
figure                 limit        view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
=====================  ===========  =========  ============  =============  =============  =============
shift at code 0 (mV)   at most -40  extracted  -43.72        -44.71         -44.63         -42.68
shift at code 0 (mV)                schematic  -46.92        -47.96         -47.80         -45.99
shift at code 31 (mV)  at least 40  extracted  43.47         44.12          44.68          42.42
shift at code 31 (mV)               schematic  46.92         47.53          48.00          45.95
largest step (mV)      at most 3    extracted  2.895         2.964          2.956          2.826
largest step (mV)                   schematic  3.119         3.165          3.192          3.031
monotonic (1 yes)      1            extracted  1             1              1              1
monotonic (1 yes)                   schematic  1             1              1              1
step spread (%)        at most 2    extracted  1.198         2.553          0.174          1.198
step spread (%)                     schematic  0.0453        1.380          0.7201         0.2482
=====================  ===========  =========  ============  =============  =============  =============

The project's own rows hold the span to ±41.5 mV and the step spread (the mean step of codes 0 to 8 against codes 23 to 31) to 2%. The step spread is missed on the extracted core at ss_1p08V_110C after three recorded attempts. The largest step at ss_1p08V_110C and ss_1p08V_m40C, and the span's margin at ff_1p32V_m40C, are within 3% of their limits. The schematic carries none of the core's wiring, so its steps are larger and the largest step misses 3 mV there. Over the 10 fixed-seed mismatch samples at tt_1p20V_27C the largest step is 2.871 to 2.937 mV extracted (3.101 to 3.194 mV schematic), and every sample is monotonic.

Offset
~~~~~~

=======================================  ======  =========  ============  =============  =============  =============
figure                                   limit   view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
=======================================  ======  =========  ============  =============  =============  =============
offset after a trim search (mV)          ±3      extracted  -1.395        -1.492         1.268          -1.185
offset after a trim search (mV)                  schematic  -1.487        -1.495         -1.502         -1.469
trim code found                                  extracted  17            17             16             17
trim code found                                  schematic  16            16             16             16
untrimmed offset (mV)                            extracted  2.80          2.81           2.73           2.90
untrimmed offset (mV)                            schematic  0.02          0.04           0.04           0.01
offset with the code found at 27 C (mV)          extracted  -1.39         1.39           1.28           -1.17
offset with the code found at 27 C (mV)          schematic  -1.49         -1.49          -1.51          -1.44
=======================================  ======  =========  ============  =============  =============  =============

The search is made in short mode at each corner, and the offset is the normal-mode input at which both comparators fire together. Over the 10 fixed-seed mismatch samples at tt_1p20V_27C the offset after trim is -1.333 to 0.777 mV extracted and -1.548 to 1.366 mV schematic. The stretch limit of ±1.5 mV is met on the extracted core at every corner, within 3% at ss_1p08V_110C, and missed on the schematic at ss_1p08V_m40C.

Whole channel
~~~~~~~~~~~~~

The chain bench runs the whole channel in normal mode at trim code 16: one warm-up conversion, a staircase of 12 evenly spaced levels from -140 to +140 mV, a conversion at zero input and a conversion whose input rises at the steepest slope of a full-scale 10 MHz sine.

=========================================  ============  =========  ============  =============  =============  =============
figure                                     limit         view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
=========================================  ============  =========  ============  =============  =============  =============
staircase strictly increasing (1 yes)      1             extracted  1             1              1              1
staircase strictly increasing (1 yes)                    schematic  1             1              1              1
lowest staircase code                      at least 1    extracted  7             11             10             4
lowest staircase code                                    schematic  9             13             12             7
highest staircase code                     at most 62    extracted  40            36             37             42
highest staircase code                                   schematic  38            35             36             40
code at zero input                                       extracted  23            24             24             23
code at zero input                                       schematic  24            24             24             23
settling margin to the next edge (ns)      at least 0.5  extracted  3.194         1.575          1.215          4.176
settling margin to the next edge (ns)                    schematic  3.906         2.182          1.870          4.785
supply power (mW)                          at most 1.5   extracted  1.405         1.149          1.092          1.731
supply power (mW)                                        schematic  1.319         1.076          1.019          1.647
=========================================  ============  =========  ============  =============  =============  =============

Each of code[62:0] and ``first`` is loaded with 3 fF, as in the chain bench, and the settling margin and the power hold at that load. The power limit applies at tt_1p20V_27C alone. ``first`` matched the sign of the input at all 12 levels at every corner in both views. The staircase codes, for the force-mode check:

=============  ============================================  ============================================
corner         extracted, -140 to +140 mV                    schematic, -140 to +140 mV
=============  ============================================  ============================================
tt_1p20V_27C   7 10 13 16 19 22 25 28 31 34 37 40            9 11 14 17 20 22 25 28 30 33 36 38
ss_1p08V_110C  11 13 16 18 20 22 25 27 29 31 34 36           13 15 17 19 21 23 25 27 29 31 33 35
ss_1p08V_m40C  10 12 15 17 20 22 25 27 30 32 34 37           12 14 16 18 20 23 25 27 29 31 34 36
ff_1p32V_m40C  4 8 11 14 18 21 25 28 31 35 38 42             7 10 13 16 19 22 25 28 31 34 37 40
=============  ============================================  ============================================

Comparator and bias
~~~~~~~~~~~~~~~~~~~

==========================================  ===========  =========  ============  =============  =============  =============
figure                                      limit        view       tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
==========================================  ===========  =========  ============  =============  =============  =============
comparator delay (ns)                       at most 0.5  extracted  0.9373        1.077          1.109          0.7994
comparator delay (ns)                                    schematic  0.6781        0.7625         0.7982         0.5879
bias overshoot after a 10% iref step (%)    at most 10   both       7.652         8.486          7.775          6.538
iref pin voltage (V)                                     both       0.543         0.481          0.227          0.657
==========================================  ===========  =========  ============  =============  =============  =============

The comparator delay is missed at every corner, and at typical against the project's own 0.35 ns, after three recorded attempts. The sampling deadline is held by the reset at the end of the period and the 24-stage replica instead (settling margin above). The sigma of comparator P's threshold over 30 fixed-seed mismatch samples at tt_1p20V_27C is 3.282 mV extracted and 3.646 mV schematic, against at most 4 mV.

Model
~~~~~

model/intvtc_model.sv is a real-number SystemVerilog model of the channel for system simulation in Icarus. It has the channel's pins, with the analog pins as real ports in volts, and the channel's timing: the code and ``first`` of the conversion started at one rising edge change when they settle, and a conversion that would settle after the next rising edge is read there as the previous code. Its parameters are taken at each corner by the model bench from block simulations of the extracted core and the schematic blocks: the core's transfer with its curvature and each comparator's delay against the input level (the vtc deck), the weight of each trim bit and the shift of short mode, the latter read at code 0 on the second short-mode conversion as under Trim (``benches/trim_bits.sp``), the line's stage delay and zero position (``benches/line.sp``), and the input-referred noise (``benches/noise.sp``). The module's defaults are the parameter set at tt_1p20V_27C.

The model's ENOB is taken from 1024 conversions of a coherent full-scale sine of 103 cycles (10.06 MHz, ±150 mV differential) by a least-squares sine fit. Its conversion gain is compared with a whole-channel transistor run of the chain deck, made by the same bench at the same corner, as the absolute difference of the least-squares codes per mV over the 12-level staircase.

==========================================  ===========  ============  =============  =============  =============
figure                                      limit        tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
==========================================  ===========  ============  =============  =============  =============
ENOB (bit)                                  see below    5.158         4.708          4.795          5.331
SINAD (dB)                                               32.81         30.11          30.62          33.85
sine amplitude (codes)                                   17.72         13.32          14.59          20.57
gain against the transistors (%)            at most 5    0.000         0.154          2.134          2.974
model codes per mV                                       0.11786       0.08887        0.09863        0.13791
transistor codes per mV                                  0.11786       0.08901        0.09657        0.13393
conversions read late                                    0             0              0              0
noise, .noise estimate (uV rms)                          682.6         800.0          589.9          587.6
core gain (ps/mV)                                        10.118        10.685         11.631         9.503
stage delay tau (ps)                                     85.46         119.58         119.38         69.23
zero position (codes)                                    23.19         23.58          23.51          23.42
comparator delay at zero input (ps)                      933           1061           1106           796
trim step (mV)                                           2.838         2.896          2.910          2.766
short-mode shift (mV)                                    0.955         0.945          0.921          0.877
untrimmed offset (mV)                                    2.577         2.563          2.506          2.695
core P's fire to the code settled (ps)                   2561          3660           3668           2096
==========================================  ===========  ============  =============  =============  =============

The ENOB limit is 4.8 bits at tt_1p20V_27C and 3.8 bits at every corner. The stretch limit of 5.5 bits at typical is missed, because about ±18 codes for the full-scale input leave quantization alone near 5.2 bits. The gain difference comes from the stage delay, which the model takes over the taps that the start edge passes before the samplers' clock, and which is 0.4 to 2.4% shorter than the delay implied by the chain's code slope and the core gain.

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
