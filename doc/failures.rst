Design failures
===============

Each entry is a circuit or bench that did not work when first simulated,
with its cause and the fix that is now in the design. The figures are
from the block and bench runs made while each failure was found, at the
corner named (plain ngspice or ``signoff sim`` on 2026-12-20 and
2026-12-21), not from CI.

Comparator
----------

SR latch repeated its last decision
   The first SR latch was built from NAND gates driven straight from the
   StrongARM's latch nodes. Its gates loaded the two nodes unequally,
   depending on the state that it held, so at the slow corner a 1 mV input
   lost to the previous decision. Identical inverters now buffer both latch
   nodes, followed by a NOR SR latch.

Noise from the strobe-on operating point was meaningless
   At the DC point with the strobe on, the integration nodes collapse to
   about 0 V, the input pair enters triode and the gain falls to about
   0.003, so ``.noise`` gave 66 mV. The noise bench now holds a copy of the
   comparator at the transient's state where regeneration starts.

Noise of 0.36 mV at the fast corner
   With only the devices' own 26 fF on each integration node, integration
   lasted 59 ps. About 150 fF of MIM on each integration node lengthens it
   and brings the estimate to 0.16 mV, at the cost of raising the
   comparator's power from 34 uW to 98 uW.

Clock buffer overshoot broke the 1.5 V rule
   The 100 ps clock edges coupled through the gate-drain capacitance of the
   long-channel stages and drove an internal node to 1.70 V and -0.35 V at
   the fast corner. A short-channel first stage and about 15 fF on each
   slow stage hold the swing within 1.40 V and -0.07 V.

NOR stack nodes pumped to the stress limit
   With both PMOS devices off, the set and reset edges pushed the floating
   stack nodes 1.498 V above the output at the fast corner. One array unit
   on each stack node holds it to 1.40 V.

Noise bench stopped with "timestep too small"
   The 1 kH feed inductors that hold the frozen copy made the transient
   stiff at slow and fast. The transient now runs with 1 nH, and the
   inductors are altered to 1 kH before ``.noise``.

Kickback offset that followed the DAC state
   In the whole circuit the calibration codes saturated at -31.5. When the
   strobe rose, the large StrongARM input pair drew about 30 fC of channel
   charge from the floating top plates, a common-mode kick of about
   -55 mV. The bottom plates sit behind unequal driver resistances (PMOS to
   VREF+, NMOS to VREF-), so part of that kick became differential, up to
   10 mV with a sign set by the DAC state, and the comparator decided
   against inputs of +3.7 mV. A static preamplifier with cascoded outputs
   now isolates the top plates. The leftover state-dependent offset is
   0.15 mV at the fast corner, and the comparator's power rose from 97 uW
   to 157 uW at tt.

Preamplifier bias drew 180 uA
   The first bias resistor was rppd at about 21 kohm. An rhigh resistor of
   about 136 kohm sets 5 uA, mirrored to a 100 uA tail at tt.

Preamplifier output pole lagged the top plates
   A 37 fF output pole gave a 0.8 ns time constant at slow. About 16 fF,
   with more tail current to hold the noise, moves the pole near 0.9 GHz.

Noise estimate of 2.5 mV with the preamplifier
   The noise bench divided by the gain at each frequency, which rises above
   the preamplifier pole. It now refers the preamplifier's output noise and
   a latch-only copy to the input by the preamplifier's gain at 1 MHz.

Precharge pumped a latch node to 1.497 V
   Without integration capacitors the fast precharge pushed ``reset_b`` to
   the stress limit at ff, 1.32 V. About 15 fF on each integration node
   holds it to 1.447 V.

Longer cascode carried more kick
   An 8u/0.3u cascode passed more of the latch kick through its
   drain-source capacitance than a 2u/0.13u one (-0.27 mV against
   -0.15 mV at fast), so the short one was kept.

Comparator offset at the edge of the calibration range
   The first offset search through the array gave 3-sigma offsets of 20.1,
   20.7 and 20.3 codes at tt, slow and fast (20 samples each, 2026-12-21),
   against the 20 codes at which ``cal_error`` is set. The hand estimate of
   2.4 mV had left out the StrongARM's cross-coupled pair and the length
   mismatch of short devices, and the 85 to 106 fF input shrank the code
   to 0.41 to 0.45 mV. A smaller, neutralized input pair raised the code to
   0.50 to 0.51 mV but the offset in millivolts with it, to 21.9, 25.1 and
   20.1 codes on the extracted array (``signoff sim`` comp_offset, 20
   samples). A split of the offset by device group at slow put 1.59 mV rms
   in the preamplifier pair, 1.03 mV in its cascodes (through the pair's
   drain conductance), 0.87 mV in the StrongARM pair and 0.76 mV in its
   cross-coupled NMOS. A 48u/0.3u pair with 25 fF cross capacitors, wider
   cascodes, an 8u StrongARM pair and 0.5 um cross-coupled NMOS give 13.3,
   15.0 and 13.6 codes at tt, slow and fast.

