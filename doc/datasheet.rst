eskar datasheet
===============

eskar is a 10-bit, 10 MS/s fully differential SAR ADC hard macro for a
microcontroller's analog subsystem, on IHP SG13G2 with sg13_lv devices and
cap_cmim capacitors, for 1.08 to 1.32 V and -40 to 85 C. It samples on the
bottom plates of a split capacitor DAC through clock-boosted bootstrapped
switches, switches the array around VCM, and resolves each bit with a
StrongARM comparator. At power-up it measures the mismatch of its four
largest capacitors with its own LSB segment and corrects every later code
digitally. One 120 MHz clock runs a 12-cycle frame.

.. code-block:: text

     vip --+   +-----------+ bp_p[5:0]  +-------------------+ top_p  +------------+
           +-->|  sampler  |----------->|       cdac        |------->| comparator |--> cmp
     vin --+   | bootstrap |----------->| M5..M0 | B | L5..L1|------->| StrongARM, |
               | booster   | bp_n[5:0]  |     per side      | top_n  | SR latch   |
     vcm ----->| top reset |--top,mid-->+-------------------+        +-----^------+
     clk ----->+--^-----^--+              ^ 22 bottom plates               | clk
                  |     |  hold           |                                |
               track top_rst       +------+------+                         |
                  |     |          | driver x22  |<-- vrefp vrefn vcm      |
                  |     |          +------^------+                         |
                  |     |            up[10:0] dn[10:0]                     |
               +--+-----+-----------------+-----------------------------+  |
               |  eskar_ctrl: SAR sequence, calibration, D_cal           |<-+-- clk, rst_n, cal_repeats, pd, cont, start
               +-------------------------------------------------------+--> code[9:0], eoc, cal_done, cal_error

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - ``vip``, ``vin``
     - analog in
     - Differential input, ±0.6 V full scale around VCM. One LSB is 1.17 mV.
   * - ``vrefp``, ``vrefn``, ``vcm``
     - analog in
     - References of 0.9, 0.3 and 0.6 V, each from a source of at most 50 ohm.
   * - ``clk``
     - in
     - 120 MHz clock, 50% duty cycle. It also pumps the sampler's booster.
   * - ``rst_n``
     - in
     - Asynchronous reset, active low. Calibration starts when it is released.
   * - ``cal_repeats[1:0]``
     - in
     - Repeats of each calibration measurement: 1, 2, 4 or 8 (0 to 3). Held static.
   * - ``pd``
     - in
     - Power-down, active high, asynchronous. Calibration results are kept.
   * - ``cont``
     - in
     - 1: frames back to back. 0: one frame for each rising edge of ``start``. Asynchronous.
   * - ``start``
     - in
     - In single mode a rising edge starts one frame. Asynchronous.
   * - ``code[9:0]``
     - out
     - Corrected code, offset binary, saturated at 0 and 1023.
   * - ``eoc``
     - out
     - High for one cycle when ``code`` holds a new conversion.
   * - ``cal_done``
     - out
     - High once all four corrections are stored. Low only after reset.
   * - ``cal_error``
     - out
     - Set when the comparator's offset exceeds 20 calibration codes.
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V for the analog core and the controller.

Operation
---------

Conversion
~~~~~~~~~~

A frame is twelve cycles of 8.33 ns, 100 ns in all. The controller updates
its outputs on the rising edge, the DAC settles while the clock is high, and
the comparator decides after the falling edge, delayed by its own clock
buffer.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cycle
     - Action
   * - 0
     - Tracking. The MSB bottom plates follow the input while the top plates
       and ``mid`` are held at VCM. When ``track`` falls, the top-plate
       switches open first and set the sampling instant.
   * - 1
     - The MSB plates return to VCM, and the comparator resolves the sign.
   * - 2 to 6
     - M5 to M1 go to VREF+ or VREF- on the last decision, the N side mirrored.
   * - 7 to 10
     - L5 to L2, the same way.
   * - 11
     - Reset. Every plate returns to VCM and the top plates are reset. The
       code of the frame leaves with ``eoc``.

