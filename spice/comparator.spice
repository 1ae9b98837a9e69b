.subckt comparator inp inn clk en outp outn vdd vss

* enable
xenable_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenable_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* clock buffer
* the strobe follows clk inverted by about 1.2 ns at ss, 1.08 V, -40 C, so the dac settles after the controller's late outputs
* about 15 fF on each slow stage also keeps the miller overshoot of the long gates within 0.1 V of the rails
* the first stage is a nor with en_b, so with en low the clock reads as high and the strobe stays low.
* en changes only while clk is high, so neither of its edges makes a runt strobe. the en_b pmos sits on
* the vdd side of the stack, so a toggling clk never charges the inner node from vdd. the stack is
* 2u over 2.5u so that the strobe keeps the delay of the former 1u inverter.
xbuffer1_n clk1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuffer1_off clk1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuffer1_enable clk_stack en_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xbuffer1_p clk1 clk clk_stack vdd sg13_lv_pmos w=2u l=0.13u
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
* the bias is a resistor from vdd into a diode, so it needs no start-up circuit.
* 20 uA in the diode holds the bias node at about 2.5 kohm. at 5 uA the tail drain step of an msb
* transition reached the bias node through the tail's gate-drain capacitance and took 4 ns to recover,
* and the tail current drifted on while the top plates settled.
* with en low the switch opens the resistor branch and the pull-down holds the bias node at vss, so the
* tail, the bleeds and the loads carry leakage only. the bias is back within 2% about 7.6 ns after en
* rises at ss, 8.7 ns drawn, because below threshold the gates hold far less than their 0.76 pF.
* a 6.5u mim kicked from en brought it within 2% in 1.5 ns, but its 50 fF on the bias node added
* 0.05 to 0.07 ns to msb settling, so it was left out.
xbias_switch bias_feed en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xbias_r bias_feed bias vss rhigh w=0.5u l=12.5u
xbias_off bias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbias bias bias vss vss sg13_lv_nmos w=8u l=1u ng=4
xpre_tail pre_tail bias vss vss sg13_lv_nmos w=40u l=1u ng=20

* preamplifier
* a latch pair on the top plates drew about 30 fC from them at each strobe, and the unequal driver resistances
* behind the plates turned that kick into an offset of up to 10 mV that followed the dac state. this pair is
* static, so its charge never switches, and the cascodes keep the latch kick on pre_p and pre_n off the plates.
* offset: 3.9 mV um / sqrt(40 um x 0.3 um) is 1.1 mV a device and 1.6 mV for the pair. the 2 nm length
* mismatch does not shrink with width, so the channel is longer than minimum.
* the pair is 40u and not 48u. the extracted netlist gives each finger as a transistor of its own, and the
* model divides the gate fringe capacitance (cfrw) by ng, so the drawn 48u pair put 11 fF more on each
* input than this schematic at fast.
xpre_in_p pre_x_n inp pre_tail vss sg13_lv_nmos w=40u l=0.3u ng=20
xpre_in_n pre_x_p inn pre_tail vss sg13_lv_nmos w=40u l=0.3u ng=20
* the cascode threshold mismatch reaches the input through the pair's drain conductance, about 1 mV at
* 2u/0.13u, so they are twice as wide. they stay short, because at 0.4 um the lower threshold left them
* too little drain voltage at fast, and the input capacitance rose to 43 fF.
xpre_cas_p pre_n vdd pre_x_n vss sg13_lv_nmos w=4u l=0.13u ng=2
xpre_cas_n pre_p vdd pre_x_p vss sg13_lv_nmos w=4u l=0.13u ng=2
* 2 uA bleeds keep each cascode on when a large input steers the whole tail to the other side. without
* them the idle cascode source crept up 30 mV in 10 ns and pulled its top plate through the pair's
* gate-drain capacitance, 0.5 mV after an msb transition at slow.
xbleed_p pre_x_n bias vss vss sg13_lv_nmos w=0.8u l=1u
xbleed_n pre_x_p bias vss vss sg13_lv_nmos w=0.8u l=1u
* rppd for its 1.5% um mismatch, about 0.3 mV at the input
xpre_load_p vdd pre_n vss rppd w=1u l=23u
xpre_load_n vdd pre_p vss rppd w=1u l=23u
* about 6 fF of mim, the cross capacitors below and the latch pair set the output pole near 0.33 GHz at slow.
* the mim also holds down the latch kick on pre_p and pre_n, which the cross capacitors pass to the top plates.
xpre_pole_p pre_n vss cap_cmim w=2u l=2u
xpre_pole_n pre_p vss cap_cmim w=2u l=2u

* input capacitance neutralization
* pre_p follows inp with the preamplifier gain a, so each cross capacitor takes (a - 1) x 26 fF off the
* 107 to 137 fF that the drawn pair and its wires put on a top plate, which leaves -7 to 11 fF. the loop
* through the top node has a gain of a x 26 fF over its 340 to 420 fF, 0.49 at the gain of 6.3 at fast,
* so it is stable. the capacitor is no larger because that loop gain must stay below 0.5.
* an msb step at fast steers the whole tail into one load and pulls that output to 0.39 V. its slow creep back
* then reaches the top plate through the cross capacitor and sets msb settling there, 2.7 ns where
* 21 fF on a 40u/0.25u pair gave 1.7 ns.
xneutral_p inp pre_p cap_cmim w=4.14u l=4.14u
xneutral_n inn pre_n cap_cmim w=4.14u l=4.14u

* strongarm latch
* the tail keeps its former size, so the strobe buffer load and delay stay the same
xtail tail strobe vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* a small pair kicks pre_p and pre_n less, and its 3.8 mV offset is divided by the preamplifier gain of 4.3 to 6.3
xinput_p int_p pre_p tail vss sg13_lv_nmos w=8u l=0.26u ng=4
xinput_n int_n pre_n tail vss sg13_lv_nmos w=8u l=0.26u ng=4
* long channels for matching, since regeneration has time to spare
xlatch_np set_b reset_b int_p vss sg13_lv_nmos w=4u l=0.5u ng=2
xlatch_nn reset_b set_b int_n vss sg13_lv_nmos w=4u l=0.5u ng=2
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
