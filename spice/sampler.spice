* sampler
.subckt sampler vip vin clk boost_en track top_rst holdb bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4
+ bp_n5 top_p top_n mid_p mid_n vcm vdd vss

* clock phases for the booster
* boost_en changes while clk is high, so ckb = clk nor enb stops the pump in its clk-high state and
* never cuts a phase short. The enable pmos sits on the supply side, so the toggling clock does not
* charge the inner node from vdd.
xen1n enb boost_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xen1p enb boost_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xck0p ckm enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xck0n ckb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xck1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xck1p ckb clk ckm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xck4n cki ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xck4p cki ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* cka and ckbb come from a nand latch, so they are never low together. With plain inverters both
* transfer pmos conducted at the falling clock edge and spilled vb into pa, 2% of vb at fast.
xck2n cka ckb cam vss sg13_lv_nmos w=2u l=0.13u ng=1
xck2m cam ckbb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xck2p cka ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xck2q cka ckbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xck3n ckbb cka cbm vss sg13_lv_nmos w=2u l=0.13u ng=1
xck3m cbm cki vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xck3p ckbb cka vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xck3q ckbb cki vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* booster
* The divider caps hold the pump swing to about 0.55 vdd, so the top switches keep their gate within
* 1.5 V of vcm. The pump and divider are 1.5 times the size that the reservoir alone needs, and the
* pmos pair is 6 um wide, which brings vb back from a power-down within 6 cycles at slow, 9 drawn.
* The nand latch keeps the wide pair from spilling vb at the falling clock edge.
xcpa pa cka cap_cmim w=11.9u l=11.9u
xcpb pb ckbb cap_cmim w=11.9u l=11.9u
xbra pa pb vb vb sg13_lv_pmos w=6u l=0.13u ng=6
xbrb pb pa vb vb sg13_lv_pmos w=6u l=0.13u ng=6
xcda pa vss cap_cmim w=9.7u l=9.7u
xcdb pb vss cap_cmim w=9.7u l=9.7u
* Once drawn, the level shifters' wiring drew enough charge from vb at each track edge that vb dipped
* 0.2 V at fast and the top gate missed 90% of its drive until the next pump edge. The reservoir is
* 1.47 times the area it had for that reason.
xcres vb vss cap_cmim w=17u l=17u  $ about 450 fF
* The pmos pair conducts only while a pump node is a threshold above vdd, which leaves vb climbing
* slowly from its precharge diode at slow. The nmos pair, gated by the restore pump, carries vb through
* the first cycles of a wake-up.
xbna pa qa vb vss sg13_lv_nmos w=1u l=0.13u ng=1
xbnb pb qb vb vss sg13_lv_nmos w=1u l=0.13u ng=1

* restore switches
* Their gates come from a second, lightly loaded pump with nearly twice the swing, because 0.55 vdd is
* below the restore threshold at 1.08 V. Drawn, the wiring and the nmos transfer pair took so much of a
* 3 um pump's swing that qa no longer restored to vdd at slow, hence 4.5 um.
xbxa vdd qb pa vss sg13_lv_nmos w=1u l=0.13u ng=1
xbxb vdd qa pb vss sg13_lv_nmos w=1u l=0.13u ng=1
xcqa qa cka cap_cmim w=4.5u l=4.5u
xcqb qb ckbb cap_cmim w=4.5u l=4.5u
xqxa vdd qb qa vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqxb vdd qa qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* precharge during the supply ramp
xqda vdd vdd qa vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqdb vdd vdd qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbda vdd vdd pa vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbdb vdd vdd pb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbdv vdd vdd vb vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* sequencing delays
xd1n d1 track vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xd1p d1 track vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xd2n t1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xd2p t1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xd3n d2 t1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1  $ long channels set steps of about 0.3 ns
xd3p d2 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xd4n t2 d2 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xd4p t2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xd5n d3 t2 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
xd5p d3 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xd6n t3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd6p t3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* hold = not (t1 or t3)
xh1p hm t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh2p hold t3 hm vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh1n hold t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh2n hold t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb1n busy hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb1p busy hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* off for the msb drivers, which float while the input switches track
* one inverter drives the six off pins, about 20 fF of gate
xhold_n holdb hold vss vss sg13_lv_nmos w=1u l=0.13u
xhold_p holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u

