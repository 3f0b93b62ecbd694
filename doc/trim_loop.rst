Trim loop
=========

The trim loop runs the trim search as the flow built it against the whole transistor channel, once at each corner. ``make trim-loop`` runs the flow into ``build/flow``, runs the fsm testbench on the flow's ``6_final.v``, and then runs the command bench ``trimloop`` of ``trimloop/trimloop.toml`` at the four corners, two at a time. That configuration includes ``signoff/intvtc.toml``, so the channel is simulated exactly as in the other benches, with vtc_core from its extraction. It is kept out of ``signoff/`` because each corner takes over 20 minutes.

Bench
-----

``trimloop/trimloop.tcl`` compiles ``6_final.v`` with the kit's standard-cell models and the wrapper ``trimloop/trim_loop.v`` into an Icarus image, which ngspice runs in a d_cosim instance (``simulation="ivlng"``). The kit's cell models are rewritten into the run folder by ``trimloop/cell_models.tcl`` without their specify blocks, because Icarus cannot parse them, and with each delayed net of a timing check driven from its own pin. The wrapper gives d_cosim one input and one output vector. The gates run without delay, and their timing is the flow's to show.

The channel is ``cells/intvtc.spice`` through the corner's header and netlist, loaded as in the chain bench, with inputs and vref through 1 kohm and the clock through 50 ohm. Bridges join the logic and the channel:

- adc_bridge at half the supply, with 10 ps of delay, on clk, first, and the tester's rst_n and start
- dac_bridge from 0 to the supply, with 50 ps edges, on tmode, trim, sdo and done

The tester releases rst_n 1 ns after edge 1 and holds start high across edge 3, so the search starts at edge 3 and done rises at edge 28. The inputs stay at vref during the search. The conversion that starts at edge 28 with the result on the trim pins is skipped, and conversions 29 to 32 take -6, -2, +2 and +6 mV in normal mode. The remaining offset is the input at which the least-squares line through their firing-time differences crosses zero, as in the offset bench. The bench prints the code on the trim pins when done rises (``trim_code``), the word read from sdo (``sdo_code``), tmode after the search (``tmode_after``), a flag that done rose at edge 28 (``done_flag``) and the remaining offset (``trimmed_mv``). It logs each trial code with the ``first`` of its three counted conversions.

Results
-------

From ``make trim-loop`` on commit 761ecca. That commit predates the tdc's estimated wiring and the reset at the end of the period, and the trim loop has not been run again since, so the figures below are of the earlier channel. The offset bench's figures on the extracted core of that channel, from the CI run of commit 77a65af, are given beside them. The search found the same code as the offset bench at every corner.

==============  ==========  ========  ==========  ===========  ===============  ==================
corner          trim_code   sdo_code  trimmed_mv  offset code  offset trimmed   ngspice time (s)
==============  ==========  ========  ==========  ===========  ===============  ==================
tt_1p20V_27C    17          17        -1.404      17           -1.389           1324
ss_1p08V_110C   16          16        1.254       16           1.302            1207
ss_1p08V_m40C   16          16        1.234       16           1.276            1189
ff_1p32V_m40C   17          17        -1.187      17           -1.181           1367
==============  ==========  ========  ==========  ===========  ===============  ==================

At every corner tmode_after was 0 and done_flag 1. The trial codes were 15, 23, 19, 17 and 16 at every corner. Code 15 gave core P first in all three counted conversions, and codes 23, 19 and 17 gave core N first in all three. Code 16 gave core P first at tt_1p20V_27C and ff_1p32V_m40C and core N first at both ss corners.

Each corner took 20 to 23 minutes of wall time for 33 conversions, and the whole target took 47 minutes with two corners running side by side.