The code is the raw result plus the sum of the calibration corrections of
M5 to M2, each with the sign of the direction in which its capacitor was
switched, rounded once and saturated.

Calibration
~~~~~~~~~~~

After ``rst_n`` rises the controller waits 16 cycles with the top plates
reset, then measures the comparator's offset and, for M5 to M2 in both
polarities, the residue of each capacitor against all lower MSB capacitors.
Each measurement is quantized by the LSB segment into a signed code in half
LSB and repeated ``cal_repeats`` times. Calibration takes 16 + 88 x
repeats cycles, 0.87 us with one repeat and 3.1 us with the default of four.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Step
     - Cycles
     - Action
   * - Offset
     - 8 a repeat
     - Reset, release for one cycle, then a sign decision and L5 to L1.
       The average is D_os.
   * - Residue of M5 to M2
     - 10 a repeat and polarity
     - Preset (the capacitor at VCM, every lower MSB capacitor at a
       reference, top plates reset), release, flip, settle, then a sign
       decision and L5 to L1. The two polarities' codes less D_os average to
       D_mis.

From M5 down, D_cal = (D_mis less the sum of D_cal above) / 2, kept with four
fractional bits.

Modes
~~~~~

``pd``, ``cont`` and ``start`` each pass a two-flop synchronizer, so each
takes effect on the second or third rising edge after it changes. With
``cont`` high the controller runs frames back to back, as above. With
``cont`` low it idles after calibration with the top plates reset and every
plate at VCM, the comparator's bias and strobe off and the booster pumped in
one cycle of 16 only. A rising edge of ``start`` in idle raises the
comparator's enable for one cycle, then runs one frame. ``track`` rises 3 to
4 cycles after ``start``, the bias cycle included, and ``eoc`` 11 cycles
after ``track``, so a code is ready 14 to 15 cycles after ``start``. A
single frame pumps the booster only in its tracking cycle and stops the
comparator for its reset cycle. ``start`` is ignored until ``cal_done``, during calibration,
during a frame, during the wake-up from power-down and during the bias cycle.
An edge of ``start`` in the last two cycles of a frame reaches the
controller after the frame has ended and starts the next one.

``cont`` is read in a frame's last bit cycle. A fall lets the running frame
finish, a rise in idle starts frames after the bias cycle, as a ``start``
does.

``pd`` high abandons a frame or a calibration at once, with no ``eoc``.
Every plate goes to VCM, the top plates are reset, and the comparator's bias
and strobe and the booster stop, while the controller's synchronizers and
its wake counter keep the clock. On ``pd``'s release the controller counts
12 cycles with the booster and the comparator running and the top plates
reset, which covers the wake-up below at every corner, then converts (with
``cont`` high) or idles. If calibration had not finished, including a reset
released while ``pd`` was high, it starts again from its 16-cycle wait
instead.

.. list-table:: Modes (clean-clone CI run of 4c8e44b, whole core extracted)
   :header-rows: 1
   :widths: 44 18 18 20

   * - Figure
     - tt
     - slow
     - fast
   * - Power-down current, analog supply and references (at most 1 uA at tt)
     - 0.474 uA
     - 0.264 uA
     - 2.514 uA
   * - Wake-up from power-down until vb, the top gate and the bias stay within 2% (at most 12)
     - 5
     - 9
     - 4
   * - Bias within 2% after the edge that raises ``comp_en``
     - 6.6 ns
     - 8.7 ns
     - 5.3 ns
   * - Analog idle power, single mode, clock running (at most 25 uW at tt)
     - 5.35 uW
     - 4.28 uW
     - 8.08 uW
   * - Analog energy of one single frame above idle, bias cycle included (at most 24 pJ at tt)
     - 23.58 pJ
     - 13.87 pJ
     - 40.76 pJ
   * - Controller power: continuous, single-mode idle, power-down
     - 909.8, 296.4, 220.0 uW
     - -
     - -

