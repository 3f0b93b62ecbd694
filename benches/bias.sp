bias step response, pin headroom and ramp source sag

* supply and a 10% reference step with a 1 ns edge
vdd vdd 0 {vdd}
iref iref 0 pwl(0 10u 20n 10u 21n 11u)

xbias vdd 0 iref vbp vbc vbt vbl bias

* ramp source with its switch held on, ramp node from the bench
xramp vdd 0 vbp vbc 0 0 ramp ramp_core
vramp ramp 0 dc 0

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
