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

   That bench hung one ramp core on vbp and vbc. Loaded as in the channel, with both ramp cores, both comparators on vbt and the line's 88 foot gates on vbl, it gives 7.65% at tt_1p20V_27C, 8.49% at ss_1p08V_110C, 7.78% at ss_1p08V_m40C and 6.54% at ff_1p32V_m40C (``signoff sim signoff/intvtc.toml bias --samples 0`` on commit 64fc0a2), which leaves 1.5 points of margin at ss_1p08V_110C. Copies of that deck at tt_1p20V_27C with one group of loads at a time put it on the second ramp core (7.66%), while the comparators or the feet alone leave the 0.11% of the single core.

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

Threshold sigma of 17.5 mV from near-minimum loads
   This is the second attempt at ``offset_trimmed_mismatch``. Thirty copies of the first cut, each with its own mismatch draw, on one 100 mV/ns ramp from a bench source at tt 1.2 V 27 C (a scratch deck outside the project), gave a threshold sigma of 17.5 mV and delays from 0.37 to 1.07 ns. The diode loads, latch, copies and mirror of 0.04 to 0.2 um² each had 9 to 20 mV of threshold mismatch, and a device that carries the pair's current refers its mismatch to the input by its transconductance over the pair's, which is near 1 for NMOS in moderate inversion. The first stage now works into rppd loads, whose mismatch refers as 0.1 mV, and its output drives a second PMOS pair into NMOS diodes, where the first stage's gain of about 3 divides their mismatch. The same scratch deck gives a sigma of 3.8 mV. On the core's own ramps the comparator bench gives a threshold sigma of 3.39 mV for comparator P and 3.48 mV for comparator N over its 30 fixed-seed samples (``signoff sim signoff/intvtc.toml comparator --corner tt_1p20V_27C --samples 30 -j 3`` on commit dd0095c). The offset bench over the 10 locked samples gives untrimmed offsets from -7.67 to +3.19 mV and trimmed offsets from -0.87 to +1.18 mV, so the search never reaches the end of the trim span (``signoff sim signoff/intvtc.toml offset --samples 10 -j 3``, same commit).

NMOS loads sized for matching, tried and dropped
   With diode loads of 2 x 0.75 um and copies of the same size behind a 32 um pair at a 50 uA tail, the sigma was 3.1 mV but the delay 1.0 ns, since each output carried about 35 fF. At a 100 uA tail with 2 x 0.3 um diodes the lag fell to 0.38 ns but the sigma rose to 6.2 mV, of which the diodes gave 5.3 mV and the copies 3.9 mV (same scratch deck, mismatch on one device group at a time).

Early threshold of the single-ended mirror, dropped
   The trip node's balance against the PMOS mirror gave the 100 uA version a systematic threshold of about -19 mV at typical, and it fired with its ramp 28 mV below its input at ss_1p08V_110C. Its delay read 0.19 ns at typical although it lagged the ramp by 0.38 ns. Behind the poly-loaded first stage the same offset is divided by the gain and lies between -1 and +7 mV.

Cross-coupled pair on the second-stage diodes, tried and dropped
   Pairs at 1.2 to 1.5 times the diodes added 17 to 30 mV of hysteresis to the threshold and slowed the decision to 0.75 to 0.93 ns. The cross-coupled hold is now the keeper on trip, which forms a latch with the output inverter and holds fire until rst.

Second-stage tail switched off once fired, dropped
   A PMOS switch in the 40 uA tail, opened by fire, saved 41 uA of the 239 uA that both comparators draw, but its drain step reached vbt through the tail device's gate. The firing comparator then moved the other one's delay while that one was still deciding, and ``vtc.linearity_pct`` rose from 0.10 to 0.24% at tt_1p20V_27C with a 5 ps ripple in the residuals (vtc bench on commit f6e9a88 with and without the switch). Only the trip stage's mirror is switched off.

Largest trim step 2.99 mV with the new comparator
   The poly-loaded input pair loads the ramp about 3% less than the first cut's at ss_1p08V_m40C, so the gain there fell from 12.09 to 11.74 ps/mV and ``trim.step_mv`` rose from 2.89 to 2.99 mV (trim bench at the four corners on commit f6e9a88). At ff_1p32V_m40C the load hardly moved and ``trim.high_mv`` stayed at 41.2 mV. The ramp capacitors went from 19.3 to 19.5 um square, which gives a largest step of 2.96 mV at ss_1p08V_m40C and a high end of 40.77 mV at ff_1p32V_m40C (commit dd0095c).

Delay 0.71 ns at typical, second attempt
   ``comparator.delay_ns`` is 0.71 ns at tt_1p20V_27C and 0.79, 0.82 and 0.62 ns at ss_1p08V_110C, ss_1p08V_m40C and ff_1p32V_m40C (``signoff sim signoff/intvtc.toml comparator -j 3`` on commit dd0095c), against 0.35 ns at typical and 0.5 ns at every corner. The first stage lags the ramp by about 0.2 ns, because the pair's drains and the poly loads put about 24 fF on each output, the second stage adds 0.15 ns and the trip node about 0.3 ns. Over the variants tried, a lower sigma cost a longer lag at the same current. Doubling both tails shortened the lag only from about 0.72 to 0.66 ns (scratch deck), since the second stage and the trip node hardly speed up with it, and the faster NMOS-loaded first stage missed the sigma by 1.5 times. The rows cannot be met by sizing alone within the power. The next step is to store the offset during the reset pulse, which leaves the devices free to be sized for speed.

Comparator power 0.29 mW at typical
   Both comparators of the second attempt drew 239 uA at tt_1p20V_27C (``comparator.supply_ua``, commit dd0095c), against about 72 uA for the first cut. The bench took that figure from the drain currents of the comparators' vdd devices by instance name, which the extracted core does not have, so the bench no longer prints a supply figure and the current is now given from a separate run (below).

Figures for the third attempt
   The figures in the entries below, unless they name a ``signoff sim`` run, come from a scratch copy of the comparator bench (outside the project) with the 30 pF vref decoupling of the vtc bench and both comparators on a vdd source of their own, whose current is averaged over the zero-input conversion (21 to 31 ns). That copy gives 0.712 ns and 232 uA for the second attempt's comparator at tt_1p20V_27C, against 0.712 ns from ``signoff sim`` of the bench with 10 pF on vref on commit e5e367d. In that comparator a and b crossed 0.23 ns after the ramp crossed its input, up and down 0.33 ns after, and fire rose 0.68 ns after.

Trip node behind two mirrors
   In the second attempt the second stage's diodes, their copies and the PMOS mirror put three nodes between the first stage and trip, and trip swung from 1.14 V to the inverter's threshold near 0.45 V. The third attempt tried a five-device second stage: trip is the drain of the pair device on b, against an NMOS mirror of the device on a, so the b side reaches trip directly. With the second attempt's first stage this alone gave 0.61 ns and 198 uA, since the switched trip mirror and its current are gone.

Narrow input pair of the same area, tried and dropped
   A 12u/0.5u pair halves the drain capacitance on a and b but also the transconductance at 25 uA. In an AC deck of the first stage with its second-stage load the gain fell from 3.25 to 2.11 and the -3 dB frequency rose from 0.90 to 1.48 GHz, so the gain-bandwidth stayed near 3 GHz and the delay moved only from 0.71 to 0.70 ns.

