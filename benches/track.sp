eskar track bench: full-scale input step at the start of the tracking cycle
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

* clock edges rise at 25 ns plus whole periods, the tracking cycle is cycle 12
.param tper={1/fclk} tstart=25n tb=0.1n
.param ttrack={tstart+12*tper+tctrl-tb}
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clk_src clk 50

* input at -0.6 V before tracking, +0.6 V from its start
vip vip_src 0 pwl(0 0.3 {ttrack} 0.3 {ttrack+tedge} 0.9)
vin vin_src 0 pwl(0 0.9 {ttrack} 0.9 {ttrack+tedge} 0.3)
rip vip_src vip {rsource}
rin vin_src vin {rsource}

* controls through kit buffers, as in a conversion: the top switches open at edge 8, m5 moves the top
* plates in two bit cycles (edges 9 and 10), the reset cycle closes the switches again (edge 11) and
* the tracking cycle follows (edge 12), so the top switches must close within one cycle
.param tedge8={tstart+8*tper+tctrl-tb}
vtr track_in 0 pwl(0 0 {ttrack} 0 {ttrack+tedge} {vdd} {ttrack+tper} {vdd} {ttrack+tper+tedge} 0)
vtrst trst_in 0 pwl(0 0 20n {vdd} {tedge8} {vdd} {tedge8+tedge} 0
+ {tedge8+3*tper} 0 {tedge8+3*tper+tedge} {vdd} {ttrack} {vdd} {ttrack+tedge} 0)
vup up_in 0 pwl(0 0 {tedge8+tper} 0 {tedge8+tper+tedge} {vdd} {tedge8+3*tper} {vdd} {tedge8+3*tper+tedge} 0)
vzero zero 0 0
xbtr track track_in vddd 0 sg13g2_buf_1
xbrst top_rst trst_in vddd 0 sg13g2_buf_1
xbup up10 up_in vddd 0 sg13g2_buf_1
xbz lo zero vddd 0 sg13g2_buf_1

xdut vip vin vrefp vrefn vcm clk vdd vdd track top_rst
+ lo lo lo lo lo lo lo lo lo lo up10
+ lo lo lo lo lo lo lo lo lo lo lo
+ cmp cmpb vdd 0 eskar_core

.control
set num_threads=1
save v(vip_src) v(vin_src) v(track) v(xdut.bp_p5) v(xdut.top_p) v(xdut.bp_n5) v(xdut.top_n) v(xdut.xsampler.vb)
tran 20p 137n uic
let across = (v(xdut.bp_p5) - v(xdut.top_p)) - (v(xdut.bp_n5) - v(xdut.top_n))
let vh = vecmax(v(track))/2

* settling of the voltage across the msb capacitors, from track at the core pin, against its
* steady state (inputs across, top plates at vcm) so that a slow top switch cannot hide in the final value
* The top switches begin to open before track crosses half supply, so tracking ends 0.2 ns earlier.
meas tran trise when v(track)=$&vh rise=1
meas tran tfall when v(track)=$&vh fall=1
let tend = tfall - 0.2e-9
meas tran vfinal find across at=$&tend
meas tran vpin find v(vip_src) at=$&tend
meas tran vnin find v(vin_src) at=$&tend
let vsteady = vpin - vnin
let err = abs(across - vsteady)
let error_lsb = abs(vfinal - vsteady)/1.171875m
echo "track_error_lsb = $&error_lsb"
if error_lsb < 0.5
  meas tran tsettle when err=0.586m cross=last from=$&trise to=$&tend
  let settle = (tsettle - trise)*1e9
  echo "settle_ns = $&settle"
else
  echo "not settled: the sample is $&error_lsb LSB from its steady state when tracking ends"
end

meas tran vboost find v(xdut.xsampler.vb) at=$&trise
echo "boost_v = $&vboost"
.endc
.end
