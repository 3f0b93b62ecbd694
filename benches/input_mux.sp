input_mux switch resistance and shrt levels

vsupply vdd 0 {vdd}
vsignal signal 0 0.25
* unselected inputs sit at 0.6 V, so a decode fault shows as a large ron
vother other 0 0.6

* each output carries a comparator input gate of about 30 fF and a 2 uA test current

* tmode 00
rvinp_00 signal m00_vinp 1k
rvinn_00 signal m00_vinn 1k
rvref_00 other m00_vref 1k
rfrcp_00 other m00_frcp 1k
rfrcn_00 other m00_frcn 1k
xmode00 vdd 0 m00_vinp m00_vinn m00_vref m00_frcp m00_frcn 0 0 m00_inp m00_inn m00_shrt input_mux
xloadp00 vdd m00_inp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xloadn00 vdd m00_inn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
itestp00 0 m00_inp 2u
itestn00 0 m00_inn 2u

* tmode 01
rvinp_01 other m01_vinp 1k
rvinn_01 other m01_vinn 1k
rvref_01 signal m01_vref 1k
rfrcp_01 other m01_frcp 1k
rfrcn_01 other m01_frcn 1k
xmode01 vdd 0 m01_vinp m01_vinn m01_vref m01_frcp m01_frcn 0 vdd m01_inp m01_inn m01_shrt input_mux
xloadp01 vdd m01_inp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xloadn01 vdd m01_inn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
itestp01 0 m01_inp 2u
itestn01 0 m01_inn 2u

* tmode 10
rvinp_10 other m10_vinp 1k
rvinn_10 other m10_vinn 1k
rvref_10 other m10_vref 1k
rfrcp_10 signal m10_frcp 1k
rfrcn_10 signal m10_frcn 1k
xmode10 vdd 0 m10_vinp m10_vinn m10_vref m10_frcp m10_frcn vdd 0 m10_inp m10_inn m10_shrt input_mux
xloadp10 vdd m10_inp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xloadn10 vdd m10_inn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
itestp10 0 m10_inp 2u
itestn10 0 m10_inn 2u

* tmode 11
rvinp_11 signal m11_vinp 1k
rvinn_11 signal m11_vinn 1k
rvref_11 other m11_vref 1k
rfrcp_11 other m11_frcp 1k
rfrcn_11 other m11_frcn 1k
xmode11 vdd 0 m11_vinp m11_vinn m11_vref m11_frcp m11_frcn vdd vdd m11_inp m11_inn m11_shrt input_mux
xloadp11 vdd m11_inp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xloadn11 vdd m11_inn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
itestp11 0 m11_inp 2u
itestn11 0 m11_inn 2u
.save v(m00_inp) v(m00_inn) v(m00_vinp) v(m00_vinn) v(m00_shrt)
.save v(m01_inp) v(m01_inn) v(m01_vref) v(m01_shrt)
.save v(m10_inp) v(m10_inn) v(m10_frcp) v(m10_frcn) v(m10_shrt)
.save v(m11_inp) v(m11_inn) v(m11_vinp) v(m11_vinn) v(m11_shrt)

.control
dc vsignal 0.1 0.4 0.01

* switch resistance from the 2 uA test currents
let ron_00p = vecmax((v(m00_inp) - v(m00_vinp)) / 2u)
let ron_00n = vecmax((v(m00_inn) - v(m00_vinn)) / 2u)
let ron_01p = vecmax((v(m01_inp) - v(m01_vref)) / 2u)
let ron_01n = vecmax((v(m01_inn) - v(m01_vref)) / 2u)
let ron_10p = vecmax((v(m10_inp) - v(m10_frcp)) / 2u)
let ron_10n = vecmax((v(m10_inn) - v(m10_frcn)) / 2u)
let ron_11p = vecmax((v(m11_inp) - v(m11_vinp)) / 2u)
let ron_11n = vecmax((v(m11_inn) - v(m11_vinn)) / 2u)

let ron_paths = vector(8)
let ron_paths[0] = ron_00p
let ron_paths[1] = ron_00n
let ron_paths[2] = ron_01p
let ron_paths[3] = ron_01n
let ron_paths[4] = ron_10p
let ron_paths[5] = ron_10n
let ron_paths[6] = ron_11p
let ron_paths[7] = ron_11n
let ron_worst = vecmax(ron_paths)

let shrt_high = vecmin(v(m01_shrt))
let shrt_low = vecmax(v(m00_shrt))
if vecmax(v(m10_shrt)) > shrt_low
  let shrt_low = vecmax(v(m10_shrt))
end
if vecmax(v(m11_shrt)) > shrt_low
  let shrt_low = vecmax(v(m11_shrt))
end

echo "ron_ohm = $&ron_worst"
echo "shrt_high_v = $&shrt_high"
echo "shrt_low_v = $&shrt_low"
.endc

.end