Long cascodes lost their headroom at fast
   To cut the cascodes' share of the offset, they were lengthened to
   2u/0.4u and 4u/0.4u. The longer channel has a lower threshold, so the
   pair's drain rose to 0.58 to 0.68 V at ff, 1.32 V and left the 4u/0.4u
   cascode only 0.14 V. At fast the gain fell from 6.3 to 5.6 and the
   input capacitance rose to 46 and 43 fF, against about 20 fF. The
   cascodes stay short and are twice as wide instead (4u/0.13u ng=2).

Switching mismatch off shifted every later draw
   An offset split that set ``mm_ok=0`` on one device moved sample 1 from
   1.29 to -3.60 mV with only a clock-buffer device switched off, because
   the disabled device draws no random numbers. An unconnected twin of
   each disabled device, with mismatch left on, keeps the sequence, and
   the sample read 1.29 mV again.

Larger pair slowed the MSB settling tail at fast
   With the larger pair an MSB step at fast steers the whole tail into one
   load and pulls that preamplifier output to 0.39 V. Its creep back
   reaches the top plate through the cross capacitor, and msb_settle at
   fast went from 1.68 to 2.46 ns (limit 4.0 ns). ``vcm_settle_ns`` at
   slow went from 3.32 to 3.46 ns, near the 3.5 ns design target. A clamp
   on the preamplifier outputs would remove the tail and was not tried.

Cross capacitors passed the latch kick to the top plates
   The first neutralized input, with an 8u/0.26u StrongARM pair and 9 fF
   pole capacitors, let the latch kick on pre_p and pre_n reach the plates.
   With the N-side bottom plates behind four times rref it gave a
   state-dependent offset of 0.19 mV at fast, against none before. A
   4u/0.26u pair and 14 fF pole capacitors bring it to 0.11 mV.

Neutralized comparator slowed MSB settling at slow
   msb_settle at slow went from 3.40 to 5.54 ns. At 5 uA the bias node
   took 4 ns to recover from the tail's drain step, and the idle cascode
   source crept 30 mV in 10 ns through leakage. Both reached the top
   plates, through the cross capacitors and the pair's gate-drain
   capacitance. A 20 uA bias and 2 uA cascode bleeds give 3.01 ns on the
   schematic array and 3.13 ns on the extracted one.

Noise bench shorted the neutralization path
   With an ideal source on the comparator input, the cross capacitors
   loaded the preamplifier output onto that source, and the estimate fell
   to 0.158 mV at tt. The bench now drives the array's bottom plates and
   refers the noise by the gain from the top plates, 0.200 mV.

Sampler
-------

Booster did not restore at 1.08 V
   The cross-coupled NMOS restore switches of the booster had a gate swing
   of 0.55 vdd, below their threshold at 1.08 V. A second, lightly loaded
   pump with nearly twice the swing now drives the restore gates.

Rectifier pair latched in a wrong state
   A cross-coupled PMOS pair driving the rectifier gates settled in a wrong
   DC state. The rectifiers are gated from the opposite pump node and were
   widened.

Boosted level of 2.41 V
   Without a divider the booster reached 2.41 V at ff, 1.32 V with wcs
   capacitors, beyond the 1.5 V rule on the top-plate switches. MIM divider
   capacitors set the pump swing to about 0.55 vdd, so the level is 2.0 V
   there.

Start-up of 20 cycles at slow
   Small pump capacitors charged the reservoir too slowly. 8 um x 8 um pump
   capacitors and a 14 um x 14 um reservoir bring it to 10 cycles.

Bootstrap capacitor pulled below ground
   The bottom of the second bootstrap capacitor floated at the start of
   tracking and was pulled 0.4 V below ground, putting 1.75 V across
   devices at ff. Anchoring it with enable-gated switches deadlocked at
   slow. The switch gate is now precharged to vdd less a threshold between
   ``hold`` falling and the bootstrap closing.

Gate drive fell to 0.95 V at slow
   A PMOS charger gated by the switch gate dumped charge while the gate
   lagged. An NMOS cascode charger put 1.75 V across devices at ff. The
   precharge above cured the lag, so the PMOS charger was kept.

Gate drive overshoot to 1.59 V at ff
   After the precharge the bootstrapped gate overshot. The two bootstrap
   capacitors were reduced to 4.4 um and 7.3 um squares.

Boosted gate drivers conducted from the boosted level to ground
   The keepers of the 0 to boosted-level drivers latched into a state that
   pulled the boosted level down 0.6 V in one cycle, and a lower bias put
   1.7 V across devices at ff. A cross-coupled level shifter flipped by
   small coupling capacitors, with clamps that hold its nodes within 1.5 V
   of the boosted level, replaced it.

