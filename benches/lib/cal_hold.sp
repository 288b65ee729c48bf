* calibration search logic held still, for decks that need a fixed code

.subckt cal_logic clk rst_n cmp trim4 trim3 trim2 trim1 trim0 cal_done cal_en cal_reset
+ cal_charge cal_strobe vss

* outputs at logic levels, trim at the reset code 16 until a deck alters it
vtrim4 o_trim4 vss dc {vdd_dig}
vtrim3 o_trim3 vss dc 0
vtrim2 o_trim2 vss dc 0
vtrim1 o_trim1 vss dc 0
vtrim0 o_trim0 vss dc 0
vcal_done o_cal_done vss dc 0
vcal_en o_cal_en vss dc 0
vcal_reset o_cal_reset vss dc 0
vcal_charge o_cal_charge vss dc 0
vcal_strobe o_cal_strobe vss dc 0

* the same drive and pin loads as the co-simulated logic, in the same order, so that a mismatch sample draws
* the same values in both decks
rtrim4 o_trim4 trim4 2k
rtrim3 o_trim3 trim3 2k
rtrim2 o_trim2 trim2 2k
rtrim1 o_trim1 trim1 2k
rtrim0 o_trim0 trim0 2k
rcal_done o_cal_done cal_done 2k
rcal_en o_cal_en cal_en 2k
rcal_reset o_cal_reset cal_reset 2k
rcal_charge o_cal_charge cal_charge 2k
rcal_strobe o_cal_strobe cal_strobe 2k

* pin loads
xw_trim4 trim4 vss cparasitic c=2f
xw_trim3 trim3 vss cparasitic c=2f
xw_trim2 trim2 vss cparasitic c=2f
xw_trim1 trim1 vss cparasitic c=2f
xw_trim0 trim0 vss cparasitic c=2f
xw_cal_done cal_done vss cparasitic c=2f
xw_cal_en cal_en vss cparasitic c=2f
xw_cal_reset cal_reset vss cparasitic c=2f
xw_cal_charge cal_charge vss cparasitic c=2f
xw_cal_strobe cal_strobe vss cparasitic c=2f
.ends cal_logic
