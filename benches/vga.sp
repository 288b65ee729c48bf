shuvm vga bench: gain and phase of each vga over its 32 codes at 5.8 GHz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include lib/circuits.sp
.include lib/macro.sp
.param vdd=1.2 vdd_dig=1.2

* 100 ohm differential source
vrf_p src_p 0 dc 0 ac 0.5
vrf_n src_n 0 dc 0 ac 0.5 180
rrf_p src_p rf_in_p 50
rrf_n src_n rf_in_n 50

* pins, trim held at 16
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
vtrim4 drv_trim4 0 dc {vdd_dig}
rtrim4 drv_trim4 trim4 1k
vtrim3 drv_trim3 0 dc 0
rtrim3 drv_trim3 trim3 1k
vtrim2 drv_trim2 0 dc 0
rtrim2 drv_trim2 trim2 1k
vtrim1 drv_trim1 0 dc 0
rtrim1 drv_trim1 trim1 1k
vtrim0 drv_trim0 0 dc 0
rtrim0 drv_trim0 trim0 1k
vcal_en drv_cal_en 0 dc 0
rcal_en drv_cal_en cal_en 1k
vcal_reset drv_cal_reset 0 dc 0
rcal_reset drv_cal_reset cal_reset 1k
vcal_charge drv_cal_charge 0 dc 0
rcal_charge drv_cal_charge cal_charge 1k
vcal_strobe drv_cal_strobe 0 dc 0
rcal_strobe drv_cal_strobe cal_strobe 1k

* the bias stack and its mirror start far from zero, so newton needs a hint to avoid gmin stepping on every point
.nodeset v(xdut.xvbias_i.vst)=0.9 v(xdut.xvbias_q.vst)=0.9 v(xdut.xvbias_i.pref)=0.7 v(xdut.xvbias_q.pref)=0.7
+ v(xdut.xvbias_i.tailref)=0.35 v(xdut.xvbias_q.tailref)=0.35 v(xdut.vg_cs)=0.7

.control
* keep only the pins each point reads, and drop each ac plot once read, so the samples stay small
save v(rf_out_p) v(rf_out_n) v(rf_in_p) v(rf_in_n) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.xi_p_tail) v(xdut.xcore.xi_n_tail)
let high = @ven[dc]
echo "vga code gain_db phase_deg" > vga_raw.txt

* i vga, then q vga
foreach vga i q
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
    let h = (v(rf_out_p)-v(rf_out_n))/(v(rf_in_p)-v(rf_in_n))
    let gain = db(h)
    let phase = 180/pi*cph(h)
    echo "$vga $&code $&gain $&phase" >> vga_raw.txt
    destroy all
    let code = code + 1
  end
  foreach bit 4 3 2 1 0
    alter vcode_$vga$bit dc = 0
  end
end

* headroom at i full scale
foreach bit 4 3 2 1 0
  alter vcode_i$bit dc = $&high
end
op
* the drawn core is extracted flat, so its devices lose their names and the tails are read by their extracted net
* names, against the saturation voltage of the reference devices outside it at the same current density
let vdsat_cs = @n.xdut.xbias.xcsref.nsg13_lv_nmos[vdss]
let vdsat_cg = @n.xdut.xvbias_i.xcgref.nsg13_lv_nmos[vdss]
let margin = 10
let vds = v(xdut.xcore.xi_p_tail)-vdsat_cs
let margin = 0.5*(margin+vds-abs(margin-vds))
let vds = v(xdut.out_p)-v(xdut.xcore.xi_p_tail)-vdsat_cg
let margin = 0.5*(margin+vds-abs(margin-vds))
let vds = v(xdut.xcore.xi_n_tail)-vdsat_cs
let margin = 0.5*(margin+vds-abs(margin-vds))
let vds = v(xdut.out_n)-v(xdut.xcore.xi_n_tail)-vdsat_cg
let margin = 0.5*(margin+vds-abs(margin-vds))
echo "vds_margin_min_v = $&margin"
.endc
.end
