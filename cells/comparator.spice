.subckt comparator vdd vss vbt ramp vin rst fire

* tail, 2.5x the vbt diode: 25 uA
xm1 tail vbt vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10

* input pair, bodies on the tail for headroom at 0.4 V
xm2 minus ramp tail tail sg13_lv_pmos w=6u l=0.2u ng=3
xm3 plus vin tail tail sg13_lv_pmos w=6u l=0.2u ng=3

* diode loads
xm4 minus minus vss vss sg13_lv_nmos w=1u l=0.15u ng=1
xm5 plus plus vss vss sg13_lv_nmos w=1u l=0.15u ng=1
* latch at 0.3 of the loads: gain without hysteresis
xm6 minus plus vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1
xm7 plus minus vss vss sg13_lv_nmos w=0.3u l=0.15u ng=1

* clear
xm8 plus rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* second stage, sinks as wide as load plus latch
xm9 trip plus vss vss sg13_lv_nmos w=1.3u l=0.15u ng=1
xm10 mirror minus vss vss sg13_lv_nmos w=1.3u l=0.15u ng=1
xm11 mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm12 trip mirror vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output inverter
xm13 fire trip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm14 fire trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
