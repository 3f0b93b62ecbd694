Design notes
============

Each design failure met while building the channel is kept here with its cause and fix. Figures name the bench and corner that printed them.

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
