.subckt input_mux vdd vss vinp vinn vref frcp frcn tmode1 tmode0 inp inn shrt

* mode inputs inverted
xm1 tmode1b tmode1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 tmode1b tmode1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm3 tmode0b tmode0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 tmode0b tmode0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* short decode, 01
xm5 shortb tmode1b short_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xm6 short_stack tmode0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm7 shortb tmode1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm8 shortb tmode0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* force decode, 10
xm9 forceb tmode1 force_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xm10 force_stack tmode0b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm11 forceb tmode1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm12 forceb tmode0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* normal when neither, 00 and 11
xm13 normalb shortb normal_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xm14 normal_stack forceb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm15 normalb shortb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm16 normalb forceb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* select drivers, each into two 32u switch gates
xm17 shrt shortb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm18 shrt shortb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm19 force forceb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm20 force forceb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm21 normal normalb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm22 normal normalb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* nmos sets ron, 228 ohm worst at ss_1p08V_m40C
* the pmos is nearly off below 0.4 V and is kept for force levels nearer vdd
xm23 inp normal vinp vss sg13_lv_nmos w=32u l=0.13u ng=16
xm24 inp normalb vinp vdd sg13_lv_pmos w=8u l=0.13u ng=4
xm25 inp shrt vref vss sg13_lv_nmos w=32u l=0.13u ng=16
xm26 inp shortb vref vdd sg13_lv_pmos w=8u l=0.13u ng=4
xm27 inp force frcp vss sg13_lv_nmos w=32u l=0.13u ng=16
xm28 inp forceb frcp vdd sg13_lv_pmos w=8u l=0.13u ng=4

* inn side, the same switches
xm29 inn normal vinn vss sg13_lv_nmos w=32u l=0.13u ng=16
xm30 inn normalb vinn vdd sg13_lv_pmos w=8u l=0.13u ng=4
xm31 inn shrt vref vss sg13_lv_nmos w=32u l=0.13u ng=16
xm32 inn shortb vref vdd sg13_lv_pmos w=8u l=0.13u ng=4
xm33 inn force frcn vss sg13_lv_nmos w=32u l=0.13u ng=16
xm34 inn forceb frcn vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends input_mux
