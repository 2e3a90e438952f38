.subckt tonsi_controller clk pd mode start cmp gaf_en gas_en gbf_en gbs_en gpf_en gps_en sa_en sk_en sb_en sp_en si_en sr_en sc_en st_en done d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* INPUT BRIDGES
ainputs [clk pd mode start cmp] [clk_d pd_d mode_d start_d cmp_d] tonsi_controller_in
.model tonsi_controller_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL
artl [clk_d pd_d mode_d start_d cmp_d]
+ [gaf_d gas_d gbf_d gbs_d gpf_d gps_d sa_d sk_d sb_d sp_d si_d sr_d sc_d st_d done_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d]
+ tonsi_controller_rtl
* The library comes from make cosim. The delay stands for a flop's clock-to-output time.
.model tonsi_controller_rtl d_cosim simulation="$ROOT/build/cosim/tonsi_ctrl_cosim.so" delay=100p

* OUTPUT BRIDGES
aoutputs [gaf_d gas_d gbf_d gbs_d gpf_d gps_d sa_d sk_d sb_d sp_d si_d sr_d sc_d st_d done_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d]
+ [gaf_o gas_o gbf_o gbs_o gpf_o gps_o sa_o sk_o sb_o sp_o si_o sr_o sc_o st_o done_o d0_o d1_o d2_o d3_o d4_o d5_o d6_o d7_o]
+ tonsi_controller_out
.model tonsi_controller_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT IMPEDANCE
rgaf gaf_o gaf_en 1k
rgas gas_o gas_en 1k
rgbf gbf_o gbf_en 1k
rgbs gbs_o gbs_en 1k
rgpf gpf_o gpf_en 1k
rgps gps_o gps_en 1k
rsa sa_o sa_en 1k
rsk sk_o sk_en 1k
rsb sb_o sb_en 1k
rsp sp_o sp_en 1k
rsi si_o si_en 1k
rsr sr_o sr_en 1k
rsc sc_o sc_en 1k
rst st_o st_en 1k
rdone done_o done 1k
rd0 d0_o d0 1k
rd1 d1_o d1 1k
rd2 d2_o d2 1k
rd3 d3_o d3 1k
rd4 d4_o d4 1k
rd5 d5_o d5 1k
rd6 d6_o d6 1k
rd7 d7_o d7 1k
.ends
