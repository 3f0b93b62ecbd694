.subckt comparator vdd vss vbt ramp vin rst fire

* first stage, 75 uA from 30x the vbt diode
* the pair's gain-bandwidth grows with the tail at a fixed pair, so the current went here
xm1 tail vbt vdd vdd sg13_lv_pmos w=30u l=0.5u ng=30
* pair sized for 1.2 mV of threshold sigma
xm2 a ramp tail tail sg13_lv_pmos w=24u l=0.25u ng=12
xm3 b vin tail tail sg13_lv_pmos w=24u l=0.25u ng=12
* poly loads, about 5.3 kohm for a 0.2 V common mode
* nmos diode loads here gave 5 mV of threshold sigma at equal speed
xr1 a vss vss rppd w=1u l=20u
xr2 b vss vss rppd w=1u l=20u

* second stage, 40 uA, pmos pair into an nmos mirror
* trip is the pair's own drain, so no copy or pmos mirror sits in the path
xm4 tail2 vbt vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xm5 trip b tail2 tail2 sg13_lv_pmos w=4u l=0.2u ng=2
xm6 down a tail2 tail2 sg13_lv_pmos w=4u l=0.2u ng=2
* long mirror: its mismatch reaches the input as gm over the pair's gm, divided by the first stage's gain
xm7 down down vss vss sg13_lv_nmos w=2u l=0.8u ng=1
xm8 trip down vss vss sg13_lv_nmos w=2u l=0.8u ng=1

* clear
xm9 down rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* hold latch with the output inverter, trip restored during rst
xm10 trip fire vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm11 release rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm12 release rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm13 trip release vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output inverter
* trip rests near the second stage's tail node (0.7 to 0.8 V), not at vdd, so the
* threshold sits about 0.15 V below that at ff_1p32V_m40C; a stronger pmos fired early there
xm14 fire trip vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm15 fire trip vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1

.ends comparator
