vtc transfer of both ramp cores over +-150 mV
.include cells/vtc_core.spice
* trapezoidal steps of at most 20 ps with the chain bench's tolerances give the linearity within
* 0.004 points and the gain within 0.002 ps/mV of gear steps of 10 ps, in about half the CPU time
* (doc/design_notes.rst, bench CPU time)
.options klu method=trap reltol=1e-3 trtol=2.1

.param vcm = 0.25

* supply, reference current and vref
vdd vdd 0 {vdd}
iref iref 0 dc 10u
vcm cm_source 0 {vcm}
rvref cm_source vref 1k

* warm-up, then -150 to +150 mV in 25 mV steps
vinp p_source 0 pwl(0 {vcm - 0.075}
+ 20.40n {vcm - 0.0750} 20.45n {vcm - 0.0625}
+ 30.40n {vcm - 0.0625} 30.45n {vcm - 0.0500}
+ 40.40n {vcm - 0.0500} 40.45n {vcm - 0.0375}
+ 50.40n {vcm - 0.0375} 50.45n {vcm - 0.0250}
+ 60.40n {vcm - 0.0250} 60.45n {vcm - 0.0125}
+ 70.40n {vcm - 0.0125} 70.45n {vcm}
+ 80.40n {vcm} 80.45n {vcm + 0.0125}
+ 90.40n {vcm + 0.0125} 90.45n {vcm + 0.0250}
+ 100.40n {vcm + 0.0250} 100.45n {vcm + 0.0375}
+ 110.40n {vcm + 0.0375} 110.45n {vcm + 0.0500}
+ 120.40n {vcm + 0.0500} 120.45n {vcm + 0.0625}
+ 130.40n {vcm + 0.0625} 130.45n {vcm + 0.0750})
vinn n_source 0 pwl(0 {vcm + 0.075}
+ 20.40n {vcm + 0.0750} 20.45n {vcm + 0.0625}
+ 30.40n {vcm + 0.0625} 30.45n {vcm + 0.0500}
+ 40.40n {vcm + 0.0500} 40.45n {vcm + 0.0375}
+ 50.40n {vcm + 0.0375} 50.45n {vcm + 0.0250}
+ 60.40n {vcm + 0.0250} 60.45n {vcm + 0.0125}
+ 70.40n {vcm + 0.0125} 70.45n {vcm}
+ 80.40n {vcm} 80.45n {vcm - 0.0125}
+ 90.40n {vcm - 0.0125} 90.45n {vcm - 0.0250}
+ 100.40n {vcm - 0.0250} 100.45n {vcm - 0.0375}
+ 110.40n {vcm - 0.0375} 110.45n {vcm - 0.0500}
+ 120.40n {vcm - 0.0500} 120.45n {vcm - 0.0625}
+ 130.40n {vcm - 0.0625} 130.45n {vcm - 0.0750})
rinp p_source vinp 1k
rinn n_source vinn 1k
rfrcp cm_source frcp 1k
rfrcn cm_source frcn 1k

* normal mode, trim code 16
vtmode1 tmode1 0 0
vtmode0 tmode0 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* clock from a 50 ohm source with 50 ps edges
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clk_source clk 50

xbias vdd 0 iref vbp vbc vbt vbl bias
xmux vdd 0 vinp vinn vref frcp frcn tmode1 tmode0 inp inn shrt input_mux
* done as the tdc raises it, here from the bench from 8 ns after each rising edge to 0.8 ns after
* the next, about 3 ns after the latest firing in range at ss_1p08V_m40C. It is also high from the
* start, so that the first conversion follows a reset
vdone done_source 0 pulse(0 {vdd} 1.8n 50p 50p 7.15n 10n)
xdonep done done_source vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdonen done done_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

xclock vdd 0 clk done rst rstb plate plateb clock_gen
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
tran 20p 141n
let half = v(vdd)[0]/2

* firing times, one conversion a period after the warm-up
let conversion = 1
while conversion <= 13
  let start = 1n + 10n*conversion
  let vin = -150 + 25*(conversion - 1)
  meas tran raw_firep when v(firep)=$&half rise=1 td=$&start
  meas tran raw_firen when v(firen)=$&half rise=1 td=$&start
  let dt = (raw_firep - raw_firen)*1e12
  if conversion = 1
    echo "$&vin $&dt" > vtc.dat
    let dt_low = dt
  else
    echo "$&vin $&dt" >> vtc.dat
  end
  let dt_high = dt
  let conversion = conversion + 1
end

let gain = (dt_high - dt_low)/300
echo "gain_estimate_ps_per_mv = $&gain"
.endc
.end
