.subckt sampler vdd vss clk dp dn q

* input pair and tail, 1u each
xmtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xminp xn dp tail vss sg13_lv_nmos w=1u l=0.13u ng=1
xminn xp dn tail vss sg13_lv_nmos w=1u l=0.13u ng=1

* regenerative pair, half the input width
xmnlp sn sp xn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnln sp sn xp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmplp sn sp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpln sp sn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* precharge
* the inner nodes are precharged too, so no decision leaves charge behind for the next one
xmpcn sn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpcp sp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpxn xn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpxp xp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* nand latch, minimum drive into 3 fF
* it holds while sn and sp are both high, which keeps q through reset
xmpq1 q sn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpq2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnq1 q sn nq vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnq2 nq qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpb1 qb sp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpb2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnb1 qb sp nqb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnb2 nqb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends sampler
