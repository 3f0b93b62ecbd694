.include ramp_core.spice
.include comparator.spice
.include trim_array.spice

.subckt vtc_core vdd vss vbp vbc vbt inp inn vref rst rstb plate plateb trim4 trim3 trim2 trim1 trim0 shrt firep firen

* core p, trim held at 15.5 units
xrampp vdd vss vbp vbc rst firep rampp ramp_core
xcomparep vdd vss vbt rampp inp rst firep comparator
* ramp capacitor, 32 units of 9.36 um2 (0.47 pF, 37.4 of the trim array's units), sized on the
* extracted core so that the span keeps 41.5 mV at ff_1p32V_m40C and the largest step stays
* under 3 mV at ss_1p08V_m40C, in rows interleaved with core n's in the common-centroid array
xcapp0 rampp vss cap_cmim w=3.06u l=3.06u
xcapp1 rampp vss cap_cmim w=3.06u l=3.06u
xcapp2 rampp vss cap_cmim w=3.06u l=3.06u
xcapp3 rampp vss cap_cmim w=3.06u l=3.06u
xcapp4 rampp vss cap_cmim w=3.06u l=3.06u
xcapp5 rampp vss cap_cmim w=3.06u l=3.06u
xcapp6 rampp vss cap_cmim w=3.06u l=3.06u
xcapp7 rampp vss cap_cmim w=3.06u l=3.06u
xcapp8 rampp vss cap_cmim w=3.06u l=3.06u
xcapp9 rampp vss cap_cmim w=3.06u l=3.06u
xcapp10 rampp vss cap_cmim w=3.06u l=3.06u
xcapp11 rampp vss cap_cmim w=3.06u l=3.06u
xcapp12 rampp vss cap_cmim w=3.06u l=3.06u
xcapp13 rampp vss cap_cmim w=3.06u l=3.06u
xcapp14 rampp vss cap_cmim w=3.06u l=3.06u
xcapp15 rampp vss cap_cmim w=3.06u l=3.06u
xcapp16 rampp vss cap_cmim w=3.06u l=3.06u
xcapp17 rampp vss cap_cmim w=3.06u l=3.06u
xcapp18 rampp vss cap_cmim w=3.06u l=3.06u
xcapp19 rampp vss cap_cmim w=3.06u l=3.06u
xcapp20 rampp vss cap_cmim w=3.06u l=3.06u
xcapp21 rampp vss cap_cmim w=3.06u l=3.06u
xcapp22 rampp vss cap_cmim w=3.06u l=3.06u
xcapp23 rampp vss cap_cmim w=3.06u l=3.06u
xcapp24 rampp vss cap_cmim w=3.06u l=3.06u
xcapp25 rampp vss cap_cmim w=3.06u l=3.06u
xcapp26 rampp vss cap_cmim w=3.06u l=3.06u
xcapp27 rampp vss cap_cmim w=3.06u l=3.06u
xcapp28 rampp vss cap_cmim w=3.06u l=3.06u
xcapp29 rampp vss cap_cmim w=3.06u l=3.06u
xcapp30 rampp vss cap_cmim w=3.06u l=3.06u
xcapp31 rampp vss cap_cmim w=3.06u l=3.06u
xtrimp vdd vss rampp vref plate plateb vss vdd vdd vdd vdd vdd trim_array

* core n, trim from the pins
xrampn vdd vss vbp vbc rst firen rampn ramp_core
xcomparen vdd vss vbt rampn inn rst firen comparator
* ramp capacitor, 32 units of 9.36 um2 (0.47 pF, 37.4 of the trim array's units), sized on the
* extracted core so that the span keeps 41.5 mV at ff_1p32V_m40C and the largest step stays
* under 3 mV at ss_1p08V_m40C, in rows interleaved with core p's in the common-centroid array
xcapn0 rampn vss cap_cmim w=3.06u l=3.06u
xcapn1 rampn vss cap_cmim w=3.06u l=3.06u
xcapn2 rampn vss cap_cmim w=3.06u l=3.06u
xcapn3 rampn vss cap_cmim w=3.06u l=3.06u
xcapn4 rampn vss cap_cmim w=3.06u l=3.06u
xcapn5 rampn vss cap_cmim w=3.06u l=3.06u
xcapn6 rampn vss cap_cmim w=3.06u l=3.06u
xcapn7 rampn vss cap_cmim w=3.06u l=3.06u
xcapn8 rampn vss cap_cmim w=3.06u l=3.06u
xcapn9 rampn vss cap_cmim w=3.06u l=3.06u
xcapn10 rampn vss cap_cmim w=3.06u l=3.06u
xcapn11 rampn vss cap_cmim w=3.06u l=3.06u
xcapn12 rampn vss cap_cmim w=3.06u l=3.06u
xcapn13 rampn vss cap_cmim w=3.06u l=3.06u
xcapn14 rampn vss cap_cmim w=3.06u l=3.06u
xcapn15 rampn vss cap_cmim w=3.06u l=3.06u
xcapn16 rampn vss cap_cmim w=3.06u l=3.06u
xcapn17 rampn vss cap_cmim w=3.06u l=3.06u
xcapn18 rampn vss cap_cmim w=3.06u l=3.06u
xcapn19 rampn vss cap_cmim w=3.06u l=3.06u
xcapn20 rampn vss cap_cmim w=3.06u l=3.06u
xcapn21 rampn vss cap_cmim w=3.06u l=3.06u
xcapn22 rampn vss cap_cmim w=3.06u l=3.06u
xcapn23 rampn vss cap_cmim w=3.06u l=3.06u
xcapn24 rampn vss cap_cmim w=3.06u l=3.06u
xcapn25 rampn vss cap_cmim w=3.06u l=3.06u
xcapn26 rampn vss cap_cmim w=3.06u l=3.06u
xcapn27 rampn vss cap_cmim w=3.06u l=3.06u
xcapn28 rampn vss cap_cmim w=3.06u l=3.06u
xcapn29 rampn vss cap_cmim w=3.06u l=3.06u
xcapn30 rampn vss cap_cmim w=3.06u l=3.06u
xcapn31 rampn vss cap_cmim w=3.06u l=3.06u
xtrimn vdd vss rampn vref plate plateb trim4 trim3 trim2 trim1 trim0 shrt trim_array

.ends vtc_core