First stage at 75 uA
   At a fixed pair the first stage's gain-bandwidth grows with its tail: 2.9 GHz at 50 uA with 8 kohm loads, 4.0 GHz at 75 uA with 5.3 kohm (gain 2.87) and 5.1 GHz at 100 uA with 4 kohm (gain 2.61), from the same AC deck. With a 30u copy of the vbt diode for 75 uA, a and b cross about 0.16 ns after the ramp does instead of 0.23 ns. With the five-device second stage and a 1u/1u output inverter this gave 0.54 ns at 245 uA. On the second attempt's circuit the same change, with a 1 um long inverter NMOS, gave 0.69 ns at 285 uA.

Cascode in the first stage, tried and dropped
   PMOS cascodes with their gates on vss would keep the pair's drain capacitance off a and b, but their sources sat near 0.45 V, so at a 0.25 V input the pair left saturation and the gain fell from 3.25 to between 2.1 and 2.8 (AC deck). There is no headroom for a cascode between a 0.18 V input and 0.2 V loads at 1.08 V.

Output inverter threshold near the trip node's rest level, dropped
   In the five-device stage trip rests near the second stage's tail node (0.72 to 0.8 V) rather than at vdd, because the device that feeds it enters triode. A stronger inverter PMOS moves the threshold toward that level and shortens the delay (2u/0.5u: 0.40 ns, 3u/0.4u: 0.39 ns at typical), but the threshold follows vdd while the rest level follows the PMOS threshold voltage. At ff_1p32V_m40C the 2u/0.5u inverter fired 0.12 to 0.15 ns after the crossing in two conversions and 2.25 ns late in the third, after rising partway before the crossing, and 3u/0.4u fired before it. The same two gave 0.62 and 0.68 ns at ss_1p08V_m40C (the second with a 4u/0.2u second-stage pair and a stronger restore device). A 1u/1u inverter gave 0.50 ns at typical, 0.68 ns at ss_1p08V_m40C and 0.33 ns at ff_1p32V_m40C. A 1.5u/0.7u inverter fired cleanly at every corner.

Stronger hold device, dropped
   A 1 um hold device on trip, against the 1 um restore device, left fire stuck high through the reset pulse, so no conversion was measured. 
Three-inverter output with an early hold, dropped
   A small first inverter with a low threshold, whose output drove the hold device, and two larger inverters after it gave 0.55 ns at typical and 0.78 ns at ss_1p08V_m40C, because trip had to fall further before the first inverter switched.

Threshold sigma of 4.32 mV with a small second stage
   With a 3u/0.15u second-stage pair and a 2u/0.4u mirror the delay was 0.44 ns at tt_1p20V_27C, 0.63 and 0.64 ns at ss_1p08V_110C and ss_1p08V_m40C and 0.25 ns at ff_1p32V_m40C, but ``comparator.threshold_mv`` had a sigma of 4.32 mV for comparator P and 3.70 mV for comparator N (``signoff sim signoff/intvtc.toml comparator -j 3 --schematic`` on commit 4b9343b), against at most 4 mV. The mirror's threshold mismatch (about 4.4 mV for each 0.8 um² device) reaches the input as its transconductance over the second-stage pair's, divided by the first stage's gain of 2.9, and the small pair's about 3.3 mV is divided by that gain alone. With the pair at 4u/0.2u and the mirror at 2u/0.8u the delay grew by about 65 ps at typical and 56 ps at ss_1p08V_m40C (scratch deck), and the sigma fell to 3.28 mV (below).

Offset storage during the reset pulse, not built
   The second attempt proposed storing the offset during the reset pulse. Throughout that pulse the ramp is held at 0 V while the input sits at 0.18 to 0.33 V, so the pair is fully steered and there is no balanced point to store. Storing the offset at the operating point would need the ramp side of the pair moved onto the input during the pulse, through a switch in series with the ramp node or on the plate of a coupling capacitor, and the charge of that capacitor at the input voltage (about 25 fC for 100 fF) would then land on the ramp node when the pulse ends, moving the ramp's start by an amount that follows the input. The settling would also have to finish within the 1.0 to 1.6 ns pulse at the slow corners. It was judged not to fit in this attempt and was not simulated.

Five-device comparator, best delay found, dropped
   The fastest comparator of the third attempt that held the threshold sigma had the 75 uA first stage, the five-device second stage on 40 uA with a 4u/0.2u pair and a 2u/0.8u mirror, the 0.3 um hold device and the 1.5u/0.7u inverter. ``comparator.delay_ns`` was 0.506 ns at tt_1p20V_27C, 0.717 ns at ss_1p08V_110C, 0.693 ns at ss_1p08V_m40C and 0.288 ns at ff_1p32V_m40C, and ``comparator.threshold_mv`` had a sigma of 3.28 mV for comparator P and 2.89 mV for comparator N over 30 samples (``signoff sim signoff/intvtc.toml comparator -j 3 --schematic`` on commit 2f5ac34). Both comparators drew 247 uA at typical in the scratch deck, and 231 to 266 uA over 10 of its mismatch samples.

   It was dropped for two failures. The vtc bench gave ``vtc.linearity_pct`` of 5.75% at ss_1p08V_m40C, against at most 3% (0.14, 0.10 and 0.20% at the other corners, ``signoff sim signoff/intvtc.toml vtc --corner NAME -j 1 --schematic`` on the same commit), while the second attempt's comparator gives 0.04% at that corner in the same bench. Core P's fire times over the 13 levels were no longer evenly spaced (0.30 ns for the first 12.5 mV step, 0.06 ns near zero input), and the ramp itself had changed: its slope between 2.5 and 3.0 ns after the clock edge ran from 94 to 116 mV/ns depending on the input, before any comparator had fired. The likely cause is the first stage's tail, whose 75 uA leaves little headroom at 1.08 V and -40 C as the tail node rises with the ramp, so the pair's load on the ramp node changes with its input, but this was not confirmed. The offset bench also failed on 3 of its 10 samples (5, 7 and 9), where the operating point found no solution by gmin or source stepping and the bench stops on the warning (``signoff sim signoff/intvtc.toml offset --corner tt_1p20V_27C --samples 10 -j 3 --schematic``, same commit). At DC the ramp core and its comparator form a loop, and the solver must find the point where fire sits between the rails. The second attempt's comparator can also rest with fire latched high, because fire switches its trip mirror off, which is likely why its operating points converge. Operating points of the same 79 decks with a 2 um restore device failed on 3 other decks, and with a 2u/0.5u inverter converged on all of them, but that inverter fires before the crossing at ff_1p32V_m40C, so no sizing fixed this reliably. The nominal offset bench gave ``offset.trimmed_mv`` of 1.605 mV, against 1.608 mV with the second attempt's comparator on the same schematic.

Delay rows, third attempt, open
   This is the third attempt at ``comparator_delay`` and ``comparator_delay_typical``. The comparator kept is the second attempt's, because the only faster one found that held the sigma broke the linearity and the offset bench (above). Its figures on the current bench are in the next entry.

   The delay is out of reach within 250 uA for both comparators and a threshold sigma of 4 mV, for these reasons, given for the five-device comparator. The first stage is a single pole, and its lag behind a ramp equals its time constant, its gain over its gain-bandwidth. The gain must be near 3, because it divides the second stage's and the mirror's mismatch, which already take the sigma to 3.3 mV, and the gain-bandwidth is set by the pair's transconductance over about 23 fF on each output, most of it the drains of the 6 um² pair that matching needs. That gives 4.0 GHz at 75 uA and a lag of 0.16 ns at typical. After it, trip must move about 0.3 V to the inverter's threshold, driven by a current that grows linearly from the crossing, so the time goes as the square root of the trip node's capacitance times that swing over the second stage's transconductance, the first stage's gain and the ramp slope, which is about 0.3 ns at typical. Both parts shorten only as the current grows, and doubling both tails would take both comparators near 460 uA. A latch does not help at these currents, because its time constant (about 20 fF over 0.2 mS, 0.1 ns) needs about 0.45 ns to resolve a few mV, and a latch that exists before the crossing holds the state the ramp left it in, since each ramp starts 0.18 to 0.33 V below its input, which is the 17 to 30 mV of hysteresis of the second attempt. The tails cannot be switched off after firing to spend more current while deciding, because every tail hangs on the shared vbt. A slow-corner delay of 0.5 ns would need about 0.35 ns at typical, at the ratio of 1.37 to 1.42 between the slow corners and typical of the five-device comparator.

   The schematic carries no wire load on the comparator's internal nets. The extraction of the drawn core gave them 6 to 17 fF, so a drawn comparator will be slower than these figures.

