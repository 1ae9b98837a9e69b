* split capacitor dac, both sides
.subckt cdac top_p mid_p top_n mid_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bl_p1 bl_p2 bl_p3 bl_p4 bl_p5
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bl_n1 bl_n2 bl_n3 bl_n4 bl_n5 vss

* every unit is its own instance so that each takes its own mismatch draw
* 2.6 um x 2.6 um gives 10.6 fF typical, 9.5 fF bcs, 11.6 fF wcs
* top plate (plus) faces the floating node, bottom plate (minus) the driven one

* P side msb segment
xcp_m0_0 top_p bp_p0 cap_cmim w=2.6u l=2.6u
xcp_m1_0 top_p bp_p1 cap_cmim w=2.6u l=2.6u
xcp_m2_0 top_p bp_p2 cap_cmim w=2.6u l=2.6u
xcp_m2_1 top_p bp_p2 cap_cmim w=2.6u l=2.6u
xcp_m3_0 top_p bp_p3 cap_cmim w=2.6u l=2.6u
xcp_m3_1 top_p bp_p3 cap_cmim w=2.6u l=2.6u
xcp_m3_2 top_p bp_p3 cap_cmim w=2.6u l=2.6u
xcp_m3_3 top_p bp_p3 cap_cmim w=2.6u l=2.6u
xcp_m4_0 top_p bp_p4 cap_cmim w=2.6u l=2.6u
xcp_m4_1 top_p bp_p4 cap_cmim w=2.6u l=2.6u
xcp_m4_2 top_p bp_p4 cap_cmim w=2.6u l=2.6u
xcp_m4_3 top_p bp_p4 cap_cmim w=2.6u l=2.6u
xcp_m4_4 top_p bp_p4 cap_cmim w=2.6u l=2.6u
xcp_m4_5 top_p bp_p4 cap_cmim w=2.6u l=2.6u
xcp_m4_6 top_p bp_p4 cap_cmim w=2.6u l=2.6u
xcp_m4_7 top_p bp_p4 cap_cmim w=2.6u l=2.6u
xcp_m5_0 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_1 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_2 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_3 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_4 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_5 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_6 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_7 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_8 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_9 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_10 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_11 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_12 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_13 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_14 top_p bp_p5 cap_cmim w=2.6u l=2.6u
xcp_m5_15 top_p bp_p5 cap_cmim w=2.6u l=2.6u

* P side bridge, top plate on mid to keep the bottom-plate stray off mid
* 2.65 um, about 0.4 fF above a unit, makes up for the 12.6 fF from mid to ground in the layout
xcp_b mid_p top_p cap_cmim w=2.65u l=2.65u

* P side lsb segment
xcp_l1_0 mid_p bl_p1 cap_cmim w=2.6u l=2.6u
xcp_l2_0 mid_p bl_p2 cap_cmim w=2.6u l=2.6u
xcp_l2_1 mid_p bl_p2 cap_cmim w=2.6u l=2.6u
xcp_l3_0 mid_p bl_p3 cap_cmim w=2.6u l=2.6u
xcp_l3_1 mid_p bl_p3 cap_cmim w=2.6u l=2.6u
xcp_l3_2 mid_p bl_p3 cap_cmim w=2.6u l=2.6u
xcp_l3_3 mid_p bl_p3 cap_cmim w=2.6u l=2.6u
xcp_l4_0 mid_p bl_p4 cap_cmim w=2.6u l=2.6u
xcp_l4_1 mid_p bl_p4 cap_cmim w=2.6u l=2.6u
xcp_l4_2 mid_p bl_p4 cap_cmim w=2.6u l=2.6u
xcp_l4_3 mid_p bl_p4 cap_cmim w=2.6u l=2.6u
xcp_l4_4 mid_p bl_p4 cap_cmim w=2.6u l=2.6u
xcp_l4_5 mid_p bl_p4 cap_cmim w=2.6u l=2.6u
xcp_l4_6 mid_p bl_p4 cap_cmim w=2.6u l=2.6u
xcp_l4_7 mid_p bl_p4 cap_cmim w=2.6u l=2.6u
xcp_l5_0 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_1 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_2 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_3 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_4 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_5 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_6 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_7 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_8 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_9 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_10 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_11 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_12 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_13 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_14 mid_p bl_p5 cap_cmim w=2.6u l=2.6u
xcp_l5_15 mid_p bl_p5 cap_cmim w=2.6u l=2.6u

