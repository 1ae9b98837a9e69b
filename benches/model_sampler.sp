eskar sampler delay bench: input ramps through fixed levels at the slope of a 4.9 MHz sine
.include $ROOT/spice/eskar_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options klu

* supplies ramp up from zero (uic) so that the booster starts from a defined state
vdd vdd 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})

* references through rref, no decoupling beyond the array
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp {rref}
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn {rref}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm {rref}

* clock edges rise at 25 ns plus whole periods
.param tper={1/fclk} tstart=25n tb=0.1n
.param tfirst={tstart+$FIRST*tper+tctrl-tb}
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clk_src clk 50

* inputs symmetric about vcm, one ramp a window through the tracking cycle and into the hold cycle
vip vip_src 0 pwl(
$VIP)
vin vin_src 0 pwl(
$VIN)
rip vip_src vip {rsource}
rin vin_src vin {rsource}

* one tracking cycle every $WINDOW cycles, from edge $FIRST on
* top_rst is held from power-up, as in reset, and released as the first tracking cycle starts
vtr track_in 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper-tedge} {$WINDOW*tper})
vtrst trst_in 0 pwl(0 0 20n {vdd} {tfirst} {vdd} {tfirst+tedge} 0)
vzero zero 0 0
xbtr track track_in vddd 0 sg13g2_buf_1
xbrst top_rst trst_in vddd 0 sg13g2_buf_1
xbz lo zero vddd 0 sg13g2_buf_1

* up and dn low, so the msb drivers take the bottom plates to vcm when hold rises
xdut vip vin vrefp vrefn vcm clk vdd vdd track top_rst
+ lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo
+ cmp cmpb vdd 0 eskar_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(track) v(xdut.top_p) v(xdut.top_n) v(vip_src) v(vin_src)
tran 20p $STOP 0 200p uic
let held = v(xdut.top_p) - v(xdut.top_n)
let input = v(vip_src) - v(vin_src)
wrdata sampler_delay.dat v(track) held input
.endc
.end
