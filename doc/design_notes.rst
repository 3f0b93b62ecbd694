Design notes
============

Each design failure met while building the channel is kept here with its cause and fix. Figures name the bench and corner that printed them.

Bias and ramp cores
-------------------

Wilson output into the vbl diode
   At ss_1p08V_m40C the line's bias diode sat at the Wilson's gate voltage, so the output device had no drain-source voltage and the iref pin went to -3 V. The output now drains into an NMOS sink mirror of its own, and vbl is fed from a cascoded PMOS copy.

Unequal drain voltages in the Wilson
   The input device saw 0.65 V and the diode 0.36 V, which spread the ramp current from 91 to 105 uA over the corners. A fourth device in series with the input device (the improved Wilson) equalises them, and the ramp current now lies between 108.5 and 116 uA.

Ramp switch drop
   The transmission gate dropped 0.24 V at 0.45 V of ramp at ss_1p08V_m40C, so ``bias.ramp_sag_pct`` was 0.54%. The gate was widened (NMOS 30 um, PMOS 20 um), and the sag is now 0.30%.

Overshoot after quartering the Wilson output
   To save current, the Wilson's diode and output device were cut to a quarter of iref, which slowed the vbp pole and raised ``bias.overshoot_pct`` to 6.6% at typical and 7.9% at ss_1p08V_110C. The compensation device on the pin was doubled to 80 um by 4 um, and the overshoot is now 0.10 to 0.15%.

vbl fed from the Wilson output, tried and dropped
   At ss_1p08V_m40C vbp (0.63 V) fell below vbl (0.65 V), the output device lost its headroom and the pin went to -3.5 V. vbl keeps its own cascoded 10 uA copy.

Comparator
----------

First cut fired 1.1 to 1.9 ns late
   The latch was as strong as the diode loads, and the second stage tripped at half the tail current while its sink saw only part of it. The latch is now 0.3 of the loads, the sinks are sized as load plus latch, and the second stage is a mirror. The delay at a 100 mV/ns ramp is about 0.55 ns at typical, still above the plan's 0.3 ns.

Comparator tail at 34 uA instead of 25 uA
   The vbt copy in the bias block (l = 0.5 um, 0.65 V on its drain) mirrored a weak-inversion diode at 0.29 V and carried 13.6 uA. The copies are now 2 um long and sized by simulation. The tail is 25.1 uA at typical and 20.7 to 27.4 uA over the corners.

Comparator too slow at 25 uA
   With the tail at its planned current, a cross-coupled pair at 0.3 of the loads slowed the decision to 0.71 ns at ss_1p08V_110C, because the pair starves the plus node before the crossing. The second stage was made asymmetric (the minus copy at half the load current into a mirror with a gain of 2.6), its supply is switched off once the comparator has fired, and the output became a chain of three skewed inverters. Removing the pair altogether gave 0.54 ns, but the pair is kept at a quarter of the loads so that the first stage keeps its latch gain. In a deck of the comparator alone, driven by a 100 mV/ns ramp from a bench source, the delay is then 0.61 ns at typical, 0.65 ns at ss_1p08V_110C and 0.73 ns at ss_1p08V_m40C, against 0.3 ns in the plan.

A fixed pull-up against plus, tried and dropped
   Comparing plus against a fixed current from vbt made the decision depend on the first stage's common mode, so the delay ran from 0.28 to 0.60 ns over the input range. The plus-against-minus mirror was kept.

Trim divider
------------

vref lost about 15 mV at every reset
   The reset pulled the ramps down while the selected plates were still on vref, two gates late, and the two plate switches overlapped. The trim steps came out uneven (2.2 to 2.9 mV). The vref switch now follows nor(plateb, bitb) and the vss switch nand(plate, bit), and the lower of two series reset devices waits two gates. The drop is now about 3 mV.

Largest trim step 3.08 mV at 112 uA
   The step was over the specification's 3 mV. The ramp source was raised to 11.6 times the Wilson diode (116 uA) and the ramp capacitor to 19.3 um square (about 0.56 pF) to hold the gain near 10 ps/mV. The largest step is now 2.89 mV (``trim.step_mv``).

Time-to-digital converter
-------------------------

Stage delay 83 ps in the line against 77 ps alone
   The stage was first sized in a deck whose samplers were clocked while the edge travelled, so most taps saw a deciding sampler. In the line every tap sees a precharged sampler. The foot was widened from 3.4 to 4 um.

Tree mismatch of 42 ps
   The start tree was driven by a splitter inverter and the stop tree by the last replica stage, whose falling edge is limited by its foot. A head delay stage with the last replica stage's loads now drives the start tree, and the mismatch is 4 to 10 ps over the corners (``tdc.tree_mismatch_ps``).

