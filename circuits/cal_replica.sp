* rc replica of the polyphase filter

* one copy of a filter capacitor without its half step
* a bit switched out is shorted to vss, so it adds nothing, as an off unit adds nothing to the filter's q/i ratio
.subckt replica_copy vc on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vss

* fixed capacitor, in the filter's bank units
xcf0 vc vss cap_cmim w=1.62u l=1.62u ; as many as in the filter's fixed capacitor, ppf_fixed
xcf1 vc vss cap_cmim w=1.62u l=1.62u
xcf2 vc vss cap_cmim w=1.62u l=1.62u
xcf3 vc vss cap_cmim w=1.62u l=1.62u
xcf4 vc vss cap_cmim w=1.62u l=1.62u
xcf5 vc vss cap_cmim w=1.62u l=1.62u
xcf6 vc vss cap_cmim w=1.62u l=1.62u
xcf7 vc vss cap_cmim w=1.62u l=1.62u
xcf8 vc vss cap_cmim w=1.62u l=1.62u
xcf9 vc vss cap_cmim w=1.62u l=1.62u
xcf10 vc vss cap_cmim w=1.62u l=1.62u
xcf11 vc vss cap_cmim w=1.62u l=1.62u
xcf12 vc vss cap_cmim w=1.62u l=1.62u
xcf13 vc vss cap_cmim w=1.62u l=1.62u
xcf14 vc vss cap_cmim w=1.62u l=1.62u
xcf15 vc vss cap_cmim w=1.62u l=1.62u
xcf16 vc vss cap_cmim w=1.62u l=1.62u
xcf17 vc vss cap_cmim w=1.62u l=1.62u
xcf18 vc vss cap_cmim w=1.62u l=1.62u
xcf19 vc vss cap_cmim w=1.62u l=1.62u
xcf20 vc vss cap_cmim w=1.62u l=1.62u
xcf21 vc vss cap_cmim w=1.62u l=1.62u
xcf22 vc vss cap_cmim w=1.62u l=1.62u
xcf23 vc vss cap_cmim w=1.62u l=1.62u
xcf24 vc vss cap_cmim w=1.62u l=1.62u
xcf25 vc vss cap_cmim w=1.62u l=1.62u
xcf26 vc vss cap_cmim w=1.62u l=1.62u
xcf27 vc vss cap_cmim w=1.62u l=1.62u
xcf28 vc vss cap_cmim w=1.62u l=1.62u
xcf29 vc vss cap_cmim w=1.62u l=1.62u
xcf30 vc vss cap_cmim w=1.62u l=1.62u
xcf31 vc vss cap_cmim w=1.62u l=1.62u
xcf32 vc vss cap_cmim w=1.62u l=1.62u
xcf33 vc vss cap_cmim w=1.62u l=1.62u
xcf34 vc vss cap_cmim w=1.62u l=1.62u
xcf35 vc vss cap_cmim w=1.62u l=1.62u
xcf36 vc vss cap_cmim w=1.62u l=1.62u
xcf37 vc vss cap_cmim w=1.62u l=1.62u
xcf38 vc vss cap_cmim w=1.62u l=1.62u
xcf39 vc vss cap_cmim w=1.62u l=1.62u
xcf40 vc vss cap_cmim w=1.62u l=1.62u
xcf41 vc vss cap_cmim w=1.62u l=1.62u
xcf42 vc vss cap_cmim w=1.62u l=1.62u

* bit 0
xc0_0 t0 vss cap_cmim w=1.62u l=1.62u ; the filter's bank unit
xs0 vc on0 t0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15u a unit, resistance is no matter at 40 MHz and the least junction is added to the unit
xg0 t0 off0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; shorts the bit when off

* bit 1
xc1_0 t1 vss cap_cmim w=1.62u l=1.62u
xc1_1 t1 vss cap_cmim w=1.62u l=1.62u
xs1 vc on1 t1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xg1 t1 off1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u

* bit 2
xc2_0 t2 vss cap_cmim w=1.62u l=1.62u
xc2_1 t2 vss cap_cmim w=1.62u l=1.62u
xc2_2 t2 vss cap_cmim w=1.62u l=1.62u
xc2_3 t2 vss cap_cmim w=1.62u l=1.62u
xs2 vc on2 t2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xg2 t2 off2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u

* bit 3
xc3_0 t3 vss cap_cmim w=1.62u l=1.62u
xc3_1 t3 vss cap_cmim w=1.62u l=1.62u
xc3_2 t3 vss cap_cmim w=1.62u l=1.62u
xc3_3 t3 vss cap_cmim w=1.62u l=1.62u
xc3_4 t3 vss cap_cmim w=1.62u l=1.62u
xc3_5 t3 vss cap_cmim w=1.62u l=1.62u
xc3_6 t3 vss cap_cmim w=1.62u l=1.62u
xc3_7 t3 vss cap_cmim w=1.62u l=1.62u
xs3 vc on3 t3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
xg3 t3 off3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u