The analog power at a rate f in single mode is the idle power plus the
frame energy times f, and the controller's power is taken as proportional to
the rate between its idle and continuous figures. That line gives 241 uW of
analog power at 10 MS/s, below the 299 uW of continuous conversion, because a
single frame pumps the booster only while it tracks and rests the comparator
in its reset cycle. At 10 MS/s in continuous conversion the macro draws
1209 uW (299 uW analog, 910 uW controller), and at 100 kS/s in single mode
310 uW, of which 296 uW is the controller's idle power, nearly all of it its
free-running clock network. The frame energy is 23.6 pJ at tt against the
24 pJ allowed, and higher at fast (40.8 pJ, 1.32 V and 85 C), where the
preamplifier's bias current rises.

.. image:: power_rate.png
   :alt: the macro's power against the conversion rate

``make power-plot`` runs the convert bench and the controller's flow at tt and
redraws this plot with eskar/power.py. The plot above was drawn by eskar/power.py from the
convert and controller_flow runs at tt of the clean-clone CI run of 11c2b70;
the same runs of the clean-clone CI run of 4c8e44b draw it pixel for pixel.

Specification and results
-------------------------

Every figure below was measured in the clean-clone CI run of commit
4c8e44b on 2026-12-24 (``make test``), unless its row names another run. In
every transistor bench the whole core is its extracted layout (capacitance
only): the sampler, the array, the eleven drivers and the comparator are
each drawn and extracted, which the source column calls "whole core
extracted". Model figures come from the real-number model with parameters
from block runs of the whole extracted core at the same corner and sample. The corners are
tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff,
1.32 V, 85 C, bcs passives). Rows with samples draw the kit's mismatch with
fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 14 7 11

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - Source
   * - Code error after offset and gain fit, ten DC inputs, tt
     - 1.5 max
     - 0.407
     -
     -
     - LSB
     - whole core extracted
   * - Code error after offset and gain fit, eight DC inputs back to back and two single
     - 1.5 max
     - 0.407
     - 0.599
     - 0.544
     - LSB
     - whole core extracted
   * - MSB error code against the simulated capacitances, 1% unit draw, two samples
     - 1 max
     - 0.522, 0.168
     - 0.421, 0.446
     - 0.336, 0.373
     - code
     - whole core extracted
   * - Full-scale step from 100 ohm tracked to 0.5 LSB
     - 8.3 max
     - 2.809
     - 4.557
     - 2.099
     - ns
     - whole core extracted
   * - MSB transition settled to 0.5 LSB
     - 4.0 max
     - 1.406
     - 3.864
     - 2.642
     - ns
     - whole core extracted
   * - Comparator decision at 1 mV overdrive
     - 2.0 max
     - 0.498
     - 0.876
     - 0.373
     - ns
     - whole core extracted
   * - Comparator noise, input-referred at its pins, estimate from ``.noise``
     - 0.35 max
     - 0.136
     - 0.130
     - 0.142
     - mV
     - whole core extracted
   * - Analog blocks and reference loads at 10 MS/s, controller apart
     - 0.4 max
     - 0.299
     -
     -
     - mW
     - whole core extracted
   * - Sampled capacitance, smaller side
     - 250 min
     - 359.9
     - 450.2
     - 324.4
     - fF
     - whole core extracted
   * - Clock cycles until the boosted drive and the top gate settle
     - 16 max
     - 5
     - 8
     - 4
     - cycles
     - whole core extracted
   * - SNDR after calibration, 4.89 MHz at -0.5 dBFS, two samples
     - 56 min
     - 58.97, 57.89
     - 58.47, 58.58
     - 58.60, 57.83
     - dB
     - model
   * - SNDR, stretch row
     - 58 min
     - 58.97, 57.89
     - 58.47, 58.58
     - 58.60, 57.83
     - dB
     - model
   * - DNL after calibration, stretch row, two samples
     - 0.5 max
     - 0.419, 1.000
     - 1.000, 0.550
     - 0.483, 1.000
     - LSB
     - model
   * - Model codes against transistor codes, ten DC inputs
     - 1 max
     - 1
     -
     -
     - LSB
     - model and whole core extracted
   * - Controller testbench failures, Icarus
     - 0 max
     - 0
     -
     -
     - failures
     - RTL
   * - Controller outputs unknown after reset, Icarus
     - 0 max
     - 0
     -
     -
     - outputs
     - RTL
   * - Controller worst setup slack, 120 MHz, 5% derate
     - 0 min
     - 0.081
     -
     -
     - ns
     - routed controller
   * - Controller worst hold slack, 5% derate
     - 0 min
     - 0.053
     -
     -
     - ns
     - routed controller
   * - Controller violations after detailed routing
     - 0 max
     - 0
     -
     -
     - violations
     - routed controller
   * - MSB transition, analog configuration
     - 4.0 max
     - 1.027
     - 3.058
     - 2.181
     - ns
     - array extracted alone
   * - Comparator offset, 3 sigma of 20 samples (project row)
     - ±20
     - -11.06..10.64
     - -12.73..11.73
     - -10.96..11.27
     - code
     - whole core extracted
   * - Top-plate gate at 90% after its enable (project row)
     - 1.5 max
     - 1.129
     - 0.795
     - 0.855
     - ns
     - whole core extracted
   * - Largest voltage across a sampler device (project row)
     - 1.5 max
     - 1.388
     - 1.486
     - 1.464
     - V
     - whole core extracted
   * - Controller power in continuous conversion, from its testbench's activity (project row)
     - 1000 max
     - 909.8
     -
     -
     - uW
     - routed controller
   * - Power-down current, analog supply and references, clock running (project row)
     - 1 max at tt
     - 0.474
     - 0.264
     - 2.514
     - uA
     - whole core extracted
   * - Cycles from ``pd``'s release until vb, the top gate and the bias stay within 2% (project row)
     - 12 max
     - 5
     - 9
     - 4
     - cycles
     - whole core extracted
   * - Analog idle power in single mode, clock running (project row)
     - 25 max at tt
     - 5.35
     - 4.28
     - 8.08
     - uW
     - whole core extracted
   * - Analog energy of one single frame above idle, its bias cycle included (project row)
     - 24 max at tt
     - 23.58
     - 13.87
     - 40.76
     - pJ
     - whole core extracted
   * - ``mid`` rule, \|C(mid) - 32 C_B L/M\| (project row)
     - 1 max
     - 0.086
     -
     -
     - fF
     - extracted array alone
   * - Comparator decision at 1 mV, comparator's configuration
     - 2.0 max
     - 0.497
     - 0.874
     - 0.372
     - ns
     - comparator extracted alone
   * - Full-scale step tracked to 0.5 LSB, sampler's configuration
     - 8.3 max
     - 2.703
     - 4.433
     - 2.003
     - ns
     - sampler extracted alone
   * - The same at ss, 1.08 V, -40 C with bcs passives (project corner ``slow_bcs``, in the slow column)
     - 8.3 max
     -
     - 4.576
     -
     - ns
     - sampler extracted alone
   * - MSB transition, drivers' configuration
     - 4.0 max
     - 1.103
     - 3.388
     - 2.375
     - ns
     - drivers extracted alone

