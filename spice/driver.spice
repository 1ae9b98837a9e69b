* bottom-plate driver, one capacitor of one side
.subckt driver up dn off bp vrefp vrefn vcm vdd vss units=1

* decode
* ep: up and not off, en: dn and not off, ec: neither and not off
xoffb_n offb off vss vss sg13_lv_nmos w=0.3u l=0.13u
xoffb_p offb off vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xepb_n1 epb up x1 vss sg13_lv_nmos w=0.6u l=0.13u
xepb_n2 x1 offb vss vss sg13_lv_nmos w=0.6u l=0.13u
xepb_p1 epb up vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xepb_p2 epb offb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xenb_n1 enb dn x2 vss sg13_lv_nmos w=0.6u l=0.13u
xenb_n2 x2 offb vss vss sg13_lv_nmos w=0.6u l=0.13u
xenb_p1 enb dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xenb_p2 enb offb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* nor3 with a stacked pmos, sized 3x to match the nand pull-down
xec_n1 ec up vss vss sg13_lv_nmos w=0.4u l=0.13u
xec_n2 ec dn vss vss sg13_lv_nmos w=0.4u l=0.13u
xec_n3 ec off vss vss sg13_lv_nmos w=0.4u l=0.13u
xec_p1 y1 up vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xec_p2 y2 dn y1 vdd sg13_lv_pmos w=1.8u l=0.13u
xec_p3 ec off y2 vdd sg13_lv_pmos w=1.8u l=0.13u

* gate buffers, grown with the switches that they drive
xep_n ep epb vss vss sg13_lv_nmos w={0.3u+0.04u*units} l=0.13u
xep_p ep epb vdd vdd sg13_lv_pmos w={0.6u+0.08u*units} l=0.13u
xen_n en enb vss vss sg13_lv_nmos w={0.3u+0.04u*units} l=0.13u
xen_p en enb vdd vdd sg13_lv_pmos w={0.6u+0.08u*units} l=0.13u
xecb_n ecb ec vss vss sg13_lv_nmos w={0.3u+0.06u*units} l=0.13u
xecb_p ecb ec vdd vdd sg13_lv_pmos w={0.6u+0.12u*units} l=0.13u

* vref+ gate: the pmos carries 0.9 V, about 3.8 kohm um at ss -40 C
xsp_p bp epb vrefp vdd sg13_lv_pmos w={0.25u*units} l=0.13u
xsp_n bp ep vrefp vss sg13_lv_nmos w={0.15u*units} l=0.13u

* vref- gate: the nmos carries 0.3 V, about 3.4 kohm um at ss -40 C
xsn_n bp en vrefn vss sg13_lv_nmos w={0.25u*units} l=0.13u
xsn_p bp enb vrefn vdd sg13_lv_pmos w={0.15u*units} l=0.13u

* vcm gate: 0.6 V leaves both halves near threshold at ss 1.08 V
* longer channels sit in the reverse short-channel dip and have a lower threshold
* (l = 0.35 um nmos 69 kohm um, l = 0.25 um pmos 40 kohm um at ss -40 C, against 3.5 Mohm um at l = 0.13 um)
xsc_n bp ec vcm vss sg13_lv_nmos w={0.5u*units} l=0.35u
xsc_p bp ecb vcm vdd sg13_lv_pmos w={0.5u*units} l=0.25u

.ends driver
