eskar startup bench: booster from power-up with the controller held in reset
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

* the clock starts once the supply is up, first rising edge half a period later
.param tper={1/fclk} tfirst={100n+0.5/fclk}
.csparam first={tfirst} frequency={fclk}
vclk clk_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clk_src clk 50

* reset as the controller holds it: top_rst high, track low
vzero zero 0 0
xbtr track zero vddd 0 sg13g2_buf_1
xbrst top_rst vddd vddd 0 sg13g2_buf_1

* the sampler with the array on its switches; the drivers and the comparator load neither vb nor tg
xsam vip vin clk vdd track top_rst holdb
+ bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5
+ top_p top_n mid_p mid_n vcm vdd 0 sampler
xarray top_p mid_p top_n mid_n
+ bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bl_p1 bl_p2 bl_p3 bl_p4 bl_p5
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bl_n1 bl_n2 bl_n3 bl_n4 bl_n5 0 cdac

.control
set num_threads=1
save v(xsam.vb) v(xsam.tg)
tran 50p 370n uic
let vb = v(xsam.vb)
let tg = v(xsam.tg)
wrdata startup.dat vb tg

* final levels over the last two periods, then the last time each left its 2% band
meas tran vfinal avg vb from=353.3n to=370n
meas tran tgfinal avg tg from=353.3n to=370n
let vb_error = abs(vb - vfinal)
let tg_error = abs(tg - tgfinal)
let vb_band = 0.02*vfinal
let tg_band = 0.02*tgfinal
meas tran vb_last when vb_error=$&vb_band cross=last from=100n to=353n
meas tran tg_last when tg_error=$&tg_band cross=last from=100n to=353n

* cycles from the first clock edge
let boost = ceil((vb_last - first)*frequency)
let gate = ceil((tg_last - first)*frequency)
let count = boost
if gate > boost
  let count = gate
end
echo "boost_cycles = $&boost"
echo "top_gate_cycles = $&gate"
echo "cycles = $&count"
echo "boost_v = $&vfinal"
echo "top_gate_v = $&tgfinal"
.endc
.end