The controller's rows have no process corner of their own: the testbench and
reset test are RTL simulations, and the flow times the routed controller at
the kit's slow and fast Liberty corners itself and reports the worse. The
``mid`` rule sums the plain extracted capacitors, which do not change with
the corner. The sampled capacitance at slow is above the array's own
373 fF because that bench tracks in every other cycle, under which the drawn
booster sags at slow, so the cycle without a step no longer cancels the
drift.

A DNL of 1 LSB is a missing code where the rounded correction of the
calibrated capacitors steps by one across a major transition. The
correction is digital, so it repairs INL while the decision levels, and so
DNL, stay those of the array. The model bench prints the raw transition that
skips the worst code and the correction's gap there (at fast in the second
sample of the run of a8b92b7, code 192 at an M2 transition with a gap of
0.0625 LSB). The DNL stretch row of 0.5 LSB is met in two of the six samples
and the SNDR stretch row of 58 dB in four. The SNDR row itself keeps 1.83 dB
of margin, at fast in the second sample. The power-down current, idle power
and frame energy are held at tt, and the other corners' figures are printed
by the same benches.

Model
-----

The system figures come from a real-number SystemVerilog model of the
analog core (model/eskar_core_model.sv) driven by the controller's own RTL in
Icarus. The model keeps the charge of each side's top and ``mid`` nodes and
solves the node voltages from the net-to-net capacitances of the extracted
array, MIM units and extracted coupling alike, with the other side's nets
entering with the opposite sign. When the top-plate switches open, each node
freezes its charge with the kT/C noise of its whole capacitance, and the
sampled input is taken at the sampling instant less the sampler's tracking
delay at that level. At each strobe the comparator sees the top-plate
difference with the part of the last step still unsettled, less its offset,
plus Gaussian noise. kT/C and comparator noise therefore reach the input
through the node's own attenuation.