Top-plate switches too slow to close at slow
   In the whole circuit at ss, 1.08 V, -40 C the calibration presets left
   the top plates about 100 LSB from VCM, and the calibration codes
   saturated. The gate driver of the top-plate switches pulled its PMOS
   gate down only to VCM plus a threshold, because a cascode biased at VCM
   keeps that node within 1.5 V of the boosted level. At slow this left
   the pull-up 0.58 V of gate drive, and in a one-cycle ``top_rst`` pulse
   the switch gate reached 0.73 V of its 1.67 V (top_gate at slow). The
   kick capacitor on the level shifter's pull-up gate is now nearly four
   times the node, so the enable edge takes that gate about 0.8 vdd below
   the boosted level at once. The gate reaches 90% of its drive 1.07 ns
   after ``top_rst`` or ``track`` rises at slow, and the first preset of
   the convert bench at slow leaves the top plates within 0.001 LSB of VCM.

Top-plate gate latch held by its own pull-downs
   A cross-coupled NMOS pair to VCM was added to the top gate's level
   shifter to pull its PMOS gate to VCM. The static branches reach only
   about 1.14 V at slow, where the holding NMOS still conducts, so the
   latch did not release when ``top_rst`` fell. The gate stayed at 0.65 V,
   the output stage conducted from the boosted level to ground, and the
   boosted level fell from 1.67 V to 1.30 V in one cycle (top_gate at
   slow). The pair was removed in favour of the larger kick capacitor.

Fast kick put the boosted level across the cascodes
   With 4 um kick capacitors on both latch nodes and equal ``xt3`` and
   ``xt4``, the kicked nodes outran their cascodes, with 1.44 V across
   ``xt10`` and 1.37 V across ``xt6`` and ``xt4`` already at tt (stress).
   ``xt14`` went back to 2 um, the cascode nodes are kicked with the latch
   nodes, and ``xt4`` is three times ``xt3``. The worst device in the
   sampler now sees 1.452 V at fast and at ff, 1.32 V with wcs capacitors.

Mid not settled in one reset cycle
   With the 0.15 um switch, ``mid`` was still 8.9 mV from VCM at the end of
   a cycle after L5 moved 0.3 V at slow (7.8 mV at 0.3 um). At 0.5 um it
   is 2.2 mV.

Sampled bench windows met the comparator and the tracking edge
   The first charge windows began as the input stepped and ended after the
   strobe, so the two sides read 339 and 289 fF at tt. At slow the
   tracking edge's transient depends on the side's previous step (386
   against 288 fF). The windows now start 2 ns into tracking, and a
   no-step cycle precedes each step. The sides agree within 0.3%.

Top node read through the other side's plate
   Taking the hold-time step against the unstepped side gave 381 or
   455 fF at tt, depending on the cycle. The comparator's input pair
   couples the plates (the unstepped plate moved 5 mV more), so each side
   is now referred to its own no-step hold.

Track bench read 8.31 ns
   The final value was taken after the top-plate switches had started to
   open. The window now ends 0.2 ns before ``track`` crosses half supply.

Boosted level of 3.56 V from a DC operating point
   The booster's nodes float, so an operating point with DC supplies left
   them at an arbitrary level. Benches now ramp the supply or power up from
   zero.

Drivers
-------

Release step that follows the preset polarity
   At fast, with device mismatch, the calibration codes of the second
   sample were 1.02 codes from the capacitances on M5, and 1.09 at tt
   (calibrate at fast and tt, 2026-12-21). The top plates already moved
   when the top-plate switches opened, by -0.19 mV after a positive preset
   and +0.51 mV after a negative one at fast, and the rest of each residue
   matched the capacitances within 0.05 codes. The part that follows the
   polarity, 0.35 mV, is 0.71 codes on M5 and scales with the capacitor,
   because the preset puts the lower capacitors' bottom plates on the other
   reference. At slow the same bench agreed within 0.05 codes.

   Attempt 1 read the residues at each step and found the step at the
   release. Attempt 2 slowed the fall of the top-plate gate (xt1 at
   0.3u/0.5u), so that the channel charge would leave through the VCM side;
   in a release bench (preset and release alone, two mismatch samples at
   fast) the polarity-dependent steps grew from 0.11 and 0.07 mV to 0.36
   and 0.29 mV, and the change was not kept.

   Attempt 3 recorded the references and the bottom plates through the
   release (the calibrate deck cut after the M5 group, tt, fast and slow,
   second mismatch sample). The falling gate pulls the top plates about
   18 mV down, and through the array every bottom plate follows until its
   driver pulls it back. 0.3 ns after the release the plates on VREF+ were
   10.1 mV low and those on VREF- 4.1 mV low at tt: the VREF+ PMOS had
   2.4 times the resistance of the VREF- NMOS of the same width (3.4
   against 1.4 kohm um at tt, 2.8 against 1.0 at ff 85 C, 4.0 against 3.4
   at ss -40 C, which is why slow agreed; ngspice operating points of one
   1 um device of each at 10 mV across it, 2026-12-21). While the switch still conducts,
   the side whose plates recover more slowly keeps less of the channel
   charge, and which side that is follows the preset. A narrower top switch
   (3 um) made the step larger (0.39 mV at tt). The VREF+ PMOS at twice
   the VREF- NMOS width brings the two paths within 0.6 to 1.4 times each
   other, and in the same probe the polarity-dependent step fell to 0.024,
   0.068 and 0.119 mV at tt, slow and fast, against 0.244, 0.037 and
   0.356 mV before. The decode NANDs that drive those gates, which the
   probe left at their former size, now grow with them. ``calibrate``
   then gave 0.258 and 0.372, 0.308 and 0.346, and 0.520 and 0.556 codes
   at tt, slow and fast (block runs of 2026-12-21), and the residues agree
   with the capacitances within 0.07 codes at tt.

