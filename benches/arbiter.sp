arbiter decision offset and resolution

.param skew=0

vsupply vdd 0 {vdd}

* skew is tP - tN
vdrivep drivep 0 pulse({vdd} 0 {1n + skew} 50p 50p 3n 10n)
vdriven driven 0 pulse({vdd} 0 1n 50p 50p 3n 10n)
* comparator output inverters
xinvpn firep drivep 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xinvpp firep drivep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvnn firen driven 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xinvnp firen driven vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

xdut vdd 0 firep firen pfirst pfirstb arbiter

* sampler input pair
xsamplep 0 pfirst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsamplen 0 pfirstb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.save v(vdd) v(firen) v(pfirst)

.control
* bisect the skew until pfirst flips
* control variables hold the bounds, since every tran starts a new plot
set lower = -20e-12
set upper = 20e-12
set step = 0
while $step < 12
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  alterparam skew = $middle
  reset
  tran 5p 2.5n
  let decision = v(pfirst)[length(v(pfirst)) - 1]
  if decision > v(vdd)[0] / 2
    set lower = $middle
  else
    set upper = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
let offset_ps = ($lower + $upper) / 2 * 1e12
set offset = "$&offset_ps"

* resolution with core P 1 ps ahead of the decision point
let early = ($lower + $upper) / 2 - 1e-12
alterparam skew = $&early
reset
tran 5p 2.5n
let half = v(vdd)[0] / 2
let settled = 0.9 * v(vdd)[0]
meas tran raw_resolve trig v(firen) val=$&half rise=1 targ v(pfirst) val=$&settled rise=1
let resolve_ps = raw_resolve * 1e12

echo "offset_ps = $offset"
echo "resolve_ps = $&resolve_ps"
.endc

.end
