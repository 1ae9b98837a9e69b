eskar wake-up bench: power-down current, then the enables raised as the controller raises them on pd's release
.include $ROOT/spice/eskar_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options klu

vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd})

* references through rref, no decoupling beyond the array
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp {rref}
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn {rref}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm {rref}
rip vcm vip {rsource}
rin vcm vin {rsource}

* the clock runs through power-down, first rising edge half a period after the supply ramp
* Powering up with pd held leaves vb on its precharge diode, which is also where a long power-down
* leaves it, so the release below is the worst case of a wake-up.
.param tper={1/fclk} tfirst={100n+0.5/fclk} trelease={tfirst+20/fclk}
.csparam first={tfirst} release={trelease} frequency={fclk}
vclk clk_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clk_src clk 50

* power-down as the controller holds it: plates at vcm, top_rst high, enables low until tctrl after edge 20
ven en_in 0 pwl(0 0 {trelease+tctrl} 0 {trelease+tctrl+tedge} {vdd})
vzero zero 0 0
xbboost boost_en en_in vddd 0 sg13g2_buf_1
xbcomp comp_en en_in vddd 0 sg13g2_buf_1
xbtr track zero vddd 0 sg13g2_buf_1
xbrst top_rst vddd vddd 0 sg13g2_buf_1
xblo lo zero vddd 0 sg13g2_buf_1

xdut vip vin vrefp vrefn vcm clk boost_en comp_en track top_rst
+ lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo
+ cmp cmpb vdd 0 eskar_core

.control
set num_threads=1
save i(vdd) i(vrp) i(vrn) i(vcm) v(xdut.xsampler.vb) v(xdut.xsampler.tg) v(xdut.xcomp.bias)
tran 50p 560n uic
let vb = v(xdut.xsampler.vb)
let tg = v(xdut.xsampler.tg)
let bias = v(xdut.xcomp.bias)
wrdata wake_up.dat vb tg bias i(vdd)

* power-down current over the eight cycles before the release, each supply and reference as drawn
let tfrom = release - 8/frequency
meas tran ivdd avg i(vdd) from=$&tfrom to=$&release
meas tran ivrp avg i(vrp) from=$&tfrom to=$&release
meas tran ivrn avg i(vrn) from=$&tfrom to=$&release
meas tran ivcm avg i(vcm) from=$&tfrom to=$&release
let pd_current = (abs(ivdd) + abs(ivrp) + abs(ivrn) + abs(ivcm))*1e6
echo "pd_current_ua = $&pd_current"
echo "pd_vdd_ua = $&ivdd"
meas tran vbpd find vb at=$&release
echo "pd_vb_v = $&vbpd"

* final levels over the last two periods, then the last time each left its 2% band
meas tran vbfinal avg vb from=543.3n to=560n
meas tran tgfinal avg tg from=543.3n to=560n
meas tran biasfinal avg bias from=543.3n to=560n
let vb_error = abs(vb - vbfinal)
let tg_error = abs(tg - tgfinal)
let bias_error = abs(bias - biasfinal)
let vb_band = 0.02*vbfinal
let tg_band = 0.02*tgfinal
let bias_band = 0.02*biasfinal
meas tran vb_last when vb_error=$&vb_band cross=last from=$&release to=543n
meas tran tg_last when tg_error=$&tg_band cross=last from=$&release to=543n
meas tran bias_last when bias_error=$&bias_band cross=last from=$&release to=543n

* cycles from the release edge
let boost = ceil((vb_last - release)*frequency)
let gate = ceil((tg_last - release)*frequency)
let biasc = ceil((bias_last - release)*frequency)
let count = boost
if gate > count
  let count = gate
end
if biasc > count
  let count = biasc
end
echo "boost_cycles = $&boost"
echo "top_gate_cycles = $&gate"
echo "bias_cycles = $&biasc"
echo "cycles = $&count"
echo "boost_v = $&vbfinal"
echo "bias_v = $&biasfinal"
.endc
.end
