* cal_sar in Icarus, its pins through one vector each way
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n
ainputs [clk rst_n cal_en dec detect en] [clk_d rst_n_d cal_en_d decision_d detect_d en_d] to_logic
asar [clk_d rst_n_d cal_en_d decision_d detect_d en_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d dtrim5_d dtrim4_d dtrim3_d dtrim2_d dtrim1_d dtrim0_d cal_d done_d on_d] sar_logic
aoutputs [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d dtrim5_d dtrim4_d dtrim3_d dtrim2_d dtrim1_d dtrim0_d cal_d done_d on_d]
+ [trim5 trim4 trim3 trim2 trim1 trim0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 cal done on] to_analog
