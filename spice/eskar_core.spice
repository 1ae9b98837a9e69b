* analog core: sampler, array, bottom-plate drivers and comparator
.subckt eskar_core vip vin vrefp vrefn vcm clk boost_en comp_en track top_rst
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10
+ cmp cmpb vdd vss

xsampler vip vin clk boost_en track top_rst holdb
+ bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5
+ top_p top_n mid_p mid_n vcm vdd vss sampler

xarray top_p mid_p top_n mid_n
+ bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bl_p1 bl_p2 bl_p3 bl_p4 bl_p5
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bl_n1 bl_n2 bl_n3 bl_n4 bl_n5 vss cdac

* one driver a bit drives both sides, the n plate mirrored
* positions 0 to 10 are l1 to l5 and m0 to m5
xdrv0 up0 dn0 vss bl_p1 bl_n1 vrefp vrefn vcm vdd vss driver_u1
xdrv1 up1 dn1 vss bl_p2 bl_n2 vrefp vrefn vcm vdd vss driver_u2
xdrv2 up2 dn2 vss bl_p3 bl_n3 vrefp vrefn vcm vdd vss driver_u4
xdrv3 up3 dn3 vss bl_p4 bl_n4 vrefp vrefn vcm vdd vss driver_u8
xdrv4 up4 dn4 vss bl_p5 bl_n5 vrefp vrefn vcm vdd vss driver_u16
xdrv5 up5 dn5 holdb bp_p0 bp_n0 vrefp vrefn vcm vdd vss driver_u1
xdrv6 up6 dn6 holdb bp_p1 bp_n1 vrefp vrefn vcm vdd vss driver_u1
xdrv7 up7 dn7 holdb bp_p2 bp_n2 vrefp vrefn vcm vdd vss driver_u2
xdrv8 up8 dn8 holdb bp_p3 bp_n3 vrefp vrefn vcm vdd vss driver_u4
xdrv9 up9 dn9 holdb bp_p4 bp_n4 vrefp vrefn vcm vdd vss driver_u8
xdrv10 up10 dn10 holdb bp_p5 bp_n5 vrefp vrefn vcm vdd vss driver_u16

xcomp top_p top_n clk comp_en cmp cmpb vdd vss comparator

.ends eskar_core