Comparator figures of the kept circuit
   The kept circuit is the second attempt's. These are its figures on the schematic with the bench's vref decoupling at 30 pF, all on commit 3747224: the comparator bench from ``signoff sim signoff/intvtc.toml comparator -j 2 --schematic``, the vtc bench from ``signoff sim signoff/intvtc.toml vtc --corner NAME -j 1 --schematic`` and the trim bench from ``signoff sim signoff/intvtc.toml trim --corner NAME --samples 0 -j 1 --schematic`` at each corner.

   ========================  ============  =============  =============  =============
   figure                    tt_1p20V_27C  ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
   ========================  ============  =============  =============  =============
   comparator.delay_ns       0.712         0.799          0.817          0.620
   vtc.linearity_pct         0.031         0.095          0.044          0.053
   vtc.gain_ps_per_mv        8.71          9.21           10.06          8.16
   trim.low_mv               -49.24        -50.17         -50.33         -48.13
   trim.high_mv              49.03         49.58          50.57          47.81
   trim.step_mv              3.26          3.34           3.35           3.17
   trim.step_spread_pct      0.75          2.05           0.63           1.01
   trim.monotonic            1             1              1              1
   ========================  ============  =============  =============  =============

   Over the comparator bench's 30 samples the threshold sigma is 3.61 mV for comparator P and 3.94 mV for comparator N. The offset bench over its 10 samples (``signoff sim signoff/intvtc.toml offset --corner tt_1p20V_27C --samples 10 -j 2 --schematic``, same commit) gives untrimmed offsets from -5.61 to +9.07 mV and trimmed offsets from -0.95 to +1.57 mV, and 1.61 mV without mismatch. Both comparators draw 232 uA at typical in the scratch deck. The trim steps of 3.17 to 3.35 mV and the nominal trimmed offset of 1.61 mV exceed the trim and stretch limits on the schematic alone, because the ramp capacitors are sized for the extracted core's ramp wiring, which the schematic lacks. The gain is 8.7 ps/mV at typical for the same reason. The five-device comparator gave the same gain (8.67 ps/mV) and nominal trimmed offset (1.605 mV) there, so neither comes from the comparator.

Threshold sigma of 4.27 mV on the extracted core
   ``comparator_threshold.threshold_mv`` had a sigma of 4.265 mV for comparator P and 4.45 mV for comparator N over the 30 samples, and the two thresholds were correlated by 0.47, so a large part moved both comparators together. Copies of the bench's sample decks (scratch decks outside the project) split it. With the bias block's mismatch switched off (``mm_ok=0``) the sigma was 2.42 mV and the correlation gone. Runs at typical without mismatch, each with one bias device's gate shifted by its own one-sigma threshold mismatch, moved the threshold by 1.39 mV for the vbt diode (1u by 0.5u), 1.16 mV for its 1.7u copy, 1.02 mV for the Wilson's quarter-current diode, 0.92 mV for the sink diode and 0.75 mV for the Wilson's input device, and by 0.13 mV or less for the rest. The sink diode, the vbc and vbt copies and the vbt diode now have four times the area, with the vbt branch at 10 uA into a 4u diode. The comparator tails run 5 to 12% above their earlier current over the corners, and the bias block draws 7.5 uA more. The sigma is 3.44 mV for comparator P and 3.20 mV for comparator N (``signoff sim signoff/intvtc.toml comparator_threshold --corner tt_1p20V_27C -j 4``, commit 1d30bcf). The Wilson's own devices are left as they are, because their widths set the ramp current's ratio to iref.

Trim divider
------------

vref lost about 15 mV at every reset
   The reset pulled the ramps down while the selected plates were still on vref, two gates late, and the two plate switches overlapped. The trim steps came out uneven (2.2 to 2.9 mV). The vref switch now follows nor(plateb, bitb) and the vss switch nand(plate, bit), and the lower of two series reset devices waits two gates. The drop is now about 3 mV.

Largest trim step 3.08 mV at 112 uA
   The step was over the specification's 3 mV. The ramp source was raised to 11.6 times the Wilson diode (116 uA) and the ramp capacitor to 19.3 um square (about 0.56 pF) to hold the gain near 10 ps/mV. The largest step is now 2.89 mV (``trim.step_mv``).

Trim steps compressed toward the top code
   The trim bench at tt_1p20V_27C gave steps of 28.9 ps at the bottom code falling to 27.3 ps at the top, with 1.6 mV of margin left at the top of the span. Copies of that bench's deck (commit 9263e52) with the ramps probed showed the comparator delay flat at 616 ps over all 32 codes, so the compression was in the ramps. Two causes were found. First, the selected plates draw charge from vref as they lift (vref fell 9 mV at code 31) and give it back while the ramps rise, so at core N's crossing vref was still 2.7 mV low and rising at about 6 mV/ns, by amounts that grow with the code. Second, the cascode drains rise with the ramps and lifted vbc by 9 mV through the cascode gates, the source node followed, and vbp rose 1.4 mV, so the ramp current fell about 3% during a conversion and the late crossings of the low codes saw less current than the early ones. With ideal 2 nF capacitors placed on vref, or on vbp and vbc, in those copies as probes only, the spread of the mean step of codes 0 to 8 against codes 23 to 31 was 3.21% as built, 0.80% with vref held, 2.73% with the bias lines held and 0.42% with both. The vbc decoupling was raised from 1.3 to about 5 pF and the vref decoupling from 10 to 30 pF, which gave 1.58% in the same deck. 20 pF gave 1.98% and 40 pF 1.41%, and a vbc capacitor of 13 pF gained only 0.07%. The larger vref capacitor adds about 0.013 mm² of MIM at the top level, outside the core.

Top of the span 0.12 mV short at ff_1p32V_m40C after the bias change
   The clean-clone CI run of commit a4843d6 failed on the own row trim_high_margin: ``trim.high_mv`` was 41.38 mV at ff_1p32V_m40C against 41.5, where the run of commit 8fca043 had 41.63. The gear deck of commit 68181ba at the same corner on the same circuits gave 41.42 mV, so the bias change of commit 1d30bcf, the only change to the trim bench's circuits since commit 8fca043 other than comments, took about 0.2 mV (the KLU option added to the deck in between moved the trim figures by 0.003 mV or less, Bench CPU time), and the trapezoidal trim deck 0.04 mV. That corner has the smallest steps because its cap_bcs MIM corner shrinks the trim units and the ramp capacitor alike while the core's wiring and junctions on the ramp node stay, and its top steps are compressed by 2.4% (the vref recovery above). The ramp capacitor's share of the node was cut: copies of the CI run's extracted trim decks with the 64 ramp units at 3.06 um and 3.03 um instead of 3.10 um gave 41.79 and 42.14 mV at ff_1p32V_m40C, with largest steps of 2.979 and 2.994 mV at ss_1p08V_m40C, against 2.950 mV at 3.10 um. The units are now 3.06 um (9.36 um2), which leaves 0.29 mV at the top of the span and 0.021 mV under the 3 mV step, since each 0.01 um of the unit's side moves the first by 0.10 to 0.12 mV and the second by 0.005 to 0.007 mV in these runs. The same side had left 3.004 mV at ss_1p08V_m40C before the bias change (Drawn core, Trim span of 47 mV once the switch closed on time). ``signoff sim signoff/intvtc.toml trim -j 8`` on the redrawn core gave a span of -42.40/+41.79 mV and a largest step of 2.832 mV at ff_1p32V_m40C, 2.979 mV at ss_1p08V_m40C, and over the 10 fixed-seed samples at tt_1p20V_27C largest steps of 2.862 to 2.921 mV, all monotonic; drc, lvs and pex of signoff/vtc_core.toml passed on it. The crossing corners were run again with the trim bench alone (doc/crossings.rst).

