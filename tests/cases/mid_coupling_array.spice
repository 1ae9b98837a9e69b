* small extracted array for the mid coupling bench: two units a side, bridge and strays
.subckt cdac top_p mid_p top_n mid_n bp_p5 bl_p5 bp_n5 bl_n5 vss
X0 top_p bp_p5 cap_cmim l=2.6u w=2.6u
X1 mid_p top_p cap_cmim l=2.6u w=2.6u
X2 mid_p bl_p5 cap_cmim l=2.6u w=2.6u
X3 top_n bp_n5 cap_cmim l=2.6u w=2.6u
X4 mid_n top_n cap_cmim l=2.6u w=2.6u
X5 mid_n bl_n5 cap_cmim l=2.6u w=2.6u
X6 vss vss cap_cmim l=2.6u w=2.6u
Cw0 mid_p top_p 0.1f
Cw1 mid_p vss 2.5e-15
Cw2 mid_p untied_substrate 0.5f
Cw3 bl_p5 mid_p 0.4f
Cw4 mid_p bp_p5
+ 0.2f
Cw5 top_n mid_n 0.2f
Cw6 mid_n vss 1f
Cw7 mid_n mid_p 0.3f
Cw8 top_p vss 10f
Rsubstrate untied_substrate 0 1m
.ends cdac
