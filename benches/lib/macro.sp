* the macro with its supplies, its bias source and the mixer input as its load
.include mixer.sp
.include sources.sp

xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss ibias en sign_i sign_q
+ code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0
+ clk_ref rst_n cal_done trim4 trim3 trim2 trim1 trim0 shuvm

* wire loads on the calibration outputs
xw_cal_done cal_done 0 cparasitic c=5f
xw_trim4 trim4 0 cparasitic c=5f
xw_trim3 trim3 0 cparasitic c=5f
xw_trim2 trim2 0 cparasitic c=5f
xw_trim1 trim1 0 cparasitic c=5f
xw_trim0 trim0 0 cparasitic c=5f

xmix rf_out_p rf_out_n vmix 0 mixer_in

* supplies and bias, the mixer on its own
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vmix vmix 0 dc 1.2
xibias ibias bias_source
