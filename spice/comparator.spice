.subckt comparator inp inn clk outp outn vdd vss

* clock buffer
* the strobe follows clk inverted by about 1.2 ns at ss, 1.08 V, -40 C, so the dac settles after the controller's late outputs
* about 15 fF on each slow stage also keeps the miller overshoot of the long gates within 0.1 V of the rails
xbuffer1_n clk1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuffer1_p clk1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xload1 clk1 vss cap_cmim w=3.1u l=3.1u
xbuffer2_n clk2 clk1 vss vss sg13_lv_nmos w=0.5u l=0.5u
xbuffer2_p clk2 clk1 vdd vdd sg13_lv_pmos w=1u l=0.5u
xload2 clk2 vss cap_cmim w=3.1u l=3.1u
xbuffer3_n clk3 clk2 vss vss sg13_lv_nmos w=0.5u l=0.5u
xbuffer3_p clk3 clk2 vdd vdd sg13_lv_pmos w=1u l=0.5u
xload3 clk3 vss cap_cmim w=3.1u l=3.1u
xbuffer4_n clk4 clk3 vss vss sg13_lv_nmos w=1u l=0.13u
xbuffer4_p clk4 clk3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuffer5_n strobe clk4 vss vss sg13_lv_nmos w=3u l=0.13u
xbuffer5_p strobe clk4 vdd vdd sg13_lv_pmos w=6u l=0.13u

* preamplifier bias
* the bias is a resistor from vdd into a diode, so it needs no start-up circuit. it settles about 20 ns
* after vdd because the resistor charges the tail gates.
xbias_r vdd bias vss rhigh w=0.5u l=50u
xbias bias bias vss vss sg13_lv_nmos w=2u l=1u
xpre_tail pre_tail bias vss vss sg13_lv_nmos w=40u l=1u ng=20

* preamplifier
* a latch pair on the top plates drew about 30 fC from them at each strobe, and the unequal driver resistances
* behind the plates turned that kick into an offset of up to 10 mV that followed the dac state. this pair is
* static, so its charge never switches, and the cascodes keep the latch kick on pre_p and pre_n off the plates.
* offset: 3.9 mV um / sqrt(24 um x 0.5 um) is 1.1 mV a device and 1.6 mV for the pair
xpre_in_p pre_x_n inp pre_tail vss sg13_lv_nmos w=24u l=0.5u ng=12
xpre_in_n pre_x_p inn pre_tail vss sg13_lv_nmos w=24u l=0.5u ng=12
* small cascodes, because their drain to source capacitance carries the latch kick back to the pair
xpre_cas_p pre_n vdd pre_x_n vss sg13_lv_nmos w=2u l=0.13u
xpre_cas_n pre_p vdd pre_x_p vss sg13_lv_nmos w=2u l=0.13u
* rppd for its 1.5% um mismatch, about 0.3 mV at the input
xpre_load_p vdd pre_n vss rppd w=1u l=23u
xpre_load_n vdd pre_p vss rppd w=1u l=23u
* about 16 fF sets the output pole near 0.9 GHz at slow. a larger cap lowers the noise but lags the top
* plates, which are still settling when the strobe rises at slow.
xpre_pole_p pre_n vss cap_cmim w=3.3u l=3.3u
xpre_pole_n pre_p vss cap_cmim w=3.3u l=3.3u

* strongarm latch
* the tail keeps its former size, so the strobe buffer load and delay stay the same
xtail tail strobe vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* a small pair kicks pre_p and pre_n less, and its 7.6 mV offset is divided by the preamplifier gain of 3.6 to 5.2
xinput_p int_p pre_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xinput_n int_n pre_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xlatch_np set_b reset_b int_p vss sg13_lv_nmos w=4u l=0.13u ng=2
xlatch_nn reset_b set_b int_n vss sg13_lv_nmos w=4u l=0.13u ng=2
xlatch_pp set_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlatch_pn reset_b set_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xprecharge_sp set_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_sn reset_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_ip int_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_in int_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
* about 15 fF on each integration node. without it the fast precharge pumped reset_b to 1.50 V at ff, 1.32 V.
xintegrate_p int_p vss cap_cmim w=3.1u l=3.1u
xintegrate_n int_n vss cap_cmim w=3.1u l=3.1u

* latch buffers
* both latch nodes see identical inverters, because the sr latch gates load them unequally by their state
xbuffer_sn set set_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuffer_sp set set_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuffer_rn reset reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuffer_rp reset reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* sr latch
xnor_p1 outp reset vss vss sg13_lv_nmos w=1u l=0.13u
xnor_p2 outp outn vss vss sg13_lv_nmos w=1u l=0.13u
xnor_p3 stack_p reset vdd vdd sg13_lv_pmos w=2u l=0.13u
xnor_p4 outp outn stack_p vdd sg13_lv_pmos w=2u l=0.13u
xnor_n1 outn set vss vss sg13_lv_nmos w=1u l=0.13u
xnor_n2 outn outp vss vss sg13_lv_nmos w=1u l=0.13u
xnor_n3 stack_n set vdd vdd sg13_lv_pmos w=2u l=0.13u
xnor_n4 outn outp stack_n vdd sg13_lv_pmos w=2u l=0.13u
* a stack node floats when both its pmos are off, and the set or reset edge then pumped it 1.5 V
* above outp or outn at ff, 1.32 V. one array unit on each holds that to 1.4 V.
xstack_p stack_p vss cap_cmim w=2.6u l=2.6u
xstack_n stack_n vss cap_cmim w=2.6u l=2.6u

.ends comparator