* bootstrap enable = t1 and t2
xe1p bsb t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xe2p bsb t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xe1n bsb t1 em vss sg13_lv_nmos w=1u l=0.13u ng=1
xe2n em t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xe3n bs bsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xe3p bs bsb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* gate precharge pulse, from hold falling until the bootstrap closes
xf1p pre t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xf2p pre d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xf1n pre t1 fm vss sg13_lv_nmos w=1u l=0.13u ng=1
xf2n fm d3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* top switch enable = track or top_rst, straight from the pins so the top plates open first
* sized for the kick capacitors on ts and tsb
xs1p sm track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xs2p tsb top_rst sm vdd sg13_lv_pmos w=2u l=0.13u ng=2
xs1n tsb track vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2n tsb top_rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs3n ts tsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs3p ts tsb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* top gate driver, 0 to vb
* Both halves are cascoded (vdd on the nmos, vcm on the pmos) because vb is more than 1.5 V above
* ground. The level shifter nodes stay above vcm plus a threshold for the same reason.
xt1 tn tsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xt2 tg vdd tn vss sg13_lv_nmos w=3u l=0.13u ng=3  $ wider than xt1 to hold tn up while tg falls
xt3 tp tpg vb vb sg13_lv_pmos w=1u l=0.13u ng=1
xt4 tg vcm tp vb sg13_lv_pmos w=3u l=0.13u ng=3  $ wider than xt3 to hold tp down while tg rises

* level shifter for the pull-up gate
xt5 tpg tqg vb vb sg13_lv_pmos w=0.3u l=0.13u ng=1
xt6 tsn vcm tpg vb sg13_lv_pmos w=1u l=0.13u ng=1
xt7 tsn vdd tsm vss sg13_lv_nmos w=1u l=0.13u ng=1
xt8 tsm ts vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xt9 tqg tpg vb vb sg13_lv_pmos w=0.3u l=0.13u ng=1
xt10 tqn vcm tqg vb sg13_lv_pmos w=1u l=0.13u ng=1
xt11 tqn vdd tqm vss sg13_lv_nmos w=1u l=0.13u ng=1
xt12 tqm tsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* The static branches pull tpg only to vcm plus a threshold, which leaves xt3 0.58 V of drive at
* slow. xt13 is nearly four times the node, so the enable edge takes tpg about
* 0.8 vdd below vb at once. tpg then floats below the static level until the release kicks it back.
xt13 tpg tsb cap_cmim w=4u l=4u
xt14 tqg ts cap_cmim w=2u l=2u
* The cascode nodes are kicked with their latch nodes, so a fast kick never puts vb across xt6 or xt10.
xt18 tsn tsb cap_cmim w=2u l=2u
xt19 tqn ts cap_cmim w=2u l=2u
* clamps keep the pmos nodes within 1.5 V of vb
xt15 vdd vdd tpg vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xt16 vdd vdd tqg vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xt17 vdd vdd tp vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* charging gate driver, 0 to vb, high while hold is high
xc1 cn busy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slow fall, so the latch turns xc3 off first
xc2 cg vdd cn vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ wider than xc1, as xt2
xc3 cp cpg vb vb sg13_lv_pmos w=0.3u l=0.5u ng=1  $ slow rise, so the sources of xpa3 and xna3 follow cg
xc4 cg vcm cp vb sg13_lv_pmos w=0.6u l=0.13u ng=1
xc5 cpg cqg vb vb sg13_lv_pmos w=0.3u l=0.13u ng=1
xc6 csn vcm cpg vb sg13_lv_pmos w=0.6u l=0.13u ng=1
xc7 csn vdd csm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xc8 csm hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xc9 cqg cpg vb vb sg13_lv_pmos w=0.3u l=0.13u ng=1
xc10 cqn vcm cqg vb sg13_lv_pmos w=0.6u l=0.13u ng=1
xc11 cqn vdd cqm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xc12 cqm busy vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xc13 cpg busy cap_cmim w=2u l=2u
xc14 cqg hold cap_cmim w=2u l=2u
xc15 vdd vdd cpg vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc16 vdd vdd cqg vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc17 vdd vdd cp vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* top plate and mid switches
xtsp top_p tg vcm vss sg13_lv_nmos w=4u l=0.13u ng=4  $ 280 ohm at slow, 0.12 ns with the top node
xtsn top_n tg vcm vss sg13_lv_nmos w=4u l=0.13u ng=4
* small to keep mid below 1 fF, wide enough to settle mid to about 1 mV within one reset cycle at slow
xmsp mid_p tg vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsn mid_n tg vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* bootstrap, p side
* Two capacitors are charged to vdd apart and stacked in series while tracking, as in the improved
* bootstrapped switch of "A radiation hardened 16-bit 25 MS/s pipeline ADC", section 2.1, so the gate
* load Cg costs less drive (gate = vip + 2 vdd / (1 + Cg/C3 + Cg/C4)). The drive is a capacitive
* divider, so C3 and C4 are sized on the extracted sampler, whose gate and stack nodes carry about 25 fF
* of wiring to fixed nets. That wiring takes more charge at a high input, and MIM at bcs is 0.82 of wcs,
* so the drive spreads from 0.96 V (ss, 1.08 V, -40 C, bcs, vip 0.9 V) to 1.46 V (ff, 1.32 V, 85 C,
* wcs, vip 0.3 V). Large capacitors and the gate load xpb dilute the wiring and keep both ends inside.
xpc3 py3 px3 cap_cmim w=8.6u l=8.6u
xpc4 py4 px4 cap_cmim w=12u l=12u
xpa1 px3 hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa2 px3 gp vip vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa3 vdd cg py3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ charging switch, gate at vb in hold
xpa4 py3 gp px4 vss sg13_lv_nmos w=2u l=0.13u ng=2  $ wider than xpa2 so py3 never rides above 1.5 V
xpa5 px4 vdd pk vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa6 pk hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa7 py4 gp vdd py4 sg13_lv_pmos w=0.5u l=0.13u ng=1
xpa8 gp pp py4 py4 sg13_lv_pmos w=1.5u l=0.13u ng=1
xpa9 pp bs vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpa10 pp bs px4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa11 pp gp px4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa12 gp vdd pd vss sg13_lv_nmos w=4u l=0.13u ng=2  $ wide cascode, weak xpa13, so pd stays up while the gate falls
xpa13 pd bsb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* The precharge lifts the gate to vdd less a threshold before the stack closes. Without it px4 is
* pulled 0.4 V below ground by the charge that the gate takes, and the devices on it see 1.7 V.
xpa14 pd pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input switches, p side
* 0.4 um for each 10.6 fF unit, Ron C of 0.05 ns at slow for every bit
xps0 bp_p0 gp vip vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xps1 bp_p1 gp vip vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xps2 bp_p2 gp vip vss sg13_lv_nmos w=0.8u l=0.13u ng=2
xps3 bp_p3 gp vip vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xps4 bp_p4 gp vip vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xps5 bp_p5 gp vip vss sg13_lv_nmos w=6.4u l=0.13u ng=16
* gate load on the input, so the divider's charge follows the input rather than ground
xpb vip gp vip vss sg13_lv_nmos w=4u l=1u ng=2

