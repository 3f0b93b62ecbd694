.subckt trim_array vdd vss top vref plate plateb b4 b3 b2 b1 b0 half

* unit capacitors, one instance per unit
xc0 top p0 cap_cmim w=2.83u l=2.83u
xc1a top p1 cap_cmim w=2.83u l=2.83u
xc1b top p1 cap_cmim w=2.83u l=2.83u
xc2a top p2 cap_cmim w=2.83u l=2.83u
xc2b top p2 cap_cmim w=2.83u l=2.83u
xc2c top p2 cap_cmim w=2.83u l=2.83u
xc2d top p2 cap_cmim w=2.83u l=2.83u
xc3a top p3 cap_cmim w=2.83u l=2.83u
xc3b top p3 cap_cmim w=2.83u l=2.83u
xc3c top p3 cap_cmim w=2.83u l=2.83u
xc3d top p3 cap_cmim w=2.83u l=2.83u
xc3e top p3 cap_cmim w=2.83u l=2.83u
xc3f top p3 cap_cmim w=2.83u l=2.83u
xc3g top p3 cap_cmim w=2.83u l=2.83u
xc3h top p3 cap_cmim w=2.83u l=2.83u
xc4a top p4 cap_cmim w=2.83u l=2.83u
xc4b top p4 cap_cmim w=2.83u l=2.83u
xc4c top p4 cap_cmim w=2.83u l=2.83u
xc4d top p4 cap_cmim w=2.83u l=2.83u
xc4e top p4 cap_cmim w=2.83u l=2.83u
xc4f top p4 cap_cmim w=2.83u l=2.83u
xc4g top p4 cap_cmim w=2.83u l=2.83u
xc4h top p4 cap_cmim w=2.83u l=2.83u
xc4i top p4 cap_cmim w=2.83u l=2.83u
xc4j top p4 cap_cmim w=2.83u l=2.83u
xc4k top p4 cap_cmim w=2.83u l=2.83u
xc4l top p4 cap_cmim w=2.83u l=2.83u
xc4m top p4 cap_cmim w=2.83u l=2.83u
xc4n top p4 cap_cmim w=2.83u l=2.83u
xc4o top p4 cap_cmim w=2.83u l=2.83u
xc4p top p4 cap_cmim w=2.83u l=2.83u
* half unit, smallest drawable plate
xch top ph cap_cmim w=2u l=2u

* plate switches, width scaled with the group
* the vss switch follows nand(plate, bit) and the vref switch nor(plateb, bitb), so both
* leave vref one gate after the plate edge and the two never conduct together

* group of 16
xi4a bar4 b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi4b bar4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa4a low4 plate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa4b low4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa4c low4 plate stack4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa4d stack4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo4a series4 bar4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo4b high4 plateb series4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo4c high4 plateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo4d high4 bar4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs4a p4 high4 vref vss sg13_lv_nmos w=8u l=0.13u ng=4
xs4b p4 low4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* group of 8
xi3a bar3 b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi3b bar3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa3a low3 plate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa3b low3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa3c low3 plate stack3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa3d stack3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo3a series3 bar3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo3b high3 plateb series3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo3c high3 plateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo3d high3 bar3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs3a p3 high3 vref vss sg13_lv_nmos w=4u l=0.13u ng=2
xs3b p3 low3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* group of 4
xi2a bar2 b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi2b bar2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa2a low2 plate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2b low2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2c low2 plate stack2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa2d stack2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo2a series2 bar2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2b high2 plateb series2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2c high2 plateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2d high2 bar2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2a p2 high2 vref vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2b p2 low2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* group of 2
xi1a bar1 b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi1b bar1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa1a low1 plate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa1b low1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa1c low1 plate stack1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa1d stack1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo1a series1 bar1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo1b high1 plateb series1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo1c high1 plateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo1d high1 bar1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1a p1 high1 vref vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1b p1 low1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* unit
xi0a bar0 b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi0b bar0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa0a low0 plate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa0b low0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa0c low0 plate stack0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa0d stack0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo0a series0 bar0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo0b high0 plateb series0 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo0c high0 plateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo0d high0 bar0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs0a p0 high0 vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs0b p0 low0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* half unit
xiha barh half vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xihb barh half vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xaha lowh plate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xahb lowh half vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xahc lowh plate stackh vss sg13_lv_nmos w=1u l=0.13u ng=1
xahd stackh half vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoha seriesh barh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xohb highh plateb seriesh vdd sg13_lv_pmos w=2u l=0.13u ng=1
xohc highh plateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xohd highh barh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsha ph highh vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xshb ph lowh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends trim_array
