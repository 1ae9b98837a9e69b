eskar sampled bench: charge drawn from each input for a step while tracking
.include $ROOT/spice/eskar_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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
.param tstep={ttrack+3n} dv=0.3
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clk_src clk 50

* The inputs sit at vcm and step by dv once the switches have closed. The charge counted is what moves
* the sampled capacitors with the input switch junctions, the wire loads and the small strays of the
* floating bootstrap. Nothing else moves in that window, so no run without a step is subtracted.
vip vip_src 0 pwl(0 {vcm} {tstep} {vcm} {tstep+tedge} {vcm+dv})
vin vin_src 0 pwl(0 {vcm} {tstep} {vcm} {tstep+tedge} {vcm-dv})
rip vip_src vip {rsource}
rin vin_src vin {rsource}

vtr track_in 0 pwl(0 0 {ttrack} 0 {ttrack+tedge} {vdd} {ttrack+tper} {vdd} {ttrack+tper+tedge} 0)
vtrst trst_in 0 pwl(0 0 20n {vdd} {ttrack} {vdd} {ttrack+tedge} 0)
vzero zero 0 0
xbtr track track_in vddd 0 sg13g2_buf_1
xbrst top_rst trst_in vddd 0 sg13g2_buf_1
xbz lo zero vddd 0 sg13g2_buf_1

xdut vip vin vrefp vrefn vcm clk track top_rst
+ lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo
+ cmp cmpb vdd 0 eskar_core

.control
set num_threads=1
save v(track) i(vip) i(vin)
tran 20p 137n
let vh = vecmax(v(track))/2
meas tran trise when v(track)=$&vh rise=1
meas tran tfall when v(track)=$&vh fall=1
* control lines cannot read .param values, so dv (0.3 V) is repeated here
let tbegin = trise + 2.5e-9
meas tran qp integ i(vip) from=$&tbegin to=$&tfall
meas tran qn integ i(vin) from=$&tbegin to=$&tfall
let cp = abs(qp)/0.3*1e15
let cn = abs(qn)/0.3*1e15
let cmin = cp
if cn < cp
  let cmin = cn
end
echo "cap_p_ff = $&cp"
echo "cap_n_ff = $&cn"
echo "cap_ff = $&cmin"
.endc
.end
