* Needs .param vdd in the deck, and build/rtl/hulvar_ctrl.vvp from tests/logic/build_vvp.sh.
* The vectors follow the module's port order, each bus MSB first.

* INPUT BRIDGES
* One threshold at vdd/2, so that a slow edge never passes through an unknown state.
* An unknown clock would count as two rising edges in the RTL.
actrl_in [clk rst_n en code4 code3 code2 code1 code0 tm step]
+ [ctrl_d_clk ctrl_d_rst_n ctrl_d_en ctrl_d_code4 ctrl_d_code3 ctrl_d_code2 ctrl_d_code1 ctrl_d_code0
+ ctrl_d_tm ctrl_d_step] hulvar_ctrl_adc
.model hulvar_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
actrl [ctrl_d_clk ctrl_d_rst_n ctrl_d_en ctrl_d_code4 ctrl_d_code3 ctrl_d_code2 ctrl_d_code1 ctrl_d_code0
+ ctrl_d_tm ctrl_d_step]
+ [ctrl_d_th30 ctrl_d_th29 ctrl_d_th28 ctrl_d_th27 ctrl_d_th26 ctrl_d_th25 ctrl_d_th24 ctrl_d_th23
+ ctrl_d_th22 ctrl_d_th21 ctrl_d_th20 ctrl_d_th19 ctrl_d_th18 ctrl_d_th17 ctrl_d_th16 ctrl_d_th15
+ ctrl_d_th14 ctrl_d_th13 ctrl_d_th12 ctrl_d_th11 ctrl_d_th10 ctrl_d_th9 ctrl_d_th8 ctrl_d_th7
+ ctrl_d_th6 ctrl_d_th5 ctrl_d_th4 ctrl_d_th3 ctrl_d_th2 ctrl_d_th1 ctrl_d_th0 ctrl_d_det_en ctrl_d_last] hulvar_ctrl_rtl
* delay stands for the clock-to-output time of the flip-flops
.model hulvar_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hulvar_ctrl.vvp"] delay=100p

* OUTPUT BRIDGES
actrl_out [ctrl_d_th0 ctrl_d_th1 ctrl_d_th2 ctrl_d_th3 ctrl_d_th4 ctrl_d_th5 ctrl_d_th6 ctrl_d_th7
+ ctrl_d_th8 ctrl_d_th9 ctrl_d_th10 ctrl_d_th11 ctrl_d_th12 ctrl_d_th13 ctrl_d_th14 ctrl_d_th15
+ ctrl_d_th16 ctrl_d_th17 ctrl_d_th18 ctrl_d_th19 ctrl_d_th20 ctrl_d_th21 ctrl_d_th22 ctrl_d_th23
+ ctrl_d_th24 ctrl_d_th25 ctrl_d_th26 ctrl_d_th27 ctrl_d_th28 ctrl_d_th29 ctrl_d_th30 ctrl_d_det_en ctrl_d_last]
+ [th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 det_en last] hulvar_ctrl_dac
.model hulvar_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
