.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt controller clk rst_n rep0 rep1 pd cont start cmp boost_en comp_en track top_rst up0 up1 up2 up3 up4 up5 up6 up7 up8 up9
+ up10 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 eoc cal_done cal_error vddd vss
+ vlevel=1.2 tbuf=78p top_rst_delay=0

* input bridges
* one threshold at mid-supply, so that a slow edge never reads as unknown
.model ctrl_in adc_bridge in_low={vlevel/2} in_high={vlevel/2} rise_delay=1p fall_delay=1p
ain [clk rst_n cmp rep0 rep1 pd cont start] [d_clk d_rst_n d_cmp d_rep0 d_rep1 d_pd d_cont d_start] ctrl_in

* controller
* the output delay is tctrl less the input bridge (1 ps), half the output ramp (25 ps) and the
* buffer (tbuf, 78 ps into 10 fF at tt, 116 ps at slow and 77 ps at fast)
* ngspice lowers the case of this path and does not expand it. signoff links the file into its run
* folder, and a plain ngspice run needs a link named $root to the project in its working folder.
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eskar_ctrl.vvp"] delay={tctrl-26p-tbuf}
artl [d_clk d_rst_n d_cmp d_rep0 d_rep1 d_pd d_cont d_start] [d_track d_top_rst d_up0 d_up1 d_up2 d_up3 d_up4 d_up5
+ d_up6 d_up7 d_up8 d_up9 d_up10 d_dn0 d_dn1 d_dn2 d_dn3 d_dn4 d_dn5 d_dn6 d_dn7 d_dn8 d_dn9
+ d_dn10 d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_eoc
+ d_cal_done d_cal_error d_boost_en d_comp_en
+ ] ctrl_rtl

* output bridges
.model ctrl_out dac_bridge out_low=0 out_high={vlevel} t_rise=50p t_fall=50p
* extra top_rst delay for the release race check, 1 fs when unused
.model ctrl_late d_buffer rise_delay={1f+top_rst_delay} fall_delay={1f+top_rst_delay}
alate d_top_rst d_top_rst_late ctrl_late

acontrols [d_track d_top_rst_late d_up0 d_up1 d_up2 d_up3 d_up4 d_up5 d_up6 d_up7 d_up8 d_up9 d_up10
+ d_dn0 d_dn1 d_dn2 d_dn3 d_dn4 d_dn5 d_dn6 d_dn7 d_dn8 d_dn9 d_dn10 d_boost_en d_comp_en
+ ] [a_track a_top_rst a_up0 a_up1 a_up2 a_up3 a_up4 a_up5 a_up6 a_up7 a_up8 a_up9 a_up10 a_dn0
+ a_dn1 a_dn2 a_dn3 a_dn4 a_dn5 a_dn6 a_dn7 a_dn8 a_dn9 a_dn10 a_boost_en a_comp_en
+ ] ctrl_out
astatus [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_eoc
+ d_cal_done d_cal_error
+ ] [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 eoc cal_done cal_error
+ ] ctrl_out

* one kit buffer a control, on the digital supply
xbuf_track track a_track vddd vss sg13g2_buf_1
xbuf_top_rst top_rst a_top_rst vddd vss sg13g2_buf_1
xbuf_up0 up0 a_up0 vddd vss sg13g2_buf_1
xbuf_up1 up1 a_up1 vddd vss sg13g2_buf_1
xbuf_up2 up2 a_up2 vddd vss sg13g2_buf_1
xbuf_up3 up3 a_up3 vddd vss sg13g2_buf_1
xbuf_up4 up4 a_up4 vddd vss sg13g2_buf_1
xbuf_up5 up5 a_up5 vddd vss sg13g2_buf_1
xbuf_up6 up6 a_up6 vddd vss sg13g2_buf_1
xbuf_up7 up7 a_up7 vddd vss sg13g2_buf_1
xbuf_up8 up8 a_up8 vddd vss sg13g2_buf_1
xbuf_up9 up9 a_up9 vddd vss sg13g2_buf_1
xbuf_up10 up10 a_up10 vddd vss sg13g2_buf_1
xbuf_dn0 dn0 a_dn0 vddd vss sg13g2_buf_1
xbuf_dn1 dn1 a_dn1 vddd vss sg13g2_buf_1
xbuf_dn2 dn2 a_dn2 vddd vss sg13g2_buf_1
xbuf_dn3 dn3 a_dn3 vddd vss sg13g2_buf_1
xbuf_dn4 dn4 a_dn4 vddd vss sg13g2_buf_1
xbuf_dn5 dn5 a_dn5 vddd vss sg13g2_buf_1
xbuf_dn6 dn6 a_dn6 vddd vss sg13g2_buf_1
xbuf_dn7 dn7 a_dn7 vddd vss sg13g2_buf_1
xbuf_dn8 dn8 a_dn8 vddd vss sg13g2_buf_1
xbuf_dn9 dn9 a_dn9 vddd vss sg13g2_buf_1
xbuf_dn10 dn10 a_dn10 vddd vss sg13g2_buf_1
xbuf_boost_en boost_en a_boost_en vddd vss sg13g2_buf_1
xbuf_comp_en comp_en a_comp_en vddd vss sg13g2_buf_1

.ends
