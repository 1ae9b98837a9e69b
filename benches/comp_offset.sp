comp_offset, offset search through the array in codes of one L1 unit

.include sg13g2_stdcell.spice

* supplies
vsupply vdd 0 {vdd}
vdigital vddd 0 {vdd}
vcommon vcm 0 {vcm}

* clock, high at the start so that the latch resets, then one evaluation
vclock clock 0 pulse({vdd} 0 2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclock clock clk 50

xarray top_p mid_p top_n mid_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bl_p1 bl_p2 bl_p3 bl_p4 bl_p5
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bl_n1 bl_n2 bl_n3 bl_n4 bl_n5 0 cdac
xdut top_p top_n clk vdd outp outn vdd 0 comparator
xload_p load_p outp vddd 0 sg13g2_buf_1
xload_n load_n outn vddd 0 sg13g2_buf_1

* trim on m1 and m0, stepped 0.2 ns into each run
* the top plates start at vcm, so only a bottom-plate step after the start moves them
vtrim trim 0 dc 0
btrim_p trim_p 0 v = {vcm} + v(trim)*min(max((time-0.2n)/0.1n, 0), 1)
btrim_n trim_n 0 v = {vcm} - v(trim)*min(max((time-0.2n)/0.1n, 0), 1)

* l1 to vref+ on the p side and vref- on the n side, for the code step
vstep step 0 dc 0
bstep_p step_p 0 v = {vcm} + v(step)*({vrefp}-{vcm})*min(max((time-0.2n)/0.1n, 0), 1)
bstep_n step_n 0 v = {vcm} + v(step)*({vrefn}-{vcm})*min(max((time-0.2n)/0.1n, 0), 1)

* bottom plates through the reference resistance
rbp_p0 bp_p0 trim_p {rref}
rbp_p1 bp_p1 trim_p {rref}
rbp_p2 bp_p2 vcm {rref}
rbp_p3 bp_p3 vcm {rref}
rbp_p4 bp_p4 vcm {rref}
rbp_p5 bp_p5 vcm {rref}
rbl_p1 bl_p1 step_p {rref}
rbl_p2 bl_p2 vcm {rref}
rbl_p3 bl_p3 vcm {rref}
rbl_p4 bl_p4 vcm {rref}
rbl_p5 bl_p5 vcm {rref}
rbp_n0 bp_n0 trim_n {rref}
rbp_n1 bp_n1 trim_n {rref}
rbp_n2 bp_n2 vcm {rref}
rbp_n3 bp_n3 vcm {rref}
rbp_n4 bp_n4 vcm {rref}
rbp_n5 bp_n5 vcm {rref}
rbl_n1 bl_n1 step_n {rref}
rbl_n2 bl_n2 vcm {rref}
rbl_n3 bl_n3 vcm {rref}
rbl_n4 bl_n4 vcm {rref}
rbl_n5 bl_n5 vcm {rref}

.ic v(top_p)={vcm} v(top_n)={vcm} v(mid_p)={vcm} v(mid_n)={vcm}

* one l1 unit of an ideal array, 0.586 mV
.csparam ideal_code={(vrefp-vrefn)/1024}

.control
set num_threads=1
save top_p top_n xdut.set_b xdut.reset_b

* code step, read while the comparator is in reset
* linearize gives 10 ps points, so index 10 is 0.1 ns and 190 is 1.9 ns
alter vstep dc = 1
tran 10p 1.9n
linearize v(top_p) v(top_n)
let code = (v(top_p)[190] - v(top_n)[190]) - (v(top_p)[10] - v(top_n)[10])
set code = "$&code"
destroy all
alter vstep dc = 0

* bisection on the trim
* top plates are read at 2 ns, before the strobe, and the latch nodes at the end
set low = -0.6
set high = 0.6
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vtrim dc = $middle
  tran 10p 6n
  linearize v(top_p) v(top_n) v(xdut.set_b) v(xdut.reset_b)
  let input = v(top_p)[200] - v(top_n)[200]
  let decision = v(xdut.reset_b)[600] - v(xdut.set_b)[600]
  if decision > 0
    set high = "$middle"
    set input_high = "$&input"
  else
    set low = "$middle"
    set input_low = "$&input"
  end
  destroy all
end

let offset_mv = 1e3*($input_low + $input_high)/2
let code_mv = 1e3*$code
let offset_codes = offset_mv/code_mv
let resolution_codes = 1e3*($input_high - $input_low)/code_mv
let attenuation = $code/ideal_code
echo "offset_mv = $&offset_mv"
echo "code_mv = $&code_mv"
echo "offset_codes = $&offset_codes"
echo "resolution_codes = $&resolution_codes"
echo "attenuation = $&attenuation"
.endc

.end