Wider VREF+ junctions slowed the return to VCM
   With the VREF+ PMOS at twice its width, ``vcm_settle_ns`` at slow rose
   from 3.46 to 3.504 ns, over the 3.5 ns target for 16 units returning to
   VCM (msb_settle at slow, 2026-12-21), because the plate carries the
   larger junction. The VCM PMOS grew from 0.5 to 0.6 um a unit, and the
   bench gave 3.25 ns, with ``settle_ns`` at slow from 3.25 to 3.06 ns.

Shared decode slowed the return to VCM
   One decode now serves both plates of a bit, with ``up`` and ``dn``
   exchanged on the N plate. With the NOR3 that decodes the VCM gates left
   at its single-plate size, it drove twice the long-channel gate load, and
   ``vcm_settle_ns`` at tt rose from 0.72 to 0.98 ns (``signoff sim``
   msb_settle at tt on 2026-12-21). The NOR3 and the VCM gate buffer now
   grow with ``units``. The bench then gave 0.93 and 0.85 ns at tt and
   3.40 and 3.20 ns at slow for ``settle_ns`` and ``vcm_settle_ns``,
   against 0.96, 0.72, 3.43 and 3.25 ns with a decode for each plate, and
   took 27% less CPU time at both corners.

CDAC layout
-----------

Top and mid straps side by side
   The first drawn array put the LSB columns right beside the MSB columns.
   Their TopMetal1 straps ran in parallel 2.8 um apart, which gave 2.58 fF
   from mid to top (80 fF in the mid rule) and 0.11 to 0.13 fF from top to
   bl_p4 and bl_p5. A separator column of dummies now stands between the
   segments, and the bridge caps it (``signoff extract``, 2026-12-21).

Bridge wire coupled top to the LSB plates
   The bridge's Metal4 lead under the separator coupled 0.08 fF each to
   bl_p4 and bl_p5. Vss Metal4 shields at minimum space removed that
   coupling but added 11 fF from top to ground. At 1.5 um they leave
   0.011 fF on bl_p5 and 19.7 fF from top to ground (``signoff extract``,
   2026-12-21).

Mid rule missed with a bare bridge
   With a unit bridge, C(mid to ground) was 12.6 fF against 31 times
   0.36 fF to top, 1.03 to 1.47 fF over the limit. A 0.9 um tab of the
   bridge's bottom plate under the mid stub adds 0.05 fF to top and leaves
   0.057 fF (``signoff run signoff/cdac.toml``, 2026-12-21).

LSB segment 3.4% light under the first mid rule
   The first mid rule compared C(mid to ground) with 31 times the plain
   stray from mid to top, as if every unit were a bare MIM. In the
   extraction each unit also carries about 0.4 fF of its own strays to its
   bottom plate, the same on both segments, so the rule passed at 0.057 fF
   while mid's 12.6 fF to ground stayed uncompensated. An MSB unit weighed
   16.55 LSB of the LSB segment instead of 16, which the calibration of
   the four MSB capacitors cannot see. The model found it: 56.6, 56.6,
   56.6 and 58.1 dB at tt and slow, 55.7 dB in one sample at fast, and
   DNL of 1.1 to 1.6 LSB (model bench, ``signoff sim`` on 2026-12-21).
   The rule now counts each unit with its strays, \|C(mid) - 32 C_B L/M\|,
   which read 12.4 fF. The bridge is 2.65 um instead of 2.6 um, which
   gives 0.086 fF and an MSB unit of 16.00 LSB (``signoff run
   signoff/cdac.toml``, 2026-12-21).

Risers too close at the shared ring column
   The P and N bl5 tracks ended 0.14 um apart, five M4.b errors. Moving the
   risers 0.11 um out cleared them (``signoff run signoff/cdac.toml``,
   2026-12-21).

Mid coupling bench refused
   signoff refuses a command that prints the same figure at every corner
   unless it says why. The bench states ``no_corners``, because plain
   extracted capacitors do not change with the corner.

Comparator layout
-----------------

Wrong decision at -1 mV after the first extraction
   In the first drawn comparator the strobe line ran beside the crossing
   line of ``reset_b`` only (2.1 fF against 0.55 fF on ``set_b``), and the
   tail's strobe riser ran 0.5 um from the ``pre_n`` riser, so the latch
   decided a -1 mV input wrongly at tt and slow. The tail's riser now runs
   on the axis between ``pre_p`` and ``pre_n``, a vss line parts the strobe
   from the latch lines, and ``set_b`` and ``reset_b`` run at the same
   spacing to their neighbours.

