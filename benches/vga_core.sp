shuvm vga core bench: gain and phase of the drawn vga pair over its 32 codes at 5.8 GHz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.sp
.include ../circuits/qsw.sp
.include ../circuits/vga_bias.sp
.include ../circuits/vga_core.sp
.include ../circuits/ind_ct.sp
.include lib/mixer.sp
.include lib/sources.sp
.param vdd=1.2 vdd_dig=1.2

* supplies and bias
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vmix vmix 0 dc 1.2
xibias ibias bias_source
* the calibration sink draws from vdd, as there is no charge pump here
xbias ibias vg_cs vst vdd vcm vdd vss bias

* 100 ohm differential sources in place of the polyphase filter, at the switch common mode
vrf_i_p src_i_p vcm dc 0 ac 0.5
vrf_i_n src_i_n vcm dc 0 ac 0.5 180
rrf_i_p src_i_p i_p 50
rrf_i_n src_i_n i_n 50
vrf_q_p src_q_p vcm dc 0 ac 0
vrf_q_n src_q_n vcm dc 0 ac 0
rrf_q_p src_q_p q_p 50
rrf_q_n src_q_n q_n 50

* quadrant switches and steering bias
xqsw_i i_p i_n gi_p gi_n sign_i en vcm vg_cs vdd vss qsw
xqsw_q q_p q_n gq_p gq_n sign_q en vcm vg_cs vdd vss qsw
xvbias_i code_i4 code_i3 code_i2 code_i1 code_i0 en
+ go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0 vst vdd vss vga_bias
xvbias_q code_q4 code_q3 code_q2 code_q1 code_q0 en
+ go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vst vdd vss vga_bias

* core, tank, coupling into the mixer
xcore out_p out_n gi_p gi_n gq_p gq_n
+ go_i4 go_i3 go_i2 go_i1 go_i0 gd_i4 gd_i3 gd_i2 gd_i1 gd_i0
+ go_q4 go_q3 go_q2 go_q1 go_q0 gd_q4 gd_q3 gd_q2 gd_q1 gd_q0 vdd vss vga_core
xtank out_p out_n vdd ind_ct
xcout_p out_p rf_out_p cap_cmim w=13u l=13u
xcout_n out_n rf_out_n cap_cmim w=13u l=13u
xmix rf_out_p rf_out_n vmix 0 mixer_in

* wires between the blocks, as in the macro
xw_gi_p gi_p vss cparasitic c=5f
xw_gi_n gi_n vss cparasitic c=5f
xw_gq_p gq_p vss cparasitic c=5f
xw_gq_n gq_n vss cparasitic c=5f
xw_out_p out_p vss cparasitic c=15f
xw_out_n out_n vss cparasitic c=15f
xw_rf_out_p rf_out_p vss cparasitic c=10f
xw_rf_out_n rf_out_n vss cparasitic c=10f

* pins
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

.nodeset v(vst)=0.9 v(xbias.pref)=0.7 v(xbias.tailref)=0.35 v(vg_cs)=0.7

.control
let high = @ven[dc]
echo "vga code gain_db phase_deg" > vga_raw.txt

* one input is driven at a time
let on_i = 1
foreach vga i q
  if on_i = 0
    alter @vrf_i_p[acmag] = 0
    alter @vrf_i_n[acmag] = 0
    alter @vrf_q_p[acmag] = 0.5
    alter @vrf_q_n[acmag] = 0.5
    alter @vrf_q_n[acphase] = 180
  end
  let code = 0
  while code < 32
    let rest = code
    foreach bit 4 3 2 1 0
      let weight = 2^$bit
      let level = high*floor(rest/weight)
      let rest = rest - weight*floor(rest/weight)
      alter vcode_$vga$bit dc = $&level
    end
    ac lin 1 5.8g 5.8g
    let h = (v(rf_out_p)-v(rf_out_n))/(on_i*(v(i_p)-v(i_n))+(1-on_i)*(v(q_p)-v(q_n)))
    let gain = db(h)
    let phase = 180/pi*cph(h)
    echo "$vga $&code $&gain $&phase" >> vga_raw.txt
    let code = code + 1
  end
  foreach bit 4 3 2 1 0
    alter vcode_$vga$bit dc = 0
  end
  let on_i = 0
end
.endc
.end
