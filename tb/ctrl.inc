* Leabit controller in Icarus with its output cells
* The controller runs in d_cosim; its requests reach the macro through kit
* buffers on dvdd, so every edge at the macro pins comes from transistors.
.subckt ctrl dvdd vss clk rst_n pd dh dl pd_a trk s a h cmp_en dacp dacn init initb valid

* Inputs to the logic
abridge_in [clk rst_n pd dh dl] [clk_d rst_n_d pd_d dh_d dl_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p

* Load the sub-ADC latches as the logic's input cells would
xload_dh dh_load dh dvdd vss sg13g2_buf_1
xload_dl dl_load dl dvdd vss sg13g2_buf_1

* Controller
actrl [clk_d rst_n_d pd_d dh_d dl_d]
+ [pd_a_d trk_d s_d a_d h_d cmp_en_d dacp_d dacn_d init_d valid_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ null ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/leabit_cosim.vvp"] delay=100p

* Logic levels into the output cells
abridge_out [pd_a_d trk_d s_d a_d h_d cmp_en_d dacp_d dacn_d init_d valid_d]
+ [pd_a_l trk_l s_l a_l h_l cmp_en_l dacp_l dacn_l init_l valid]
+ ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p input_load=1f

* Output cells
xbuf_pd_a pd_a pd_a_l dvdd vss sg13g2_buf_4
xbuf_trk trk trk_l dvdd vss sg13g2_buf_4
xbuf_s s s_l dvdd vss sg13g2_buf_4
xbuf_a a a_l dvdd vss sg13g2_buf_4
xbuf_h h h_l dvdd vss sg13g2_buf_4
xbuf_cmp cmp_en cmp_en_l dvdd vss sg13g2_buf_4
xbuf_dacp dacp dacp_l dvdd vss sg13g2_buf_4
xbuf_dacn dacn dacn_l dvdd vss sg13g2_buf_4
xbuf_init init init_l dvdd vss sg13g2_buf_4
xinv_init initb init_l dvdd vss sg13g2_inv_4
.ends ctrl