The model bench runs these block runs at its corner and mismatch sample,
each through the corner's models and the cells' netlists, the array
extracted:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Block run
     - Parameters taken
   * - ``model_settle``
     - L5, M1 and M5 steps at the top plates of the whole core, the
       capacitance of every array capacitor in the same run and draw, the
       top and ``mid`` nodes' capacitance beside the array (fitted to the L5
       and M1 steps near balance), and the part of the M5 step left at the
       strobe
   * - ``comp_offset``
     - comparator offset at its pins, by a search through the array
   * - ``comp_noise``
     - comparator noise at its pins, an estimate from ``.noise``
   * - ``model_sampler``
     - tracking delay against the differential input level on the slopes
       of a -0.5 dBFS 4.9 MHz sine, fitted as d0 + d1 x + d2 x\ :sup:`2`

The model then calibrates with four repeats and converts 4096 samples of a
coherent sine at 2003/4096 of the sample rate (4.89 MHz) at -0.5 dBFS, the
same sine with a 1% unit draw added to every MIM unit, and a ramp of 16384
samples from -0.62 to +0.62 V whose conversions run noiseless, so that the
histogram shows the static DNL and INL that the calibration leaves. The
records are judged by ``eskar.metrics``.

.. list-table:: Model bench at each corner and sample (clean-clone CI run of 4c8e44b)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Run
     - SNDR (dB)
     - SFDR (dB)
     - SNDR, 1% draw (dB)
     - INL (LSB)
     - Signal kept at the plates
     - Comparator offset, noise (mV)
     - Sampler delay spread (ps)
   * - tt sample 1
     - 58.97
     - 70.6
     - 57.48
     - -0.48
     - 0.915
     - -2.80, 0.139
     - 5.6
   * - tt sample 2
     - 57.89
     - 68.0
     - 59.56
     - -0.64
     - 0.910
     - -1.47, 0.135
     - 7.4
   * - slow sample 1
     - 58.47
     - 71.0
     - 57.56
     - -0.74
     - 0.883
     - -2.92, 0.134
     - 16.1
   * - slow sample 2
     - 58.58
     - 67.3
     - 59.63
     - 0.61
     - 0.876
     - -1.74, 0.129
     - 17.2
   * - fast sample 1
     - 58.60
     - 68.9
     - 57.10
     - -0.48
     - 0.879
     - -2.26, 0.144
     - 8.8
   * - fast sample 2
     - 57.83
     - 67.9
     - 59.27
     - -0.61
     - 0.877
     - -1.60, 0.141
     - 8.2

The signal kept at the plates is the M1 step at the top plates of the whole
core near balance, against one MSB unit of an ideal array. The part of the
M5 step left at the strobe is 0.05% at tt and fast and 0.2% at slow. Each model bench
run took 10.9 to 11.4 minutes of wall time in that CI run, one thread each.

.. image:: model_spectrum.png
   :width: 100%