* bootstrap, n side
xnc3 ny3 nx3 cap_cmim w=8.6u l=8.6u
xnc4 ny4 nx4 cap_cmim w=12u l=12u
xna1 nx3 hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xna2 nx3 gn vin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xna3 vdd cg ny3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xna4 ny3 gn nx4 vss sg13_lv_nmos w=2u l=0.13u ng=2
xna5 nx4 vdd nk vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xna6 nk hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xna7 ny4 gn vdd ny4 sg13_lv_pmos w=0.5u l=0.13u ng=1
xna8 gn np ny4 ny4 sg13_lv_pmos w=1.5u l=0.13u ng=1
xna9 np bs vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xna10 np bs nx4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xna11 np gn nx4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xna12 gn vdd nd vss sg13_lv_nmos w=4u l=0.13u ng=2
xna13 nd bsb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xna14 nd pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input switches, n side
xns0 bp_n0 gn vin vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xns1 bp_n1 gn vin vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xns2 bp_n2 gn vin vss sg13_lv_nmos w=0.8u l=0.13u ng=2
xns3 bp_n3 gn vin vss sg13_lv_nmos w=1.6u l=0.13u ng=4
xns4 bp_n4 gn vin vss sg13_lv_nmos w=3.2u l=0.13u ng=8
xns5 bp_n5 gn vin vss sg13_lv_nmos w=6.4u l=0.13u ng=16
xnb vin gn vin vss sg13_lv_nmos w=4u l=1u ng=2
.ends sampler
