* calibration search logic in icarus through d_cosim

.subckt cal_logic clk rst_n cmp trim4 trim3 trim2 trim1 trim0 cal_done cal_en cal_reset
+ cal_charge cal_strobe vss

* pins into the logic, one threshold so no unknown reaches the logic on an edge
abridge_in [clk rst_n cmp] [d_clk d_rst_n d_cmp] cal_search_in
.model cal_search_in adc_bridge in_low={0.5*vdd_dig} in_high={0.5*vdd_dig} rise_delay=10p fall_delay=10p

* ports map in declaration order, trim[4] first
alogic [d_clk d_rst_n d_cmp]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal_done d_cal_en d_cal_reset d_cal_charge d_cal_strobe] cal_search_rtl
.model cal_search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_search.vvp"]

* outputs at logic levels, each through the drive of a standard cell
abridge_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal_done d_cal_en d_cal_reset d_cal_charge d_cal_strobe]
+ [o_trim4 o_trim3 o_trim2 o_trim1 o_trim0 o_cal_done o_cal_en o_cal_reset o_cal_charge o_cal_strobe] cal_search_out
.model cal_search_out dac_bridge out_low=0 out_high={vdd_dig} out_undef={0.5*vdd_dig} t_rise=50p t_fall=50p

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
