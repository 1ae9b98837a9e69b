Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and worked from the specification and the plan alone. A second
reading of the plan added cases C1 to C3. Each row gives the failing case, its
severity, the fix and the test or run that covers it in this repository. A
row whose cover belongs to later work says so. Figures in the last column
come from the clean-clone CI run of commit 9047ea5 on 2026-12-20, except
where a row names its own run.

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
       the controller holds them in reset): 6, 10 and 6 cycles at tt, slow
       and fast. ``convert`` prints ``preset_top_p_lsb`` and
       ``preset_top_n_lsb``, the top plates against VCM at the end of the
       first preset. They are within 0.001 LSB at tt and fast, but 101 and
       -105 LSB at slow, where the top-plate gate driver cannot close the
       switches within a one-cycle ``top_rst`` pulse. That case is open and
       listed in signoff/pending.
   * - R2
     - ``top_rst`` falling on the same edge as the calibration flip lets a
       0.1 ns race move D_mis(M5) by about 2.6 codes.
     - high
     - A release cycle with nothing else moving separates preset and flip.
     - ``calibrate`` at every corner; ``make review-r2`` runs it at tt with
       ``top_rst`` delayed 0.5 ns in the deck, nominal devices. It gave the same
       four codes as the undelayed run (+0.5, -1.5, -0.5, +0.5) and a code
       error of 0.28 (run of 2026-12-20).
   * - R3
     - The flip moves 16 units through VCM and was quantized in the same
       half cycle, so the sign decision was 2.4 codes off at slow.
     - medium
     - A settle cycle follows the flip.
     - ``msb_settle`` prints ``vcm_settle_ns`` (16 units from VREF+ back to
       VCM) at every corner, against a design target of 3.5 ns: 0.72, 3.25
       and 0.55 ns at tt, slow and fast.
   * - R4
     - Expected codes computed from the netlist copy miss the kit's own
       capacitor draw and extracted coupling.
     - high
     - Expected codes come from the residues measured at the top plates in
       the same run and sample.
     - ``make review-r4`` runs ``calibrate`` with the bench's draw at zero
       and the kit's mismatch on, within 1 code. At tt its two samples gave
       0.40 and 0.22 codes (run of 2026-12-20).
   * - R5
     - Settling measured on the bottom plates reads 2.2 times too fast,
       because the top-plate switch adds its own time constant.
     - medium
     - ``track`` measures the voltage across the MSB capacitors. The
       top-plate switches are sized for Ron x C below 0.25 ns.
     - ``track`` at every corner, against the steady state of the
       voltage across the capacitors. ``make review-r5`` applies a
       deliberately narrow top-plate switch (0.15 um wide, 0.4 um long) to a
       copy. At slow its sample ends 104 LSB from the steady state, so the
       row gets no value and fails.
   * - R6
     - One quantization per residue leaves 45% of draws below 56 dB at 85 C.
     - high
     - Both polarities, ``cal_repeats`` averaging (default 4) and four
       fractional bits of D_cal.
     - Covered by the model bench and a 64-seed sweep, which come with the
       model.
   * - R7
     - The controller-to-DAC path did not fit the clock-high half at slow,
       and d_cosim outputs have no delay.
     - high
     - The comparator's clock buffer delays its strobe. Every bench delivers
       each control ``tctrl`` after the rising edge through a kit buffer.
     - ``tctrl`` in every bench; ``convert`` at slow. The controller's STA
       comes with its flow.
   * - R8
     - Rounding alone can move D_mis by 1 code.
     - medium
     - The two-polarity average halves it.
     - ``calibrate`` at every corner.
   * - R9
     - At ss and 1.08 V, 85 C is slower than -40 C for the VREF+ PMOS and
       the bootstrapped NMOS.
     - medium
     - Drivers and switches are sized for the worse temperature.
     - Crossing runs at ss, 1.08 V, 85 C come with the closing of the
       corners.
   * - R10
     - A booster sized at ff, 1.32 V, bcs reaches 2.16 V with wcs
       capacitors, 1.56 V across the top-plate switch.
     - low
     - Stress is checked at 1.32 V with wcs capacitors, switching at 1.08 V
       with bcs capacitors.
     - Crossing runs and a stress figure come with the closing of the
       corners.
   * - R11
     - Capacitance from ``mid`` to anything but its own capacitors shrinks
       every LSB weight (5 fF costs about 0.9 dB).
     - medium
     - ``mid`` is held below 1 fF per side.
     - The schematic's ``mid`` wire load is 0.4 fF per side plus the mid
       switch's junction. The extracted figure comes with the layout.
   * - C1
     - Input-dependent tracking delay of the sampling switch distorts a
       4.9 MHz input, and the model, which samples ideally, cannot see it.
     - high
     - The sampler's error at 4.9 MHz slopes is measured at several input
       levels and passed to the model as a parameter of ``sndr_db``.
     - Open: comes with the model, and is listed in signoff/pending.
   * - C2
     - ``top_rst`` falling with ``track``, a little late, corrupts the sample.
     - high
     - ``top_rst`` is low throughout the tracking cycle, so ``track`` alone
       sets the sampling instant.
     - The controller's testbench checks that ``top_rst`` is never high
       while ``track`` is high.
   * - C3
     - A stray from ``mid`` to ``top`` enlarges the LSB weights 31 times more
       than a stray to ground shrinks them.
     - high
     - The extracted difference between the ``mid`` to ground capacitance
       and 31 times the ``mid`` to ``top`` capacitance is held below 1 fF per
       side, by separating or shielding the two nets.
     - Open: comes with the layout, and is listed in signoff/pending.