.. image:: model_linearity.png
   :width: 100%

The two plots come from a model bench run at tt with nominal devices
(``make plots``, run of 2026-12-21). It gave 59.24 dB SNDR and 72.0 dB SFDR,
57.50 dB with the 1% unit draw, DNL of -0.42 LSB and INL of -0.48 LSB. The CI
samples above, with the kit's mismatch drawn and the sampler of the CI run,
give 0.3 to 1.4 dB less.

``make model-sweep`` runs the model bench once at each corner with nominal
devices and then the model over 64 fixed seeds. Each seed draws the kit's
MIM unit mismatch (1% over the square root of the unit's area, 0.38%) into
the capacitances of that run, and then, separately, a 1% unit draw, each
with its own noise. The other parameters are those of the nominal run, so
the comparator's offset does not vary. doc/model_sweep.csv holds every seed
(run of 2026-12-21, 20.8 minutes of wall time for the three corners).

.. list-table:: SNDR over 64 seeds (dB)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Kit mismatch, mean
     - worst
     - below 56 dB
     - 1% draw, mean
     - worst
     - below 56 dB
   * - tt
     - 58.37
     - 56.63
     - 0
     - 57.75
     - 55.73
     - 1
   * - slow
     - 58.40
     - 56.66
     - 0
     - 57.71
     - 55.74
     - 1
   * - fast
     - 57.93
     - 56.33
     - 0
     - 57.40
     - 55.44
     - 2

The model is driven by model/eskar_model_run.sv, whose plusargs are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plusarg
     - Meaning
   * - ``+model=FILE``
     - parameter file, one ``name value`` line each
   * - ``+seed=N``
     - seed of every noise draw
   * - ``+repeats=R``
     - ``cal_repeats`` of 1, 2, 4 or 8
   * - ``+codes=FILE``
     - output, one code a line
   * - ``+sine=CYCLES``, ``+ramp`` or ``+dc=FILE``
     - input: a coherent sine, a linear ramp, or a list of DC inputs in volts
   * - ``+samples=N``, ``+amplitude=V``
     - record length, and the differential peak or ramp end
   * - ``+quiet``
     - conversions after calibration without noise

Controller
----------

The controller (rtl/eskar_ctrl.sv) runs the conversion, calibration and
mode sequences from ``clk``. Its own testbench runs it around the core model
(``controller`` bench): calibration with each ``cal_repeats``, conversions
checked against the codes that the model's capacitances predict,
``cal_error`` for an offset beyond 20 codes, and the outputs' protocol on
every cycle, ``top_rst`` never high while ``track`` is. For the modes it
resets with ``pd`` high, raises ``pd`` in every cycle of a one-repeat
calibration, at a stride of 11 cycles through a four-repeat one and in every
cycle of a frame, raises ``start`` during frames and calibration, changes
``cont`` between frames, and sweeps ``start`` and ``pd`` over 18 phases of
the clock period. A reset test drives every input unknown, asserts reset,
and counts output bits that are unknown at any nanosecond after it, through
calibration and the first frames.

The clock reaches the registers through seven of the kit's clock-gating
cells (``sg13g2_lgcp_1``). The sequencer stops in idle and power-down, the
correction, code and plate registers are clocked only in the steps that
change them, and the calibration registers only during calibration. The
synchronizers, the wake counter's state and the two analog enables run on
the free clock.

The stock OpenROAD flow for ihp-sg13g2 (flow/) routes it at 120 MHz, and
OpenSTA times the routed netlist at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate. Every analog control must
arrive within ``tctrl`` of the rising edge at the ``clk`` pin, clock tree
included: 1.4 ns at slow and 0.7 ns at fast. ``cmp`` arrives 6.9 ns after
the edge at worst. The clock trees are built without latency balancing, so
that the free-running registers that drive ``boost_en`` and ``comp_en`` keep
their budget. The power comes from a gate-level simulation of the routed
netlist with the kit's cell models, one window of 640 cycles a mode, read by
OpenSTA's power analysis at the typical corner.

.. list-table:: Routed controller (clean-clone CI run of e905902)
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - Worst setup slack, slow and fast
     - 0.081, 0.081
     - ns
   * - Worst hold slack, slow and fast
     - 0.217, 0.053
     - ns
   * - Violations after detailed routing
     - 0
     -
   * - Standard-cell area
     - 30084
     - um\ :sup:`2`
   * - Cells, of them flip-flops
     - 2027, 220
     -
   * - Power in continuous conversion, typical corner
     - 909.8
     - uW
   * - Of it clock tree, flip-flops and logic
     - 251.5, 372.1, 286.2
     - uW
   * - Power in single-mode idle and in power-down, clock running
     - 296.4, 220.0
     - uW
   * - Flow run time on two threads
     - 4.2
     - minutes

In idle and power-down nearly all of the controller's power is its
free-running clock network: the tree up to the clock gates, the gates' own
clock pins, the synchronizers and the power sequencer. It scales with the
clock, not with the conversion rate, and it is reported apart from the
analog blocks.

Capacitor array
---------------

The capacitor array is drawn by layout/cdac.py with the kit's MIM PCell,
one instance a unit, common-centroid on each side with a ring of dummies.
It measures 93.8 um by 50.5 um (4736.9 um\ :sup:`2`), passes the kit's DRC
and matches its schematic in LVS (``signoff run signoff/cdac.toml``). The
extraction is capacitance only. Every bench that holds the array simulates
its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 50

   * - Capacitor
     - Units
     - Weight
     - Use
   * - M5 to M1
     - 16 to 1
     - 256 to 16 LSB
     - sampled, switched in bit cycles 2 to 6
   * - M0
     - 1
     - none
     - sampled, calibration presets
   * - Bridge
     - 1.04
     - none
     - joins ``top`` to the LSB segment's ``mid``
   * - L5 to L2
     - 16 to 2
     - 8 to 1 LSB
     - switched in bit cycles 7 to 10
   * - L1
     - 1
     - 0.5 LSB
     - calibration quantization

A unit is 2.6 um square (10.6 fF typical). The bridge is 2.65 um square,
about 0.4 fF larger, which makes up for the 12.6 fF from ``mid`` to ground
in the layout, so that an LSB unit weighs 1/32 of an MSB unit at the top
plates.

.. image:: cdac_layout.png
   :width: 100%

Comparator, sampler and drivers
-------------------------------

The other three blocks are drawn by one klayout.db script each from the
kit's PCells (sg13_lv transistors, cap_cmim, rppd, rhigh and the taps). Each
passes the kit's DRC and matches its schematic in LVS in a configuration
of its own, which also holds one locked row on the extracted block alone.
The kit's deck, as signoff runs it, reads the wide-line spacing rules (M1.e,
and Mn.e on Metal2 to Metal5) only between separate shapes; a Python test
holds every drawn block to them within one merged shape as well. In the
drivers, two neighbouring columns whose outer bars go to the same rail are
bridged, so that no 0.2 um notch runs between their wide ties.
signoff/eskar.toml gives every block its layout, so every bench simulates
the whole core extracted (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 50

   * - Block
     - Script and configuration
     - Area (um\ :sup:`2`)
     - Matching
   * - comparator
     - layout/comparator.py, signoff/comparator.toml
     - 3093.2
     - input pair of 40 fingers of 2 um in the order ABBA with a dummy
       finger at each end, both halves mirrored about the pair's axis,
       inputs on short Metal2 bars to TopMetal1 pins
   * - sampler
     - layout/sampler.py, signoff/sampler.toml
     - 14117.0
     - the two bootstraps mirrored about one axis, input switches in the
       order of the array's pins on one gate bar a side, the boosted nets
       in their own n-wells
   * - driver_u1 to driver_u16
     - layout/driver.py, signoff/driver.toml
     - 1016.7 each
     - one footprint for the five sizes, the two plates' banks alike on
       either side of the shared decode

The areas are those of the clean-clone CI run of 4c8e44b. The five driver
sizes share one footprint, so the small ones are mostly empty. With the
array and eleven drivers, the blocks add up to 0.0331 mm\ :sup:`2` before
they are assembled, above the plan's 0.03 mm\ :sup:`2` for the core. The
level shifters of the sampler's top-gate and charging-gate drivers sit in
small vb wells of their own inside the NMOS row, so that the nets which
swing below vb stay short. The comparator's enable devices (the bias switch
and pull-down, the NOR stage of the strobe chain and the enable inverter) fit
inside its former outline, and the sampler's booster grew by 572 um\ :sup:`2`
for its larger pump, its NMOS transfer pair and the NAND latch of its phases.