Floating shield carried the strobe into one latch node
   The shield line was first left unconnected. LVS passed, since it holds
   no device, but it coupled the strobe edge into ``reset_b`` alone (1.8 fF
   against 0.13 fF) and the latch still decided wrongly at tt. The line is
   now tied to the vss columns.

Fault copy failed DRC
   With the 2.3 um load of the planted preamplifier fault, the load's end
   left an isolated Metal1 pad at the output column (M1.d), so the fault
   would have been caught by DRC, not by the noise row. A via at the
   resistor's end and a Metal2 link to the column now serve both lengths.

Drawn inputs cut the plates' share of the signal to 0.81
   With the first drawn comparator the top plates kept only 0.811 to 0.833
   of the signal at fast (comp_offset's attenuation, 20 samples), against
   0.876 to 0.892 with the schematic comparator and the 0.87 target. An
   ``.ac`` run at fast gave 39.9 fF a pin on the extracted inputs against
   16.8 fF in the schematic. Wiring took 12.3 fF of it, mostly the two
   31 um Metal2 gate bars of the pair. The other 10.8 fF came from the
   extraction itself: each of the 48 fingers is written as a transistor of
   its own with ng = 1, and the kit's model divides the gate fringe
   capacitance by ng, so 24 separate fingers carry about 24 times the
   fringe of one 24-finger device. Three attempts followed, each built on
   the one before. A 40 um pair (20 fingers a side) gave 17.3 fF and 0.863
   to 0.879, still short. Cross capacitors of 4.14 um instead of 4.05 um,
   the largest that keeps the loop gain through the top node below 0.5,
   gave 12.0 fF and 0.874 to 0.896. Moving the ``inn`` gate bar 0.8 um
   further from the ``inp`` bar cut their coupling from 2.10 to 1.48 fF
   and gave 10.8 fF and 0.877 to 0.899 at fast, with 0.920 to 0.939 at tt
   and 0.883 to 0.901 at slow, which is kept. The two inputs now carry
   8.8 and 9.9 fF of wiring, because the bars are no longer at the same
   distance from their neighbours. The runs are ``signoff sim`` block runs
   of 2026-12-21.

Sampler layout
--------------

Booster reached 0.88 V at slow
   The first LVS-clean sampler failed tracking at tt and slow, because the
   boosted level reached only 0.88 V at slow against 1.61 V in the
   schematic. The restore pump's nets ``qa`` and ``qb`` carried about 17 fF
   of wire against a pump capacitor of about 14 fF, and ``pa`` and ``pb``
   coupled to each other. Shorter plate risers, tracks ranked by their
   load and the booster's MIMs placed under it mended it.

Charging gate net across the block
   ``cg`` first ran 180 um across the block (38 fF), so the bootstrap
   capacitors charged to only 0.88 V. The drivers that both bootstraps
   share now sit between them.

Boosted gate nets cut the input switches' drive
   With about 20 fF of wire on ``gp`` the sample stayed about 1.5 LSB from
   its steady state at the end of tracking. The input switches now share
   one poly gate bar a side, and the bootstrap's PMOS on ``py4`` sits in a
   small well of its own inside the NMOS row, which leaves 11.8 fF on
   ``gp`` and ``gn``. Tracking at slow is 7.62 ns with every block drawn
   (run of 2026-12-21), against 2.51 ns with the schematic sampler and the
   8.3 ns limit.

Top gate rose in 2.6 ns at slow
   The first drawn sampler's top gate reached 90% of its drive 2.6 ns after
   its enable at slow, against 1.5 ns. The pull-up PMOS ``xt4`` and ``xt3``
   now sit beside ``xt2``, and the top and ``mid`` switches share one gate
   bar, which gives 0.99 ns.

Top gate missed 1.5 ns at tt and fast once the sampler was drawn
   In the clean-clone CI run of 43ea323, the first with every block drawn,
   the top gate reached 90% of its drive 3.64 ns after track rose at tt and
   5.39 ns at fast (0.99 ns at slow), against 0.645 and 0.515 ns with the
   schematic sampler. The gate followed vb within 1.4 ns, but vb dipped by
   0.24 V at fast at each track edge, against 0.12 V in the schematic,
   and recovered only at the next pump edge. The charge came from the
   wiring of the level shifters' nodes that swing below vb (``tpg`` 13.9 fF,
   ``tqg`` 12.7 fF, ``cpg`` and ``cqg`` about 12 fF each), which ran on the
   long channel tracks. With the wiring of those ten nets removed from a
   copy of the extracted netlist, fast gave 0.61 ns. Moving the level
   shifters' PMOS into small vb wells in the NMOS row, with their kick
   capacitors below them and their nets on the lowest tracks, halved that
   wiring to 43 fF and gave 1.35 ns at tt and 0.95 ns at slow, but still
   3.81 ns at fast. The pump, divider and reservoir capacitors are now 1.47
   times their former area, which keeps the pump's swing ratio and halves
   the dip: 1.19, 0.78 and 0.97 ns at tt, slow and fast, with start-up at
   15 cycles at slow and the largest device voltage 1.454 V at fast
   (``signoff sim`` runs of 2026-12-21).

