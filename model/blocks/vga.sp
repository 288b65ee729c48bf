* vga pair, summing node and tank, driven at the quadrant switches from 100 ohm sources

* supplies and bias
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vmix vmix 0 dc 1.2
xibias ibias bias_source
* the calibration sink draws from vdd, as there is no charge pump here
xbias ibias vg_cs vst vdd vcm vdd vss bias

* sources at the switch common mode in place of the filter, each path driven on its own
vrf_i_p src_i_p vcm dc 0 ac 0
vrf_i_n src_i_n vcm dc 0 ac 0 180
rrf_i_p src_i_p i_p 50
rrf_i_n src_i_n i_n 50
vrf_q_p src_q_p vcm dc 0 ac 0
vrf_q_n src_q_n vcm dc 0 ac 0 180
rrf_q_p src_q_p q_p 50
rrf_q_n src_q_n q_n 50

* test current into the summing node
iinj out_n out_p dc 0 ac 0

* blocks under test
xqsw_i i_p i_n gi_p gi_n sign_i en vcm vg_cs vdd vss qsw
xqsw_q q_p q_n gq_p gq_n sign_q en vcm vg_cs vdd vss qsw
xvbias_i code_i4 code_i3 code_i2 code_i1 code_i0 en
+ go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0 vst vdd vss vga_bias
xvbias_q code_q4 code_q3 code_q2 code_q1 code_q0 en
+ go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vst vdd vss vga_bias
xcore out_p out_n gi_p gi_n gq_p gq_n
+ go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0
+ go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vdd vss vga_core
xtank out_p out_n vdd ind_ct
xcout_p out_p rf_out_p cap_cmim w=13u l=13u
xcout_n out_n rf_out_n cap_cmim w=13u l=13u

* next stage
xmix rf_out_p rf_out_n vmix 0 mixer_in

* wires as in the macro
xw_gi_p gi_p vss cparasitic c=5f
xw_gi_n gi_n vss cparasitic c=5f
xw_gq_p gq_p vss cparasitic c=5f
xw_gq_n gq_n vss cparasitic c=5f
xw_out_p out_p vss cparasitic c=15f
xw_out_n out_n vss cparasitic c=15f
xw_rf_out_p rf_out_p vss cparasitic c=10f
xw_rf_out_n rf_out_n vss cparasitic c=10f

* pins, both vgas at code 0
ven drv_en 0 dc {vdd_dig}
ren drv_en en 1k
vsign_i drv_sign_i 0 dc 0
rsign_i drv_sign_i sign_i 1k
vsign_q drv_sign_q 0 dc 0
rsign_q drv_sign_q sign_q 1k
vcode_i4 drv_code_i4 0 dc 0
rcode_i4 drv_code_i4 code_i4 1k
vcode_i3 drv_code_i3 0 dc 0
rcode_i3 drv_code_i3 code_i3 1k
vcode_i2 drv_code_i2 0 dc 0
rcode_i2 drv_code_i2 code_i2 1k
vcode_i1 drv_code_i1 0 dc 0
rcode_i1 drv_code_i1 code_i1 1k
vcode_i0 drv_code_i0 0 dc 0
rcode_i0 drv_code_i0 code_i0 1k
vcode_q4 drv_code_q4 0 dc 0
rcode_q4 drv_code_q4 code_q4 1k
vcode_q3 drv_code_q3 0 dc 0
rcode_q3 drv_code_q3 code_q3 1k
vcode_q2 drv_code_q2 0 dc 0
rcode_q2 drv_code_q2 code_q2 1k
vcode_q1 drv_code_q1 0 dc 0
rcode_q1 drv_code_q1 code_q1 1k
vcode_q0 drv_code_q0 0 dc 0
rcode_q0 drv_code_q0 code_q0 1k

* the bias stack and its mirror start far from zero
.nodeset v(vst)=0.9 v(xbias.pref)=0.7 v(xbias.tailref)=0.35 v(vg_cs)=0.7
