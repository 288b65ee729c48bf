shuvm calibration replica bench: capacitance of the replica at every trim code, with its pump and comparator

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cal_cp.sp
.include ../circuits/cal_replica.sp
.include ../circuits/cal_cmp.sp
.include ../circuits/bias.sp
.include lib/sources.sp
.param vdd=1.2 vdd_dig=1.2

* supplies, and the bias block that sinks the pump's reference as in the macro
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
xibias ibias bias_source
xbias ibias vg_cs vst iref vcm vdd vss bias
.nodeset v(vst)=0.9 v(xbias.pref)=0.7 v(xbias.tailref)=0.35 v(vg_cs)=0.7

* replica between its pump and comparator, the resistor current through an ammeter
xcp iref pump_r vc cal_en cal_charge vdd vss cal_cp
vmeter pump_r vr dc 0
xrep vr vc cal_reset trim4 trim3 trim2 trim1 trim0 vdd vss cal_replica
xcmp vc vr cal_strobe cal_cmp cal_en vdd vss cal_cmp

* the pump charges vc as in a trial, and vc is held at the resistor voltage, where the comparator decides.
* the hold is an open at the test frequency.
itest 0 vc dc 0 ac 1
ehold hold 0 vr 0 1
lhold vc hold 1

* pins, pump and comparator enabled, reset released, trim from sources
ven drv_cal_en 0 dc {vdd_dig}
ren drv_cal_en cal_en 1k
vcharge drv_cal_charge 0 dc {vdd_dig}
rcharge drv_cal_charge cal_charge 1k
vreset drv_cal_reset 0 dc 0
rreset drv_cal_reset cal_reset 1k
vstrobe drv_cal_strobe 0 dc 0
rstrobe drv_cal_strobe cal_strobe 1k
vtrim4 drv_trim4 0 dc 0
rtrim4 drv_trim4 trim4 1k
vtrim3 drv_trim3 0 dc 0
rtrim3 drv_trim3 trim3 1k
vtrim2 drv_trim2 0 dc 0
rtrim2 drv_trim2 trim2 1k
vtrim1 drv_trim1 0 dc 0
rtrim1 drv_trim1 trim1 1k
vtrim0 drv_trim0 0 dc 0
rtrim0 drv_trim0 trim0 1k

* the extracted dummy rows float, and without a path to ground every operating point takes three times as long
.option rshunt=1e12

.control
save v(vc) v(vr) i(vmeter)
let high = @ven[dc]
let test_hz = 40e6

* string resistance from the pump current
op
let ohms = v(vr)/i(vmeter)
set ohms = "$&ohms"
destroy all
let resistance = $ohms

* capacitance at vc from the admittance at each code
let capacitance = vector(32)
let code = 0
while code < 32
  let rest = code
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let level = high*floor(rest/weight)
    let rest = rest - weight*floor(rest/weight)
    alter vtrim$bit dc = $&level
  end
  ac lin 1 $&test_hz $&test_hz
  let admittance = 1/v(vc)
  let capacitance[code] = real(imag(admittance))/(2*pi*test_hz)
  destroy all
  let code = code + 1
end

* largest departure from the line through codes 0 and 31
let step = (capacitance[31] - capacitance[0])/31
let bow = 0
let code = 0
while code < 32
  let departure = abs(capacitance[code] - capacitance[0] - code*step)/step
  if departure > bow
    let bow = departure
  end
  let code = code + 1
end

let c0 = 1e15*capacitance[0]
let c16 = 1e15*capacitance[16]
let c31 = 1e15*capacitance[31]
let lsb = 1e15*step
let kohm = resistance/1e3
let rc16 = 1e9*resistance*capacitance[16]
echo "step_bow_lsb = $&bow"
echo "capacitance_0_ff = $&c0"
echo "capacitance_16_ff = $&c16"
echo "capacitance_31_ff = $&c31"
echo "step_ff = $&lsb"
echo "string_kohm = $&kohm"
echo "rc_16_ns = $&rc16"
.endc
.end