Narrow-switch review patch broke the layout
   The kit draws a 0.15 um transistor with wider contact ends, which the
   script's gate bar crossed once the review patch narrowed the top
   switches. The script now reads the contact positions from the PCell,
   and the unpatched layout is unchanged.

Tracking missed at slow transistors with bcs capacitors
   At ss, 1.08 V, -40 C with bcs passives, a crossing that no locked corner
   held, the drawn sampler left the MSB plates 1.32 LSB short of a +FS
   input when tracking ended (``slow_bcs`` in signoff/sampler.toml,
   ``signoff sim`` of 2026-12-22). The bootstrap gave the input switches
   0.66 V of gate drive at a 0.9 V input and 0.97 V at 0.3 V, against 0.92
   V for the schematic. Its drive is a capacitive divider, and about 25 fF
   of wiring from the gate and stack nodes to fixed nets takes charge in
   proportion to the input, while MIM at bcs is 0.82 of the wcs value that
   C3 and C4 were sized at. The bootstrap's own ``pp`` node ended at the
   stack's middle and took charge there too, so C3 was nearly empty
   (``py3`` less ``px3`` 0.001 V) at the end of tracking. The comparator's
   reset 1.15 ns after the clock edge kicks the plates 0.2 ns before
   tracking is measured, and the weakly driven switch at the high input
   recovers last, so the error at the end of tracking follows that
   switch's drive.

   Three recorded attempts, each a ``signoff sim`` of the track bench on
   the sampler's configuration at ``slow_bcs`` and at ff, 1.32 V, 85 C with
   wcs passives, where the drive is highest:

   1. ``pp`` tied to the bottom of C3 instead of the stack's middle, and C3
      at 6.3 um: 0.82 V of drive at the high input, 0.99 LSB at the end of
      tracking. With larger capacitors and a gate load like those of attempt 3 it put
      1.53 V from ``np`` to ``gn`` at fast, because the bottom of C3 dips
      to ground when the stack closes, so ``pp`` went back.
   2. C3 and C4 at 6.3 and 9.0 um: 0.488 LSB, met by 0.012 LSB, with 1.47 V
      of drive at ff; at 6.8 and 8.5 um 0.418 LSB, but 1.50 V of drive at
      ff. With small capacitors the wiring spreads the drive by 1.57 to
      1.59 times between the two corners, which leaves no room at both.
   3. C3 and C4 at 8.6 and 12 um, and a 4 um by 1 um NMOS from each gate to
      its input as a gate load: 0.96 V of drive at the high input and 1.46
      V at ff, a spread of 1.53, 0.360 LSB at the end of tracking and 4.58
      ns of settling. The larger capacitors dilute the wiring, and the gate
      load takes its charge against the input, not ground. Halving the
      wiring from ``gp`` to fixed nets in a copy of the extracted netlist
      gave a further 0.07 V, so the gate net's wiring is the next lever.

   Attempt 3 is the design. The largest device voltage is 1.464 V at
   fast and 1.477 V at ff, 1.32 V, wcs, both at the charging-gate driver,
   with the input switches at 1.466 V there. At slow it is 1.486 V on the
   precharge cascode ``xpa12``, between the boosted gate and its precharge
   node at the end of tracking (clean-clone CI run of 11c2b70).

Driver layout
-------------

Plate wiring slowed MSB settling
   The first passing drivers gave 3.87 ns of MSB settling and 3.96 ns of
   VCM settling at slow on the schematic array, against 2.80 and 2.96 ns
   with schematic drivers. Runs of the extracted netlist with chosen
   capacitors removed put the cause on about 13 fF of wiring on every
   plate output, most of it on the small drivers held at VCM, while the
   gate nets cost about 0.2 ns. The plate tracks now run on the NMOS side
   of the channel and the references on the PMOS side, the two plates'
   risers stand side by side with a wider gap beside them, and the drain
   strips stop at their riser, which leaves 5.7 fF at u1 and 9.6 fF at u16
   and 3.38 and 3.36 ns at slow.

PMOS placed in the tap rail
   The mirrored PMOS were placed from the wrong edge of their active area
   and landed in the n-tap rail, which failed about 120 DRC rules. They are
   now placed from the channel side.

Small pads under the minimum area
   The Metal2 pad inside a via stack from Metal1 to Metal3 is 0.058 um2
   against 0.144 um2, and a drain strip with its via pad on a finger
   narrower than 0.3 um is 0.069 um2 of Metal1 against 0.09 um2. Each pad
   now runs on 0.42 um, and a 0.29 um by 0.32 um Metal1 pad is added at
   each such drain via.

