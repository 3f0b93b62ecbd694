comparator delay and threshold on the core's own ramps
.include cells/vtc_core.spice
.options klu

.param vcm = 0.25

* supply, reference current and vref
vdd vdd 0 {vdd}
iref iref 0 dc 10u
vcm cm_source 0 {vcm}
rvref cm_source vref 1k

* warm-up at zero input, then -150, 0 and +150 mV, each set inside the reset before its edge
vinp p_source 0 pwl(0 {vcm}
+ 10.40n {vcm} 10.45n {vcm - 0.075}
+ 20.40n {vcm - 0.075} 20.45n {vcm}
+ 30.40n {vcm} 30.45n {vcm + 0.075})
vinn n_source 0 pwl(0 {vcm}
+ 10.40n {vcm} 10.45n {vcm + 0.075}
+ 20.40n {vcm + 0.075} 20.45n {vcm}
+ 30.40n {vcm} 30.45n {vcm - 0.075})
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

.save v(vdd) v(firep) v(firen) v(inp) v(inn) v(xcore.rampp) v(xcore.rampn)

.control
tran 10p 41n
let half = v(vdd)[0]/2

* each comparator's delay from its ramp crossing its input, and its threshold at firing
let worst = 0
let conversion = 1
while conversion <= 3
  let edge = 1n + 10n*conversion
  meas tran cross_p when v(xcore.rampp)=v(inp) rise=1 td=$&edge
  meas tran cross_n when v(xcore.rampn)=v(inn) rise=1 td=$&edge
  meas tran fire_p when v(firep)=$&half rise=1 td=$&edge
  meas tran fire_n when v(firen)=$&half rise=1 td=$&edge
  meas tran ramp_p find v(xcore.rampp) at=fire_p
  meas tran ramp_n find v(xcore.rampn) at=fire_n
  meas tran input_p find v(inp) at=fire_p
  meas tran input_n find v(inn) at=fire_n
  let delay_p = (fire_p - cross_p)*1e9
  let delay_n = (fire_n - cross_n)*1e9
  if delay_p > worst
    let worst = delay_p
  end
  if delay_n > worst
    let worst = delay_n
  end
  if conversion = 2
    let threshold_p = (ramp_p - input_p)*1e3
    let threshold_n = (ramp_n - input_n)*1e3
  end
  echo "delay_ns_$&conversion = $&delay_p $&delay_n"
  let conversion = conversion + 1
end

echo "delay_ns = $&worst"
echo "threshold_mv = $&threshold_p"
echo "threshold_n_mv = $&threshold_n"
.endc
.end
