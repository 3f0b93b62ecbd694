.subckt comparator vdd vss vbt ramp vin rst fire

* first stage, 50 uA from 20x the vbt diode
xm1 tail vbt vdd vdd sg13_lv_pmos w=20u l=0.5u ng=20
* pair sized for 1.2 mV of threshold sigma
xm2 a ramp tail tail sg13_lv_pmos w=24u l=0.25u ng=12
xm3 b vin tail tail sg13_lv_pmos w=24u l=0.25u ng=12
* poly loads, about 8 kohm: no threshold mismatch, 0.1 mV
* nmos diode loads here gave 5 mV of threshold sigma at equal speed
xr1 a vss vss rppd w=1u l=30u
xr2 b vss vss rppd w=1u l=30u

* second stage, 40 uA, pmos pair into diodes
* its mismatch is divided by the first stage's gain of about 3
xm4 tail2 vbt vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16
xm5 up b tail2 tail2 sg13_lv_pmos w=4u l=0.2u ng=2
xm6 down a tail2 tail2 sg13_lv_pmos w=4u l=0.2u ng=2
xm7 up up vss vss sg13_lv_nmos w=2u l=0.4u ng=1
xm8 down down vss vss sg13_lv_nmos w=2u l=0.4u ng=1

* clear
xm9 up rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm10 down rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* trip node, copies at twice the diodes
xm11 mirror up vss vss sg13_lv_nmos w=4u l=0.4u ng=1
xm12 trip down vss vss sg13_lv_nmos w=4u l=0.4u ng=1
xm13 mirror mirror supply vdd sg13_lv_pmos w=2u l=0.2u ng=1
xm14 trip mirror supply vdd sg13_lv_pmos w=2u l=0.2u ng=1

* mirror off while fire is high
xm15 supply fire vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* hold latch with the output inverter, trip restored during rst
xm16 trip fire vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm17 release rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm18 release rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm19 trip release vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output inverter, threshold high to catch trip early
xm20 fire trip vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xm21 fire trip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* fire cleared by rst as well: through xm21 alone, fire still stood at 0.6 V when rst fell
* at ss_1p08V_110C on the extraction, so the ramp switch closed late and by history.
* 1u for margin at the cold corner; 0.5u gave the same trim figures at ss_1p08V_110C
xm22 fire rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
