.include ramp_core.spice
.include comparator.spice
.include trim_array.spice

.subckt vtc_core vdd vss vbp vbc vbt inp inn vref rst rstb plate plateb trim4 trim3 trim2 trim1 trim0 shrt firep firen

* core p, trim held at 15.5 units
xrampp vdd vss vbp vbc rst firep rampp ramp_core
xcomparep vdd vss vbt rampp inp rst firep comparator
* ramp capacitor, 30 units of the trim array's size (0.38 pF), sized on the extracted
* core for a trim span of about 43 mV at typical and 10 ps/mV, in rows interleaved with
* core n's in the common-centroid array
xcapp0 rampp vss cap_cmim w=2.83u l=2.83u
xcapp1 rampp vss cap_cmim w=2.83u l=2.83u
xcapp2 rampp vss cap_cmim w=2.83u l=2.83u
xcapp3 rampp vss cap_cmim w=2.83u l=2.83u
xcapp4 rampp vss cap_cmim w=2.83u l=2.83u
xcapp5 rampp vss cap_cmim w=2.83u l=2.83u
xcapp6 rampp vss cap_cmim w=2.83u l=2.83u
xcapp7 rampp vss cap_cmim w=2.83u l=2.83u
xcapp8 rampp vss cap_cmim w=2.83u l=2.83u
xcapp9 rampp vss cap_cmim w=2.83u l=2.83u
xcapp10 rampp vss cap_cmim w=2.83u l=2.83u
xcapp11 rampp vss cap_cmim w=2.83u l=2.83u
xcapp12 rampp vss cap_cmim w=2.83u l=2.83u
xcapp13 rampp vss cap_cmim w=2.83u l=2.83u
xcapp14 rampp vss cap_cmim w=2.83u l=2.83u
xcapp15 rampp vss cap_cmim w=2.83u l=2.83u
xcapp16 rampp vss cap_cmim w=2.83u l=2.83u
xcapp17 rampp vss cap_cmim w=2.83u l=2.83u
xcapp18 rampp vss cap_cmim w=2.83u l=2.83u
xcapp19 rampp vss cap_cmim w=2.83u l=2.83u
xcapp20 rampp vss cap_cmim w=2.83u l=2.83u
xcapp21 rampp vss cap_cmim w=2.83u l=2.83u
xcapp22 rampp vss cap_cmim w=2.83u l=2.83u
xcapp23 rampp vss cap_cmim w=2.83u l=2.83u
xcapp24 rampp vss cap_cmim w=2.83u l=2.83u
xcapp25 rampp vss cap_cmim w=2.83u l=2.83u
xcapp26 rampp vss cap_cmim w=2.83u l=2.83u
xcapp27 rampp vss cap_cmim w=2.83u l=2.83u
xcapp28 rampp vss cap_cmim w=2.83u l=2.83u
xcapp29 rampp vss cap_cmim w=2.83u l=2.83u
xtrimp vdd vss rampp vref plate plateb vss vdd vdd vdd vdd vdd trim_array

* core n, trim from the pins
xrampn vdd vss vbp vbc rst firen rampn ramp_core
xcomparen vdd vss vbt rampn inn rst firen comparator
* ramp capacitor, 30 units of the trim array's size (0.38 pF), sized on the extracted
* core for a trim span of about 43 mV at typical and 10 ps/mV, in rows interleaved with
* core p's in the common-centroid array
xcapn0 rampn vss cap_cmim w=2.83u l=2.83u
xcapn1 rampn vss cap_cmim w=2.83u l=2.83u
xcapn2 rampn vss cap_cmim w=2.83u l=2.83u
xcapn3 rampn vss cap_cmim w=2.83u l=2.83u
xcapn4 rampn vss cap_cmim w=2.83u l=2.83u
xcapn5 rampn vss cap_cmim w=2.83u l=2.83u
xcapn6 rampn vss cap_cmim w=2.83u l=2.83u
xcapn7 rampn vss cap_cmim w=2.83u l=2.83u
xcapn8 rampn vss cap_cmim w=2.83u l=2.83u
xcapn9 rampn vss cap_cmim w=2.83u l=2.83u
xcapn10 rampn vss cap_cmim w=2.83u l=2.83u
xcapn11 rampn vss cap_cmim w=2.83u l=2.83u
xcapn12 rampn vss cap_cmim w=2.83u l=2.83u
xcapn13 rampn vss cap_cmim w=2.83u l=2.83u
xcapn14 rampn vss cap_cmim w=2.83u l=2.83u
xcapn15 rampn vss cap_cmim w=2.83u l=2.83u
xcapn16 rampn vss cap_cmim w=2.83u l=2.83u
xcapn17 rampn vss cap_cmim w=2.83u l=2.83u
xcapn18 rampn vss cap_cmim w=2.83u l=2.83u
xcapn19 rampn vss cap_cmim w=2.83u l=2.83u
xcapn20 rampn vss cap_cmim w=2.83u l=2.83u
xcapn21 rampn vss cap_cmim w=2.83u l=2.83u
xcapn22 rampn vss cap_cmim w=2.83u l=2.83u
xcapn23 rampn vss cap_cmim w=2.83u l=2.83u
xcapn24 rampn vss cap_cmim w=2.83u l=2.83u
xcapn25 rampn vss cap_cmim w=2.83u l=2.83u
xcapn26 rampn vss cap_cmim w=2.83u l=2.83u
xcapn27 rampn vss cap_cmim w=2.83u l=2.83u
xcapn28 rampn vss cap_cmim w=2.83u l=2.83u
xcapn29 rampn vss cap_cmim w=2.83u l=2.83u
xtrimn vdd vss rampn vref plate plateb trim4 trim3 trim2 trim1 trim0 shrt trim_array

.ends vtc_core
