eskar top gate bench: top-plate switch gate after one-cycle top_rst and track pulses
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
rip vcm vip {rsource}
rin vcm vin {rsource}

* clock edges rise at 25 ns plus whole periods
.param tper={1/fclk} tstart=25n tb=0.1n
.param t14={tstart+14*tper+tctrl-tb} t15={t14+tper} t16={t15+tper}
.param t17={t16+tper} t18={t17+tper} t19={t18+tper}
.csparam tper={tper} tedge14={tstart+14*tper} vsupply={vdd} vmid={vcm}
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clk_src clk 50

* top_rst is held from power-up as the controller holds it in reset, released at edge 14 and raised
* for the single cycle 15. m4 leaves vcm on that same edge, as a calibration preset does. With the top
* switches open m4 returns and l5 leaves vcm at edge 17, so the tracking cycle 18 must reset top and
* mid again.
vtrst trst_in 0 pwl(0 0 20n {vdd} {t14} {vdd} {t14+tedge} 0 {t15} 0 {t15+tedge} {vdd}
+ {t16} {vdd} {t16+tedge} 0)
vtr track_in 0 pwl(0 0 {t18} 0 {t18+tedge} {vdd} {t19} {vdd} {t19+tedge} 0)
vpre pre_in 0 pwl(0 0 {t15} 0 {t15+tedge} {vdd} {t17} {vdd} {t17+tedge} 0)
vlsb lsb_in 0 pwl(0 0 {t17} 0 {t17+tedge} {vdd})
vzero zero 0 0

* 40 uA through the closed top switch late in the long reset, to read its on-resistance
iprobe 0 top_p pwl(0 0 {t14-3*tper} 0 {t14-3*tper+tedge} 40u {t14-tper} 40u {t14-tper+tedge} 0)
.csparam tprobe={t14-tper-0.5n}

xbrst top_rst trst_in vddd 0 sg13g2_buf_1
xbtr track track_in vddd 0 sg13g2_buf_1
xbpre preset pre_in vddd 0 sg13g2_buf_1
xblsb lsb lsb_in vddd 0 sg13g2_buf_1
xbz lo zero vddd 0 sg13g2_buf_1

xsam vip vin clk vdd track top_rst holdb
+ bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5
+ top_p top_n mid_p mid_n vcm vdd 0 sampler

* loads: the array, its drivers and the comparator, wired as in the core
xarray top_p mid_p top_n mid_n
+ bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bl_p1 bl_p2 bl_p3 bl_p4 bl_p5
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bl_n1 bl_n2 bl_n3 bl_n4 bl_n5 0 cdac
xdrv0 lo lo 0 bl_p1 bl_n1 vrefp vrefn vcm vdd 0 driver_u1
xdrv1 lo lo 0 bl_p2 bl_n2 vrefp vrefn vcm vdd 0 driver_u2
xdrv2 lo lo 0 bl_p3 bl_n3 vrefp vrefn vcm vdd 0 driver_u4
xdrv3 lo lo 0 bl_p4 bl_n4 vrefp vrefn vcm vdd 0 driver_u8
xdrv4 lsb lo 0 bl_p5 bl_n5 vrefp vrefn vcm vdd 0 driver_u16
xdrv5 lo lo holdb bp_p0 bp_n0 vrefp vrefn vcm vdd 0 driver_u1
xdrv6 lo lo holdb bp_p1 bp_n1 vrefp vrefn vcm vdd 0 driver_u1
xdrv7 lo lo holdb bp_p2 bp_n2 vrefp vrefn vcm vdd 0 driver_u2
xdrv8 lo lo holdb bp_p3 bp_n3 vrefp vrefn vcm vdd 0 driver_u4
xdrv9 preset lo holdb bp_p4 bp_n4 vrefp vrefn vcm vdd 0 driver_u8
xdrv10 lo lo holdb bp_p5 bp_n5 vrefp vrefn vcm vdd 0 driver_u16
xcomp top_p top_n clk vdd cmp cmpb vdd 0 comparator

.control
set num_threads=1
save v(top_rst) v(track) v(vcm) v(top_p) v(top_n) v(mid_p) v(mid_n)
+ v(xsam.tg) v(xsam.vb) v(xsam.gp) v(xsam.tpg) v(xsam.tqg) v(xsam.tp)
let tstop = tedge14 + 6*tper
tran 20p $&tstop uic
let vh = vsupply/2
let tg = v(xsam.tg)
let top_error = v(top_p) - v(vcm)
let mid_error = v(mid_p) - v(vcm)
wrdata top_gate.dat v(top_rst) v(track) tg v(xsam.vb) v(top_p) v(mid_p) v(xsam.tpg) v(xsam.tqg) v(xsam.gp)

* final drive after the long reset from power-up, taken just before top_rst falls
let tfull = tedge14
meas tran tgfull find v(xsam.tg) at=$&tfull
let t90 = 0.9*tgfull

* rise after the single-cycle top_rst, then after track
let from15 = tedge14 + tper
meas tran trst when v(top_rst)=$&vh rise=1 from=$&from15
meas tran trst90 when v(xsam.tg)=$&t90 rise=1 from=$&trst
let from18 = tedge14 + 4*tper
meas tran ttrk when v(track)=$&vh rise=1 from=$&from18
meas tran ttrk90 when v(xsam.tg)=$&t90 rise=1 from=$&ttrk
let rise_rst = (trst90 - trst)*1e9
let rise_trk = (ttrk90 - ttrk)*1e9
let worst = rise_rst
if rise_trk > rise_rst
  let worst = rise_trk
end
echo "top_gate_full_v = $&tgfull"
echo "rise_after_reset_ns = $&rise_rst"
echo "rise_after_track_ns = $&rise_trk"
echo "top_gate_ns = $&worst"

* plates against vcm at the end of each closed cycle
meas tran trstf when v(top_rst)=$&vh fall=1 from=$&trst
meas tran ttrkf when v(track)=$&vh fall=1 from=$&ttrk
let end1 = trstf - 0.2e-9
let end2 = ttrkf - 0.2e-9
meas tran etop1 find top_error at=$&end1
meas tran emid1 find mid_error at=$&end1
meas tran etop2 find top_error at=$&end2
meas tran emid2 find mid_error at=$&end2
let top_mv = 1e3*abs(etop1)
if abs(etop2) > abs(etop1)
  let top_mv = 1e3*abs(etop2)
end
let mid_mv = 1e3*abs(emid1)
if abs(emid2) > abs(emid1)
  let mid_mv = 1e3*abs(emid2)
end
echo "top_error_mv = $&top_mv"
echo "mid_error_mv = $&mid_mv"

* top switch on-resistance
meas tran vprobe find top_error at=$&tprobe
let ron = vprobe/40e-6
echo "top_ron_ohm = $&ron"

* the top switches must open before the input switches when track falls
let vtop_off = vmid + 0.4
meas tran ttopoff when v(xsam.tg)=$&vtop_off fall=1 from=$&ttrk
meas tran tinoff when v(xsam.gp)=$&vtop_off fall=1 from=$&ttrk
let lead = (tinoff - ttopoff)*1e9
echo "open_lead_ns = $&lead"
.endc
.end
