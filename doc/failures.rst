Design failures
===============

Each entry is a circuit or bench that did not work when first simulated,
with its cause and the fix that is now in the design.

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
