bias step response, pin headroom and ramp source sag

* supply and a 10% reference step with a 1 ns edge
vdd vdd 0 {vdd}
iref iref 0 pwl(0 10u 20n 10u 21n 11u)

xbias vdd 0 iref vbp vbc vbt vbl bias

* ramp sources, switches held on, ramp nodes from the bench
* core p is measured
xrampp vdd 0 vbp vbc 0 0 rampp ramp_core
xrampn vdd 0 vbp vbc 0 0 rampn ramp_core
vramp rampp 0 dc 0
vrampn rampn 0 dc 0

* comparator tails on vbt
* the inputs are held 50 mV before the crossing (ramp 0.2 V, input at vref, 0.25 V),
* so fire stays low and both stages of each comparator conduct as they do while a ramp runs
vcompare_ramp compare_ramp 0 dc 0.2
vcompare_in compare_in 0 dc 0.25
xcomparep vdd 0 vbt compare_ramp compare_in 0 firep comparator
xcomparen vdd 0 vbt compare_ramp compare_in 0 firen comparator

* line feet on vbl: head, 63 line and 24 replica stages
* the foot devices stand in for the stages, drains on vss as at rest, because 88 whole
* stages gave the same figures in ten times the run time
xfoothead 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline1 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline2 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline3 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline4 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline5 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline6 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline7 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline8 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline9 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline10 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline11 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline12 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline13 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline14 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline15 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline16 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline17 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline18 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline19 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline20 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline21 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline22 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline23 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline24 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline25 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline26 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline27 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline28 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline29 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline30 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline31 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline32 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline33 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline34 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline35 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline36 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline37 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline38 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline39 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline40 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline41 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline42 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline43 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline44 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline45 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline46 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline47 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline48 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline49 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline50 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline51 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline52 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline53 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline54 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline55 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline56 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline57 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline58 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline59 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline60 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline61 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline62 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootline63 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica1 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica2 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica3 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica4 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica5 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica6 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica7 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica8 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica9 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica10 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica11 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica12 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica13 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica14 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica15 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica16 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica17 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica18 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica19 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica20 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica21 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica22 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica23 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2
xfootreplica24 0 vbl 0 0 sg13_lv_nmos w=4.75u l=0.13u ng=2

.save v(vdd) v(iref) i(vramp)

.control
tran 50p 400n

* step response of the ramp current
meas tran raw_before avg i(vramp) from=10n to=20n
meas tran raw_after avg i(vramp) from=350n to=400n
meas tran raw_peak max i(vramp) from=20n to=400n
let overshoot = 100*(raw_peak - raw_after)/(raw_after - raw_before)
echo "overshoot_pct = $&overshoot"

* pin voltage at 10 uA
meas tran raw_pin avg v(iref) from=10n to=20n
let margin = v(vdd)[0] - raw_pin
if raw_pin < margin
  let margin = raw_pin
end
echo "iref_pin_v = $&raw_pin"
echo "iref_margin_v = $&margin"

* source current from 0 to 0.45 V of ramp
dc vramp 0 0.45 0.45
let source_current = i(vramp)
let sag = 100*(source_current[0] - source_current[1])/source_current[0]
echo "ramp_sag_pct = $&sag"
.endc
.end