Bench read every code as 0
   The threshold was set before ``linearize`` and was missing in the new plot, and an ngspice ``if`` on a vector indexed through ``$&`` evaluates false without a message. The threshold is now set after ``linearize``, and every indexed value is copied into a ``let`` variable before it is compared.

Reset crowbar current in the line
   The reset device pulled outp low against the fully-on pull-up and keeper of every one of the 96 stages until outn rippled back up, which cost about 440 uW at typical in the 2 ns after each clock edge. A PMOS header gated by rst now cuts the outp pull-ups off during reset. Line and replica fell from 596 to 289 uW, the TDC's reset buffer rose by 41 uW, and ``tdc.power_uw`` fell from 861 to 599 uW at typical.

Stage delay 80.5 ps after the header
   The header slowed the outp rise, and above about 4.3 um the foot no longer sets the delay: feet of 4.3, 4.5 and 4.75 um all gave 80.46 ps at typical (``tdc.tau_ps``), against 75 to 78 ps in the plan, and 113.8 ps at both slow corners. The header was widened from 2 um to 3 um on two fingers. The tdc bench now gives 75.3 ps at typical, 105.2 ps at ss_1p08V_110C, 105.6 ps at ss_1p08V_m40C and 61.6 ps at ff_1p32V_m40C (``signoff sim signoff/intvtc.toml tdc`` at each corner, commit 08141e7), so the slow corners stay at 1.40 times typical against 1.35 in the plan. ``tdc.power_uw`` rose from 599 to 620 uW at typical. A 4 um header gave 73.8 ps at typical, below the plan, and cost 57 uW against the 2 um header where the 3 um one costs 19 uW.

Stop path read from the bench's own source
   The tdc bench drove start and stop from bench inverters and printed the sampling edge from the time of its stop source, so its table read 3.5 ns of stop path after a core P firing at 5.7 ns. The stop source in fact switched at 5.2 ns, and the path was 4.0 ns at ss_1p08V_m40C, as in the whole channel. The review's finding C1 took the two figures for a difference between bench and channel. The bench now fires two comparator instances from ramps of 0.25 V/ns, with the real arbiter and the ramp switches' gates on the fire nets, fits tau against the measured firing times, and prints ``tdc.stop_path_ns`` (comparator P's output to the last sampler clock) and ``tdc.settle_path_ns`` (comparator P's output to the last crossing of half the supply by any output). On commit 08141e7 they are 2.57 and 2.79 ns at typical, 3.61 and 3.91 ns at both slow corners, and 2.07 and 2.19 ns at ff_1p32V_m40C.

Replica of 32 stages
   With 32 replica stages the zero-input code was 32 at every corner, half a code above the middle of the line. The replica now has 31 stages, which gives a zero-input code of 31 (``tdc.code_zero``, ``chain.code_zero``) and takes one stage delay off the sampling edge.

Faster samplers, tried and dropped
   The last output settles 0.18 ns after the last sampler clock at typical and 0.31 ns at ss_1p08V_m40C, most of it in the sampler at the edge of the code, whose input is smallest. With the 4 um header, doubling the regenerative pair moved ``tdc.settle_path_ns`` from 2.754 to 2.765 ns at typical for 26 uW more, and doubling the output latch as well gave 3.394 ns. The sampler was left as it was.

Pull-up on outn during reset, tried and dropped
   An NMOS pull-up on outn during reset saved 113 uW but added 5 ps to the stage and left about 220 uW of reset current.

Unused start-tree leaves, kept
   Removing the start tree's unloaded leaves saved 35 uW, but the tree mismatch rose from 6.2 to 7.2 ps at typical, and it was already 9.9 ps at ss_1p08V_110C. The trees stay identical.

Clock generator
---------------

Reset width spread 2.4 times over the corners
   A one-shot made from a long-channel inverter chain gave 0.78 ns at ff_1p32V_m40C and 1.85 ns at ss_1p08V_110C. The delay is now an rppd resistor of about 34 kohm into MOS gate capacitance, which spreads 1.5 times, and ``clock_gen.reset_ns`` stays between 1.04 and 1.55 ns at the four corners.

An RC into a MIM capacitor still spread 1.9 times
   The small sense inverter switched slowly near mid-rail at 1.08 V and -40 C. The RC now drives 24 um of MOS gate instead of a MIM capacitor, with the sense inverter kept small, which also halved the shoot-through current.

Pulse width moved 17% with the finger count
   Drawing the wide gate with two or six fingers instead of one changed the width. The resistor was retuned with the fingers as they will be drawn.

Plate fell 13 to 20 ps after reset rose
   The two paths had the same number of stages. The plate path was made stronger and the reset output was given a three-stage taper, so the plate now leads reset by 26 to 63 ps (``clock_gen.plate_lead_ns``).