Notch between two rail ties
   Each column ties its outer bar to the rail with a Metal1 box as wide as
   the column less 0.1 um a side, so two neighbouring ties left a 0.2 um
   notch over a run of 1.03 to 2.17 um, against M1.e's 0.22 um beside a line
   wider than 0.3 um: 12, 11, 10, 9 and 5 markers in driver_u1 to
   driver_u16 (layout/wide_space.py on the layout of 7fddaca,
   2026-12-24). The kit's deck, as signoff runs it, passed them, since it
   reads M1.e between separate shapes only. Two tied neighbours are now
   bridged up to the nearer end of their bars, and a Python test holds
   every drawn block to M1.e and Mn.e within one shape.

Controller and co-simulation
----------------------------

Output vector garbled
   One 37-bit d_cosim output vector gave wrong outputs, because the Icarus
   interface carries at most 32 bits a port and maps the first node to the
   leftmost bit. The wrapper has two output vectors (24 controls and 13
   status bits) declared with ascending ranges.

Path of the built controller lost
   ngspice lowers the case of the d_cosim path and does not expand
   ``$ROOT`` in it. Benches run under signoff get the file linked, and the
   calibrate bench links ``$root`` to the project in its run folder.

Late comparator decision on a carry chain
   The RTL selects between two sums that are ready before ``cmp`` arrives,
   but synthesis folded each pair into one adder with ``cmp`` on its carry
   and invert inputs, so the decision, 6.9 ns after the edge, ran through a
   13-bit carry chain. The routed controller missed setup by 1.447 ns at
   slow (``controller_flow``, 2026-12-21), and neither the flow's options
   nor keep attributes on the sums changed it. Each select is now a small
   module that synthesis keeps, and the worst setup slack is 0.095 ns.

Correction accumulated one cycle late
   The first RTL accumulated the correction on bit steps 2 to 5 instead of
   1 to 4. The testbench's eight conversions catch it.

Operating point of the whole circuit
   With the controller co-simulated, gmin and source stepping failed and the
   transient operating point stopped with "timestep too small". The
   whole-circuit benches power up from zero (``uic``), which the reset and
   the 16-cycle wait cover.

Whole-circuit transient three times slower than needed
   XSPICE devices make ngspice cut ``trtol`` from 7 to 1. The benches set
   ``xtrtol`` to 7, which nearly halved the time points of a 200 ns run.

Power modes
-----------

Booster slow to climb from its precharge diode
   With only the clock gated by ``boost_en``, the booster took 10 cycles at
   slow to wake from the level that a long power-down leaves (the schematic
   ``wake_up`` bench), against 12 allowed and 9 needed for margin once
   drawn. The transfer PMOS conducts only while its pump node is a threshold
   above vdd, so vb climbed about 0.1 V a cycle. An NMOS transfer pair gated
   by the restore pump (qa, qb) now carries vb through the first cycles, and
   the pump capacitors and the PMOS pair are larger.

Booster spilled vb at the falling clock edge
   With the larger pump, vb dipped 2.2% at fast at each falling edge, outside
   the wake-up's 2% band, so the bench counted 33 cycles. One pump phase fell
   before the other rose, and both transfer PMOS conducted into the falling
   node. The two phases now come from a NAND latch, so they are never low
   together, and the ripple is 0.4% on the schematic and 1% drawn.

Restore pump collapsed once drawn
   The first drawn booster took 24 cycles to wake at slow. The restore pump's
   nodes carried 6 to 8 fF of wiring and the new NMOS gates against a 13.5 fF
   capacitor, so their swing fell to about 0.58 V and the pump nodes were no
   longer restored to vdd. Larger restore capacitors (4.5 um) brought it to
   10 cycles and a 6 um PMOS pair to 9.

Kicked gates for the booster's PMOS pair
   Driving the transfer PMOS gates from kicked nodes clamped to vb was tried
   and dropped. vb settled at 1.35 to 1.63 V at slow, because the kicked
   gates overlapped the pump edges and leaked vb back.

Comparator bias kick cost MSB settling
   A 6.5 um MIM that kicks the bias node when ``en`` rises brought the bias
   within 2% in 1.5 ns, one cycle at every corner drawn, but its load on the
   bias node added 0.07 ns to the drawn MSB settling at slow, whose margin
   is thin. A 5 um kick still cost 0.036 ns. The kick was left out, and the
   drawn bias returns within 2% in 8.5 ns at slow, so the controller raises
   ``comp_en`` two cycles before the sampling instant.

Comparator's gated clock stage slowed the strobe
   The first NOR stage that stops the strobe chain, with a 2u/2u PMOS stack,
   delayed the strobe by 27 ps at slow, which the controller's output budget
   counts on. The enable PMOS is now 2.5 um, and the strobe delay at slow is
   within 2 ps of what it was.

