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
* each bit moves 0.6 ns before the rising edge, inside the reset. Every code is measured
* after a conversion at itself or a neighbour, as with a static trim, because a jump of 16
* codes leaves up to 3 ps in the next conversion at ss_1p08V_110C
vtrim4 trim4 0 pwl(0 0
+ 170.40n 0 170.45n {vdd})
vtrim3 trim3 0 pwl(0 0
+ 90.40n 0 90.45n {vdd} 170.40n {vdd} 170.45n 0 250.40n 0 250.45n {vdd}
+ 330.40n {vdd} 330.45n 0)
vtrim2 trim2 0 pwl(0 0
+ 50.40n 0 50.45n {vdd} 90.40n {vdd} 90.45n 0 130.40n 0 130.45n {vdd}
+ 170.40n {vdd} 170.45n 0 210.40n 0 210.45n {vdd} 250.40n {vdd} 250.45n 0
+ 290.40n 0 290.45n {vdd} 330.40n {vdd} 330.45n 0)
vtrim1 trim1 0 pwl(0 0
+ 30.40n 0 30.45n {vdd} 50.40n {vdd} 50.45n 0 70.40n 0 70.45n {vdd}
+ 90.40n {vdd} 90.45n 0 110.40n 0 110.45n {vdd} 130.40n {vdd} 130.45n 0
+ 150.40n 0 150.45n {vdd} 170.40n {vdd} 170.45n 0 190.40n 0 190.45n {vdd}
+ 210.40n {vdd} 210.45n 0 230.40n 0 230.45n {vdd} 250.40n {vdd} 250.45n 0
+ 270.40n 0 270.45n {vdd} 290.40n {vdd} 290.45n 0 310.40n 0 310.45n {vdd}
+ 330.40n {vdd} 330.45n 0)
vtrim0 trim0 0 pwl(0 0
+ 20.40n 0 20.45n {vdd} 30.40n {vdd} 30.45n 0 40.40n 0 40.45n {vdd}
+ 50.40n {vdd} 50.45n 0 60.40n 0 60.45n {vdd} 70.40n {vdd} 70.45n 0
+ 80.40n 0 80.45n {vdd} 90.40n {vdd} 90.45n 0 100.40n 0 100.45n {vdd}
+ 110.40n {vdd} 110.45n 0 120.40n 0 120.45n {vdd} 130.40n {vdd} 130.45n 0
+ 140.40n 0 140.45n {vdd} 150.40n {vdd} 150.45n 0 160.40n 0 160.45n {vdd}
+ 170.40n {vdd} 170.45n 0 180.40n 0 180.45n {vdd} 190.40n {vdd} 190.45n 0
+ 200.40n 0 200.45n {vdd} 210.40n {vdd} 210.45n 0 220.40n 0 220.45n {vdd}
+ 230.40n {vdd} 230.45n 0 240.40n 0 240.45n {vdd} 250.40n {vdd} 250.45n 0
+ 260.40n 0 260.45n {vdd} 270.40n {vdd} 270.45n 0 280.40n 0 280.45n {vdd}
+ 290.40n {vdd} 290.45n 0 300.40n 0 300.45n {vdd} 310.40n {vdd} 310.45n 0
+ 320.40n 0 320.45n {vdd} 330.40n {vdd} 330.45n 0)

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