Trim fault patch out of date after the capacitor change
   The clean-clone CI run of commit 77a65af had every row met or on the pending list, but failed its faults check: the planted trim fault's patch (``tests/faults/trim_bits_swapped.patch``) carried three ramp capacitor lines as context, still at 3.1 um, so it no longer applied. Its context lines now follow the 3.06 um units (commit de5c441), and the CI run of commit 39e5714 caught the fault through trim_monotonic again. A change to cells/vtc_core.spice near core N's trim array must be checked with ``patch --dry-run`` against both fault patches.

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

Replica of 28 stages
   The comparator that was kept fires 0.73 ns after its crossing at ss_1p08V_m40C on the schematic, against the 0.5 ns the sampling deadline was planned with, and its extraction fires later still. Each replica stage moves the sampling edge by one stage delay, about 105 ps at the slow corners, so the replica was cut from 31 to 28 stages (commit 376f0bb), which takes about 0.32 ns off the deadline there and moves the zero-input code down by about three. The chain bench on the extracted core at commit c3d4fbe (``signoff sim signoff/intvtc.toml chain --corner ss_1p08V_m40C,tt_1p20V_27C --samples 0``) gives a zero-input code of 27 at tt_1p20V_27C and 26 at ss_1p08V_m40C, with staircase codes from 10 to 44 at typical, so the code no longer sits in the middle of the line, and the staircase keeps 9 codes of room at the low end. The settling row still fails at ss_1p08V_m40C (see Extracted channel with the redrawn comparator, under drawn core). ff_1p32V_m40C and ss_1p08V_110C were not run with 28 stages.

Replica of 26 stages
   With the fire clear described under the whole channel, the chain bench at ss_1p08V_m40C still came within about 0.1 ns of the settling row in copies of its deck. The replica was cut from 28 to 26 stages (commit 0043297), which takes about 0.21 ns off the sampling edge at the slow corners. The tdc bench (``signoff sim signoff/intvtc.toml tdc --samples 0``, commit 0043297) gives a zero-input code of 26 at tt_1p20V_27C and ss_1p08V_m40C, ``tdc.stop_path_ns`` of 2.21 and 3.08 ns and ``tdc.tree_mismatch_ps`` of 5.99 and 7.91 ps, with tau unchanged at 75.5 and 105.1 ps. The bench had still probed the stop tree's input at the 31st replica stage, and is generated again from the netlist.

Faster samplers, tried and dropped
   The last output settles 0.18 ns after the last sampler clock at typical and 0.31 ns at ss_1p08V_m40C, most of it in the sampler at the edge of the code, whose input is smallest. With the 4 um header, doubling the regenerative pair moved ``tdc.settle_path_ns`` from 2.754 to 2.765 ns at typical for 26 uW more, and doubling the output latch as well gave 3.394 ns. The sampler was left as it was.

Pull-up on outn during reset, tried and dropped
   An NMOS pull-up on outn during reset saved 113 uW but added 5 ps to the stage and left about 220 uW of reset current.

Unused start-tree leaves, kept
   Removing the start tree's unloaded leaves saved 35 uW, but the tree mismatch rose from 6.2 to 7.2 ps at typical, and it was already 9.9 ps at ss_1p08V_110C. The trees stay identical.

Line wiring from the planned floorplan
   The tdc's netlist carried no wiring on any net, although it holds the channel's longest nets, draws about 40% of its power and sets the sampling deadline. ``scripts/tdc_netlist.tcl`` now puts a capacitor on every tap, replica node, splitter output, tree branch, trunk and leaf, and on the reset line and vbl, sized from the planned row of 88 stage columns at a 5 um pitch and the flow platform's capacitance per um of Metal2 and Metal3: 1.18 fF on each tap and replica rail, 7.8 fF on each leaf, 59 fF on each trunk and 89 fF on the reset line. The tdc bench's tau rose from 75.5 to 87.2 ps at tt_1p20V_27C and from 105.1 to 121.3 ps at ss_1p08V_m40C, and its stop path from 2.87 to 3.33 ns there (``signoff sim signoff/intvtc.toml tdc --corner tt_1p20V_27C,ss_1p08V_m40C`` on commits d4d0d1f and f0144e1). The 1.18 fF on a tap thus weighs about 15% of the stage's load, more than the plan's 11 fF of devices a tap would give. The chain bench on the extracted core then read 1.519 mW at tt_1p20V_27C against the specification's 1.5 mW, and a settling margin of 0.047 ns at ss_1p08V_m40C against the project's 0.5 ns (commit f0144e1). Both are mended by the reset at the end of the period (Clock generator).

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

Reset at the end of the period
   The one-shot reset after each rising edge held the ramps until 0.85 to 1.39 ns after the edge (``chain.reset_end_ns`` under the whole channel, Replica of 24 stages), and the line, once the samplers had been clocked, ran on towards its end, so each stage past the code charged its taps' wiring for nothing. With the line's wiring this left the power and settling rows missed. The reset is now a latch in the clock generator. The tdc raises ``done`` from the stop tree's first leaf through two inverters (the same first inverter loads the start tree's leaf), the latch is set by ``done`` only while clk is low, and the rising edge clears it. The ramps are therefore released 0.14 to 0.31 ns after the edge (``clock_gen.reset_end_ns``), the line is cleared once the code is held, and the samplers hold the code through the reset as they held it through the pulse. Every bench that holds the core without the tdc stands in for ``done`` with a pulse 8 ns after each edge, high from the start so that the first conversion follows a reset, and moves its inputs and trim bits 0.6 ns before the edge, inside the reset. The chain bench on the extracted core then read 1.405 mW at tt_1p20V_27C and a settling margin of 1.21 ns at ss_1p08V_m40C (commit d24f972), and every row holds where it held before, in ``make signoff`` on a clean clone of commit 176072c (README). The comparator's delay, a listed miss, moved by at most 0.014 ns, and the trim's step spread now misses at ss_1p08V_110C alone (2.55%). This was the first attempt at both rows. The clock generator and the benches' stand-ins follow an earlier working copy that was not landed, without its over-range deadline. The latch starts no reset until ``done`` rises, so a conversion in which core P fires after the period has ended also delays the next conversion's reset. Inputs beyond the range were not simulated with this reset.

