input-referred noise of one comparator at its crossing and of one ramp source
.include cells/bias.spice
.include cells/input_mux.spice
.include cells/comparator.spice
.include cells/ramp_core.spice
* KLU breaks .noise
.options sparse

vdd vdd 0 {vdd}
iref iref 0 dc 10u
xbias vdd 0 iref vbp vbc vbt vbl bias

* comparator with its ramp and its input at vref, the input through 1 kohm and the mux
vcm cm_source 0 0.25
rinp cm_source vinp 1k
rinn cm_source vinn 1k
rfrcp cm_source frcp 1k
rfrcn cm_source frcn 1k
xmux vdd 0 vinp vinn cm_source frcp frcn 0 0 inp inn shrt input_mux
vramp ramp 0 dc 0.25 ac 1
xcompare vdd 0 vbt ramp inp 0 fire comparator

* ramp source into a held node near its crossing level, its current read by a 1 kV/A probe
xsource vdd 0 vbp vbc 0 0 ramp_out ramp_core
vsense ramp_out 0 dc 0.25 ac 1
hprobe probe 0 vsense 1k

.control
op
let source_ua = i(vsense)*1e6
echo "ramp_source_ua = $&source_ua"

* comparator: rms noise of the second stage's outputs over their own bandwidth, over the gain at 100 kHz
* the band starts at 100 kHz because slower noise drifts as an offset over a record of 1024 conversions
noise v(xcompare.up, xcompare.down) vramp dec 20 100k 100G
let gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
let comparator_uv = noise2.onoise_total/gain*1e6
echo "comparator_gain = $&gain"
echo "comparator_noise_uv = $&comparator_uv"

* ramp source: current noise density at 100 MHz, above its flicker corner
noise v(probe) vsense lin 1 100meg 100meg
let density = noise3.onoise_spectrum/1k
echo "ramp_noise_a_per_rthz = $&density"
.endc
.end
