* a second receive channel, a shuvm_ch, on the first macro's trim
* it takes the same state pins as the first, so that each state can be compared between the channels, and has its
* own source, bias current and mixer

xdut2 rf2_in_p rf2_in_n rf2_out_p rf2_out_n vdd vss ibias2 en sign_i sign_q
+ code_i4 code_i3 code_i2 code_i1 code_i0 code_q4 code_q3 code_q2 code_q1 code_q0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 iref_cp2 shuvm_ch

.include trim_line.sp

* the second channel's source, mixer and bias
vrf2_p src2_p 0 dc 0 ac 0.5
vrf2_n src2_n 0 dc 0 ac 0.5 180
rrf2_p src2_p rf2_in_p 50
rrf2_n src2_n rf2_in_n 50
xmix2 rf2_out_p rf2_out_n vmix 0 mixer_in
xibias2 ibias2 bias_source
