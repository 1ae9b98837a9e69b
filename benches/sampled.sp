eskar sampled bench: charge that an input step moves through the top-plate switches
.include $ROOT/spice/eskar_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options klu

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
* Tracking in cycles 10 (first after the reset), 12 (no step), 14 (vip steps), 16 (no step) and 18
* (vin steps). Cycle 16 gives both sides the same history before the vin window as before the others.
.param tper={1/fclk} tstart=25n tb=0.1n dv=0.1 tin=2.3n
.param t10={tstart+10*tper+tctrl-tb} t12={t10+2*tper} t14={t10+4*tper} t16={t10+6*tper} t18={t10+8*tper}
.csparam tper={tper} step={dv} tstop={tstart+21*tper}
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clk_src clk 50

* Each input steps once the top switches have closed, and vip returns while both switches are open,
* so in every window only one side's top switch carries charge from the core's vcm pin.
vip vip_src 0 pwl(0 {vcm} {t14+tin} {vcm} {t14+tin+tedge} {vcm+dv}
+ {t14+1.5*tper} {vcm+dv} {t14+1.5*tper+tedge} {vcm})
vin vin_src 0 pwl(0 {vcm} {t18+tin} {vcm} {t18+tin+tedge} {vcm+dv})
rip vip_src vip {rsource}
rin vin_src vin {rsource}

vtr track_in 0 pwl(0 0 {t10} 0 {t10+tedge} {vdd} {t10+tper} {vdd} {t10+tper+tedge} 0
+ {t12} 0 {t12+tedge} {vdd} {t12+tper} {vdd} {t12+tper+tedge} 0
+ {t14} 0 {t14+tedge} {vdd} {t14+tper} {vdd} {t14+tper+tedge} 0
+ {t16} 0 {t16+tedge} {vdd} {t16+tper} {vdd} {t16+tper+tedge} 0
+ {t18} 0 {t18+tedge} {vdd} {t18+tper} {vdd} {t18+tper+tedge} 0)
vtrst trst_in 0 pwl(0 0 20n {vdd} {t10} {vdd} {t10+tedge} 0)
vzero zero 0 0
xbtr track track_in vddd 0 sg13g2_buf_1
xbrst top_rst trst_in vddd 0 sg13g2_buf_1
xbz lo zero vddd 0 sg13g2_buf_1

xdut vip vin vrefp vrefn vcm clk vdd vdd track top_rst
+ lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo
+ cmp cmpb vdd 0 eskar_core

.control
set num_threads=1
save v(track) i(vcm) v(vip) v(vin) v(xdut.bp_p5) v(xdut.bp_n5) v(xdut.top_p) v(xdut.top_n)
tran 20p $&tstop uic
let vh = vecmax(v(track))/2
wrdata sampled.dat v(track) i(vcm) v(xdut.bp_p5) v(xdut.top_p) v(xdut.bp_n5) v(xdut.top_n)

* Charge from the vcm source in the same window of each tracking cycle, less the cycle with no step.
* The window starts after the top switches have closed and ends before they begin to open.
meas tran tr12 when v(track)=$&vh rise=2
meas tran tf12 when v(track)=$&vh fall=2
meas tran tr14 when v(track)=$&vh rise=3
meas tran tf14 when v(track)=$&vh fall=3
meas tran tr18 when v(track)=$&vh rise=5
meas tran tf18 when v(track)=$&vh fall=5
let from12 = tr12 + 2e-9
let to12 = tf12 - 0.6e-9
let from14 = tr14 + 2e-9
let to14 = tf14 - 0.6e-9
let from18 = tr18 + 2e-9
let to18 = tf18 - 0.6e-9
meas tran q12 integ i(vcm) from=$&from12 to=$&to12
meas tran q14 integ i(vcm) from=$&from14 to=$&to14
meas tran q18 integ i(vcm) from=$&from18 to=$&to18

* the bottom plates' own step, read at the pins of m5
meas tran bp0 find v(xdut.bp_p5) at=$&from14
meas tran bp1 find v(xdut.bp_p5) at=$&to14
meas tran bn0 find v(xdut.bp_n5) at=$&from18
meas tran bn1 find v(xdut.bp_n5) at=$&to18
let cp = 1e15*abs(q14 - q12)/abs(bp1 - bp0)
let cn = 1e15*abs(q18 - q12)/abs(bn1 - bn0)
let baseline = 1e15*abs(q12)/step
echo "no_step_ff = $&baseline"
echo "cap_p_ff = $&cp"
echo "cap_n_ff = $&cn"
let cmin = cp
if cn < cp
  let cmin = cn
end
echo "cap_ff = $&cmin"

* The whole top node from the hold that follows each step: the msb drivers take the stepped side's
* bottom plates back to vcm with its top plate floating. The same side's move in the hold after a
* cycle with no step is the switches' own charge injection, and is taken out.
* top node = cap x bottom-plate step / top-plate step.
let a13 = tf12 - 0.3e-9
let b13 = a13 + tper
let a15 = tf14 - 0.3e-9
let b15 = a15 + tper
let a19 = tf18 - 0.3e-9
let b19 = a19 + tper
meas tran p13a find v(xdut.top_p) at=$&a13
meas tran p13b find v(xdut.top_p) at=$&b13
meas tran tf16 when v(track)=$&vh fall=4
let a17 = tf16 - 0.3e-9
let b17 = a17 + tper
meas tran n17a find v(xdut.top_n) at=$&a17
meas tran n17b find v(xdut.top_n) at=$&b17
meas tran p15a find v(xdut.top_p) at=$&a15
meas tran p15b find v(xdut.top_p) at=$&b15
meas tran bp15a find v(xdut.bp_p5) at=$&a15
meas tran bp15b find v(xdut.bp_p5) at=$&b15
meas tran n19a find v(xdut.top_n) at=$&a19
meas tran n19b find v(xdut.top_n) at=$&b19
meas tran bn19a find v(xdut.bp_n5) at=$&a19
meas tran bn19b find v(xdut.bp_n5) at=$&b19
let nodep = cp*(bp15b - bp15a)/((p15b - p15a) - (p13b - p13a))
let noden = cn*(bn19b - bn19a)/((n19b - n19a) - (n17b - n17a))
let node = nodep
if noden > nodep
  let node = noden
end
let noisep = cp*cp/nodep
let noisen = cn*cn/noden
let noise = noisep
if noisen < noisep
  let noise = noisen
end
echo "top_node_p_ff = $&nodep"
echo "top_node_n_ff = $&noden"
echo "top_node_ff = $&node"
echo "noise_cap_ff = $&noise"

.endc
.end
