Drawn core
==========

vtc_core is drawn by ``layout/vtc_core.tcl``, which Magic runs in batch (``make layout``) to write ``build/layout/vtc_core.gds``. Every transistor and capacitor is placed from the kit's generators (``sg13g2::sg13_lv_nmos``, ``sg13g2::sg13_lv_pmos``, ``sg13g2::cap_cmim``), and the wires are painted directly by the script. ``doc/vtc_core.png`` is a plot of that GDS, made by ``scripts/layout_png.py``.

Floorplan
---------

The capacitor array sits on the centre line. Core p's plate switches, ramp core and comparator are placed leftwards from it in that order, and core n's are their mirror image on the right. Between the array and each side's plate switches, a plate channel carries that side's plate lines. Each ramp leaves the array on a TopMetal1 bus at the array's edge and runs on a TopMetal1 line just above its own side's parts. Above that, a channel of metal5 tracks runs over all parts, and the two ramp source devices sit above the channel.

==================  ==============================  ====================================================
cell                script                          contents
==================  ==============================  ====================================================
comparator          ``layout/comparator.tcl``       one comparator and its load resistors, four rows
ramp_core           ``layout/ramp_core.tcl``        one ramp core without its source device, two rows
trim_array          ``layout/trim_array.tcl``       the plate switches of one array, a row a group
ramp_source         ``layout/ramp_source.tcl``      both source devices, interdigitated
capacitor_array     ``layout/capacitors.tcl``       the units of both ramp capacitors and both arrays
==================  ==============================  ====================================================

Each script keeps its sizes and its row order at the top, so a part can be redrawn alone once its schematic changes. The sizes must then be changed in both places, since lvs compares them.

Rows and channels
-----------------

