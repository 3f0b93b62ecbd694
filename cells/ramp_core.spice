.subckt ramp_core vdd vss vbp vbc rst fire ramp

* source, 11.6x the wilson input device: 116 uA sets the trim step near 2.8 mV
xm1 source vbp vdd vdd sg13_lv_pmos w=580u l=0.3u ng=116
xm2 drain vbc source vdd sg13_lv_pmos w=100u l=0.3u ng=20

* ramp switch, wide for a small drop at 0.45 V and 1.08 V
xm3 drain on ramp vss sg13_lv_nmos w=30u l=0.13u ng=6
xm4 drain off ramp vdd sg13_lv_pmos w=20u l=0.13u ng=4

* dump
xm5 drain off vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* reset, two in series: ron ctot about 0.1 ns
* the lower device waits two gates on rst so that the trim plates leave vref before the ramp
* is pulled down, and the upper one releases the ramp on the falling rst without that delay
xm6 ramp rst clear vss sg13_lv_nmos w=20u l=0.13u ng=10
xm13 clear late vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xm14 early rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm15 early rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm16 late early vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm17 late early vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* on = nor(rst, fire)
xm7 mid rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm8 on fire mid vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm9 on rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm10 on fire vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm11 off on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm12 off on vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends ramp_core