* bit 4
xc4_0 t4 vss cap_cmim w=1.62u l=1.62u
xc4_1 t4 vss cap_cmim w=1.62u l=1.62u
xc4_2 t4 vss cap_cmim w=1.62u l=1.62u
xc4_3 t4 vss cap_cmim w=1.62u l=1.62u
xc4_4 t4 vss cap_cmim w=1.62u l=1.62u
xc4_5 t4 vss cap_cmim w=1.62u l=1.62u
xc4_6 t4 vss cap_cmim w=1.62u l=1.62u
xc4_7 t4 vss cap_cmim w=1.62u l=1.62u
xc4_8 t4 vss cap_cmim w=1.62u l=1.62u
xc4_9 t4 vss cap_cmim w=1.62u l=1.62u
xc4_10 t4 vss cap_cmim w=1.62u l=1.62u
xc4_11 t4 vss cap_cmim w=1.62u l=1.62u
xc4_12 t4 vss cap_cmim w=1.62u l=1.62u
xc4_13 t4 vss cap_cmim w=1.62u l=1.62u
xc4_14 t4 vss cap_cmim w=1.62u l=1.62u
xc4_15 t4 vss cap_cmim w=1.62u l=1.62u
xs4 vc on4 t4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
xg4 t4 off4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u

.ends replica_copy

* ten filter resistor units in series
.subckt replica_string top bottom vss
xr0 top n1 vss rppd w=4u l=1.27u ; the filter's resistor unit, exact copy for the same end resistance
xr1 n1 n2 vss rppd w=4u l=1.27u
xr2 n2 n3 vss rppd w=4u l=1.27u
xr3 n3 n4 vss rppd w=4u l=1.27u
xr4 n4 n5 vss rppd w=4u l=1.27u
xr5 n5 n6 vss rppd w=4u l=1.27u
xr6 n6 n7 vss rppd w=4u l=1.27u
xr7 n7 n8 vss rppd w=4u l=1.27u
xr8 n8 n9 vss rppd w=4u l=1.27u
xr9 n9 bottom vss rppd w=4u l=1.27u
.ends replica_string

.subckt cal_replica vr vc reset trim4 trim3 trim2 trim1 trim0 vdd vss

* input inverters
xmn_reset_i reset_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one gate load
xmp_reset_i reset_b reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for mobility
xmn_trim4_i trim4_b trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_trim4_i trim4_b trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_trim3_i trim3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_trim3_i trim3_b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_trim2_i trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_trim2_i trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_trim1_i trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_trim1_i trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_trim0_i trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_trim0_i trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank drivers, on and off lines for five copies
xmn_on4 on4 trim4_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static lines, settle within the reset period
xmp_on4 on4 trim4_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_off4 off4 on4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off4 off4 on4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_on3 on3 trim3_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_on3 on3 trim3_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_off3 off3 on3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off3 off3 on3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_on2 on2 trim2_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_on2 on2 trim2_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_off2 off2 on2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off2 off2 on2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_on1 on1 trim1_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_on1 on1 trim1_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_off1 off1 on1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off1 off1 on1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_on0 on0 trim0_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_on0 on0 trim0_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_off0 off0 on0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_off0 off0 on0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset switch
xmn_rd reset_on reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one gate load
xmp_rd reset_on reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_reset vc reset_on vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; empties 1.4 pf in a few ns with little junction on vc

* capacitor, five copies
xcopy0 vc on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vss replica_copy
xcopy1 vc on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vss replica_copy
xcopy2 vc on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vss replica_copy
xcopy3 vc on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vss replica_copy
xcopy4 vc on4 on3 on2 on1 on0 off4 off3 off2 off1 off0 vss replica_copy

* scale capacitor, restores the filter's step to fixed ratio, which the switch junctions of the copies raise
xcscale vc vss cap_cmim w=5.1u l=5.1u ; 40 ff, set on the extracted replica so the residual spans the corners about zero in db of imbalance

* resistor, 150 filter units in series
xstring0 vr s1 vss replica_string
xstring1 s1 s2 vss replica_string
xstring2 s2 s3 vss replica_string
xstring3 s3 s4 vss replica_string
xstring4 s4 s5 vss replica_string
xstring5 s5 s6 vss replica_string
xstring6 s6 s7 vss replica_string
xstring7 s7 s8 vss replica_string
xstring8 s8 s9 vss replica_string
xstring9 s9 s10 vss replica_string
xstring10 s10 s11 vss replica_string
xstring11 s11 s12 vss replica_string
xstring12 s12 s13 vss replica_string
xstring13 s13 s14 vss replica_string
xstring14 s14 vss vss replica_string

* vr holds about the bank's capacitance so comparator kickback is common mode
xcvr vr vss cap_cmim w=30u l=30u ; 1.35 pf, near the five copies at mid code

.ends cal_replica

