* bottom-plate drivers of one bit, both sides
.subckt driver up dn off bp bn vrefp vrefn vcm vdd vss units=1

* decode, shared by the two sides
* ep: up and not off, en: dn and not off, ec: neither and not off. the n side takes the same three
* with ep and en exchanged, so one decode serves both plates and their edges match.
xoffb_n offb off vss vss sg13_lv_nmos w=0.3u l=0.13u
xoffb_p offb off vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* the nands carry the wide vref+ pmos gates, 0.89 um of gate a unit, so they grow at 0.06 um a unit
xepb_n1 epb up x1 vss sg13_lv_nmos w={0.6u+0.06u*units} l=0.13u
xepb_n2 x1 offb vss vss sg13_lv_nmos w={0.6u+0.06u*units} l=0.13u
xepb_p1 epb up vdd vdd sg13_lv_pmos w={0.6u+0.06u*units} l=0.13u
xepb_p2 epb offb vdd vdd sg13_lv_pmos w={0.6u+0.06u*units} l=0.13u

xenb_n1 enb dn x2 vss sg13_lv_nmos w={0.6u+0.06u*units} l=0.13u
xenb_n2 x2 offb vss vss sg13_lv_nmos w={0.6u+0.06u*units} l=0.13u
xenb_p1 enb dn vdd vdd sg13_lv_pmos w={0.6u+0.06u*units} l=0.13u
xenb_p2 enb offb vdd vdd sg13_lv_pmos w={0.6u+0.06u*units} l=0.13u

* nor3 with a stacked pmos, sized 3x to match the nand pull-down
* it drives both sides' long vcm nmos gates, about 60 fF at 16 units, so it grows with them
xec_n1 ec up vss vss sg13_lv_nmos w={0.4u+0.04u*units} l=0.13u
xec_n2 ec dn vss vss sg13_lv_nmos w={0.4u+0.04u*units} l=0.13u
xec_n3 ec off vss vss sg13_lv_nmos w={0.4u+0.04u*units} l=0.13u
xec_p1 y1 up vdd vdd sg13_lv_pmos w={1.8u+0.18u*units} l=0.13u
xec_p2 y2 dn y1 vdd sg13_lv_pmos w={1.8u+0.18u*units} l=0.13u
xec_p3 ec off y2 vdd sg13_lv_pmos w={1.8u+0.18u*units} l=0.13u

* gate buffers, twice the single-plate size because each drives both sides' switches
xep_n ep epb vss vss sg13_lv_nmos w={0.6u+0.08u*units} l=0.13u
xep_p ep epb vdd vdd sg13_lv_pmos w={1.2u+0.16u*units} l=0.13u
xen_n en enb vss vss sg13_lv_nmos w={0.6u+0.08u*units} l=0.13u
xen_p en enb vdd vdd sg13_lv_pmos w={1.2u+0.16u*units} l=0.13u
xecb_n ecb ec vss vss sg13_lv_nmos w={0.6u+0.16u*units} l=0.13u
xecb_p ecb ec vdd vdd sg13_lv_pmos w={1.2u+0.32u*units} l=0.13u

* vref+ gates: the pmos carries 0.9 V. Its width is twice the vref- nmos because the two paths must
* settle alike: when the top plates are released, the channel charge pulls every bottom plate, and a
* plate on the slower reference keeps a different share of it, so the release step followed the preset
* polarity (calibrate). pmos and nmos give 4.0 and 3.4 kohm um at ss -40 C, 3.4 and 1.4 at tt, 2.8 and
* 1.0 at ff 85 C, so at twice the width the vref+ path is 0.6, 1.2 and 1.4 times the vref- one.
xpp_p bp epb vrefp vdd sg13_lv_pmos w={0.5u*units} l=0.13u
xpp_n bp ep vrefp vss sg13_lv_nmos w={0.15u*units} l=0.13u
xnp_p bn enb vrefp vdd sg13_lv_pmos w={0.5u*units} l=0.13u
xnp_n bn en vrefp vss sg13_lv_nmos w={0.15u*units} l=0.13u

* vref- gates: the nmos carries 0.3 V
xpn_n bp en vrefn vss sg13_lv_nmos w={0.25u*units} l=0.13u
xpn_p bp enb vrefn vdd sg13_lv_pmos w={0.15u*units} l=0.13u
xnn_n bn ep vrefn vss sg13_lv_nmos w={0.25u*units} l=0.13u
xnn_p bn epb vrefn vdd sg13_lv_pmos w={0.15u*units} l=0.13u

* vcm gates: 0.6 V leaves both halves near threshold at ss 1.08 V
* longer channels sit in the reverse short-channel dip and have a lower threshold
* (l = 0.35 um nmos 69 kohm um, l = 0.25 um pmos 40 kohm um at ss -40 C, against 3.5 Mohm um at l = 0.13 um)
* the pmos at 0.6 um a unit returns 16 units to vcm within 3.5 ns at slow with the wide vref+ junctions
xpc_n bp ec vcm vss sg13_lv_nmos w={0.5u*units} l=0.35u
xpc_p bp ecb vcm vdd sg13_lv_pmos w={0.6u*units} l=0.25u
xnc_n bn ec vcm vss sg13_lv_nmos w={0.5u*units} l=0.35u
xnc_p bn ecb vcm vdd sg13_lv_pmos w={0.6u*units} l=0.25u

.ends driver

* the five drawn sizes
.subckt driver_u1 up dn off bp bn vrefp vrefn vcm vdd vss
xdriver up dn off bp bn vrefp vrefn vcm vdd vss driver units=1
.ends driver_u1

.subckt driver_u2 up dn off bp bn vrefp vrefn vcm vdd vss
xdriver up dn off bp bn vrefp vrefn vcm vdd vss driver units=2
.ends driver_u2

.subckt driver_u4 up dn off bp bn vrefp vrefn vcm vdd vss
xdriver up dn off bp bn vrefp vrefn vcm vdd vss driver units=4
.ends driver_u4

.subckt driver_u8 up dn off bp bn vrefp vrefn vcm vdd vss
xdriver up dn off bp bn vrefp vrefn vcm vdd vss driver units=8
.ends driver_u8

.subckt driver_u16 up dn off bp bn vrefp vrefn vcm vdd vss
xdriver up dn off bp bn vrefp vrefn vcm vdd vss driver units=16
.ends driver_u16
