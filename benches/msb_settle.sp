eskar msb_settle bench: m5 from vcm to the references and back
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

* the clock pumps the booster for 20 periods, then rests high so that no strobe kicks the top plates
vrun run 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
bclk clk_src 0 v = time < {20/fclk} ? v(run) : {vdd}
rclk clk_src clk 50

* controls through kit buffers, each arriving tctrl after its clock edge
.param tb=0.1n
vtr track_in 0 0
vtrst trst_in 0 pwl(0 {vdd} {20/fclk+tctrl-tb} {vdd} {20/fclk+tctrl-tb+tedge} 0)
vup up_in 0 pwl(0 0 {21/fclk+tctrl-tb} 0 {21/fclk+tctrl-tb+tedge} {vdd} {23/fclk+tctrl-tb} {vdd} {23/fclk+tctrl-tb+tedge} 0)
vzero zero 0 0
xbtr track track_in vddd 0 sg13g2_buf_1
xbrst top_rst trst_in vddd 0 sg13g2_buf_1
xbup up10 up_in vddd 0 sg13g2_buf_1
xbdn dn10 zero vddd 0 sg13g2_buf_1
xbz lo zero vddd 0 sg13g2_buf_1

xdut vip vin vrefp vrefn vcm clk vdd vdd track top_rst
+ lo lo lo lo lo lo lo lo lo lo up10
+ lo lo lo lo lo lo lo lo lo lo dn10
+ cmp cmpb vdd 0 eskar_core

.control
set num_threads=1
save v(up10) v(xdut.top_p) v(xdut.top_n)
* uic from zero under the supply ramp, because the booster's floating nodes have no dc solution
tran 100p 210n uic
let diff = v(xdut.top_p) - v(xdut.top_n)
let vh = vecmax(v(up10))/2

* reference step: driver input to the top plates within 1/512 of the step
meas tran tup when v(up10)=$&vh rise=1
meas tran dstart find diff at=174n
meas tran dfinal find diff at=191.5n
let err = abs(diff - dfinal)
let tol = abs(dfinal - dstart)/512
meas tran tset when err=tol fall=last from=175n to=191.5n
let settle = (tset - tup)*1e9
echo "settle_ns = $&settle"

* return of 16 units to vcm
meas tran tdown when v(up10)=$&vh fall=1
meas tran dback find diff at=208n
let err2 = abs(diff - dback)
let tol2 = abs(dfinal - dback)/512
meas tran tvc when err2=tol2 fall=last from=192n to=208n
let vcm_settle = (tvc - tdown)*1e9
echo "vcm_settle_ns = $&vcm_settle"
let step = (dfinal - dstart)*1000
echo "msb_step_mv = $&step"
.endc
.end
