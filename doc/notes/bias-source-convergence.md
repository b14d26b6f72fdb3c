# Operating point and power-up failed at 0 C

Three separate faults showed up at tt or ss and 0 C. Each gave either "Timestep too small" or an operating
point with OUTF near 0 V and the ladder collapsed.

- The PTAT bias was a B-source written with `temper`. At 0 C the transient stopped at the IBIAS node.
  Fix: the hosts build the PTAT current from a 1 Ohm resistor with tc1 = 1/300.15 K and a linear VCCS.
- The bias diode had its gate fed from the pin through a 150 kOhm rhigh. With an ideal current source at
  the pin, Newton found a state where the diode was off and the pin had run far above the supply.
  Fix: the diode is connected directly at VBN, and the pin reaches it through a 2 kOhm rppd.
- Newton still failed at ss and 0 C, and ngspice's fallback transient op stopped while the 30 pF of gate on
  the VBN line was still charging, so it printed a dead operating point as if it had converged.
  Fix: the benches give `.nodeset` guesses for the bias lines, the taps and the signal nodes. The solution
  is still found by Newton from those guesses, and a power-up from zero is shown separately in `response`.

A last stall at ss and 0 C, at 138 us of the power-up ramp, was later traced to a Newton failure when the
last transconductor's mirror turns on. The note on the slow_cold power-up stall holds the runs.
