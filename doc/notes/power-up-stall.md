# The slow_cold power-up stall

The power-up ramp of the response bench at ss and 0 C stopped with "Timestep too small" at 137.9 us, with
ngspice naming the IBIAS node, unless the truncation tolerance was tightened (trtol=1).

What the runs showed, on the first circuit, default trtol:

- At 137.9 us the bias lines are still settling and gm3, whose tail runs at 5/12, is the last
  transconductor to turn on. In the last accepted steps the inner nodes of gm3's mirror stacks fell from
  0.25 V to 0.06 V within one 1 us step, while V1 (gm3's output) was still near 0.1 V, so the output
  segments' drains and sources swapped.
- No junction was forward at that time: the least source-well bias was 270 mV.
- Newton then failed at every step down to 1.25e-18 s. The failure follows the step sequence, not a part of
  the circuit: it went away when the 20 fF on IBIAS or the 15 fF on DP was removed, with chgtol=1e-16, and
  when the mirror of gm1 and gm2 was made single devices while gm3 kept its stacks. It stayed with the rppd
  replaced by an ideal resistor, with 30 or 100 Newton iterations a step, and with reltol 1e-3.
- IBIAS is named only because it is the first unconverged node in ngspice's order.

Cause: a Newton failure at the step where the last mirror turns on, after a long step had carried its
floating inner stack nodes far from the new solution. It is a simulator fault, not a circuit event.

Fix: the configuration keeps trtol=1, which holds the steps short enough near the turn-on, and the response
bench starts from an operating point with every source at zero. The bench now powers up in two orders at
every corner and prints the least junction bias during power-up, which shows what the circuit does in that
time.
