* replica with its charge pump and comparator, the resistor current through an ammeter

* supplies and bias
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
xibias ibias bias_source
xbias ibias vg_cs vst iref_cp vcm vdd vss bias

* blocks under test
xcp iref_cp pump_r vc cal_en cal_charge vdd vss cal_cp
vmeter_r pump_r vr dc 0
xrep vr vc cal_reset trim4 trim3 trim2 trim1 trim0 vdd vss cal_replica
xcmp vc vr cal_strobe cal_cmp cal_en vdd vss cal_cmp

* test current into the capacitor, and a dc level near the ramp's end that is an open at 1 MHz
ic 0 vc dc 0 ac 1
rhold vc hold 1g
vhold hold 0 dc 0.3
