comp_noise, input-referred noise at the start of regeneration

* ngspice has no periodic noise analysis, so noise_mv is an estimate from .noise at one frozen operating point.
* copies of the comparator are held where regeneration starts, and noise is integrated up to 1/(2 T), the noise
* bandwidth of integrating over the window T from the strobe to the start of regeneration. T is measured at the
* same corner on a clocked copy, and regeneration is taken to start when its latch nodes have fallen 10% below
* the supply.
* the input is static during a decision, so both parts are referred to the top plates by the preamplifier's gain
* at 1 MHz from the differential top-plate voltage, with the array and its reference resistance on the inputs.
* the preamplifier part is its output noise. the latch part is taken on a copy whose preamplifier outputs are
* forced by sources, as the noise on the integration nodes referred to those outputs. the figure is therefore at
* the comparator's pins, and the top node's attenuation refers it further to the converter's input.

.include sg13g2_stdcell.spice

* supplies and inputs
vsupply vdd 0 {vdd}
vdigital vddd 0 {vdd}
vcommon vcm 0 {vcm}
vin in vcm dc 0 ac 1

* clocked copy, balanced inputs
vclock clock 0 pulse({vdd} 0 1n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclock clock clk 50
xdut vcm vcm clk vdd outp outn vdd 0 comparator
xload_p load_p outp vddd 0 sg13g2_buf_1
xload_n load_n outn vddd 0 sg13g2_buf_1

* held copy, strobe active
* the inductors pin the integration and latch nodes at the clocked copy's voltages where regeneration starts.
* they carry the capacitor currents of that instant at dc and are open at noise frequencies. they stay at
* 1 nH through the transient, because 1 kH there stops it with timestep too small.
vclock_held clock_held 0 dc 0
rclock_held clock_held clk_held 50
xheld top_p top_n clk_held vdd held_outp held_outn vdd 0 comparator
xload_held_p held_load_p held_outp vddd 0 sg13g2_buf_1
xload_held_n held_load_n held_outn vddd 0 sg13g2_buf_1
vhold_int hold_int 0 dc {vdd/2}
vhold_latch hold_latch 0 dc {vdd}
lhold_int_p hold_int xheld.int_p 1n
lhold_int_n hold_int xheld.int_n 1n
lhold_latch_p hold_latch xheld.set_b 1n
lhold_latch_n hold_latch xheld.reset_b 1n

* array on the held copy, the p side msb plates driven
* the top plates take their dc from vcm through inductors that are open at noise frequencies
xarray top_p mid_p top_n mid_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bl_p1 bl_p2 bl_p3 bl_p4 bl_p5
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bl_n1 bl_n2 bl_n3 bl_n4 bl_n5 0 cdac
ltop_p vcm top_p 1n
ltop_n vcm top_n 1n
lmid_p vcm mid_p 1n
lmid_n vcm mid_n 1n
rbp_p0 bp_p0 in {rref}
rbp_p1 bp_p1 in {rref}
rbp_p2 bp_p2 in {rref}
rbp_p3 bp_p3 in {rref}
rbp_p4 bp_p4 in {rref}
rbp_p5 bp_p5 in {rref}
rbl_p1 bl_p1 vcm {rref}
rbl_p2 bl_p2 vcm {rref}
rbl_p3 bl_p3 vcm {rref}
rbl_p4 bl_p4 vcm {rref}
rbl_p5 bl_p5 vcm {rref}
rbp_n0 bp_n0 vcm {rref}
rbp_n1 bp_n1 vcm {rref}
rbp_n2 bp_n2 vcm {rref}
rbp_n3 bp_n3 vcm {rref}
rbp_n4 bp_n4 vcm {rref}
rbp_n5 bp_n5 vcm {rref}
rbl_n1 bl_n1 vcm {rref}
rbl_n2 bl_n2 vcm {rref}
rbl_n3 bl_n3 vcm {rref}
rbl_n4 bl_n4 vcm {rref}
rbl_n5 bl_n5 vcm {rref}

* held latch, preamplifier outputs forced
vclock_latch clock_latch 0 dc 0
rclock_latch clock_latch clk_latch 50
xlatch vcm vcm clk_latch vdd latch_outp latch_outn vdd 0 comparator
xload_latch_p latch_load_p latch_outp vddd 0 sg13g2_buf_1
xload_latch_n latch_load_n latch_outn vddd 0 sg13g2_buf_1
vforce_p force_p 0 dc {vdd/2} ac 1
vforce_n force_n 0 dc {vdd/2}
rforce_p force_p xlatch.pre_p 1m
rforce_n force_n xlatch.pre_n 1m
lforce_int_p hold_int xlatch.int_p 1n
lforce_int_n hold_int xlatch.int_n 1n
lforce_latch_p hold_latch xlatch.set_b 1n
lforce_latch_n hold_latch xlatch.reset_b 1n

.csparam half={vdd/2}
.csparam start={0.9*vdd}

.control
set num_threads=1
save xdut.strobe xdut.set_b xdut.int_p xdut.pre_p
tran 5p 4n

* integration window
meas tran strobe_rise when v(xdut.strobe)=$&half rise=1
meas tran regeneration when v(xdut.set_b)=$&start fall=1
meas tran int_start find v(xdut.int_p) at=$&regeneration
meas tran latch_start find v(xdut.set_b) at=$&regeneration
meas tran pre_start find v(xdut.pre_p) at=$&regeneration
let window = regeneration - strobe_rise
let bandwidth = 1/(2*window)
let window_ns = 1e9*window
set bandwidth = $&bandwidth
set window_ns = $&window_ns
set int_start = $&int_start
set latch_start = $&latch_start
set pre_start = $&pre_start

* noise at the held point
alter vhold_int dc = $int_start
alter vhold_latch dc = $latch_start
alter lhold_int_p = 1e3
alter lhold_int_n = 1e3
alter lhold_latch_p = 1e3
alter lhold_latch_n = 1e3
alter ltop_p = 1e6
alter ltop_n = 1e6
alter lmid_p = 1e6
alter lmid_n = 1e6
alter vforce_p dc = $pre_start
alter vforce_n dc = $pre_start
alter lforce_int_p = 1e3
alter lforce_int_n = 1e3
alter lforce_latch_p = 1e3
alter lforce_latch_n = 1e3
delete all
ac lin 1 1meg 1meg
let gain = mag(v(xheld.pre_p)-v(xheld.pre_n))/mag(v(top_p)-v(top_n))
set gain = $&gain
noise v(xheld.pre_p,xheld.pre_n) vin dec 20 1k $bandwidth
let preamp = onoise_total/$gain
set preamp = $&preamp
noise v(xlatch.int_p,xlatch.int_n) vforce_p dec 20 1k $bandwidth
let latch = inoise_total/$gain
let noise_mv = 1e3*sqrt($preamp^2 + latch^2)
let preamp_mv = 1e3*$preamp
let latch_mv = 1e3*latch
echo "window_ns = $window_ns"
echo "preamp_gain = $gain"
echo "preamp_mv = $&preamp_mv"
echo "latch_mv = $&latch_mv"
echo "noise_mv = $&noise_mv"
.endc

.end
