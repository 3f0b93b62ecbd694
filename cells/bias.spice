.subckt bias vdd vss iref vbp vbc vbt vbl

* wilson, weak inversion for pin headroom
* the output side runs at a quarter of iref, so the input device and not the diode
* is the 10 uA reference that the ramp sources copy
xm1 input vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
xm2 vbp vbp vdd vdd sg13_lv_pmos w=12.5u l=0.3u ng=10
* output device, body on its source to drop its vsg
xm3 sink iref vbp vbp sg13_lv_pmos w=80u l=0.3u ng=16
* matches the input device's vds to the diode's
xm16 iref iref input input sg13_lv_pmos w=320u l=0.3u ng=64

* compensation, dominant pole on the pin
* doubled with the quarter-current diode, whose slower vbp pole gave 8% overshoot
xm4 vdd iref vdd vdd sg13_lv_pmos w=80u l=4u ng=8

* sink mirror from the wilson output
* long channel, since the copies see 0.2 to 0.8 V of drain against a weak-inversion diode.
* 8u rather than 2u, because the mismatch of this chain moves both comparator tails together
xm5 sink sink vss vss sg13_lv_nmos w=8u l=2u ng=4

* line bias, cascoded copy of the wilson current
xm6 line vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
xm7 vbl vbc line vdd sg13_lv_pmos w=10u l=0.3u ng=2
xm8 vbl vbl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cascode bias at 2.5 uA, long diode for source headroom
xm9 vbc sink vss vss sg13_lv_nmos w=6.8u l=2u ng=4
xm10 vbc vbc vdd vdd sg13_lv_pmos w=0.42u l=2u ng=1

* tail bias, a fifth of the comparator tail
* copies are 0.85 of the diode's width for each 2.5 uA share, since a full-width copy ran 12% over
* at drain 0.66 V. the tail lands 5 to 12% above its first-cut current over the corners.
* the diode is 4u rather than 1u, for the same reason as the sink diode
xm11 vbt sink vss vss sg13_lv_nmos w=27.2u l=2u ng=16
xm12 vbt vbt vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4

* decoupling
* vbc gets about 5 pF because the ramp drains lift it through the cascode gates while the
* ramps run, and vbp follows through the source node; at 1.3 pF the ramp current fell 3%
* during a conversion and compressed the trim steps
xm13 vdd vbc vdd vdd sg13_lv_pmos w=160u l=4u ng=32
xm14 vdd vbt vdd vdd sg13_lv_pmos w=20u l=4u ng=4
xm15 vss vbl vss vss sg13_lv_nmos w=20u l=4u ng=4

.ends bias
