.subckt clock_gen vdd vss clk done rst rstb plate plateb

* the reset is set by done, once the samplers hold the code, and cleared by the rising edge, so
* the ramps start five gates after the edge. the code stays in the samplers through the reset.
* clk drives about 20 fF of gates directly, without a buffer, to keep stages off the ramp start

* clock inverted, clears the latch while clk is high
xm1 clockb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2 clockb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* set only while clk is low, so a done that outlives the reset cannot start it again.
* the nmos pair is stacked, so it is twice the width of the pull-ups
xm3 setb clockb set_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xm4 set_stack done vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm5 setb clockb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm6 setb done vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reset latch, hold high from done to the next rising edge
* the holdn side drives the rst taper, so it is twice the hold side
xm7 hold setb hold_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xm8 hold_stack holdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm9 hold setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm10 hold holdn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm11 holdn clockb holdn_stack vss sg13_lv_nmos w=4u l=0.13u ng=2
xm12 holdn_stack hold vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm13 holdn clockb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm14 holdn hold vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* rst buffer taper
xm15 pulse holdn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xm16 pulse holdn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm17 rst_pre pulse vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm18 rst_pre pulse vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* rst drives both ramp reset devices, about 100 fF
xm19 rst rst_pre vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xm20 rst rst_pre vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xm21 rstb pulse vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm22 rstb pulse vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* plate gap after the reset, two fast stages
* with 0.3u channels the gap reached 0.48 ns at ss_1p08V_m40C against the plan's 0.1 to 0.3 ns
xm23 gap1 hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm24 gap1 hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm25 plate_gap gap1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm26 plate_gap gap1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* plate gate, low from one gate ahead of rst until the gap has passed. the pull-ups are in series,
* so 8u each for the plates' rise at the end of the gap
xm27 plate_early hold vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xm28 plate_early plate_gap vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xm29 plate_early hold plate_series vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm30 plate_series plate_gap vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* an always-on pass gate stands in for an inverter so that plate and plateb both see two stages.
* plateb_early drives the 16u of the plate driver's gates
xm31 plateb_early plate_early vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm32 plateb_early plate_early vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm33 plate_pass vdd plate_early vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm34 plate_pass vss plate_early vdd sg13_lv_pmos w=3u l=0.13u ng=1

* plate and plateb drivers, both trim arrays' switch gates
* the 10u pull-up keeps the gap under 0.3 ns at the slow corners
xm35 plate plateb_early vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xm36 plate plateb_early vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xm37 plateb plate_pass vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm38 plateb plate_pass vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends clock_gen
