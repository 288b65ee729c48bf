* shuvm_ch: one receive channel's rf path alone, the filter with its bank, the switches, the vgas with their bias,
* the tank and the output coupling. trim[4:0] come in from a calibration, its own macro's or a neighbour's, and
* iref_cp, the charge pump's reference from the bias block, goes out to it; a second channel leaves iref_cp open

.subckt shuvm_ch rf_in_p rf_in_n rf_out_p rf_out_n vdd vss ibias en sign_i sign_q
+ code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0
+ trim4 trim3 trim2 trim1 trim0 iref_cp

* references
xbias ibias vg_cs vst iref_cp vcm vdd vss bias

* quadrature split
xppf rf_in_p rf_in_n i_p i_n q_p q_n trim4 trim3 trim2 trim1 trim0 vcm vdd vss ppf

* quadrant switches
xqsw_i i_p i_n gi_p gi_n sign_i en vcm vg_cs vdd vss qsw
xqsw_q q_p q_n gq_p gq_n sign_q en vcm vg_cs vdd vss qsw

* steering bias
xvbias_i code_i4 code_i3 code_i2 code_i1 code_i0 en
+ go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0 vst vdd vss vga_bias
xvbias_q code_q4 code_q3 code_q2 code_q1 code_q0 en
+ go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vst vdd vss vga_bias

* vga pair and summing node
xcore out_p out_n gi_p gi_n gq_p gq_n
+ go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0
+ go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vdd vss vga_core
xtank out_p out_n vdd ind_ct

* output coupling into the mixer, which sets the dc level
xcout_p out_p rf_out_p cap_cmim w=13u l=13u ; 256 ff, about 0.6 db into the mixer gate and its wiring
xcout_n out_n rf_out_n cap_cmim w=13u l=13u

* wire loads between blocks, at 0.05 ff/um on metal5 from the drawn sizes: the filter is 199 by 251 um with its
* outputs 50 um inside, the switches 91 by 61 um each, stacked beside it, the core 152 by 51 um beyond them
xw_i_p i_p vss cparasitic c=8f ; 150 um to the switch input at the middle of its west side
xw_i_n i_n vss cparasitic c=8f
xw_q_p q_p vss cparasitic c=8f
xw_q_n q_n vss cparasitic c=8f
xw_gi_p gi_p vss cparasitic c=5f ; 40 um for the upper switch, 80 um for the lower, both at the longer
xw_gi_n gi_n vss cparasitic c=5f
xw_gq_p gq_p vss cparasitic c=5f
xw_gq_n gq_n vss cparasitic c=5f
xw_out_p out_p vss cparasitic c=15f
xw_out_n out_n vss cparasitic c=15f
xw_rf_out_p rf_out_p vss cparasitic c=10f
xw_rf_out_n rf_out_n vss cparasitic c=10f
.ends shuvm_ch
