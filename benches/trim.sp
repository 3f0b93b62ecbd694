trim shift of the offset over the 32 codes
.include cells/vtc_core.spice
* trapezoidal steps of at most 20 ps with the chain bench's tolerances take about half the CPU time of
* gear steps of 10 ps, with the span and the largest step within 0.05 mV and the step spread within
* 0.1 point, about what the integration method alone moves it (doc/design_notes.rst, bench CPU time)
.options klu method=trap reltol=1e-3 trtol=2.1

.param vcm = 0.25

* supply, reference current and vref
vdd vdd 0 {vdd}
iref iref 0 dc 10u
vcm cm_source 0 {vcm}
rvref cm_source vref 1k

* zero input through the codes and once more at code 16, then -30 and +30 mV there
vinp p_source 0 pwl(0 {vcm}
+ 341.00n {vcm} 341.05n {vcm - 0.015}
+ 351.00n {vcm - 0.015} 351.05n {vcm + 0.015})
vinn n_source 0 pwl(0 {vcm}
+ 341.00n {vcm} 341.05n {vcm + 0.015}
+ 351.00n {vcm + 0.015} 351.05n {vcm - 0.015})
rinp p_source vinp 1k
rinn n_source vinn 1k
rfrcp cm_source frcp 1k
rfrcn cm_source frcn 1k

* normal mode
vtmode1 tmode1 0 0
vtmode0 tmode0 0 0

* code 0 for the warm-up, 0 to 31, then 16 three times
* each bit moves 0.6 ns after the rising edge, inside the reset pulse. Every code is measured
* after a conversion at itself or a neighbour, as with a static trim, because a jump of 16
* codes leaves up to 3 ps in the next conversion at ss_1p08V_110C
vtrim4 trim4 0 pwl(0 0
+ 171.60n 0 171.65n {vdd})
vtrim3 trim3 0 pwl(0 0
+ 91.60n 0 91.65n {vdd} 171.60n {vdd} 171.65n 0 251.60n 0 251.65n {vdd}
+ 331.60n {vdd} 331.65n 0)
vtrim2 trim2 0 pwl(0 0
+ 51.60n 0 51.65n {vdd} 91.60n {vdd} 91.65n 0 131.60n 0 131.65n {vdd}
+ 171.60n {vdd} 171.65n 0 211.60n 0 211.65n {vdd} 251.60n {vdd} 251.65n 0
+ 291.60n 0 291.65n {vdd} 331.60n {vdd} 331.65n 0)
vtrim1 trim1 0 pwl(0 0
+ 31.60n 0 31.65n {vdd} 51.60n {vdd} 51.65n 0 71.60n 0 71.65n {vdd}
+ 91.60n {vdd} 91.65n 0 111.60n 0 111.65n {vdd} 131.60n {vdd} 131.65n 0
+ 151.60n 0 151.65n {vdd} 171.60n {vdd} 171.65n 0 191.60n 0 191.65n {vdd}
+ 211.60n {vdd} 211.65n 0 231.60n 0 231.65n {vdd} 251.60n {vdd} 251.65n 0
+ 271.60n 0 271.65n {vdd} 291.60n {vdd} 291.65n 0 311.60n 0 311.65n {vdd}
+ 331.60n {vdd} 331.65n 0)
vtrim0 trim0 0 pwl(0 0
+ 21.60n 0 21.65n {vdd} 31.60n {vdd} 31.65n 0 41.60n 0 41.65n {vdd}
+ 51.60n {vdd} 51.65n 0 61.60n 0 61.65n {vdd} 71.60n {vdd} 71.65n 0
+ 81.60n 0 81.65n {vdd} 91.60n {vdd} 91.65n 0 101.60n 0 101.65n {vdd}
+ 111.60n {vdd} 111.65n 0 121.60n 0 121.65n {vdd} 131.60n {vdd} 131.65n 0
+ 141.60n 0 141.65n {vdd} 151.60n {vdd} 151.65n 0 161.60n 0 161.65n {vdd}
+ 171.60n {vdd} 171.65n 0 181.60n 0 181.65n {vdd} 191.60n {vdd} 191.65n 0
+ 201.60n 0 201.65n {vdd} 211.60n {vdd} 211.65n 0 221.60n 0 221.65n {vdd}
+ 231.60n {vdd} 231.65n 0 241.60n 0 241.65n {vdd} 251.60n {vdd} 251.65n 0
+ 261.60n 0 261.65n {vdd} 271.60n {vdd} 271.65n 0 281.60n 0 281.65n {vdd}
+ 291.60n {vdd} 291.65n 0 301.60n 0 301.65n {vdd} 311.60n {vdd} 311.65n 0
+ 321.60n 0 321.65n {vdd} 331.60n {vdd} 331.65n 0)

* clock from a 50 ohm source with 50 ps edges
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clk_source clk 50

xbias vdd 0 iref vbp vbc vbt vbl bias
xmux vdd 0 vinp vinn vref frcp frcn tmode1 tmode0 inp inn shrt input_mux
xclock vdd 0 clk rst rstb plate plateb clock_gen
xcore vdd 0 vbp vbc vbt inp inn vref rst rstb plate plateb trim4 trim3 trim2 trim1 trim0 shrt firep firen vtc_core

* vref decoupling, 4 x 7.5 pF
xdecouple0 vref 0 cap_cmim w=70.7u l=70.7u
xdecouple1 vref 0 cap_cmim w=70.7u l=70.7u
xdecouple2 vref 0 cap_cmim w=70.7u l=70.7u
xdecouple3 vref 0 cap_cmim w=70.7u l=70.7u

* fire loads: arbiter and the first buffer of each line path
xarbiter vdd 0 firep firen pfirst pfirstb arbiter
xbufferp1 stopin firep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbufferp2 stopin firep 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xbuffern1 startin firen vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbuffern2 startin firen 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* representative gate load of the line's foot devices on vbl
xlineload 0 vbl 0 0 sg13_lv_nmos w=100u l=0.13u ng=50

.save v(vdd) v(firep) v(firen)

.control
tran 20p 361n
let half = v(vdd)[0]/2

* firing times, conversions 1 to 35 after the warm-up; 33 only settles at code 16
let conversion = 1
while conversion <= 35
  let start = 1n + 10n*conversion
  let code = conversion - 1
  let vin = 0
  if conversion = 34
    let code = 16
    let vin = -30
  end
  if conversion = 35
    let code = 16
    let vin = 30
  end
  meas tran raw_firep when v(firep)=$&half rise=1 td=$&start
  meas tran raw_firen when v(firen)=$&half rise=1 td=$&start
  let dt = (raw_firep - raw_firen)*1e12
  if conversion = 1
    echo "$&code $&vin $&dt" > trim.dat
    let dt_code0 = dt
  else
    if conversion <> 33
      echo "$&code $&vin $&dt" >> trim.dat
    end
  end
  if conversion = 16
    let dt_code15 = dt
  end
  if conversion = 17
    let dt_code16 = dt
  end
  if conversion = 32
    let dt_code31 = dt
  end
  let conversion = conversion + 1
end

* lift of the end codes against the midpoint
let middle = (dt_code15 + dt_code16)/2
let lift_low = dt_code0 - middle
let lift_high = dt_code31 - middle
echo "lift_ps_code0 = $&lift_low"
echo "lift_ps_code31 = $&lift_high"
.endc
.end
