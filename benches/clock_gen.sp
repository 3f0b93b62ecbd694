clock_gen reset and plate timing

vsupply vdd 0 {vdd}
* clock from a 50 ohm source with 50 ps edges
vclock clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclock clk_source clk 50

* done from the tdc's output inverter, here from the bench from 8.5 ns after each rising edge to
* 0.8 ns after the next, as for the latest in-range conversion at ss_1p08V_m40C, and from the start
vdone done_source 0 pulse(0 {vdd} 1.8n 50p 50p 7.65n 10n)
xdonep done done_source vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdonen done done_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
cdone done 0 5f

xdut vdd 0 clk done rst rstb plate plateb clock_gen

* rst loads: both ramp cores and comparators as drawn, with bias off, and a tdc inverter
xrampp vdd 0 vdd vdd rst 0 rampp ramp_core
xrampn vdd 0 vdd vdd rst 0 rampn ramp_core
xcomparep vdd 0 vdd 0 0 rst firep comparator
xcomparen vdd 0 vdd 0 0 rst firen comparator
xresettdcn rst_tdc rst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xresettdcp rst_tdc rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* estimated wiring
crst rst 0 5f

* rstb loads, no sink drawn yet: reset-sized gates, switch logic, tdc inverter
xrstb1 0 rstb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xrstb2 0 rstb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xrstb3 0 rstb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrstb4 0 rstb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrstb5 0 rstb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrstb6 0 rstb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrstb7 rstb_tdc rstb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrstb8 rstb_tdc rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* estimated wiring
crstb rstb 0 5f

* plate and plateb loads: both trim arrays' switch logic, wired as in vtc_core
* core p at its fixed 15.5 units, core n at code 16 in normal mode, tops on the ramp capacitors
vref vref 0 0.25
xtrimp vdd 0 topp vref plate plateb 0 vdd vdd vdd vdd vdd trim_array
xtrimn vdd 0 topn vref plate plateb vdd 0 0 0 0 0 trim_array
ctopp topp 0 0.47p
ctopn topn 0 0.47p
* estimated wiring
cplate plate 0 5f
cplateb plateb 0 5f

.save v(vdd) v(clk) v(rst) v(plate) v(done)

.control
tran 10p 32n
let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10

* third period, after the start-up edge
meas tran raw_reset_end trig v(clk) val=$&half td=20n rise=1 targ v(rst) val=$&half td=20n fall=1
meas tran raw_reset_start trig v(done) val=$&half td=25n rise=1 targ v(rst) val=$&half td=25n rise=1
meas tran raw_gap trig v(rst) val=$&tenth td=20n fall=1 targ v(plate) val=$&half td=20n rise=1
meas tran raw_lead trig v(rst) val=$&half td=25n rise=1 targ v(plate) val=$&half td=25n fall=1

let reset_end_ns = raw_reset_end * 1e9
let reset_start_ns = raw_reset_start * 1e9
let gap_ns = raw_gap * 1e9
let plate_lead_ns = raw_lead * 1e9
echo "reset_end_ns = $&reset_end_ns"
echo "reset_start_ns = $&reset_start_ns"
echo "gap_ns = $&gap_ns"
echo "plate_lead_ns = $&plate_lead_ns"
.endc

.end