The bootstrap's drive is a capacitive divider, so its capacitors (8.6 and
12 um squares) and a 4 um by 1 um NMOS from each boosted gate to its input
are sized against the extracted wiring of the boosted nets. The input
switches get 0.96 V of gate drive at a 0.9 V input at ss, 1.08 V, -40 C
with bcs passives, where the sampler's configuration holds the tracking
row as the project corner ``slow_bcs``, and 1.46 V at a 0.3 V input at
ff, 1.32 V, 85 C with wcs passives (``signoff sim`` of 2026-12-22). The
largest device voltage at slow, 1.486 V, is on the bootstrap's precharge
cascode.

.. image:: comparator_layout.png
   :width: 60%

.. image:: sampler_layout.png
   :width: 100%

.. image:: driver_layout.png
   :width: 100%

Verification
------------

``make test`` runs the Python tests, then ``signoff run`` on the five
configurations in signoff/ at once. signoff/eskar.toml holds every row above
at tt, slow and fast on the whole core extracted. signoff/cdac.toml,
signoff/comparator.toml, signoff/sampler.toml and signoff/driver.toml each
hold one drawn block alone: DRC, LVS and one row on its extracted netlist
(for the array also the ``mid`` rule). Six planted faults, each a patch
applied to a copy, must turn a passing item into a failing one:

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Fault
     - Slip
     - Row that catches it
   * - ``short_preamp_load``
     - the preamplifier's load resistors drawn 2.3 um long instead of 23 um,
       in the schematic and the layout alike
     - comparator noise
   * - ``bridge_tab_under_mid_stub``
     - the bridge's tab drawn under the whole ``mid`` stub
     - ``mid`` rule, 4.56 fF
   * - ``msb_map_slip``
     - an M2 unit typed in the MSB map where an M4 unit belongs
     - model SNDR
   * - ``correction_sign``
     - the correction of the calibrated decisions with the wrong sign
     - controller testbench
   * - ``bootstrap_cap_digits``
     - the larger bootstrap capacitor typed as 21 um in the sampler's
       layout script, its digits swapped
     - the sampler's LVS
   * - ``cal_done_early``
     - ``cal_done`` set when the last capacitor's residue starts instead of
       when its correction is stored
     - controller testbench

In the clean-clone CI run of 4c8e44b all six were caught (comparator noise
0.768 to 0.784 mV, the ``mid`` rule at 4.556 fF, model SNDR 32.41 to
32.52 dB in all six runs, 629 testbench failures for the correction's sign
and 4597 for the early ``cal_done``, and the sampler's LVS finding both
12 um bootstrap capacitors drawn at 21 um), every configuration gave
SIGNOFF PASS, and the run took 67.2 minutes of wall time and 345.9 CPU
minutes on 8 cores, against an aim of 30 minutes. The convert bench took
24 to 25 minutes a corner, the calibrate bench 10 to 13 minutes a sample,
the model bench 11 minutes a run, the wake-up bench 4 minutes, the
controller's flow 5.5 minutes and the faults 28.5 minutes together. The
clean-clone CI run of 11c2b70, whose transistor netlists differ only in the
drivers' rail ties, took 116.6 minutes on a slower host (the README's Run
time section).

The plots of this datasheet are made by ``make plots`` from a model bench
run at tt with nominal devices, and the sweep by ``make model-sweep``.
