.subckt vtc_core vdd vss vbp vbc vbt inp inn vref rst rstb plate plateb trim4 trim3 trim2 trim1 trim0 shrt firep firen

* core p, trim held at 15.5 units
xrampp vdd vss vbp vbc rst firep rampp ramp_core
xcomparep vdd vss vbt rampp inp rst firep comparator
* ramp capacitor, 0.57 pF of a 1.17 pF ctot: largest trim step under 3 mV at ss_1p08V_m40C
xcapp rampp vss cap_cmim w=19.5u l=19.5u
xtrimp vdd vss rampp vref plate plateb vss vdd vdd vdd vdd vdd trim_array
* estimated ramp wiring
cwirep rampp vss 10f

* core n, trim from the pins
xrampn vdd vss vbp vbc rst firen rampn ramp_core
xcomparen vdd vss vbt rampn inn rst firen comparator
* ramp capacitor, 0.57 pF of a 1.17 pF ctot: largest trim step under 3 mV at ss_1p08V_m40C
xcapn rampn vss cap_cmim w=19.5u l=19.5u
xtrimn vdd vss rampn vref plate plateb trim4 trim3 trim2 trim1 trim0 shrt trim_array
* estimated ramp wiring
cwiren rampn vss 10f

.ends vtc_core
