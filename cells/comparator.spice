.subckt comparator vdd vss vbt ramp vin rst fire

* tail, 10x the vbt diode: 25 uA
xm1 tail vbt vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10

* input pair, bodies on the tail for headroom at 0.4 V
xm2 minus ramp tail tail sg13_lv_pmos w=6u l=0.2u ng=3
xm3 plus vin tail tail sg13_lv_pmos w=6u l=0.2u ng=3

* diode loads
xm4 minus minus vss vss sg13_lv_nmos w=1u l=0.15u ng=1
xm5 plus plus vss vss sg13_lv_nmos w=1u l=0.15u ng=1

* latch at a quarter of the loads
* a stronger pair starves plus before the crossing and delays the decision
xm6 minus plus vss vss sg13_lv_nmos w=0.25u l=0.15u ng=1
xm7 plus minus vss vss sg13_lv_nmos w=0.25u l=0.15u ng=1

* clear
xm8 plus rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* second stage, balanced at 1.3x the load current
* the minus copy runs at half the load and the mirror gains 2.6, because that branch
* carries the whole tail share from reset until the crossing
xm9 trip plus vss vss sg13_lv_nmos w=1.3u l=0.15u ng=1
xm10 mirror minus vss vss sg13_lv_nmos w=0.5u l=0.15u ng=1
xm11 mirror mirror supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm12 trip mirror supply vdd sg13_lv_pmos w=1.3u l=0.13u ng=1

* mirror off while fire is high
* the ramp stops just above vin, so both branches would otherwise conduct until rst
xm19 supply fire vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* trip restore during rst
xm20 release rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm21 release rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm22 trip release vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output chain, thresholds skewed toward each edge
xm13 sharp trip vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm14 sharp trip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm15 fireb sharp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm16 fireb sharp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm17 fire fireb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm18 fire fireb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends comparator
