trim divider weight of each bit and of core N's half unit
.include cells/vtc_core.spice
.options klu method=trap reltol=1e-3 trtol=2.1

.param vcm = 0.25

* supply, reference current and vref
vdd vdd 0 {vdd}
iref iref 0 dc 10u
vcm cm_source 0 {vcm}
rvref cm_source vref 1k

* zero input throughout
rinp cm_source vinp 1k
rinn cm_source vinn 1k
rfrcp cm_source frcp 1k
rfrcn cm_source frcn 1k

* code 0 for the warm-up and once more, then 1, 2, 4, 8 and 16, then code 0 twice in short mode
* each bit moves 0.6 ns before the rising edge, inside the reset. Short mode comes last,
* because the comparators' kickback then charges vref (30 pF through 1 kohm), which moved the
* next normal-mode conversion by 3 ps at tt_1p20V_27C. Its second conversion is read, as in the
* offset bench's search
vtmode1 tmode1 0 0
vtmode0 tmode0 0 pwl(0 0 70.40n 0 70.45n {vdd})
vtrim0 trim0 0 pwl(0 0 20.40n 0 20.45n {vdd} 30.40n {vdd} 30.45n 0)
vtrim1 trim1 0 pwl(0 0 30.40n 0 30.45n {vdd} 40.40n {vdd} 40.45n 0)
vtrim2 trim2 0 pwl(0 0 40.40n 0 40.45n {vdd} 50.40n {vdd} 50.45n 0)
vtrim3 trim3 0 pwl(0 0 50.40n 0 50.45n {vdd} 60.40n {vdd} 60.45n 0)
vtrim4 trim4 0 pwl(0 0 60.40n 0 60.45n {vdd} 70.40n {vdd} 70.45n 0)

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
tran 20p 91n
let half = v(vdd)[0]/2

* firing time difference of each conversion after the warm-up
echo "# conversion dt_ps" > trim_bits.dat
let conversion = 1
while conversion <= 8
  let start = 1n + 10n*conversion
  meas tran raw_firep when v(firep)=$&half rise=1 td=$&start
  meas tran raw_firen when v(firen)=$&half rise=1 td=$&start
  let dt = (raw_firep - raw_firen)*1e12
  echo "$&conversion $&dt" >> trim_bits.dat
  let conversion = conversion + 1
end
.endc
.end
