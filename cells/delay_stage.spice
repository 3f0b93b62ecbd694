.subckt delay_stage vdd vss vbl rst inp inn outp outn

* inverter pair, about 75 ps into the next stage and a sampler
xmpa outp inn header vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmna outp inn foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpb outn inp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnb outn inp foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* keepers, a third of the inverters
xmpka outp outn header vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmnka outp outn foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpkb outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmnkb outn outp foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* reset
xmrst outp rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* the header cuts the outp pull-ups off while rst is high, because fighting
* them drew about 440 uW of crowbar current over the 96 stages.
* at 2u it slowed the outp rise to a tau of 80.5 ps
xmheader header rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* foot, 9.5x the vbl diode
xmfoot foot vbl vss vss sg13_lv_nmos w=4.75u l=0.13u ng=2

.ends delay_stage
