eskar model block run: l5, m1 and m5 steps at the top plates, and the part of a step left at the strobe
.include $ROOT/spice/eskar_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options klu

* supplies ramp up so that the booster starts from a defined state
vdd vdd 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp {rref}
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn {rref}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm {rref}
rip vcm vip {rsource}
rin vcm vin {rsource}

* the core's clock pumps the booster for 20 periods, then rests high so that no strobe kicks the top plates
vrun run 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
bclk clk_src 0 v = time < {20/fclk} ? v(run) : {vdd}
rclk clk_src clk 50

* a second comparator on the running clock gives the strobe's delay after the falling edge
rclk_strobe run clk_strobe 50
xstrobe vcm vcm clk_strobe vdd strobe_p strobe_n vdd 0 comparator

* l5 steps at edge 21, m1 at edge 22 and m5 at edge 23, each arriving tctrl after its edge
* the small steps come first, while the comparator's preamplifier is near balance
.param tb=0.1n
vtr track_in 0 0
vtrst trst_in 0 pwl(0 {vdd} {20/fclk+tctrl-tb} {vdd} {20/fclk+tctrl-tb+tedge} 0)
vlsb lsb_in 0 pwl(0 0 {21/fclk+tctrl-tb} 0 {21/fclk+tctrl-tb+tedge} {vdd})
vone one_in 0 pwl(0 0 {22/fclk+tctrl-tb} 0 {22/fclk+tctrl-tb+tedge} {vdd})
vup up_in 0 pwl(0 0 {23/fclk+tctrl-tb} 0 {23/fclk+tctrl-tb+tedge} {vdd})
vzero zero 0 0
xbtr track track_in vddd 0 sg13g2_buf_1
xbrst top_rst trst_in vddd 0 sg13g2_buf_1
xblsb up4 lsb_in vddd 0 sg13g2_buf_1
xbone up6 one_in vddd 0 sg13g2_buf_1
xbup up10 up_in vddd 0 sg13g2_buf_1
xbz lo zero vddd 0 sg13g2_buf_1

xdut vip vin vrefp vrefn vcm clk vdd vdd track top_rst
+ lo lo lo lo up4 lo up6 lo lo lo up10
+ lo lo lo lo lo lo lo lo lo lo lo
+ cmp cmpb vdd 0 eskar_core

.csparam tper={1/fclk}

.control
set num_threads=1
save v(run) v(xstrobe.strobe) v(xdut.top_p) v(xdut.top_n)
* uic from zero under the supply ramp, because the booster's floating nodes have no dc solution
tran 100p 209n uic
let diff = v(xdut.top_p) - v(xdut.top_n)
let vh = vecmax(v(run))/2

* every capacitor's value in this run and draw, for the model's array
show c : capacitance

* strobe delay of the comparator's own clock buffer, on the sixth falling edge
meas tran tfall when v(run)=$&vh fall=6
meas tran trise when v(xstrobe.strobe)=$&vh rise=1 td=$&tfall
let strobe = trise - tfall
let strobe_ns = 1e9*strobe
echo "strobe_delay_ns = $&strobe_ns"

* l5 and m1 steps, each read just before the next edge
let t21 = 21*tper
let t22 = 22*tper
let t23 = 23*tper
meas tran d21 find diff at=$&t21
meas tran d22 find diff at=$&t22
meas tran d23 find diff at=$&t23
let lsb_mv = 1000*(d22 - d21)
let one_mv = 1000*(d23 - d22)
echo "lsb_step_mv = $&lsb_mv"
echo "m1_step_mv = $&one_mv"

* m5 step, and the part of it left at its strobe
let tstrobe = 23.5*tper + strobe
let tfinal = 25*tper - 0.1n
meas tran dstrobe find diff at=$&tstrobe
meas tran dfinal find diff at=$&tfinal
let msb = dfinal - d23
let left = (dfinal - dstrobe)/msb
let msb_mv = 1000*msb
echo "msb_step_mv = $&msb_mv"
echo "settle_fraction = $&left"
.endc
.end
