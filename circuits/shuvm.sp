* shuvm top level: one receive channel and the calibration that trims its filter. the trim pins carry the code
* to a second channel, a shuvm_ch

.subckt shuvm rf_in_p rf_in_n rf_out_p rf_out_n vdd vss ibias en sign_i sign_q
+ code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0
+ clk_ref rst_n cal_done trim4 trim3 trim2 trim1 trim0

* the rf path, which also holds the bias block and so gives the charge pump its reference
xch rf_in_p rf_in_n rf_out_p rf_out_n vdd vss ibias en sign_i sign_q
+ code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0
+ trim4 trim3 trim2 trim1 trim0 iref_cp shuvm_ch

* calibration, the search logic supplied by the deck
xlogic clk_ref rst_n cal_cmp trim4 trim3 trim2 trim1 trim0 cal_done cal_en cal_reset cal_charge cal_strobe vss
+ cal_logic
xcp iref_cp vr vc cal_en cal_charge vdd vss cal_cp
xrep vr vc cal_reset trim4 trim3 trim2 trim1 trim0 vdd vss cal_replica
xcmp vc vr cal_strobe cal_cmp cal_en vdd vss cal_cmp
.ends shuvm
