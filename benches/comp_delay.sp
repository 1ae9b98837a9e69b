comp_delay, 1 mV decision from the array impedance

.include sg13g2_stdcell.spice

* supplies
vsupply vdd 0 {vdd}
vdigital vddd 0 {vdd}
vcommon vcm 0 {vcm}

* clock, high at the start so that the latch resets, then one evaluation
vclock clock 0 pulse({vdd} 0 2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclock clock clk 50
rclock_swapped clock clk_swapped 50

* positive overdrive
xarray top_p mid_p top_n mid_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bl_p1 bl_p2 bl_p3 bl_p4 bl_p5
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bl_n1 bl_n2 bl_n3 bl_n4 bl_n5 0 cdac
xdut top_p top_n clk vdd outp outn vdd 0 comparator
xload_p load_p outp vddd 0 sg13g2_buf_1
xload_n load_n outn vddd 0 sg13g2_buf_1

* negative overdrive, the same array with the comparator inputs swapped
xarray_swapped swap_top_p swap_mid_p swap_top_n swap_mid_n
+ swap_bp_p0 swap_bp_p1 swap_bp_p2 swap_bp_p3 swap_bp_p4 swap_bp_p5 swap_bl_p1 swap_bl_p2 swap_bl_p3 swap_bl_p4 swap_bl_p5
+ swap_bp_n0 swap_bp_n1 swap_bp_n2 swap_bp_n3 swap_bp_n4 swap_bp_n5 swap_bl_n1 swap_bl_n2 swap_bl_n3 swap_bl_n4 swap_bl_n5 0 cdac
xdut_swapped swap_top_n swap_top_p clk_swapped vdd swap_outp swap_outn vdd 0 comparator
xload_swapped_p swap_load_p swap_outp vddd 0 sg13g2_buf_1
xload_swapped_n swap_load_n swap_outn vddd 0 sg13g2_buf_1

* bottom plates at vcm through the reference resistance
rbp_p0 bp_p0 vcm {rref}
rbp_p1 bp_p1 vcm {rref}
rbp_p2 bp_p2 vcm {rref}
rbp_p3 bp_p3 vcm {rref}
rbp_p4 bp_p4 vcm {rref}
rbp_p5 bp_p5 vcm {rref}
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
rswap_bp_p0 swap_bp_p0 vcm {rref}
rswap_bp_p1 swap_bp_p1 vcm {rref}
rswap_bp_p2 swap_bp_p2 vcm {rref}
rswap_bp_p3 swap_bp_p3 vcm {rref}
rswap_bp_p4 swap_bp_p4 vcm {rref}
rswap_bp_p5 swap_bp_p5 vcm {rref}
rswap_bl_p1 swap_bl_p1 vcm {rref}
rswap_bl_p2 swap_bl_p2 vcm {rref}
rswap_bl_p3 swap_bl_p3 vcm {rref}
rswap_bl_p4 swap_bl_p4 vcm {rref}
rswap_bl_p5 swap_bl_p5 vcm {rref}
rswap_bp_n0 swap_bp_n0 vcm {rref}
rswap_bp_n1 swap_bp_n1 vcm {rref}
rswap_bp_n2 swap_bp_n2 vcm {rref}
rswap_bp_n3 swap_bp_n3 vcm {rref}
rswap_bp_n4 swap_bp_n4 vcm {rref}
rswap_bp_n5 swap_bp_n5 vcm {rref}
rswap_bl_n1 swap_bl_n1 vcm {rref}
rswap_bl_n2 swap_bl_n2 vcm {rref}
rswap_bl_n3 swap_bl_n3 vcm {rref}
rswap_bl_n4 swap_bl_n4 vcm {rref}
rswap_bl_n5 swap_bl_n5 vcm {rref}

* 1 mV across the top plates, and each sr latch starting on the wrong answer
.ic v(top_p)={vcm+0.5m} v(top_n)={vcm-0.5m} v(mid_p)={vcm} v(mid_n)={vcm}
.ic v(swap_top_p)={vcm+0.5m} v(swap_top_n)={vcm-0.5m} v(swap_mid_p)={vcm} v(swap_mid_n)={vcm}
.ic v(outp)=0 v(outn)={vdd} v(swap_outp)={vdd} v(swap_outn)=0

.csparam half={vdd/2}

.control
set num_threads=1
save clk clk_swapped xdut.strobe xdut_swapped.strobe outp swap_outp
tran 5p 9n

meas tran clock_fall when v(clk)=$&half fall=1
meas tran clock_fall_swapped when v(clk_swapped)=$&half fall=1
meas tran strobe_rise when v(xdut.strobe)=$&half rise=1
meas tran strobe_rise_swapped when v(xdut_swapped.strobe)=$&half rise=1
meas tran out_rise when v(outp)=$&half rise=1
meas tran out_fall when v(swap_outp)=$&half fall=1
meas tran out_level find v(outp) at=8.9n
meas tran swap_out_level find v(swap_outp) at=8.9n

* wrong decisions
* a wrong answer either leaves its output unmoved, so its crossing is not found, or ends on the
* wrong level after a glitch, so its crossing is dropped here, and in both cases the run is void
if out_level < half
  unlet out_rise
end
if swap_out_level > half
  unlet out_fall
end

* slower polarity
let delay_positive = out_rise - strobe_rise
let delay_negative = out_fall - strobe_rise_swapped
let delay_ns = 1e9*delay_positive
let clk_to_out_ns = 1e9*(out_rise - clock_fall)
if delay_negative > delay_positive
  let delay_ns = 1e9*delay_negative
  let clk_to_out_ns = 1e9*(out_fall - clock_fall_swapped)
end
let strobe_delay_ns = 1e9*(strobe_rise - clock_fall)
echo "delay_ns = $&delay_ns"
echo "clk_to_out_ns = $&clk_to_out_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
.endc

.end
