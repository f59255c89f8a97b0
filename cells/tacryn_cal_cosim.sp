* tacryn_cal_cosim: start-up search and test mode through d_cosim
* The deck defines the d_cosim model tacryn_cal_rtl (`make rtl`); RST_S is the control's reset.
* The card, the reasons and the ports: doc/logic_and_model.md (the d_cosim wrapper).
.subckt tacryn_cal_cosim CLK RST_S CMP TM TC0 TC1 TC2 EN WR0 TRIAL STROBE CODE0 CODE1 CODE2 CAL_DONE
+ CAL_OK VDD VSS

* one threshold at VDD/2, no unknown band (a clock edge caught in a band counted twice); 50 ps, a gate's delay
.model cal_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
* 100 ps edges into the kit buffers; referenced to ground (VSS is 0 V in every bench)
.model cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p)

* one input vector and one output vector, in the module's port order, a bus left index first
AIN [CLK RST_S CMP TM TC2 TC1 TC0] [d_clk d_rst_n d_cmp d_tm d_tc2 d_tc1 d_tc0] cal_adc
ACAL [d_clk d_rst_n d_cmp d_tm d_tc2 d_tc1 d_tc0]
+ [d_en d_wr0 d_trial d_strobe d_code2 d_code1 d_code0 d_done d_ok] tacryn_cal_rtl
AOUT [d_en d_wr0 d_trial d_strobe d_code2 d_code1 d_code0 d_done d_ok]
+ [a_en a_wr0 a_trial a_strobe a_code2 a_code1 a_code0 a_done a_ok] cal_dac

* kit buffers: the logic's output stage on each pin
XBEN a_en VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
XBWR a_wr0 VSS VSS VDD VDD WR0 sky130_fd_sc_hd__buf_2
XBTR a_trial VSS VSS VDD VDD TRIAL sky130_fd_sc_hd__buf_2
XBST a_strobe VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
XBC0 a_code0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBC1 a_code1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XBC2 a_code2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XBDN a_done VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
XBOK a_ok VSS VSS VDD VDD CAL_OK sky130_fd_sc_hd__buf_2
.ends tacryn_cal_cosim