Reset load three times the first estimate
   With the real ramp cores and comparators on rst, its edges were 100 ps at typical and 145 ps at ss_1p08V_110C, and the plate gap fell to 0.128 ns at typical. A three-stage taper to an 8 um / 16 um driver brought every edge under 90 ps.

Reset pulse cut for the sampling deadline
   At ss_1p08V_m40C the reset ended 1.76 ns after the clock edge, which left the code of a full-scale conversion settling past the next edge (see the whole channel). The ramps need far less. A local copy of the vtc bench, not kept in the project, whose input alternated between +150 and -150 mV showed both ramps within a few microvolts of each other when they restarted, and cutting the resistor from 66 um to 44 um (34 to 23 kohm) moved its firing-time differences by at most 0.3 ps at the four corners. The pulse now lasts 0.87 ns at typical, 1.05 ns at ss_1p08V_110C, 1.15 ns at ss_1p08V_m40C and 0.74 ns at ff_1p32V_m40C (``clock_gen.reset_ns``), and the plate gap still follows its end by 0.11 to 0.27 ns (``clock_gen.gap_ns``), both from ``signoff sim signoff/intvtc.toml clock_gen`` at each corner on commit 3c8ee7a. The vtc, trim and offset rows hold at every corner on the same cells (the offset bench without its mismatch samples, which were not run). The shorter pulse takes 0.13 mV off ``trim.high_mv`` at ss_1p08V_110C (41.67 to 41.54 mV) and 0.09 mV off the low end, because the lift in picoseconds falls by 0.2% while the gain rises by 0.1%.

Arbiter
-------

Resolution measure failed on 3 of 20 mismatch samples
   A fixed skew of -1 ps fell on the wrong side of those samples' own offset. The resolution time is now measured 1 ps beyond the bisected decision point.

Slow resolution
   The NAND latch was widened from 1 um to 2 um, which took ``arbiter.resolve_ps`` from 330 to 283 ps at typical and from 847 to 658 ps at ss_1p08V_m40C.

Whole channel
-------------

Operating point failed at ss_1p08V_m40C and ff_1p32V_m40C
   The chain bench stopped before its transient with "timestep too small" on the iref node, after gmin and source stepping had failed, although the same front end converged alone. The 64 sampler latches and 96 cross-coupled stages give Newton many bistable nodes. A shunt of 1 pS from every node to ground let gmin stepping finish at ss_1p08V_m40C but not at ff_1p32V_m40C, and nodesets on the bias lines did not help either. A shunt of 100 pS (``rshunt=1e10`` in the simulator options of ``signoff/intvtc.toml``) lets source stepping finish at ff_1p32V_m40C. It loads each node with 0.1 nA per volt, which is negligible against every bias current of the channel. Starting the reference current from zero instead was rejected, because the Wilson mirror then takes more than 100 ns to come up.

Supply power 1.566 mW at typical
   The first whole-channel run (chain bench at tt_1p20V_27C) drew 1.566 mW against the specification's 1.5 mW. A split of the supply by block showed the comparators at about 0.2 mW against 0.08 mW in the plan, the bias block at 65 uW, and the line, replica, samplers and trees at about 0.93 mW against 0.65 mW. Three changes followed: the comparator tail was brought back to its planned 25 uA with a second stage that turns off once it has fired, the bias block's extra branches were cut to 2.5 uA, and the line's pull-ups were cut off during reset. The same bench then gave 1.135 mW (``chain.power_mw``).

