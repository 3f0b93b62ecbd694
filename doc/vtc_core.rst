Drawn core
==========

vtc_core is drawn by ``layout/vtc_core.tcl``, which Magic runs in batch (``make layout``) to write ``build/layout/vtc_core.gds``. Every transistor and capacitor is placed from the kit's generators (``sg13g2::sg13_lv_nmos``, ``sg13g2::sg13_lv_pmos``, ``sg13g2::cap_cmim``), and the wires are painted directly by the script. ``doc/vtc_core.png`` is a plot of that GDS, made by ``scripts/layout_png.py``.

Floorplan
---------

The capacitor array sits on the centre line. Core p's comparator, ramp core and plate switches are placed leftwards from it, and core n's are their mirror image on the right. A channel of metal5 tracks runs above all of them, and the two ramp source devices sit above the channel.

==================  ==============================  ================================================
cell                script                          contents
==================  ==============================  ================================================
comparator          ``layout/comparator.tcl``       one comparator and its load resistors, four rows
ramp_core           ``layout/ramp_core.tcl``        one ramp core without its source device, two rows
trim_array          ``layout/trim_array.tcl``       the plate switches of one array, a row a group
ramp_source         ``layout/ramp_source.tcl``      both source devices, interdigitated
capacitor_array     ``layout/capacitors.tcl``       the units of both ramp capacitors and both arrays
==================  ==============================  ================================================

Each script keeps its sizes and its row order at the top, so a part can be redrawn alone once its schematic changes. The sizes must then be changed in both places, since lvs compares them.

Rows and channels
-----------------

``layout/draw.tcl`` draws the transistor parts. Each device gets its own guard ring (a ptap ring tied to vss, or an ntap ring in its own nwell tied to the device's bulk), so the comparator's input pair keeps its body on the tail. Devices stand in rows. Below each row a channel of metal3 tracks collects the sources, drains and rings on metal2 stubs, and above it a second channel collects the gates. A net found in more than one channel, or leaving the part, rises on metal4 near the middle of its connections, and the part's outside nets end at its top edge, where the channel of the core picks them up.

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

Every capacitor is a 2.83 um square cap_cmim unit (about 12.5 fF), except the half unit of each array (2 um square). The array holds 12 columns by 11 rows in the order p n n p p n n p p n n p, inside a ring of dummy units whose plates are tied together (to vss, or to the ramp where a column's strap passes). Each side's 66 units (34 of the ramp capacitor, 16, 8, 4, 2 and 1 of the trim groups and the half unit) are placed in pairs that are point-symmetric about the array's centre, so every group of two or more units shares the array's centroid, and the unit and the half unit of each side sit at the centre. The top plates of a column join on a TopMetal1 strap, which lands on its ramp's track in the channel. The bottom plates reach metal4 lines under their column and rise to the channel.

The two ramp source devices (116 fingers of 5 um by 0.3 um each) are drawn as two rows of 116 fingers. Their drains run p p n n along the first row and n n p p along the second, so both devices share one centroid.

Results
-------

Figures from ``signoff run signoff/vtc_core.toml -j 2`` at commit e45c633, which gave SIGNOFF PASS (drc, lvs, pex, the linearity row and the layout fault):

====================  =============  =============  =============  =============
figure                tt_1p20V_27C   ss_1p08V_110C  ss_1p08V_m40C  ff_1p32V_m40C
====================  =============  =============  =============  =============
vtc.linearity_pct     0.2167         0.7791         0.6492         0.1845
vtc.gain_ps_per_mv    10.44          11.14          12.31          9.78
====================  =============  =============  =============  =============

The same run gave ``vtc_core.area_um2`` = 68845 and ``vtc_core.wiring_fF`` = 2946 (in ``report.json``). The area is over twice the plan's 0.03 mm², because every device carries its own ring and the plate switches stand in long rows.

The layout fault (``tests/faults/trim_unit_on_wrong_plate.patch``) joins one unit of core n's 16-unit group to the 8-unit plate, and lvs refuses it.