Failures of the latch-driven reset in the earlier working copy
   The working copy that the reset follows met three failures on its way, recorded here from its own runs, whose commits were not landed. Its first latch-driven clock generator timed the plate gap with two inverters of 0.3 um channels, which gave 0.48 ns between the reset's end and the plates at ss_1p08V_m40C against the plan's 0.1 to 0.3 ns. The gap stages got short channels and the plate pull-up 10 um, and the gap is now 0.11 to 0.28 ns (``clock_gen.gap_ns`` in the schematic run of commit d24f972). Its first trim deck held the bench's ``done`` low before the first edge, so the warm-up conversion started without a reset, and the largest step read 3.019 mV at ss_1p08V_m40C. Every bench's stand-in is now high from the start, and the largest step is 2.956 mV there (run X of the README). Its offset bench read ``pfirst`` 9.5 ns after each edge, after the bench's ``done`` had started the reset and cleared the arbiter, so every search ended at code 0. It now reads ``pfirst`` 7.5 ns after the edge.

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

Trim not monotonic at the slow corners on the extraction
   At ss_1p08V_110C the extracted core at commit 27e3c10 gave steps of 50, -46, 101 and -48 ps between codes 15 and 19, where the two comparators fire within about 50 ps of each other, and a largest step of 8.31 mV (8.12 mV at ss_1p08V_m40C). The jump also moves the middle code and inflates the gain fitted at code 16 (12.17 and 13.02 ps/mV), so the trim span in mV comes out short there (-35.87 and +28.55 mV at ss_1p08V_110C). The drawing at commit 715987a does the same (6.91 mV, not monotonic), so it is not caused by the new array. A copy of that corner's deck at commit 13607cd with the comparators' wiring capacitors removed from the extraction was monotonic with steps of 29.7 to 31.9 ps, and one without the wiring of the shared bias and reset lines (vbc, vbt, vbp, rst, rstb) still jumped. The comparator's own wiring thus lets one firing disturb the other. This waits for the comparator's redesign and redraw. The redrawn comparator did the same, and the cause was its slow clear through the comparator's wiring on ``fire``, mended by xm22 (see Comparator output not cleared within the reset pulse).

Redrawn comparator at 1.18 ns on the extraction
   The first drawing of the redesigned comparator (commit b4d7ad6) matched the schematic, but the comparator bench on its extraction (``signoff sim signoff/intvtc.toml comparator -j 2``) gave ``comparator.delay_ns`` of 1.179 ns at tt_1p20V_27C, 1.338 ns at ss_1p08V_110C, 1.363 ns at ss_1p08V_m40C and 1.012 ns at ff_1p32V_m40C, against 0.712 to 0.817 ns on the schematic, and a threshold of 118 mV at typical. Copies of that bench's typical deck, each with the extracted capacitors of some nets of both comparators removed, gave 0.635 ns with none of the comparator's wiring, 0.808 ns without up, down, mirror, trip, supply and release, 0.919 ns without trip alone (18.9 fF), 1.001 ns without a and b (about 20.8 fF each), 1.059 ns without up and down, 1.124 ns without mirror and 1.093 ns without tail and tail2, so trip costs about 14 ps for each fF. Two causes were found. Trip reached four channels, and its track lay deep in a channel of nine tracks, so its stubs were 8 to 11 um long. In the input pair, the generator's metal2 on the source stripes and the source stubs beside every drain stub gave a 10.8 fF to tail. The sources of the pair, m5/m6 and both tail devices are now joined on metal1 to their own ring, trip stays within two adjacent channels as the top track of each, and the tracks are 0.7 um apart. Trip fell to 9.5 fF, a and b to 12.4 and 11.5 fF, and the delay to 0.972 ns at typical (commit e614d4c, figures under Comparator on the extracted core).

