Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and worked from the specification and the plan alone. A second
reading of the plan added cases C1 to C3. After the first circuit landed, a
second review read its netlists, waveforms and CI logs and added W1 to W4
and D1 to D5. Each row gives the failing case, its severity, the fix and the
test or run that covers it in this repository. A row whose cover belongs to
later work says so. Every figure names its run. Block runs are ``signoff
sim`` at the corner named, with the array as its extracted netlist unless
the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A booster pumped by ``track`` or ``top_rst`` never charges during
       reset, the wait and calibration, so at the slow corner the top plates
       are never reset before the offset measurement.
     - high
     - The sampler's booster is pumped by ``clk`` from power-up. The
       controller holds ``top_rst`` in reset and in the wait.
     - ``startup`` bench (reset held low, clock running, controls held as
       the controller holds them in reset) watches both the booster and
       the top-plate switch gate: 6, 10 and 7 cycles at tt, slow and fast
       (block runs of 2026-12-21). ``convert`` prints ``preset_top_p_lsb``
       and ``preset_top_n_lsb``, the top plates against VCM at the end of
       the first preset: 0.0027 and 0.0041 LSB at slow (clean-clone CI run
       of commit 18db68a on 2026-12-21), after the top gate was mended
       (W1).
   * - R2
     - ``top_rst`` falling on the same edge as the calibration flip lets a
       0.1 ns race move D_mis(M5) by about 2.6 codes.
     - high
     - A release cycle with nothing else moving separates preset and flip.
     - ``calibrate`` at every corner; ``make review-r2`` runs it at tt with
       ``top_rst`` delayed 0.5 ns in the deck, nominal devices. It gave codes
       of -1.5, -1.5, -0.5 and +0.5 against -2.5, -1.5, -0.5 and -0.5
       undelayed, so M5 and M2 moved by one step of the quantizer, and
       code errors of 0.412 delayed and 0.617 undelayed against the
       capacitances (runs of
       2026-12-21 with the drivers as committed; 0.28 in a run of
       2026-12-20 on the schematic array).
   * - R3
     - The flip moves 16 units through VCM and was quantized in the same
       half cycle, so the sign decision was 2.4 codes off at slow.
     - medium
     - A settle cycle follows the flip.
     - ``msb_settle`` prints ``vcm_settle_ns`` (16 units from VREF+ back to
       VCM) at every corner, against a design target of 3.5 ns: 1.84, 3.25
       and 1.57 ns at tt, slow and fast (block runs of 2026-12-21 of the
       drivers as committed). The wider VREF+ PMOS first took slow to
       3.50 ns, and the VCM PMOS grew from 0.5 to 0.6 um a unit.
   * - R4
     - Expected codes computed from the netlist copy miss the kit's own
       capacitor draw and extracted coupling.
     - high
     - Expected codes come from the capacitances that the run simulates
       (W3, D4).
     - ``calibrate`` prints every array capacitor's value in the same run,
       after the kit's corner and mismatch scales and the bench's 1% draw,
       and sums them into net-to-net capacitances, extracted coupling
       included. ``make review-r4`` (draw at zero, kit mismatch on) gave
       0.302 and 0.423 codes against the capacitances and 0.279 and 0.415
       against the residues in its two samples at tt (run of 2026-12-21
       with the drivers as committed).
   * - R5
     - Settling measured on the bottom plates reads 2.2 times too fast,
       because the top-plate switch adds its own time constant.
     - medium
     - ``track`` measures the voltage across the MSB capacitors. The
       top-plate switches are sized for Ron x C below 0.25 ns.
     - ``track`` at every corner, against the steady state of the
       voltage across the capacitors. ``make review-r5`` applies a
       deliberately narrow top-plate switch (0.15 um wide, 0.4 um long) to a
       copy. At slow its sample ends 123 LSB from the steady state, so the
       row gets no value and fails (run of 2026-12-21, which also builds the
       copy's layout now).
   * - R6
     - One quantization per residue leaves 45% of draws below 56 dB at 85 C.
     - high
     - Both polarities, ``cal_repeats`` averaging (default 4) and four
       fractional bits of D_cal.
     - ``model`` at every corner with two samples, calibrating with four
       repeats: 57.3 to 58.2 dB (clean-clone CI run of commit a8998ef).
       ``make model-sweep`` runs the model over 64 fixed seeds at each
       corner with the kit's unit mismatch drawn: mean 58.37, 58.40 and
       57.93 dB and worst 56.63, 56.66 and 56.33 dB at tt, slow and fast,
       none below 56 dB. With a 1% unit draw the worst are 55.73, 55.74 and
       55.44 dB, and 1, 1 and 2 of the 64 fall below 56 dB (run of
       2026-12-21, recorded in doc/model_sweep.csv).
   * - R7
     - The controller-to-DAC path did not fit the clock-high half at slow,
       and d_cosim outputs have no delay.
     - high
     - The comparator's clock buffer delays its strobe. Every bench delivers
       each control ``tctrl`` after the rising edge through a kit buffer.
     - ``tctrl`` in every bench; ``convert`` at slow. ``controller_flow``
       times the routed controller with its analog controls held within
       ``tctrl`` (1.4 ns at slow, 0.7 ns at fast, the clock tree included)
       and a 5% derate: worst setup slack 0.128 ns at slow and 0.095 ns at
       fast, hold 0.367 and 0.127 ns (``signoff sim`` of 2026-12-21). The
       first routed controller missed setup by 1.447 ns, because synthesis
       folded each pair of sums that ``cmp`` selects into one adder with
       ``cmp`` on its carry (design failure notes, Controller).
   * - R8
     - Rounding alone can move D_mis by 1 code.
     - medium
     - The two-polarity average halves it.
     - ``calibrate`` at every corner.
   * - R9
     - At ss and 1.08 V, 85 C is slower than -40 C for the VREF+ PMOS and
       the bootstrapped NMOS.
     - medium
     - Drivers and switches are sized for the worse temperature. The VREF+
       PMOS is twice the VREF- NMOS, which also holds the two references'
       paths within 0.6 to 1.4 times each other from slow to fast.
     - Crossing runs of 2026-12-21, listed below the table. At ss, 1.08 V,
       85 C every block bench is faster than at -40 C.
   * - R10
     - A booster sized at ff, 1.32 V, bcs reaches 2.16 V with wcs
       capacitors, 1.56 V across the top-plate switch.
     - low
     - Stress is checked at 1.32 V with wcs capacitors, switching at 1.08 V
       with bcs capacitors.
     - Project row ``stress``, the largest voltage between two terminals of
       any sampler device over a track and a reset cycle, at tt, slow and
       fast in CI. At ff, 1.32 V, 85 C with wcs capacitors it is in the
       crossing table below, and switching at 1.08 V with bcs capacitors
       is the ff, 1.08 V crossing there.
   * - R11
     - Capacitance from ``mid`` to anything but its own capacitors shrinks
       every LSB weight (5 fF costs about 0.9 dB).
     - medium
     - Replaced by C3, which holds everything on ``mid`` to 32 bridges.
     - Project row ``mid_coupling`` on the extracted array (C3).
   * - C1
     - Input-dependent tracking delay of the sampling switch distorts a
       4.9 MHz input, and the model, which samples ideally, cannot see it.
     - high
     - The sampler's error at 4.9 MHz slopes is measured at several input
       levels and passed to the model as a parameter of ``sndr_db``.
     - The ``model_sampler`` block run of the model bench ramps the input
       through four levels at the slope of a -0.5 dBFS 4.9 MHz sine, rising
       and falling, and fits the delay against level. The delay changes by
       1.8, 5.6 and 0.4 ps over the levels at tt, slow and fast, about
       0.08 LSB at slow (block runs of 2026-12-21), and the model samples
       each input that much earlier or later.
   * - C2
     - ``top_rst`` falling with ``track``, a little late, corrupts the sample.
     - high
     - ``top_rst`` is low throughout the tracking cycle, so ``track`` alone
       sets the sampling instant.
     - The controller's testbench (``controller`` bench, around the model)
       checks that ``top_rst`` is never high while ``track`` is high, on
       every cycle of eight power-ups: 0 failures in 9878 checks.
   * - C3
     - A stray from ``mid`` to ``top`` enlarges the LSB weights 31 times more
       than a stray to ground shrinks them.
     - high
     - Everything on ``mid`` must equal 32 bridges, scaled by the mean LSB
       and MSB unit with their own extracted strays, within 1 fF per side.
       The bridge is 2.65 um, about 0.4 fF above a unit, which makes up for
       the 12.6 fF from ``mid`` to ground in the layout.
     - Project row ``mid_coupling`` of signoff/cdac.toml on the extracted
       array: 0.086 fF per side, an MSB unit of 16.00 LSB (``signoff run
       signoff/cdac.toml`` of 2026-12-21). The first rule, which compared
       the strays to ground with 31 times the bare stray to ``top``, passed
       at 0.057 fF with a unit bridge while an MSB unit weighed 16.55 LSB,
       because every unit carries about 0.4 fF of its own strays. The model
       found it (design failure notes, CDAC layout). The planted layout
       fault ``bridge_tab_under_mid_stub`` moves the rule to 4.56 fF.
   * - W1
     - At ss, 1.08 V, -40 C the top-plate switch gate rose over about
       15 ns, so a one-cycle ``top_rst`` left the calibration presets about
       100 LSB off, and conversion and calibration failed at slow.
     - high
     - A kick capacitor nearly four times the level shifter's pull-up gate
       drives that gate about 0.8 vdd below the boosted level at once.
     - Project row ``top_gate_rise`` (90% of the drive within 1.5 ns of
       ``top_rst`` or ``track``): 0.651, 1.069 and 0.509 ns at tt, slow and
       fast (block runs of 2026-12-21). ``convert`` at slow: 0.684 LSB (clean-clone CI run of commit 18db68a on
       2026-12-21).
       ``calibrate`` at slow: 0.308 and 0.346 codes in its two samples
       (block run of 2026-12-21 with the drivers as committed).
   * - W2
     - ``sampled`` integrated the input current, which counts the input
       switches' junctions and the bootstrap's strays.
     - medium
     - The bench counts the charge that a one-sided input step moves
       through the top-plate switches, with a no-step cycle subtracted.
     - ``sampled``: 352.4, 383.1 and 319.7 fF at tt, slow and fast (block
       runs of 2026-12-21). On the schematic array an earlier version read
       339.1 fF against 337.8 fF of MSB units printed in the same run.
   * - W3
     - ``calibrate`` took its expected codes from residues of the same
       transient, so a preset that went wrong moved both numbers together.
     - medium
     - Expected codes come from the capacitances read in the same run
       (R4), by the calibration's own equation in ``eskar.capacitance``,
       with the residue comparison kept as ``residue_code_error``.
     - ``calibrate`` at every corner, two samples. At tt with nominal
       devices it gave 0.617 codes against the capacitances and 0.419
       against the residues (block run of 2026-12-21 with the drivers as
       committed). Comparing with the capacitances found the release step
       that followed the preset polarity, up to 1.09 codes at tt in the
       second sample; it is mended in the drivers (design failure notes,
       Drivers).
   * - W4
     - The operating points of track, msb_settle, sampled and startup
       converged only by ngspice's transient fallback.
     - medium
     - These benches, top_gate and stress start with ``uic`` from zero
       under a supply ramp.
     - signoff printed no fallback note in the block runs of 2026-12-21.
   * - D1
     - An offset row in millivolts passed a comparator whose 3-sigma offset
       was 28 codes at fast.
     - high
     - Project row ``comparator_offset``: a search through the array in
       each of 20 kit mismatch samples a corner, divided by the same run's
       top-plate step of one L1 unit, 3 sigma within 20 codes.
     - ``comparator_offset`` with 20 samples a corner (block runs of
       2026-12-21): 20.1, 20.7 and 20.3 codes at tt, slow and fast with the
       first comparator, 21.9, 25.1 and 20.1 with a smaller neutralized
       pair, and 13.3, 15.0 and 13.6 codes with the larger neutralized pair
       and latch devices now in the design (offset sigma 2.30, 2.48 and
       2.23 mV, one code 0.50 to 0.51 mV).
   * - D2
     - The top switches open first, so kT/C is frozen on the whole top node,
       and the comparator's input took 85 to 120 fF of it.
     - high
     - A smaller comparator input pair whose input capacitance is cancelled
       by cross capacitors to the preamplifier outputs, 11 to 16 fF a pin in
       the schematic and 10.8 fF at fast once drawn.
       ``sampled`` prints ``top_node_ff`` and ``noise_cap_ff``.
     - One L1 code is 0.50 to 0.53 mV at the top plates, against 0.41 to
       0.46 mV before, so the plates keep 0.906, 0.874 and 0.848 of the
       signal at tt, slow and fast on the extracted array (comp_offset,
       nominal devices, block runs of 2026-12-21; 0.92 to 0.94 on the
       schematic array in an earlier run). ``sampled`` gives
       ``noise_cap_ff`` of 288.8, 305.9 and 261.4 fF at tt, slow and fast
       (clean-clone CI run of commit 18db68a). The fast corner stays under
       the 0.87 target, because the neutralization cancels less of the
       input pair there (16.8 fF a pin in ``.ac`` runs of the comparator,
       2026-12-21) and the extracted array holds 19.7 fF from each top
       plate to ground (its extracted netlist); it is listed in
       signoff/pending. The model freezes kT/C on each node's whole
       capacitance and adds the comparator's noise at its pins, so both
       reach the input through the node's own attenuation, which the
       ``model_settle`` block run measures on the whole core. There the
       M1 step keeps 0.917 and 0.926, 0.882 and 0.890, and 0.871 and 0.866
       of the signal at tt, slow and fast, and the model gives 57.3 to
       58.2 dB (``model`` in the clean-clone CI run of commit a8998ef).
       With the whole core drawn and the power modes in (clean-clone CI run
       of e905902) the M1 step keeps 0.921 and 0.914, 0.884 and 0.877, and
       0.882 and 0.875 at tt, slow and fast, every sample at or above
       0.87, and comp_offset's attenuation is 0.877 to 0.938, so the figure
       left the pending list. What moved it from 0.862 at fast in the run
       of a8b92b7 was not traced to one block.
   * - D3
     - One CI run took 343 CPU minutes, and the extracted array, the new
       rows and the faults add to it.
     - high
     - One decode serves both plates of a bit (1232 driver devices become
       748), and KLU solves every transient. Faults name block rows. The
       two configurations run at once.
     - The paired drivers and KLU took convert at tt from 2513 to 1762 CPU
       seconds with the same eight codes, and msb_settle from 253 to
       178 CPU seconds at slow. Calibration residues at tt moved by at most
       0.005 codes (block runs of 2026-12-21). The clean-clone CI run of
       commit ae223da took 34.7 minutes and 250 CPU minutes on 8 cores,
       with the extracted array, the new rows and two faults, and that of
       commit 18db68a, with the offset row at every corner, 31.2 minutes and
       239 CPU minutes. With the model bench at every corner and sample,
       the controller's bench and flow and four faults, that of commit
       a8998ef took 49.8 minutes and 270 CPU minutes, with two model runs
       outside CI on the machine for its first 10 minutes. The model bench
       takes 5.5 to 6.1 minutes a run, and the array fault reruns it six
       times.
   * - D4
     - Expected codes from each MIM instance's value miss extracted
       coupling, and 0.33 fF from ``top_p`` to ``bp_p5`` moves D_mis(M5)
       by half a code.
     - medium
     - ``calibrate`` sums the MIM values and every extracted capacitor into
       net-to-net capacitances, the other side's nets with the opposite
       sign, and solves the top and ``mid`` nodes of both sides together.
     - ``calibrate`` on the extracted array; pytest cases of
       ``eskar.capacitance`` with coupling to each side's plates. The model
       takes the same net-to-net capacitances, read in its own block run
       and draw, so its DNL and SNDR see the extracted coupling. It agrees
       with the transistors within 1 LSB on the eight DC inputs at tt
       (``convert``'s ``model_error_lsb`` in the clean-clone CI run of
       commit a8998ef), and it found the LSB segment 3.4% light under the
       first ``mid`` rule (C3).
   * - D5
     - A bootstrap on VCM charged only while its switch is open would never
       charge, because ``top_rst`` is held from power-up.
     - medium
     - The top gate is driven by the booster's level, which ``clk`` pumps
       from power-up, and ``startup`` watches the top gate as well.
     - ``startup``: the top gate settles in 6, 10 and 6 cycles at tt, slow
       and fast (block runs of 2026-12-21).

Third review
------------

Once the specification was met, the landed design was read again, and the
steps that draw the remaining blocks, add power modes and assemble the macro
were reviewed by one reviewer who had no part in them. V1, V2, B6 and B7
came with the drawing of the comparator, sampler and drivers, V3, V4
and B1 to B5 with the power modes, and B8 from a crossing that no locked
corner held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The stretch rows (SNDR 58 dB and DNL 0.5 LSB on the model) are
       missed, and signoff prints them, but the pending list did not hold
       them.
     - low
     - Each stands in ``signoff/pending`` under a project key
       (``stretch_model_sndr``, ``stretch_model_dnl``) with its figures and
       cause.
     - ``signoff/pending``, printed by CI.
   * - V2
     - DNL is 1.0 LSB, a missing code, in every sample. The correction is
       digital and rounded once, so a raw gap g at a major transition
       skips a code at a fraction g of the rounding's positions and widens
       the code to 1 + g at the others. No calibration of the weights
       removes it without redundancy in the array, which the frame of ten
       bit cycles leaves no room for.
     - medium
     - Recorded as the cause of the missed stretch row.
     - The model bench finds the raw transition that skips the worst code
       and prints the correction's gap there. In the runs of 2026-12-21 at
       tt with two samples (``signoff sim`` of the model bench, schematic
       sampler, drivers and comparator around the extracted array), code
       128 was skipped at the M3 transition (raw 127 to 128) with a gap of
       +0.500 LSB, and code 192 at an M2 transition (raw 191 to 192) with a
       gap of +0.125 LSB. The nominal run had no missing code (DNL 0.42
       LSB). With the whole core drawn, in the clean-clone CI run of
       a8b92b7, the second sample at fast skipped code 192 at the same M2
       transition with a gap of +0.0625 LSB.
   * - V3
     - The routed controller drew about 2.7 mW (vectorless) against 0.24 mW
       for the analog core, so the macro's power was more than ten times its
       analog figure and nothing in it scaled with the rate.
     - high
     - The controller's clock is gated by seven ``sg13g2_lgcp_1`` cells, and
       its power in each mode comes from a gate-level simulation of the
       routed netlist, read by the flow's power analysis.
     - ``controller_flow``: 909.8 uW in continuous conversion
       (``controller_power``, at most 1000 uW), 296.4 uW in
       single-mode idle and 220.0 uW in power-down, at the typical
       corner (clean-clone CI run of e905902).
   * - V4
     - The comparator's static preamplifier drew about 150 uW whether or not
       a frame ran.
     - medium
     - ``comp_en`` cuts its bias and stops its strobe outside frames in single
       mode and in power-down.
     - ``idle_power`` (5.32 uW) and ``frame_energy`` (23.30 pJ) at tt
       from the convert bench (clean-clone CI run of e905902).
   * - B1
     - A single frame would start on a comparator whose bias is still off,
       so the sign bit would see another offset than the later bits, and the
       preamplifier's common-mode fall would reach the floating top plates.
     - high
     - ``comp_en`` rises one cycle before ``track``, two cycles before the
       sampling instant, while ``top_rst`` still holds the plates. The drawn
       bias is within 2% 8.7 ns after the edge that raises ``comp_en`` at
       slow, so it is settled 8 ns before the plates float.
     - ``wake_up`` ``bias_cycles`` (2 at slow, drawn); the two single
       conversions after idles of at least 20 cycles in ``convert`` at every
       corner, which join the conversion row's fit; ``frame_energy``
       counts the wake-up.
   * - B2
     - With ``rst_n`` released while pd is high, calibration would quantize
       with the comparator off or start converting with no corrections;
       pd during a residue would leave half a set; start during calibration
       would not be ignored.
     - high
     - ``cal_done`` rises only on the edge that stores the last correction
       and falls only on reset. Calibration waits for pd to fall, and pd
       during calibration restarts it from its 16-cycle wait. start is
       ignored until ``cal_done``, during calibration, frames and wake-ups.
     - ``controller`` bench: reset with pd high, pd at every cycle of a
       one-repeat calibration and at a stride of 11 cycles through a
       four-repeat one, start during calibration and frames. The planted
       fault ``cal_done_early`` sets ``cal_done`` when the last residue
       starts, and the bench counts 4597 failures.
   * - B3
     - The booster and the comparator's clock chain would keep running
       between frames, about 52 uW against an idle budget of 25 uW.
     - medium
     - The strobe chain stops with the bias (a NOR on ``clk`` in the
       comparator), and ``boost_en`` pumps the booster once in 16 cycles
       between single frames. A single frame pumps only in its tracking
       cycle.
     - ``idle_power``, 5.32 uW at tt (clean-clone CI run of e905902).
   * - B4
     - About 2.4 mW of the controller was its clock tree and flip-flops,
       independent of activity and ungated.
     - high
     - Seven clock gates, the calibration registers behind their own. Only
       the synchronizers, the wake counter and the power sequencer that
       drives the analog enables run on the free clock. Trees are built
       without latency balancing, so the analog outputs keep their tctrl.
     - ``controller_flow``: setup and hold slack at slow and fast (setup 0.081 and 0.081 ns, hold 0.217 and 0.053 ns),
       and the power in three modes above. In power-down the free clock
       network still draws 220.0 uW.
   * - B5
     - start and pd without synchronizers could land in a setup window, so a
       frame could begin without tracking, or the wake counter and the
       enables disagree by a cycle.
     - medium
     - Two-flop synchronizers on pd, cont and start, constrained like
       ``rst_n`` in the SDC. start reaches ``track`` 3 to 4 cycles later and
       pd reaches the power-down state on the second or third edge.
     - ``controller`` bench: start and pd at 18 phases across the clock
       period, with the latency held within one cycle and no partial frame.
   * - B6
     - The inverter that drives the MSB drivers' ``off`` pins sat in
       ``eskar_core``, in none of the drawn blocks, so the assembled macro
       could not match in one LVS.
     - low
     - The inverter is in the sampler, which outputs ``holdb``.
       ``eskar_core`` holds wires only.
     - The sampler's LVS in ``signoff/sampler.toml``. The macro's LVS
       comes with the assembly step.
   * - B7
     - The array's top buses leave at its bottom edge and its ``mid`` buses
       and bottom-plate pins at its top, while one gate net drives the top
       and ``mid`` switches, so one of these nets must cross about 50 um of
       array in the assembly.
     - low
     - The top-gate row and the ``mid`` rule are to be held on the
       assembled extraction.
     - Belongs to the assembly step, not yet built. The blocks are drawn
       and checked alone so far, so neither row runs on an assembled
       extraction yet.
   * - B8
     - Drawn sampler at ss, 1.08 V, -40 C, bcs passives: 0.66 V of gate drive
       at a 0.9 V input, plates 1.32 LSB short.
     - high
     - Bootstrap capacitors of 8.6 and 12 um, a gate load to the input.
     - ``tracking`` at ``slow_bcs``, signoff/sampler.toml.

Crossings
---------

Each block's shortest bench was run once outside CI at corners that the
specification's ranges allow but the locked corners do not hold. The
configuration used is the project's own with four more corners, written
for these runs and not committed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bench and figure
     - ss, 1.08 V, 85 C
     - ff, 1.08 V, 85 C
     - tt, wcs capacitors
     - tt, bcs capacitors
     - Limit
   * - ``msb_settle`` ``settle_ns``
     - 1.913
     - 2.485
     - 1.086
     - 0.995
     - 4.0 ns
   * - ``msb_settle`` ``vcm_settle_ns``
     - 1.789
     - 1.536
     - 2.050
     - 1.665
     - 3.5 ns target
   * - ``comp_delay`` ``delay_ns``
     - 0.692
     - 0.436
     - 0.407
     - 0.405
     - 2.0 ns
   * - ``top_gate`` ``top_gate_ns``
     - 0.965
     - 0.676
     - 0.597
     - 0.720
     - 1.5 ns
   * - ``track`` ``settle_ns``
     - 2.448
     - not run
     - not run
     - not run
     - 8.3 ns
   * - ``convert`` ``code_error_lsb``
     - 0.684
     - not run
     - not run
     - not run
     - 1.5 LSB

Every run was made on 2026-12-21 with the array extracted. The msb_settle
runs are of the drivers as committed with the balanced VREF+ PMOS; before
that change they gave 2.077, 2.452, 1.106 and 1.047 ns for ``settle_ns``.
The convert run at ss, 1.08 V, 85 C is of the design as committed in
18db68a and gave 0.684 LSB, the same as before the change. The comp_delay
runs are of the design as committed in ae223da, whose comparator is
unchanged since. The top_gate and track runs were made while the
comparator was still being resized, with the sampler as committed. Nothing stopped working
or missed a row at these corners, so no case was added as a row. The
stress figure at ff, 1.32 V with wcs capacitors is in R10.

With every block drawn, the shortest benches ran once more at the two
crossings that the locked corners miss, as ``signoff sim`` of
signoff/eskar.toml on 2026-12-21 at commit a8b92b7: the slow corner
with ``--at temp=85`` (ss, 1.08 V, 85 C, wcs passives) and the fast corner
with ``--at vdd=1.08`` (ff, 1.08 V, 85 C, bcs passives).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench and figure
     - ss, 1.08 V, 85 C
     - ff, 1.08 V, 85 C
     - Limit
   * - ``track`` ``settle_ns``
     - 5.229
     - 4.665
     - 8.3 ns
   * - ``msb_settle`` ``settle_ns``
     - 2.303
     - 2.730
     - 4.0 ns
   * - ``msb_settle`` ``vcm_settle_ns``
     - 2.217
     - 2.123
     - 3.5 ns target
   * - ``comp_delay`` ``delay_ns``
     - 0.868
     - 0.529
     - 2.0 ns
   * - ``top_gate`` ``top_gate_ns``
     - 1.468
     - 1.373
     - 1.5 ns

Every figure is within its limit, so no case was added as a row. The top
gate at ss, 85 C keeps only 0.03 ns of margin. Neither crossing paired
slow transistors with bcs passives, where the drawn sampler then missed
tracking (B8).

Once the sampler was mended, its shortest bench ran again at the four
crossings that the specification's ranges add to the locked corners, as
``signoff sim`` on 2026-12-22 of the design committed with B8's fix: the
whole core extracted (signoff/eskar.toml with the two passive crossings
added as corners, the slow corner with ``--at temp=85``, the fast corner
with ``--at vdd=1.08``) and the sampler extracted alone
(signoff/sampler.toml). The stress bench ran on the whole core at ff,
1.32 V, 85 C with wcs passives.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench and figure
     - ss, 1.08 V, -40 C, bcs passives
     - ff, 1.32 V, 85 C, wcs passives
     - ss, 1.08 V, 85 C, wcs passives
     - ff, 1.08 V, 85 C, bcs passives
   * - ``track`` ``settle_ns``, whole core
     - 4.689
     - 2.169
     - 4.583
     - 3.014
   * - ``track`` ``settle_ns``, sampler alone
     - 4.576
     - 2.071
     - not run
     - not run
   * - ``stress`` ``max_v``, whole core
     - not run
     - 1.477
     - not run
     - not run

The limits are 8.3 ns and 1.5 V. The first crossing is now the
``slow_bcs`` corner of signoff/sampler.toml, so the tracking row holds
there in CI. At ff, 1.32 V with wcs passives the largest voltage is on the
charging-gate driver's cascode (1.477 V), and the input switches see
1.466 V between gate and drain.

