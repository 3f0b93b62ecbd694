.subckt arbiter vdd vss firep firen pfirst pfirstb

* cross-coupled nand latch, 2u for resolve time
xm1 holdp firep stackp vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2 stackp holdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm3 holdp firep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm4 holdp holdn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm5 holdn firen stackn vss sg13_lv_nmos w=2u l=0.13u ng=1
xm6 stackn holdp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm7 holdn firen vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm8 holdn holdp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* metastability filter
xm9 grantp holdp holdn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm10 grantp holdp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm11 grantn holdn holdp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm12 grantn holdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* outputs into one sampler pair
xm13 pfirstb grantp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm14 pfirstb grantp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm15 pfirst pfirstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm16 pfirst pfirstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* grantn drives nothing, so it gets the same inverter load as grantp to keep the latch symmetric
xm17 grantn_load grantn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm18 grantn_load grantn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends arbiter
