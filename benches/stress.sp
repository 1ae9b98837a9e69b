eskar stress bench: sampler terminal voltages over one track and one reset cycle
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
.param tper={1/fclk} tstart=25n tb=0.1n
.param t14={tstart+14*tper+tctrl-tb} t15={t14+tper} t16={t15+tper}
.param t17={t16+tper} t18={t17+tper} t19={t18+tper}
.csparam twindow={tstart+14*tper} tstop={tstart+20*tper}
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclk clk_src clk 50

* full-scale step at the start of tracking, -0.6 V to +0.6 V
vip vip_src 0 pwl(0 0.3 {t15} 0.3 {t15+tedge} 0.9)
vin vin_src 0 pwl(0 0.9 {t15} 0.9 {t15+tedge} 0.3)
rip vip_src vip {rsource}
rin vin_src vin {rsource}

* reset from power-up until edge 14, tracking in cycle 15, m5 up in cycles 16 and 17, reset in cycle 18
vtrst trst_in 0 pwl(0 0 20n {vdd} {t14} {vdd} {t14+tedge} 0 {t18} 0 {t18+tedge} {vdd}
+ {t19} {vdd} {t19+tedge} 0)
vtr track_in 0 pwl(0 0 {t15} 0 {t15+tedge} {vdd} {t16} {vdd} {t16+tedge} 0)
vup up_in 0 pwl(0 0 {t16} 0 {t16+tedge} {vdd} {t18} {vdd} {t18+tedge} 0)
vzero zero 0 0
xbrst top_rst trst_in vddd 0 sg13g2_buf_1
xbtr track track_in vddd 0 sg13g2_buf_1
xbup up_m5 up_in vddd 0 sg13g2_buf_1
xbz lo zero vddd 0 sg13g2_buf_1
xbboost boost_en vddd vddd 0 sg13g2_buf_1

* the post script maps the sampler's ports to nets of the same name here, and vss to ground
xsam vip vin clk boost_en track top_rst holdb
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
xdrv4 lo lo 0 bl_p5 bl_n5 vrefp vrefn vcm vdd 0 driver_u16
xdrv5 lo lo holdb bp_p0 bp_n0 vrefp vrefn vcm vdd 0 driver_u1
xdrv6 lo lo holdb bp_p1 bp_n1 vrefp vrefn vcm vdd 0 driver_u1
xdrv7 lo lo holdb bp_p2 bp_n2 vrefp vrefn vcm vdd 0 driver_u2
xdrv8 lo lo holdb bp_p3 bp_n3 vrefp vrefn vcm vdd 0 driver_u4
xdrv9 lo lo holdb bp_p4 bp_n4 vrefp vrefn vcm vdd 0 driver_u8
xdrv10 up_m5 lo holdb bp_p5 bp_n5 vrefp vrefn vcm vdd 0 driver_u16
xcomp top_p top_n clk vdd cmp cmpb vdd 0 comparator

.control
set num_threads=1
set filetype=ascii
tran 20p $&tstop $&twindow uic
write stress.raw
.endc
.end
