shuvm p1db bench: fundamental at 5.8 GHz at peak gain, input stepped in power

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include lib/circuits.sp
.include lib/macro.sp
.include lib/cal_hold.sp
.param vdd=1.2 vdd_dig=1.2

* 100 ohm differential source, each side carrying half the emf
* the available power steps by 2 db every 1.9 ns from -30 to +8 dbm, because compression sets in above 0 dbm.
* the first step is twice as long so that the start of the signal has died out before it is measured.
brf_p src_p 0 v=sin(2*pi*5.8g*time)*pwl(time,
+ 0,0, 2e-10,0.0141421, 3.8e-09,0.0141421, 4e-09,0.0178039, 5.7e-09,0.0178039, 5.9e-09,0.0224138,
+ 7.6e-09,0.0224138, 7.8e-09,0.0282173, 9.5e-09,0.0282173, 9.7e-09,0.0355234, 1.14e-08,0.0355234, 1.16e-08,0.0447214,
+ 1.33e-08,0.0447214, 1.35e-08,0.0563009, 1.52e-08,0.0563009, 1.54e-08,0.0708786, 1.71e-08,0.0708786, 1.73e-08,0.0892308,
+ 1.9e-08,0.0892308, 1.92e-08,0.112335, 2.09e-08,0.112335, 2.11e-08,0.141421, 2.28e-08,0.141421, 2.3e-08,0.178039,
+ 2.47e-08,0.178039, 2.49e-08,0.224138, 2.66e-08,0.224138, 2.68e-08,0.282173, 2.85e-08,0.282173, 2.87e-08,0.355234,
+ 3.04e-08,0.355234, 3.06e-08,0.447214, 3.23e-08,0.447214, 3.25e-08,0.563009, 3.42e-08,0.563009, 3.44e-08,0.708786,
+ 3.61e-08,0.708786, 3.63e-08,0.892308, 3.8e-08,0.892308, 3.82e-08,1.12335, 3.99e-08,1.12335)
brf_n src_n 0 v=-sin(2*pi*5.8g*time)*pwl(time,
+ 0,0, 2e-10,0.0141421, 3.8e-09,0.0141421, 4e-09,0.0178039, 5.7e-09,0.0178039, 5.9e-09,0.0224138,
+ 7.6e-09,0.0224138, 7.8e-09,0.0282173, 9.5e-09,0.0282173, 9.7e-09,0.0355234, 1.14e-08,0.0355234, 1.16e-08,0.0447214,
+ 1.33e-08,0.0447214, 1.35e-08,0.0563009, 1.52e-08,0.0563009, 1.54e-08,0.0708786, 1.71e-08,0.0708786, 1.73e-08,0.0892308,
+ 1.9e-08,0.0892308, 1.92e-08,0.112335, 2.09e-08,0.112335, 2.11e-08,0.141421, 2.28e-08,0.141421, 2.3e-08,0.178039,
+ 2.47e-08,0.178039, 2.49e-08,0.224138, 2.66e-08,0.224138, 2.68e-08,0.282173, 2.85e-08,0.282173, 2.87e-08,0.355234,
+ 3.04e-08,0.355234, 3.06e-08,0.447214, 3.23e-08,0.447214, 3.25e-08,0.563009, 3.42e-08,0.563009, 3.44e-08,0.708786,
+ 3.61e-08,0.708786, 3.63e-08,0.892308, 3.8e-08,0.892308, 3.82e-08,1.12335, 3.99e-08,1.12335)
rrf_p src_p rf_in_p 50
rrf_n src_n rf_in_n 50

* pins, state 0 at full scale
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

* the logic held at the reset code 16, its clock stopped and its reset released
vclk_ref drv_clk_ref 0 dc 0
rclk_ref drv_clk_ref clk_ref 1k
vrst_n drv_rst_n 0 dc {vdd_dig}
rrst_n drv_rst_n rst_n 1k

* the bias stack and its mirror start far from zero, so newton needs a hint to avoid gmin stepping on every point
.nodeset v(xdut.xch.vst)=0.9 v(xdut.xch.xbias.pref)=0.7 v(xdut.xch.xbias.tailref)=0.35 v(xdut.xch.vg_cs)=0.7




.control
echo "step end_s emf_v" > p1db_raw.txt
echo "step 0 3.8e-09 0.0282843" >> p1db_raw.txt
echo "step 1 5.7e-09 0.0356078" >> p1db_raw.txt
echo "step 2 7.6e-09 0.0448275" >> p1db_raw.txt
echo "step 3 9.5e-09 0.0564345" >> p1db_raw.txt
echo "step 4 1.14e-08 0.0710469" >> p1db_raw.txt
echo "step 5 1.33e-08 0.0894427" >> p1db_raw.txt
echo "step 6 1.52e-08 0.112602" >> p1db_raw.txt
echo "step 7 1.71e-08 0.141757" >> p1db_raw.txt
echo "step 8 1.9e-08 0.178462" >> p1db_raw.txt
echo "step 9 2.09e-08 0.22467" >> p1db_raw.txt
echo "step 10 2.28e-08 0.282843" >> p1db_raw.txt
echo "step 11 2.47e-08 0.356078" >> p1db_raw.txt
echo "step 12 2.66e-08 0.448275" >> p1db_raw.txt
echo "step 13 2.85e-08 0.564345" >> p1db_raw.txt
echo "step 14 3.04e-08 0.710469" >> p1db_raw.txt
echo "step 15 3.23e-08 0.894427" >> p1db_raw.txt
echo "step 16 3.42e-08 1.12602" >> p1db_raw.txt
echo "step 17 3.61e-08 1.41757" >> p1db_raw.txt
echo "step 18 3.8e-08 1.78462" >> p1db_raw.txt
echo "step 19 3.99e-08 2.2467" >> p1db_raw.txt
save v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n)
tran 1p 3.99e-08 0 5p
let vin = v(rf_in_p)-v(rf_in_n)
let vout = v(rf_out_p)-v(rf_out_n)
set wr_vecnames
set wr_singlescale
wrdata p1db_wave.txt vin vout
.endc
.end
