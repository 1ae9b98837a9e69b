* whole-circuit harness shared by the convert and calibrate benches
* the including deck sets trst and top_rst_delay and drives vip_src, vin_src, pd, cont and start

* klu solves these transients about 11% faster with the same figures, and no whole-circuit bench runs .noise
.options klu

* supplies, the controller's buffers on their own
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* references through their source impedance
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp {rref}
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn {rref}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm {rref}

* clock, rising edges at whole periods
vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clk_src clk 50

* inputs through the source resistance
rip vip_src vip {rsource}
rin vin_src vin {rsource}

* reset released between clock edges, one repeat
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
vrep rep 0 0

* the kit buffer's own delay differs by corner, so it is taken out of tctrl per corner
xctrl clk rst_n rep rep pd cont start cmp boost_en comp_en track top_rst
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 eoc cal_done cal_error vddd 0 controller
+ vlevel={vdd} tbuf={vdd < 1.15 ? 116p : (vdd > 1.25 ? 58p : 78p)} top_rst_delay={top_rst_delay}

xdut vip vin vrefp vrefn vcm clk boost_en comp_en track top_rst
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10
+ cmp cmpb vdd 0 eskar_core
