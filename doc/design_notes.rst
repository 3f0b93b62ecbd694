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

Trim steps compressed toward the top code
   The trim bench at tt_1p20V_27C gave steps of 28.9 ps at the bottom code falling to 27.3 ps at the top, with 1.6 mV of margin left at the top of the span. Copies of that bench's deck (commit 9263e52) with the ramps probed showed the comparator delay flat at 616 ps over all 32 codes, so the compression was in the ramps. Two causes were found. First, the selected plates draw charge from vref as they lift (vref fell 9 mV at code 31) and give it back while the ramps rise, so at core N's crossing vref was still 2.7 mV low and rising at about 6 mV/ns, by amounts that grow with the code. Second, the cascode drains rise with the ramps and lifted vbc by 9 mV through the cascode gates, the source node followed, and vbp rose 1.4 mV, so the ramp current fell about 3% during a conversion and the late crossings of the low codes saw less current than the early ones. With ideal 2 nF capacitors placed on vref, or on vbp and vbc, in those copies as probes only, the spread of the mean step of codes 0 to 8 against codes 23 to 31 was 3.21% as built, 0.80% with vref held, 2.73% with the bias lines held and 0.42% with both. The vbc decoupling was raised from 1.3 to about 5 pF and the vref decoupling from 10 to 30 pF, which gave 1.58% in the same deck. 20 pF gave 1.98% and 40 pF 1.41%, and a vbc capacitor of 13 pF gained only 0.07%. The larger vref capacitor adds about 0.013 mm² of MIM at the top level, outside the core.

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

Stage delay 80.5 ps after the header, not mended
   The header slowed the outp rise, and above about 4.3 um the foot no longer sets the delay: feet of 4.3, 4.5 and 4.75 um all gave 80.46 ps at typical (``tdc.tau_ps``), against 75 to 78 ps in the plan, and 113.8 ps at both slow corners. A wider header or pull-up is the next step. It stays on the pending list as ``tdc_tau``.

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

Arbiter
-------

Resolution measure failed on 3 of 20 mismatch samples
   A fixed skew of -1 ps fell on the wrong side of those samples' own offset. The resolution time is now measured 1 ps beyond the bisected decision point.

Slow resolution
   The NAND latch was widened from 1 um to 2 um, which took ``arbiter.resolve_ps`` from 330 to 283 ps at typical and from 847 to 658 ps at ss_1p08V_m40C.

Drawn core
----------