Code settled after the next clock edge at ss_1p08V_m40C
   A run of the whole channel on a full-scale 10.94 MHz sine at ss_1p08V_m40C, made for the design review (finding C1), read the previous conversion's code whenever the input was above about +100 mV and still rising. Core P fired 5.90 ns after the clock edge, the samplers were clocked 4.04 ns later and the code settled about 10.2 ns after the edge. Three changes brought the deadline back inside the period: the reset pulse was shortened, the line header was widened, which took tau at the slow corners from 113.8 to 105.6 ps, and the replica lost one stage (see the clock generator and the time-to-digital converter).

   The chain bench now ends with a fifteenth conversion whose input rises at 9.42 mV/ns (4.71 mV/ns a side, the steepest slope of a full-scale 10 MHz sine) and reaches +150 mV 4 ns after its clock edge. The code counts as settled at the last crossing of half the supply by any of ``code[62:0]`` and ``first`` after that edge, found between the simulator's own time points and interpolated. ``chain.settle_margin_ns`` is the time from there to the next rising edge at the clk pin, and the project's own row ``settle_margin`` asks for at least 0.5 ns at every corner. The events of that conversion, from its clock edge at the clk pin, are below (``signoff sim signoff/intvtc.toml chain`` at each corner, commit fd6560a, with the comparator that fires 0.61 ns after its crossing at typical and 0.73 ns at ss_1p08V_m40C).

   .. list-table::
      :header-rows: 1

      * - event (ns after the clock edge)
        - tt_1p20V_27C
        - ss_1p08V_110C
        - ss_1p08V_m40C
        - ff_1p32V_m40C
        - ss_1p08V_m40C before
      * - reset ends (``chain.reset_end_ns``)
        - 1.01
        - 1.26
        - 1.36
        - 0.84
        - 1.77
      * - trim plates move (``chain.plate_ns``)
        - 1.20
        - 1.57
        - 1.60
        - 0.97
        -
      * - core P fires at +150 mV (``chain.fire_ns``)
        - 4.57
        - 5.14
        - 5.62
        - 4.09
        - 5.90
      * - samplers clocked (``chain.sample_ns``)
        - 7.16
        - 8.75
        - 9.26
        - 6.20
        - 9.94
      * - code settled (``chain.settle_ns``)
        - 7.37
        - 9.06
        - 9.57
        - 6.31
        - about 10.2
      * - margin to the next edge (``chain.settle_margin_ns``)
        - 2.63
        - 0.94
        - 0.43
        - 3.69
        - about -0.2

   The last column is the review's run. At ss_1p08V_m40C the margin is 0.43 ns against the row's 0.5 ns. The comparator that is being redesigned for a delay of at most 0.5 ns at every corner takes about 0.23 ns off the firing time there, and the row stands on the pending list until it lands. The staircase codes now run from 12 to 50 at typical, 16 to 46 at ss_1p08V_110C, 15 to 47 at ss_1p08V_m40C and 9 to 52 at ff_1p32V_m40C, the zero-input code is 31 at every corner, and the power at typical is 1.154 mW (``chain.power_mw``, 1.135 mW before).

Chain bench CPU time
   The chain bench took 28.9 to 34.2 minutes a corner in a clean-clone CI run on another machine of this kind, and the extracted core will add nodes. Matrix loading, which is device evaluation, takes about 91% of the analysis time, so the cost follows the number of Newton iterations. The codes need the accuracy of gear steps of 10 ps: a 5 ps gear run read the same codes, while gear at 50 ps, trapezoidal steps of 30 or 50 ps, or gear with reltol 1e-3 or a truncation tolerance (trtol) of 20 or 50 each moved one to four codes by one toward the middle, because the line's stage delay comes out long (local runs at tt_1p20V_27C on the cells of commit 3c8ee7a, not kept). The deck now takes trapezoidal steps of at most 20 ps with reltol 1e-3 and trtol 2.1, which allows three times gear's truncation error and is taken back by the trapezoidal rule's smaller error constant, and it solves with KLU in place of SPARSE. In one ``signoff sim`` run at tt_1p20V_27C, with the previous deck (commit 9263e52) and the new one (commit fd6560a) as two benches of a configuration outside ``signoff/``, the previous deck took 1362 s and the new one 598 s of ngspice's analysis time (a ratio of 0.44) in 59,577 and 32,151 Newton iterations, although the new deck runs one conversion more. Both read the same code and ``first`` on all 14 conversions, and their power figures are 1.1530 and 1.1536 mW. The other corners were not run with the previous deck. There the new deck reads the same codes as the same deck at reltol 1e-4 and trtol 7 (commit c3bb599), except code 6 at ff_1p32V_m40C (29 against 28). The new deck's longest run at the four corners took 10.4 minutes (ff_1p32V_m40C), and the bench's ``minutes`` is set to 30 for a slower machine.

Trimmed offset of one mismatch sample at 12.5 mV, open
   The offset bench over the 10 fixed-seed samples at tt_1p20V_27C gave untrimmed offsets from -11.8 to +53.8 mV, against a sigma of 4 mV in the plan. Sample 3 lies beyond the trim span, so its search ends at code 31 and 12.5 mV remains (``offset.trimmed_mv``). A copy of that sample's code-16 deck from the offset bench, with the ramps saved and run at zero input (2026-12-21, 21:00 UTC), showed comparator P firing 259 ps after its ramp crossed its input and comparator N 845 ps after, while the two ramp slopes agreed within 1%. The comparator's delay, set by a slow first stage into a second stage of near-minimum devices, is therefore what mismatch moves. An earlier comparator, with a stronger latch and before its second stage was cut for power, kept all 10 samples between -1.1 and 1.7 mV after trim. The fix is a decision time that mismatch cannot stretch (a regenerative latch that fires a fixed time after the crossing, or larger second-stage devices). This is the first recorded attempt at the row, which stays on the pending list.
