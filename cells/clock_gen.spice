.subckt clock_gen vdd vss clk rst rstb plate plateb

* clk drives about 30 fF of gates directly, without a buffer, to keep two stages off the reset latency.

* pulse delay driver
xm1 delay_drive clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2 delay_drive clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* pulse width set by 23k of rppd into 24u of mos gate.
* over the corners a long-channel gate chain spread 2.4x and a mim load 1.9x, this rc 1.5x.
* the ramps clear in a fraction of the pulse, so it is kept short for the sampling deadline at ss -40 c
xr1 delay_drive delay_rc vss rppd w=0.5u l=44u
xm3 vss delay_rc vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xm4 vdd delay_rc vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6

* sense kept small, it conducts through the slow crossing
xm5 delay_sense delay_rc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm6 delay_sense delay_rc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* edge restore
xm7 reset_end delay_sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm8 reset_end delay_sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* plate delay after reset, about 0.2 ns
xm9 gap1 reset_end vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
xm10 gap1 reset_end vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
xm11 plate_end gap1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
xm12 plate_end gap1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1

* reset pulse, low while clk high and reset_end high
xm13 pulseb clk pulse_stack vss sg13_lv_nmos w=4u l=0.13u ng=1
xm14 pulse_stack reset_end vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xm15 pulseb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm16 pulseb reset_end vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* plate gate, sized to fall ahead of rst
xm17 plate_early clk plate_stack vss sg13_lv_nmos w=5u l=0.13u ng=1
xm18 plate_stack plate_end vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xm19 plate_early clk vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xm20 plate_early plate_end vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1

* rst buffer taper
xm21 pulse pulseb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xm22 pulse pulseb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm23 rst_pre pulse vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm24 rst_pre pulse vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* an always-on pass gate stands in for an inverter so that plate and plateb both see two stages
xm25 plateb_early plate_early vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xm26 plateb_early plate_early vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm27 plate_pass vdd plate_early vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm28 plate_pass vss plate_early vdd sg13_lv_pmos w=3u l=0.13u ng=1

* rst drives both ramp reset devices, about 100 fF
xm29 rst rst_pre vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xm30 rst rst_pre vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* rstb, plate and plateb drivers, about 30 fF each
xm31 rstb pulse vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm32 rstb pulse vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm33 plate plateb_early vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xm34 plate plateb_early vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm35 plateb plate_pass vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm36 plateb plate_pass vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends clock_gen