Generator guard ring too close to the gate ends
   The kit's MOS generator with its own guard ring and no gate contact at the bottom put the ring's implant 0.3 um short of the gate (pSD.i and pSD.j in the kit's KLayout deck, 24 and 11 errors on the comparator alone). The devices are now generated without a ring, and ``layout/draw.tcl`` draws each ring apart with the kit's ``guard_ring`` procedure, 0.75 um out from the device.

Narrow devices broke metal1 rules
   With the generator's gate vias, the 0.25 and 0.3 um wide devices of the comparator had their gate via 0.18 um from the drain via (V1.b) and contacts of too little metal1 area (M1.d). Gate vias are now drawn above the gate contact, and stripes narrower than 0.45 um get extra metal1.

Extracted core at 1290% linearity
   The first full layout put every top-level net on a metal5 track 0.6 um from its neighbours, and every track ran to a label at the left edge, about 500 um. The extraction gave 62 fF from firen to vbc, 63 fF from rst to vref and 39 fF from firep to firen, and the vtc bench of ``signoff/vtc_core.toml`` on that working copy (before commit e45c633) printed a linearity of 1290.9% and a gain of -3.70 ps/mV at tt_1p20V_27C. Tracks now end at their last connection, the pitch is 1.2 um, and the bias lines and inputs sit apart from fire, rst and the plates.

Comparator fired at 0.56 V of ramp
   Each part's nets first rose to the top on a spine of risers at the part's right edge, so every internal net of the comparator ran the width of the part twice and carried 40 to 60 fF. The comparator then fired about 4 ns after the crossing, once its ramp had reached 0.56 V, and did not clear within the reset pulse. The linearity was 121% at tt_1p20V_27C on that working copy. Each riser now stands near the middle of its net's connections, the comparator's internal nets carry 6 to 17 fF, and the ramp overshoots its input by about 0.14 V against 0.05 V on the schematic.

Ramp node wiring of about 160 fF
   The extracted ramp nodes carried 150 to 170 fF of wiring against the 10 fF estimate, which, from the slope of the ramp, would have cut the trim step and the trim range by about 11% and taken the range below 40 mV. Part of it couples to nodes that follow the ramp (the other ramp, the switch's drain). The ramp capacitor was cut from 44 to 34 units, and a 22 ns copy of the vtc deck run on the extraction at tt_1p20V_27C gave a slope of 102 mV/ns, against 101 mV/ns for the 44-unit schematic.

Ramps differ by 0.9% in slope
   The n rows sit at the outside of the array, next to the ring, so rampn carries about 10 fF more to vss than rampp (68 against 58 fF in the extraction at commit 27e3c10), and core n ramps about 0.9% slower. This moves the offset by about 2 mV, which the trim takes up, and leaves the linearity alone. It is not mended.

Trim range short on the extracted core
   With the core simulated from its extraction at commit 715987a, the trim bench gave -39.35 and +37.28 mV at tt_1p20V_27C, against the specification's 40 mV, and uneven steps (31.0 ps for the first step, 20.8 ps from code 15 to 16). The extraction showed the ramps coupled to each other by 38 fF, and each plate net carrying 47 to 181 fF besides its units, most of it to other plates and to vss, which every conversion charges from vref and dumps at reset. The coupling from each plate net to its own ramp ran from 4% of the group of 16 to 9% of the unit. The array was redrawn in rows with a vss shield between the sides (``doc/vtc_core.rst``). The ramps leave the array on opposite sides, the plate lines run under their own trim row to switch rows that face the array, and the ramp capacitor was cut from 34 to 30 units. In the extraction at commit 27e3c10 the ramps couple by less than 0.1 fF, each plate net carries 9 to 41 fF, and the coupling from every group's plates to its ramp lies between 3.0 and 3.3% of the group.

Row array with 32 ramp units, span short of the aim
   The first row array kept 32 ramp units and had its plate lines on metal4. The trim bench on that working copy (before commit 13607cd) gave -42.91 and +41.64 mV at tt_1p20V_27C, a largest step of 2.87 mV, a step spread of 4.04% and 10.17 ps/mV, which leaves 0.14 mV on the 41.5 mV margin row at the high end. The ramp capacitor was cut to 30 units, with a dummy pair in the spare places of the ramp rows.

Steps compressed toward the top code on the extraction, open
   At commit 27e3c10 the trim bench (``signoff sim signoff/intvtc.toml trim --corner C --samples 0``) gave a step spread of 3.98% at tt_1p20V_27C, 3.25% at ff_1p32V_m40C, 5.10% at ss_1p08V_110C and 3.46% at ss_1p08V_m40C, against the 2% of ``trim_steps_even``. Copies of the trim bench's deck from the 32-unit working copy above at tt_1p20V_27C were run with the extraction's wiring capacitors removed by class. With none of them the spread was 1.36%, with only those on the ramps 0.78%, with the ramps' and the ramp current path's (sources, drains, vbp, vbc) 0.83%, with the ramps' and the comparators' 1.79%, with all but the plates' capacitors to other nets 2.31%, and with all 4.04%. About 1.7% therefore comes from the charge that the plate wiring draws from vref, and about 1% from the comparator's own wiring. The first has a floor, since each line must run from the far half of its row to the exit, so moving the plate lines from metal4 to metal3 only cut core n's plate capacitance to nets that do not follow the plates from 80 to 74 fF. The schematic alone (``signoff sim signoff/intvtc.toml trim --corner C --samples 0 --schematic``) gives 1.61% at tt_1p20V_27C with 32 units on that working copy and 3.35% at ss_1p08V_110C with 30 units at commit 13607cd, so the row cannot be met by the layout alone at the hot slow corner.

Trim not monotonic at the slow corners on the extraction, open
   At ss_1p08V_110C the extracted core at commit 27e3c10 gave steps of 50, -46, 101 and -48 ps between codes 15 and 19, where the two comparators fire within about 50 ps of each other, and a largest step of 8.31 mV (8.12 mV at ss_1p08V_m40C). The jump also moves the middle code and inflates the gain fitted at code 16 (12.17 and 13.02 ps/mV), so the trim span in mV comes out short there (-35.87 and +28.55 mV at ss_1p08V_110C). The drawing at commit 715987a does the same (6.91 mV, not monotonic), so it is not caused by the new array. A copy of that corner's deck at commit 13607cd with the comparators' wiring capacitors removed from the extraction was monotonic with steps of 29.7 to 31.9 ps, and one without the wiring of the shared bias and reset lines (vbc, vbt, vbp, rst, rstb) still jumped. The comparator's own wiring thus lets one firing disturb the other. This waits for the comparator's redesign and redraw.

Whole channel
-------------

Operating point failed at ss_1p08V_m40C and ff_1p32V_m40C
   The chain bench stopped before its transient with "timestep too small" on the iref node, after gmin and source stepping had failed, although the same front end converged alone. The 64 sampler latches and 96 cross-coupled stages give Newton many bistable nodes. A shunt of 1 pS from every node to ground let gmin stepping finish at ss_1p08V_m40C but not at ff_1p32V_m40C, and nodesets on the bias lines did not help either. A shunt of 100 pS (``rshunt=1e10`` in the simulator options of ``signoff/intvtc.toml``) lets source stepping finish at ff_1p32V_m40C. It loads each node with 0.1 nA per volt, which is negligible against every bias current of the channel. Starting the reference current from zero instead was rejected, because the Wilson mirror then takes more than 100 ns to come up.

Supply power 1.566 mW at typical
   The first whole-channel run (chain bench at tt_1p20V_27C) drew 1.566 mW against the specification's 1.5 mW. A split of the supply by block showed the comparators at about 0.2 mW against 0.08 mW in the plan, the bias block at 65 uW, and the line, replica, samplers and trees at about 0.93 mW against 0.65 mW. Three changes followed: the comparator tail was brought back to its planned 25 uA with a second stage that turns off once it has fired, the bias block's extra branches were cut to 2.5 uA, and the line's pull-ups were cut off during reset. The same bench then gave 1.135 mW (``chain.power_mw``).

Trimmed offset of one mismatch sample at 12.5 mV, open
   The offset bench over the 10 fixed-seed samples at tt_1p20V_27C gave untrimmed offsets from -11.8 to +53.8 mV, against a sigma of 4 mV in the plan. Sample 3 lies beyond the trim span, so its search ends at code 31 and 12.5 mV remains (``offset.trimmed_mv``). A copy of that sample's code-16 deck from the offset bench, with the ramps saved and run at zero input (2026-12-21, 21:00 UTC), showed comparator P firing 259 ps after its ramp crossed its input and comparator N 845 ps after, while the two ramp slopes agreed within 1%. The comparator's delay, set by a slow first stage into a second stage of near-minimum devices, is therefore what mismatch moves. An earlier comparator, with a stronger latch and before its second stage was cut for power, kept all 10 samples between -1.1 and 1.7 mV after trim. The fix is a decision time that mismatch cannot stretch (a regenerative latch that fires a fixed time after the crossing, or larger second-stage devices). This is the first recorded attempt at the row, which stays on the pending list.
