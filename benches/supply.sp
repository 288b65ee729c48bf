shuvm supply bench: average vdd current once the calibration has finished

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include lib/circuits.sp
.include lib/macro.sp
.include lib/cal_search.sp
.param vdd=1.2 vdd_dig=1.2

* logic level for the measures
vdig vdig 0 dc {vdd_dig}

* quiet 100 ohm differential source
rrf_p rf_in_p 0 50
rrf_n rf_in_n 0 50

* reference clock, 40 MHz with 0.2 ns edges through 50 ohm
vclk drv_clk 0 pulse(0 {vdd_dig} 12.5n 0.2n 0.2n 12.3n 25n)
rclk drv_clk clk_ref 50

* reset released at 100 ns
vrst drv_rst 0 pwl(0 0 100n 0 100.2n {vdd_dig})
rrst drv_rst rst_n 1k

* pins at state 0
ven drv_en 0 dc {vdd_dig}
ren drv_en en 1k
vsign_i drv_sign_i 0 dc 0
rsign_i drv_sign_i sign_i 1k
vsign_q drv_sign_q 0 dc 0
rsign_q drv_sign_q sign_q 1k
vcode_i4 drv_code_i4 0 dc {vdd_dig}
rcode_i4 drv_code_i4 code_i4 1k
vcode_i3 drv_code_i3 0 dc {vdd_dig}
rcode_i3 drv_code_i3 code_i3 1k
vcode_i2 drv_code_i2 0 dc {vdd_dig}
rcode_i2 drv_code_i2 code_i2 1k
vcode_i1 drv_code_i1 0 dc {vdd_dig}
rcode_i1 drv_code_i1 code_i1 1k
vcode_i0 drv_code_i0 0 dc {vdd_dig}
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

.control
tran 1n 900n
let half = 0.5*@vdig[dc]
meas tran t_done when v(cal_done)=$&half rise=1
let t_idle = t_done + 100n
meas tran idd_avg avg i(vdd) from=$&t_idle to=900n
let idd_ma = -1000*idd_avg
print idd_ma
.endc
.end