``layout/draw.tcl`` draws the transistor parts. Each device gets its own guard ring (a ptap ring tied to vss, or an ntap ring in its own nwell tied to the device's bulk), so the comparator's input pair keeps its body on the tail. Devices stand in rows. Below each row a channel of metal3 tracks collects the sources, drains and rings on metal2 stubs, and above it a second channel collects the gates. A net found in more than one channel, or leaving the part, rises on metal4 near the middle of its connections, and the part's outside nets end at its top edge, where the channel of the core picks them up.

The plates of the switch rows are the exception. Each plate leaves on its own row's metal3 track at the side of the part that faces the array, so that no plate runs past the other rows. The switch rows stand from the bottom in the order 0, 1, 2, 3, 4 and the half unit, which puts the large groups next to the array's trim rows, and the array is placed at the height that makes the plate channel shortest.

Comparator
----------

The comparator stands in four rows. The top row holds the input pair and its tail source m1, the second holds the two load resistors and the second stage's source m4, the third the second-stage pair, the mirror, the trip copy m12 and the hold and release devices, and the bottom row the diodes, the clear devices and the output inverter.

The input pair m2 and m3 is drawn as one 24-finger device in a single ntap ring tied to tail. Each finger pair has its drain between two sources, and the finger pairs run a b b a a b b a a b b a, so both halves share one centroid and every drain stripe has a source stripe on each side. The second-stage pair m5 and m6 is drawn the same way with one finger pair each. The two rppd loads (1 um by 30 um, straight) come from the kit's generator as one cell, with both resistors 0.48 um apart in the same orientation inside the generator's ptap ring. The cell is laid on its side, and both a and b leave from the same end. The resistors are generated with ``bar 0`` (CntB.h1). Magic writes no EXTBlock over rppd, so ``layout/draw.tcl`` sets a ``MASKHINTS_EXTBLOCK`` rectangle 0.18 um around the poly (Rppd.d), and the GDS carries it on 111/0.

In the pair, both tail sources and m5/m6, the sources are also the bulk. They run down to the device's own ring on metal1 and carry no via or stub (``comparator_tied``), so the drain stubs stand 1.26 um apart with no source stub between them. The comparator's tracks are 0.7 um apart against 0.5 um in the other parts. A channel's tracks stand from the bottom up in the order in which their nets first appear along the row. The rows are ordered so that trip is the top track of the third row's lower channel, next to its drains, and of the bottom row's upper channel just below, which holds the inverter's gates.

The extracted wiring on the internal nets of comparator P, summed from the capacitors of ``build/extracted/vtc_core.spice`` after ``signoff extract signoff/vtc_core.toml`` at commit e614d4c:

=========  =========  ==============================
net        wiring fF  largest part
=========  =========  ==============================
a          12.4       4.9 to tail, 4.0 to b
b          11.5       4.0 to a, 3.5 to tail
trip       9.5        4.1 to vss, 3.2 to vdd
up         9.1        6.8 to vss
down       10.3       6.8 to vss
mirror     7.8        4.0 to vss
tail       22.0       4.9 to a, 3.9 to vss
tail2      12.4       5.1 to vss
=========  =========  ==============================

The a track lies beside the tail track and the b track beside the vdd track, which leaves a 0.9 fF more than b. Both comparators are drawn alike (core n's is the mirror image), so the difference adds the same offset to both.

Capacitor array
---------------

Every capacitor is a 2.83 um square cap_cmim unit (about 12.5 fF), except the half unit of each array (2 um square). The array holds 16 columns by 8 rows inside a ring of dummy units. From the bottom the rows belong to n, n, p, p, p, p, n and n, and each side has two ramp rows and two trim rows:

====  ====  ==========  =============================================
row   side  use         neighbours
====  ====  ==========  =============================================
0     n     ramp        ring below, row 1 at 5.6 um
1     n     trim        shield above
2     p     trim        shield below, row 3 at 5.6 um
3     p     ramp        row 4 at 4.4 um
4     p     ramp        row 5 at 5.6 um
5     p     trim        shield above
6     n     trim        shield below, row 7 at 5.6 um
7     n     ramp        ring above
====  ====  ==========  =============================================

A TopMetal1 vss shield runs between the two sides, 7.4 um from row to row, so the two ramps do not couple (under 0.1 fF in the extraction). Both sides share the array's centroid. The lower trim row of each side holds, from that side's exit inwards, the unit, the group of 2, the group of 4, the group of 8 and the group of 16, one unit of each group of two or more in each row. The upper trim row is its point mirror about the array's centre, with the half unit in the unit's place, so every group of two or more units shares the centroid too. The units of one group in a row share one merged metal5 bottom plate. The trim rows sit 5.6 um from the ramp rows so that their plates face the ramp units' vss plates across 1.6 um.

Each side's ramp rows carry a TopMetal1 strap that leaves over the ring, p to the left and n to the right, to a bus beside the array. The ring unit under a strap is shorted to the ramp. Each trim unit reaches the ramp row next to it on a TopMetal1 bridge, so no strap passes over a trim row. The ramp capacitor has 30 units on each side, and the two spare places of the ramp rows are dummies: a vss dummy at the far end of the lower ramp row, and its mirror at the exit end of the upper one, shorted to the ramp under the strap.

Every group's plate lines start at the exit end of each of its strips and run on metal3 under the units of their own row to the edge, where they pass under a vss metal5 patch below the ramp bus and enter the plate channel. There a metal3 riser for each net joins the lines from both trim rows and the switch row's track. In the extraction each plate net carries 9 to 41 fF besides its units, and the coupling from a group's plates to its own ramp lies between 3.0 and 3.3% of the group's capacitance for every group (4.2% for the half unit).

The two ramp source devices (116 fingers of 5 um by 0.3 um each) are drawn as two rows of 116 fingers. Their drains run p p n n along the first row and n n p p along the second, so both devices share one centroid.

Results
-------

Figures from ``signoff run signoff/vtc_core.toml`` in the clean-clone CI run of commit 77a65af (2026-12-23), which gave SIGNOFF PASS (drc, lvs, pex, the linearity row and the layout fault):

====================  =============  =============  =============  =============
figure                tt_1p20V_27C   ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
====================  =============  =============  =============  =============
vtc.linearity_pct     0.0597         0.0883         0.0465         0.0592
vtc.gain_ps_per_mv    10.16          10.69          11.65          9.533
====================  =============  =============  =============  =============

The same run gave ``vtc_core.area_um2`` = 62592 and ``vtc_core.wiring_fF`` = 2408 (in ``report.json``). The area is about twice the plan's 0.03 mm², because every device carries its own ring and the plate switches stand in long rows.

The trim bench on the extracted core, in the same CI run (``signoff run signoff/intvtc.toml``), gave:

======================  =============  =============  =============  =============
figure                  tt_1p20V_27C   ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
======================  =============  =============  =============  =============
trim.low_mv             -43.44         -43.70         -44.76         -42.40
trim.high_mv            43.06          43.01          44.76          41.79
trim.step_mv            2.884          2.900          2.979          2.832
trim.step_spread_pct    1.808          2.952          0.126          2.523
trim.monotonic          1              1              1              1
======================  =============  =============  =============  =============

The step spread misses its 2% row at ss_1p08V_110C and ff_1p32V_m40C and stands on ``signoff/pending``; its three attempts are in ``doc/design_notes.rst`` (trim divider and drawn core). An earlier extraction (commit 27e3c10) had steps that jumped by about 50 ps between codes 15 and 19 at the slow corners, where the two comparators fire within about 50 ps of each other; that came from the comparator's slow clear and was mended with it.

The layout fault (``tests/faults/trim_unit_on_wrong_plate.patch``) joins one unit of core n's 16-unit group to the 8-unit plate, and lvs refuses it.
