.include ramp_core.spice
.include comparator.spice
.include trim_array.spice

.subckt vtc_core vdd vss vbp vbc vbt inp inn vref rst rstb plate plateb trim4 trim3 trim2 trim1 trim0 shrt firep firen

* core p, trim held at 15.5 units
xrampp vdd vss vbp vbc rst firep rampp ramp_core
xcomparep vdd vss vbt rampp inp rst firep comparator
* ramp capacitor, 32 units of 9.61 um2 (0.48 pF, 38.4 of the trim array's units), sized on the
* extracted core for a trim span of about 43 mV at every corner, in rows interleaved with
* core n's in the common-centroid array
xcapp0 rampp vss cap_cmim w=3.1u l=3.1u
xcapp1 rampp vss cap_cmim w=3.1u l=3.1u
xcapp2 rampp vss cap_cmim w=3.1u l=3.1u
xcapp3 rampp vss cap_cmim w=3.1u l=3.1u
xcapp4 rampp vss cap_cmim w=3.1u l=3.1u
xcapp5 rampp vss cap_cmim w=3.1u l=3.1u
xcapp6 rampp vss cap_cmim w=3.1u l=3.1u
xcapp7 rampp vss cap_cmim w=3.1u l=3.1u
xcapp8 rampp vss cap_cmim w=3.1u l=3.1u
xcapp9 rampp vss cap_cmim w=3.1u l=3.1u
xcapp10 rampp vss cap_cmim w=3.1u l=3.1u
xcapp11 rampp vss cap_cmim w=3.1u l=3.1u
xcapp12 rampp vss cap_cmim w=3.1u l=3.1u
xcapp13 rampp vss cap_cmim w=3.1u l=3.1u
xcapp14 rampp vss cap_cmim w=3.1u l=3.1u
xcapp15 rampp vss cap_cmim w=3.1u l=3.1u
xcapp16 rampp vss cap_cmim w=3.1u l=3.1u
xcapp17 rampp vss cap_cmim w=3.1u l=3.1u
xcapp18 rampp vss cap_cmim w=3.1u l=3.1u
xcapp19 rampp vss cap_cmim w=3.1u l=3.1u
xcapp20 rampp vss cap_cmim w=3.1u l=3.1u
xcapp21 rampp vss cap_cmim w=3.1u l=3.1u
xcapp22 rampp vss cap_cmim w=3.1u l=3.1u
xcapp23 rampp vss cap_cmim w=3.1u l=3.1u
xcapp24 rampp vss cap_cmim w=3.1u l=3.1u
xcapp25 rampp vss cap_cmim w=3.1u l=3.1u
xcapp26 rampp vss cap_cmim w=3.1u l=3.1u
xcapp27 rampp vss cap_cmim w=3.1u l=3.1u
xcapp28 rampp vss cap_cmim w=3.1u l=3.1u
xcapp29 rampp vss cap_cmim w=3.1u l=3.1u
xcapp30 rampp vss cap_cmim w=3.1u l=3.1u
xcapp31 rampp vss cap_cmim w=3.1u l=3.1u
xtrimp vdd vss rampp vref plate plateb vss vdd vdd vdd vdd vdd trim_array

* core n, trim from the pins
xrampn vdd vss vbp vbc rst firen rampn ramp_core
xcomparen vdd vss vbt rampn inn rst firen comparator
* ramp capacitor, 32 units of 9.61 um2 (0.48 pF, 38.4 of the trim array's units), sized on the
* extracted core for a trim span of about 43 mV at every corner, in rows interleaved with
* core p's in the common-centroid array
xcapn0 rampn vss cap_cmim w=3.1u l=3.1u
xcapn1 rampn vss cap_cmim w=3.1u l=3.1u
xcapn2 rampn vss cap_cmim w=3.1u l=3.1u
xcapn3 rampn vss cap_cmim w=3.1u l=3.1u
xcapn4 rampn vss cap_cmim w=3.1u l=3.1u
xcapn5 rampn vss cap_cmim w=3.1u l=3.1u
xcapn6 rampn vss cap_cmim w=3.1u l=3.1u
xcapn7 rampn vss cap_cmim w=3.1u l=3.1u
xcapn8 rampn vss cap_cmim w=3.1u l=3.1u
xcapn9 rampn vss cap_cmim w=3.1u l=3.1u
xcapn10 rampn vss cap_cmim w=3.1u l=3.1u
xcapn11 rampn vss cap_cmim w=3.1u l=3.1u
xcapn12 rampn vss cap_cmim w=3.1u l=3.1u
xcapn13 rampn vss cap_cmim w=3.1u l=3.1u
xcapn14 rampn vss cap_cmim w=3.1u l=3.1u
xcapn15 rampn vss cap_cmim w=3.1u l=3.1u
xcapn16 rampn vss cap_cmim w=3.1u l=3.1u
xcapn17 rampn vss cap_cmim w=3.1u l=3.1u
xcapn18 rampn vss cap_cmim w=3.1u l=3.1u
xcapn19 rampn vss cap_cmim w=3.1u l=3.1u
xcapn20 rampn vss cap_cmim w=3.1u l=3.1u
xcapn21 rampn vss cap_cmim w=3.1u l=3.1u
xcapn22 rampn vss cap_cmim w=3.1u l=3.1u
xcapn23 rampn vss cap_cmim w=3.1u l=3.1u
xcapn24 rampn vss cap_cmim w=3.1u l=3.1u
xcapn25 rampn vss cap_cmim w=3.1u l=3.1u
xcapn26 rampn vss cap_cmim w=3.1u l=3.1u
xcapn27 rampn vss cap_cmim w=3.1u l=3.1u
xcapn28 rampn vss cap_cmim w=3.1u l=3.1u
xcapn29 rampn vss cap_cmim w=3.1u l=3.1u
xcapn30 rampn vss cap_cmim w=3.1u l=3.1u
xcapn31 rampn vss cap_cmim w=3.1u l=3.1u
xtrimn vdd vss rampn vref plate plateb trim4 trim3 trim2 trim1 trim0 shrt trim_array

.ends vtc_core