Latency buffers in the gated clock trees
   With the controller's clock gated by seven clock-gating cells, clock tree
   synthesis delayed the free-running registers to balance them against the
   gated trees, and that latency came out of the analog outputs' budget
   (tctrl). The flow now builds the trees without insertion-delay balancing.
   A tree of small buffers saved about 70 uW but missed tctrl at slow by
   0.13 ns, so the tree is of ``sg13g2_buf_8`` cells.

Zero-delay loop between the controller's two sequencers
   The first single-frame enables read the main sequencer's next state in
   the block that computes the power sequencer's frame and calibration
   requests, which the main sequencer reads in turn. Icarus re-ran the two
   blocks at every intermediate assignment and the testbench hung in one
   time step. Three convert runs that co-simulated that build hung the same
   way after calibration, for 50 minutes until they were stopped. The
   enables now read the registered state.

Single frame over its energy budget
   The first cut of the modes kept the comparator's bias on for four cycles
   before tracking and ran the booster and the comparator through the whole
   frame: 33.1 pJ a single frame at tt in a bench that drove the core's
   controls directly (schematic blocks), against 24 pJ. The comparator then
   drew 1.57 pJ a cycle with its bias and strobe running, and the enlarged
   booster 0.52 pJ a cycle, as much whether or not it had charge to
   deliver. With one bias cycle, the booster pumped only in the bias,
   tracking and hold cycles and the comparator stopped in the reset cycle,
   the convert bench gave 24.45 pJ at tt with the whole core extracted. With
   the booster pumped only while tracking, and the idle pumping left to
   refill the rest, it gives 23.30 pJ, and the codes of both single frames
   stayed the same at every corner.

Model
-----

Sampler delay run overloaded the drawn booster
   The model bench's sampler run tracked in every other cycle. With the
   drawn sampler, vb fell from 1.63 to 1.38 V at slow under that load, the
   bootstraps charged too little, and the held samples lost up to half of
   the input, so the run stopped with a repeated window 28 ps (tt) to
   7 ns (slow) off in the clean-clone CI run of 43ea323 and in later
   ``signoff sim`` runs. The run now tracks once in six cycles, starts at
   edge 16, once the booster has settled, and warms up with three pairs of
   rising and falling windows, so that the repeated window has the same
   neighbours as the one it repeats. Once in four cycles still gave a
   delay that changed by 110 to 120 ps over the levels at slow and 56.5 to
   56.7 dB, against 90 ps and 57.2 to 57.5 dB once in six (``signoff sim``
   model runs at slow, two samples, 2026-12-21).

First conversion of every record at code 0
   The model reads its inputs as a waveform and samples each side at the
   instant less the tracking delay, from the slope of the last two
   updates. A testbench that holds a DC input sends no updates, so the
   slope came from the step at power-up and was applied 900 ns later. The
   first code of the convert inputs read 0 against 42 on transistors. An
   input that has not moved for 10 ns is now taken as having no slope.

Model record drifted against its own clock
   The clock toggled every 4166 ps (8333 ps divided in integers) while the
   sine was computed for 8333 ps periods, so the phase slipped 12 ps a
   frame and the SNDR read 6.7 dB. The half period is now a whole number
   of picoseconds and both use it.

Block runs with different mismatch draws
   The array's capacitances came from an operating point of the array
   alone, and its steps from a run of the whole core. A sample's kit draw
   follows the devices of each deck, so the two runs drew different
   capacitors, and the mid capacitance fitted to the steps ranged from
   -5.9 to -0.3 fF between samples. The capacitances are now read in the
   run that measures the steps.

Top-node capacitance from large steps
   The extra top-node capacitance was first fitted to the M5 and L5 steps
   taken one after the other. After M5 the comparator's preamplifier is
   far from balance and its input capacitance differs, and the fit gave
   28 fF on mid. The steps of L5 and M1 are now taken first, near
   balance, where the decisions are made.

Benches
-------

Review copy without its layout
   ``make review-r5`` copies the tracked files, applies the narrow-switch
   patch and runs ``track``. Once the configuration simulated the drawn
   array, the copy had no ``build/layout/cdac.gds`` (no GDS is committed),
   so the row failed for want of the file rather than for the switch
   (run of 2026-12-21). The target now builds the copy's layout first, and
   the row fails with the sample 123 LSB from its steady state.

Track bench passed a broken top-plate switch
   The first track bench took its final value at the end of tracking. With
   a top-plate switch far too narrow to hold the top plates, the voltage
   across the capacitors ended 104 LSB short of its steady state, yet it
   sat still near the end, so the bench reported 8.1 ns and passed. The
   bench now measures against the steady state (the inputs across the
   capacitors, the top plates at VCM) and prints no figure when the sample
   is not within 0.5 LSB of it at the end of tracking.

Fault copies raced on the kit's PCell files
   In the clean-clone CI run of 44837e2 the copy of the preamplifier fault
   could not build its layout, because the kit's PCell library writes and
   removes a fixed file in /tmp when it loads, and another fault's copy was
   building its layout at the same time. Every layout build now takes a lock
   (``flock``) in the Makefile.