Extracted channel with the redrawn comparator
   With the redrawn comparator merged (commit c3d4fbe, lvs passes), ``signoff sim signoff/intvtc.toml comparator --samples 0`` gave ``comparator.delay_ns`` of 0.972, 1.094, 1.126 and 0.836 ns at tt_1p20V_27C, ss_1p08V_110C, ss_1p08V_m40C and ff_1p32V_m40C, and a run with two mismatch samples at typical gave a threshold sigma of 2.17 mV (two samples only; the 30-sample row was not run). The trim bench (``trim --samples 0``) gave -44.54/+40.29 mV, a largest step of 2.99 mV and a step spread of 1.87% at tt_1p20V_27C, but not monotonic; -46.09/+45.39 mV, 3.09 mV and 2.10% at ff_1p32V_m40C, monotonic; and at ss_1p08V_110C and ss_1p08V_m40C spans of -41.88/+8.29 and -30.95/+14.74 mV with steps of 21.0 and 17.6 mV, not monotonic. The slow-corner fault seen at commit 27e3c10 (one comparator's firing disturbing the other when both fire close together) is thus worse with the redrawn comparator. The chain bench (``chain --corner ss_1p08V_m40C,tt_1p20V_27C``) gave codes 10 to 44, a settling margin of 2.53 ns and 1.429 mW at tt_1p20V_27C, and at ss_1p08V_m40C a margin of -0.19 ns (core P fires 6.45 ns after the clock edge, samplers 9.80 ns, settled 10.19 ns) with a staircase that is not monotonic. Not yet found: which coupling of the comparators' wiring carries the disturbance (the next step is the copy of the deck with the wiring capacitors of one net class at a time removed, as at commit 27e3c10), and how the 0.7 ns for the settling row is to be won at ss_1p08V_m40C (a faster ramp from a larger ramp current, which keeps the trim's lift in mV, is the candidate). All rows are on the pending list with these figures. The cause of both was found later in the comparator's slow clear, which held the ramp switches off after the reset by a time that depended on the previous conversion (see Comparator output not cleared within the reset pulse, and Ramps held off by the comparators' slow clear, under whole channel).

Comparator output not cleared within the reset pulse
   The trim bench on the extracted core at commit b40a2fa (``signoff sim signoff/intvtc.toml trim --corner ss_1p08V_110C --samples 0``) gave steps of 23 ps from code 1 to 15, then codes 16 to 26 alternating by about 240 ps between odd and even, and every code from 27 up 246 ps low. A copy of that deck with the comparator and ramp switch nodes saved showed both comparators' delays equal (1.085 to 1.090 ns), but ``fire`` still at 0.6 to 0.7 V when ``rst`` fell, 1.3 ns after the clock edge. Only the 0.3 um output nmos pulls ``fire`` down, and ``trip`` rises slowly through xm19 against the keeper xm16, which ``fire`` itself holds on. The ramp switch closes on nor(rst, fire), so it closed 0.3 to 1 ns after the reset, at a time set by the previous conversion (``on`` of core P at 0.42 V against 0.26 V for core N, 0.5 ns after the reset in the odd codes). The same copy with a 1 um nmos from ``fire`` to vss, gated by ``rst``, added to the extracted netlist was monotonic at all four corners, with steps of 29.4 to 31.5 ps from code 1 up at ss_1p08V_110C (34.5 ps from code 0, see Largest step at code 0 from the bench's order of codes). The comparator now has that device (xm22, also drawn), and ``fire`` is low before the reset ends.

Trim span of 47 mV once the switch closed on time
   With the ramp switch closing at the end of the reset, the trim bench on a working copy of commit b40a2fa with xm22 drawn (before commit 8fca043) gave spans of -47.6/+47.1 mV at tt_1p20V_27C, -48.3/+46.9 mV at ss_1p08V_110C, -49.0/+49.0 mV at ss_1p08V_m40C and -46.3/+46.0 mV at ff_1p32V_m40C, with largest steps of 3.18 to 3.50 mV. The gain fitted at code 16 had been inflated by the late switch (10.17 ps/mV at typical with 32 ramp units before, against 9.35 ps/mV now), which had hidden the span. Copies of the extracted deck with 7 units of 8.0 um2 added to each ramp gave -44.4/+43.3 mV and 2.92 mV at ss_1p08V_110C (largest step after code 1), +/-45.0 mV and 2.96 mV at ss_1p08V_m40C, and -42.8/+42.5 mV and 2.83 mV at ff_1p32V_m40C. The ramp capacitor is now 32 units of 3.06 um, then 3.10 um (9.61 um2, about 38.4 of the trim's units), in the places that dummies held before. The larger plates leave gaps of 0.1 um in each ramp row, so the array script closes the metal5 holes between four plates of one net. The first size left ss_1p08V_m40C at 3.004 mV for the largest step, the second one gives the figures below.

   .. list-table::
      :header-rows: 1

      * - ``signoff sim signoff/intvtc.toml trim --samples 0`` on commit 8fca043
        - tt_1p20V_27C
        - ss_1p08V_110C
        - ss_1p08V_m40C
        - ff_1p32V_m40C
      * - low_mv
        - -43.21
        - -43.47
        - -44.31
        - -42.17
      * - high_mv
        - 42.87
        - 42.80
        - 44.33
        - 41.63
      * - step_mv
        - 2.873
        - 2.920
        - 2.968
        - 2.820
      * - step_spread_pct
        - 1.63
        - 3.08
        - 0.22
        - 2.22
      * - monotonic
        - 1
        - 1
        - 1
        - 1
      * - fit_gain_ps_per_mv
        - 10.26
        - 10.90
        - 11.80
        - 9.65

   The vtc bench on the same commit gave linearity of 0.060, 0.095, 0.050 and 0.060% and gains of 10.26, 10.77, 11.78 and 9.65 ps/mV at the same corners (4.62% at ss_1p08V_110C before). The step spread stays above 2% at ss_1p08V_110C and ff_1p32V_m40C (``trim_steps_even``, third attempt already recorded).

Largest step at code 0 from the bench's order of codes
   The trim bench ran its warm-up conversion at code 16 and then code 0, so code 0 was the only code measured right after a jump of 16 codes. At ss_1p08V_110C its step was 34.5 ps against 31.5 ps for the next one. The same deck with the warm-up at code 0 gave 31.8 ps, so a jump of 16 codes leaves about 3 ps (0.3 mV) in the next conversion. Which node carries it (vref or a bias line) was not isolated. With a static trim every conversion follows one at the same code, so the bench now warms up at code 0, and settles one conversion at code 16 before its two gain points. The trim search must likewise discard the first conversion after each code change.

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

Ramps held off by the comparators' slow clear
   At ss_1p08V_m40C the comparator's output falls through its 0.3 um pull-down only once its trip node has been restored, about 0.6 ns after rst rises. Copies of the chain bench's deck cut to three conversions (-150 mV, +150 mV and the ramp conversion, not kept) showed firep still at 0.66 V when rst fell 1.41 ns after the clock edge. The ramp switch's gate is the NOR of rst and fire, so the ramps started about 2.25 ns after the edge instead of about 1.8 ns, and core P crossed its input 0.27 ns later than in the vtc bench, whose fire nets lack the channel's 8 fF of estimated wiring. The same fire level at the end of rst also leaves the comparator's hold device close to latching it again. The tdc was made to pull its start and stop inputs low through a 1 um NMOS while rst is high (commit 0043297). That clear was later replaced by xm22 in the comparator itself (commit cabaaeb, see Replica of 24 stages). In those copies core P then fired 0.56 ns earlier at ss_1p08V_m40C, and at ss_1p08V_110C it fired at 5.43 ns against 6.39 ns in the chain bench before. In copies of the vtc bench's deck with the same devices added on the fire nets, the firing times moved by 0.04 ns at tt_1p20V_27C and not at all at ff_1p32V_m40C, and the power rose by 1.3 uW at typical.

   The vtc, trim, comparator and offset benches load the fire nets with the arbiter and a stand-in for the tdc's first inverter, without the tdc's clear, so on commit 0043297 their figures still showed the slow clear. The comparator's own clear (xm22) reaches every bench. In a copy of the vtc bench's deck at commit 0043297 with the clear added, ``vtc.linearity_pct`` fell from 4.62 to 0.09% at ss_1p08V_110C and from 3.36 to 0.05% at ss_1p08V_m40C, and ``vtc.gain_ps_per_mv`` rose from 8.67 to 9.79 and from 9.65 to 10.72 ps/mV.

Larger ramp current, not used
   A larger ramp current would shorten the ramp's travel by the same fraction, so about 20% more current would have been needed for the 0.7 ns at ss_1p08V_m40C before the clear was found. The gain falls by the same fraction, which would take it from 8.7 to about 7.2 ps/mV at ss_1p08V_110C, and ±150 mV already spans only about ±12.4 codes there against the ±13 codes that the corner ENOB budget assumes. The supply power would rise by about 56 uW to about 1.485 mW at typical. These figures are estimated from the bench figures above and were not simulated.

Shorter reset pulse, not used
   At ss_1p08V_m40C the ramps waited for fire to clear, not for rst, so a shorter pulse gave nothing there without the clear. With the clear the ramps are down within about 1.1 ns of the edge, but the benches without the tdc would then end rst with fire above half the supply, where the comparator can latch again. The pulse was left at 1.15 ns at ss_1p08V_m40C.

Sampling deadline with the fire clear
   The events of the chain bench's ramp conversion with the fire clear and a 26-stage replica (``signoff sim signoff/intvtc.toml chain --corner C --samples 0`` on commit 0043297) are below. The columns marked before are the same bench on commit c3d4fbe at ss_1p08V_m40C, and on commit b40a2fa, whose circuits are those of c3d4fbe, at ss_1p08V_110C.

   .. list-table::
      :header-rows: 1

      * - event (ns after the clock edge)
        - tt_1p20V_27C
        - ss_1p08V_110C
        - ss_1p08V_m40C
        - ff_1p32V_m40C
        - ss_1p08V_110C before
        - ss_1p08V_m40C before
      * - reset ends (``chain.reset_end_ns``)
        - 1.02
        - 1.29
        - 1.38
        - 0.85
        - 1.29
        -
      * - trim plates move (``chain.plate_ns``)
        - 1.24
        - 1.63
        - 1.65
        - 0.99
        - 1.63
        -
      * - core P fires at +150 mV (``chain.fire_ns``)
        - 4.78
        - 5.41
        - 5.79
        - 4.25
        - 6.39
        - 6.45
      * - samplers clocked (``chain.sample_ns``)
        - 7.02
        - 8.52
        - 8.92
        - 6.07
        - 9.72
        - 9.80
      * - code settled (``chain.settle_ns``)
        - 7.23
        - 8.87
        - 9.29
        - 6.96
        - 10.08
        - 10.19
      * - margin to the next edge (``chain.settle_margin_ns``)
        - 2.77
        - 1.13
        - 0.71
        - 3.04
        - -0.08
        - -0.19

   The staircase is now strictly increasing at every corner, with codes from 8 to 43 at tt_1p20V_27C, 13 to 39 at ss_1p08V_110C, 12 to 40 at ss_1p08V_m40C and 5 to 45 at ff_1p32V_m40C, no error in ``first``, and a zero-input code of 26 (25 at ff_1p32V_m40C). Before, at ss_1p08V_110C, the codes ran 10 17 19 22 24 27 29 27 34 32 34 36 with one error in ``first``. ``chain.power_mw`` is 1.409 mW at typical (1.429 mW before). ``signoff sim signoff/intvtc.toml bias --samples 0`` on the same commit gives an overshoot of 0.11 to 0.50% over the four corners. The vtc bench's figures are unchanged by construction and are given in the entry on the clear.

Replica of 24 stages
   The fire clear moved from the tdc into the comparator (xm22, see Comparator output not cleared within the reset pulse, under drawn core), and the tdc's own clear was removed (commit cabaaeb). With the ramp capacitor of 32 larger units the ramps run about 8% slower, and the chain bench on commit cabaaeb (``signoff sim signoff/intvtc.toml chain --samples 0``) gave a settling margin of 0.35 ns at ss_1p08V_m40C (core P fired 6.15 ns after the clock edge, against 5.79 ns with the 30-unit capacitor). The replica was cut from 26 to 24 stages, which moves the sampling edge about 0.21 ns earlier at the slow corners and the codes down by two. A larger ramp current would have kept the codes in place, but it moves the bias block's Wilson ratio or the drawn ramp sources, and was not tried. The events of the ramp conversion with the circuits of commit 60f6571 are below.

   .. list-table::
      :header-rows: 1

      * - event (ns after the clock edge)
        - tt_1p20V_27C
        - ss_1p08V_110C
        - ss_1p08V_m40C
        - ff_1p32V_m40C
      * - reset ends (``chain.reset_end_ns``)
        - 1.02
        - 1.29
        - 1.39
        - 0.85
      * - trim plates move (``chain.plate_ns``)
        - 1.24
        - 1.63
        - 1.65
        - 0.99
      * - core P fires at +150 mV (``chain.fire_ns``)
        - 5.09
        - 5.73
        - 6.15
        - 4.54
      * - samplers clocked (``chain.sample_ns``)
        - 7.18
        - 8.64
        - 9.07
        - 6.23
      * - code settled (``chain.settle_ns``)
        - 7.43
        - 9.16
        - 9.44
        - 6.41
      * - margin to the next edge (``chain.settle_margin_ns``)
        - 2.57
        - 0.84
        - 0.56
        - 3.59

   The staircase is strictly increasing at every corner, with codes from 4 to 42 at tt_1p20V_27C, 9 to 38 at ss_1p08V_110C, 8 to 39 at ss_1p08V_m40C and 2 to 45 at ff_1p32V_m40C, no error in ``first``, and a zero-input code of 23 or 24. ``chain.power_mw`` is 1.408 mW at typical. The margin at ss_1p08V_m40C is 0.06 ns above the row, and the low end at ff_1p32V_m40C is one code above it.

Chain bench CPU time
   The chain bench took 28.9 to 34.2 minutes a corner in a clean-clone CI run on another machine of this kind, and the extracted core will add nodes. Matrix loading, which is device evaluation, takes about 91% of the analysis time, so the cost follows the number of Newton iterations. The codes need the accuracy of gear steps of 10 ps: a 5 ps gear run read the same codes, while gear at 50 ps, trapezoidal steps of 30 or 50 ps, or gear with reltol 1e-3 or a truncation tolerance (trtol) of 20 or 50 each moved one to four codes by one toward the middle, because the line's stage delay comes out long (local runs at tt_1p20V_27C on the cells of commit 3c8ee7a, not kept). The deck now takes trapezoidal steps of at most 20 ps with reltol 1e-3 and trtol 2.1, which allows three times gear's truncation error and is taken back by the trapezoidal rule's smaller error constant, and it solves with KLU in place of SPARSE. In one ``signoff sim`` run at tt_1p20V_27C, with the previous deck (commit 9263e52) and the new one (commit fd6560a) as two benches of a configuration outside ``signoff/``, the previous deck took 1362 s and the new one 598 s of ngspice's analysis time (a ratio of 0.44) in 59,577 and 32,151 Newton iterations, although the new deck runs one conversion more. Both read the same code and ``first`` on all 14 conversions, and their power figures are 1.1530 and 1.1536 mW. The other corners were not run with the previous deck. There the new deck reads the same codes as the same deck at reltol 1e-4 and trtol 7 (commit c3bb599), except code 6 at ff_1p32V_m40C (29 against 28). The new deck's longest run at the four corners took 10.4 minutes (ff_1p32V_m40C), and the bench's ``minutes`` is set to 30 for a slower machine.

Bench CPU time
   A clean-clone CI run took 3658 s on eight cores. One ``signoff sim signoff/intvtc.toml BENCH --corner tt_1p20V_27C --samples 0`` run of each bench on commit b40a2fa used 491 s of CPU for trim, 383 s for offset, 195 s for vtc, 100 s for comparator and 647 s for chain, and under 11 s for bias, clock_gen, arbiter and input_mux. With every corner, the samples and the fault that reruns trim_monotonic, that adds up to about 375 CPU minutes, of which trim takes 147, offset 101, comparator 57 (30 of its 34 runs are threshold samples), chain 43 and vtc 26 (the vtc bench runs again in signoff/vtc_core.toml). The tdc bench (531 s) and the other block benches have no row, so CI does not run them.

   Three changes were kept. The 30 threshold samples run a bench of their own (``comparator_threshold``), which is the comparator deck stopped 7 ns into its zero-input conversion. The comparator decks take steps of at most 10 ps instead of 5 ps. The trim, vtc, comparator and offset decks solve with KLU. Every printed figure stayed within 0.11% of the previous deck, as the table shows. The "before" column is commit b40a2fa and the "after" column commit b8508bb, both from ``signoff sim`` at tt_1p20V_27C (``--samples 0``, or ``--samples 10`` and ``--samples 30`` for the threshold sigma).

   .. list-table::
      :header-rows: 1

      * - figure
        - before
        - after
      * - ``comparator.delay_ns``
        - 0.97196
        - 0.97184
      * - ``comparator.threshold_mv``
        - 102.73
        - 102.70
      * - threshold sigma, seeds 1 to 10 (mV)
        - 3.9088
        - 3.9085
      * - ``vtc.linearity_pct``, ``vtc.gain_ps_per_mv``
        - 0.6586, 9.1775
        - 0.6586, 9.1775
      * - ``trim.low_mv``, ``trim.high_mv``
        - -44.535, 40.289
        - -44.535, 40.289
      * - ``trim.step_mv``
        - 2.9885
        - 2.9855
      * - ``trim.step_spread_pct``, ``trim.monotonic``
        - 1.8732, 0
        - 1.8732, 0
      * - ``offset.trim_code``, ``offset.trimmed_mv``, ``offset.untrimmed_mv``
        - 17, 0.4293, 3.1581
        - 17, 0.4293, 3.158

   Each threshold sample agreed within 0.036 mV on seeds 1 to 10. Over the row's 30 samples the new bench gives a sigma of 4.224 mV. A comparator run fell from 100 s to 63 s of CPU, and a threshold sample from about 102 s (11 runs in 1121 s) to about 43 s (30 in 1284 s). The machine was shared and its load rose from about 5 to 13 during these runs, so the smaller gain of KLU was measured with ngspice alone on copies of the decks that ``signoff sim`` wrote at tt_1p20V_27C on commit b40a2fa, with and without ``klu`` in the options. There KLU took the vtc deck from 205 s to 195 s and the trim deck from 514 s to 449 s, and the offset bench fell from 383 s to 349 s.

   Larger steps were tried and dropped, since the linearity and the trim step spread move with the step size. On the same copies, a step cap of 20 ps took the vtc deck from 205 s to 143 s, but moved ``vtc.linearity_pct`` to 0.6693, and a cap of 12.5 ps moved it to 0.6628. On the trim deck, caps of 15 and 20 ps moved ``trim.step_spread_pct`` to 1.7955 and 1.8481, and trapezoidal steps at reltol 1e-3 with a 20 ps cap halved the time but moved it to 1.9275. The estimate after the change is about 315 CPU minutes, of which trim takes 129, offset 93, chain 43, comparator 26 and vtc 25.

   The CI run of the previous hand-in took 49 minutes (2944 s) on eight cores, against the aim of 45, with trim and offset the largest shares. The trim, vtc, offset and threshold decks now take the chain bench's integration: trapezoidal steps with reltol 1e-3 and trtol 2.1, capped at 20 ps (30 ps in the offset bench's search decks). Both versions ran side by side on commit 68181ba with its uncommitted bench changes, one ``signoff sim signoff/intvtc.toml trim offset vtc comparator_threshold --corner tt_1p20V_27C,ss_1p08V_110C --samples 0 -j 4`` each, with the eight runs sharing the cores. The wall time of each run fell from 413 to 222 s (trim, tt_1p20V_27C), 395 to 211 s (trim, ss_1p08V_110C), 302 to 135 s and 464 to 211 s (offset), 169 to 87 s and 163 to 85 s (vtc) and 33 to 21 s and 31 to 19 s (threshold), and the user CPU of the whole run from 1971 to 990 s. The figures moved by at most:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt_1p20V_27C, gear 10 ps / trapezoidal
        - ss_1p08V_110C, gear 10 ps / trapezoidal
      * - ``trim.low_mv``, ``trim.high_mv``
        - -43.007 / -42.995, 42.630 / 42.589
        - -43.254 / -43.222, 42.567 / 42.560
      * - ``trim.step_mv``
        - 2.8569 / 2.8642
        - 2.8908 / 2.9128
      * - ``trim.step_spread_pct``
        - 1.7457 / 1.8299
        - 3.0828 / 2.9829
      * - ``vtc.linearity_pct``, ``vtc.gain_ps_per_mv``
        - 0.0584 / 0.0582, 10.265 / 10.264
        - 0.0858 / 0.0889, 10.806 / 10.806
      * - ``offset.trim_code``, ``offset.trimmed_mv``
        - 17 / 17, -1.3533 / -1.3540
        - 17 / 17, -1.5025 / -1.5164
      * - ``comparator.threshold_mv`` (P, N)
        - 90.233 / 90.192, 89.762 / 89.726
        - 97.022 / 97.020, 96.472 / 96.469

   The trim deck's per-code time differences agreed within 0.3 ps at tt_1p20V_27C and within 0.7 ps at ss_1p08V_110C (code 30). The offset bench over mismatch samples 1 to 3 at tt_1p20V_27C (``--samples 3 -j 3``, both versions side by side) found the same codes (18, 18, 19), with trimmed offsets within 0.016 mV and untrimmed offsets within 0.01 mV, in 150 to 159 s a run against 318 to 355 s. A trapezoidal trim deck capped at 10 ps took as long as gear at 10 ps (412 s a run) and gave a step of 2.8989 mV and a spread of 3.19% at ss_1p08V_110C, so the step spread carries about 0.1 point of the integration method itself at any step, which is why it moved in the runs above; the 20 ps deck's shifts are within that. The step spread row stays missed at ss_1p08V_110C either way (2.98 to 3.19%), and the earlier decision against this deck, on a 0.05-point move of the spread, is taken back for that reason.

   The tdc deck took the same integration when its zero-input code became a row of its own, since the bench then runs at every corner in CI and in the replica fault. Its gear deck at 10 ps and the trapezoidal deck capped at 20 ps, each from one ``signoff sim signoff/intvtc.toml tdc --corner tt_1p20V_27C`` run on commit 4bf5320 with the machine shared, took 470 s and 233 s of wall time. Both read the same seven codes (4 to 44) and a zero-input code of 24, with tau at 75.525 and 75.529 ps, the stop path at 2.056 and 2.060 ns and the tree mismatch at 5.97 and 6.42 ps. The print step stays at 10 ps, because the deck reads its codes by index after ``linearize``.

Trimmed offset of one mismatch sample at 12.5 mV
   The offset bench over the 10 fixed-seed samples at tt_1p20V_27C gave untrimmed offsets from -11.8 to +53.8 mV, against a sigma of 4 mV in the plan. Sample 3 lies beyond the trim span, so its search ends at code 31 and 12.5 mV remains (``offset.trimmed_mv``). A copy of that sample's code-16 deck from the offset bench, with the ramps saved and run at zero input (2026-12-21, 21:00 UTC), showed comparator P firing 259 ps after its ramp crossed its input and comparator N 845 ps after, while the two ramp slopes agreed within 1%. The comparator's delay, set by a slow first stage into a second stage of near-minimum devices, is therefore what mismatch moves. An earlier comparator, with a stronger latch and before its second stage was cut for power, kept all 10 samples between -1.1 and 1.7 mV after trim. The fix is a decision time that mismatch cannot stretch (a regenerative latch that fires a fixed time after the crossing, or larger second-stage devices). This was the first recorded attempt at the row. The second, the poly-loaded comparator described under Comparator, holds all ten samples within 1.2 mV after trim (``signoff sim signoff/intvtc.toml offset --samples 10`` on commit dd0095c), and the row is met.

Real-number model
-----------------

Line delay read after the samplers' clock
   A line deck that took the stage delay over taps 5 to 35 at zero firing-time difference gave 77.0 ps at tt_1p20V_27C, against 75.5 ps from the tdc bench's code slope, so the model's gain would have read 2% low. The stages that the start edge passes after the samplers' clock are about 8% slower (74.8 ps a stage over taps 4 to 23, 81 ps over taps 24 to 63), because the samplers' kickback loads their taps, and no code is read from them. ``benches/line.sp`` now sets core N 1 ns ahead and takes the delay over taps 4 to 28, which the edge passes before the clock at every corner. The figures are from ngspice runs of copies of the tdc and line decks with the header and netlist that ``signoff sim`` wrote at tt_1p20V_27C, on the circuits of commit 4bf5320.

Short mode leaves charge on vref
   In a first trim deck of the model bench, which read code 0 in short mode before the single bits, code 1 read 2.9 ps late and the smallest trim bit came out at 3.17 mV instead of 2.88 mV (``signoff sim signoff/intvtc.toml model --corner tt_1p20V_27C`` on that first cut, with the circuits of commit 4bf5320). In short mode both comparators' inputs hang on vref, whose 30 pF behind 1 kohm holds their kickback for about three conversions. ``benches/trim_bits.sp`` now reads short mode last, on its second conversion, as the offset bench's search does.

Short-mode shift read at code 0
   The plan puts core N's half unit on vref in short mode only, so that the search flips half a step before the normal-mode null. The model bench's trim deck reads short mode at code 0 0.96 to 0.99 mV above normal mode at the four corners (``model.trim_half_mv``, ``signoff sim signoff/intvtc.toml model`` at the four corners on commit d4fb806), where the half unit's share of the ramp node would give about 1.4 mV. That figure holds everything that differs between the two modes (the half unit, the input mux's path and the comparators' kickback on vref), and it was not split further. It is read at code 0, where core P's 15.5 units against core N's 0.5 make it follow vref and the kickback on it, and near the codes where the search flips the shift is larger, close to the half step that the unit's area gives. On the transistors the offset after trim stays within 1.4 mV at the four corners and over the 10 fixed-seed samples (offset bench), and the synthesized search leaves -1.40 to +1.25 mV (doc/trim_loop.rst). The model takes the measured shift, so the fsm bench's sweep leaves -2.60 to +1.66 mV with the model's noise, inside its tolerance of half a step plus three times that noise.