* N side msb segment
xcn_m0_0 top_n bp_n0 cap_cmim w=2.6u l=2.6u
xcn_m1_0 top_n bp_n1 cap_cmim w=2.6u l=2.6u
xcn_m2_0 top_n bp_n2 cap_cmim w=2.6u l=2.6u
xcn_m2_1 top_n bp_n2 cap_cmim w=2.6u l=2.6u
xcn_m3_0 top_n bp_n3 cap_cmim w=2.6u l=2.6u
xcn_m3_1 top_n bp_n3 cap_cmim w=2.6u l=2.6u
xcn_m3_2 top_n bp_n3 cap_cmim w=2.6u l=2.6u
xcn_m3_3 top_n bp_n3 cap_cmim w=2.6u l=2.6u
xcn_m4_0 top_n bp_n4 cap_cmim w=2.6u l=2.6u
xcn_m4_1 top_n bp_n4 cap_cmim w=2.6u l=2.6u
xcn_m4_2 top_n bp_n4 cap_cmim w=2.6u l=2.6u
xcn_m4_3 top_n bp_n4 cap_cmim w=2.6u l=2.6u
xcn_m4_4 top_n bp_n4 cap_cmim w=2.6u l=2.6u
xcn_m4_5 top_n bp_n4 cap_cmim w=2.6u l=2.6u
xcn_m4_6 top_n bp_n4 cap_cmim w=2.6u l=2.6u
xcn_m4_7 top_n bp_n4 cap_cmim w=2.6u l=2.6u
xcn_m5_0 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_1 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_2 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_3 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_4 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_5 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_6 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_7 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_8 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_9 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_10 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_11 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_12 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_13 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_14 top_n bp_n5 cap_cmim w=2.6u l=2.6u
xcn_m5_15 top_n bp_n5 cap_cmim w=2.6u l=2.6u

* N side bridge, top plate on mid to keep the bottom-plate stray off mid
* 2.65 um, about 0.4 fF above a unit, makes up for the 12.6 fF from mid to ground in the layout
xcn_b mid_n top_n cap_cmim w=2.65u l=2.65u

* N side lsb segment
xcn_l1_0 mid_n bl_n1 cap_cmim w=2.6u l=2.6u
xcn_l2_0 mid_n bl_n2 cap_cmim w=2.6u l=2.6u
xcn_l2_1 mid_n bl_n2 cap_cmim w=2.6u l=2.6u
xcn_l3_0 mid_n bl_n3 cap_cmim w=2.6u l=2.6u
xcn_l3_1 mid_n bl_n3 cap_cmim w=2.6u l=2.6u
xcn_l3_2 mid_n bl_n3 cap_cmim w=2.6u l=2.6u
xcn_l3_3 mid_n bl_n3 cap_cmim w=2.6u l=2.6u
xcn_l4_0 mid_n bl_n4 cap_cmim w=2.6u l=2.6u
xcn_l4_1 mid_n bl_n4 cap_cmim w=2.6u l=2.6u
xcn_l4_2 mid_n bl_n4 cap_cmim w=2.6u l=2.6u
xcn_l4_3 mid_n bl_n4 cap_cmim w=2.6u l=2.6u
xcn_l4_4 mid_n bl_n4 cap_cmim w=2.6u l=2.6u
xcn_l4_5 mid_n bl_n4 cap_cmim w=2.6u l=2.6u
xcn_l4_6 mid_n bl_n4 cap_cmim w=2.6u l=2.6u
xcn_l4_7 mid_n bl_n4 cap_cmim w=2.6u l=2.6u
xcn_l5_0 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_1 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_2 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_3 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_4 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_5 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_6 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_7 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_8 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_9 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_10 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_11 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_12 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_13 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_14 mid_n bl_n5 cap_cmim w=2.6u l=2.6u
xcn_l5_15 mid_n bl_n5 cap_cmim w=2.6u l=2.6u

.ends cdac
