# The filter's benches slowed down tenfold on the leaves' extractions

Magic extracts every drawn finger and every resistor unit as a device of its own. palwell_trim came out with
1804 devices against 88 in its schematic, and palwell_ladder with 384 rhigh units of 10 um and 384 body
pieces, each a node that touches only capacitors and signoff's 1e15 Ohm to ground. On a copy of the
configuration with every finger of the schematic written as its own device, the step bench took 184 s at
typical against 56 s. With the ladder's extraction in, it ran for more than 13 minutes and was stopped.
Copies of that deck showed where the time went. With the body pieces left out it took 51 s. With the body
pieces held to ground by 1 GOhm in place of 1e15 Ohm it took 54 s. The near-singular rows of the 1e15 Ohm
pieces held the transient to tiny steps.

Fix: `make extracted` runs `signoff extract` on each leaf and reduces the netlist with `layout/reduce.py`.
Parallel fingers become one device with their widths and finger count added and every junction kept. Resistor
units in series become one resistor with their lengths added, and each inner node's capacitors move to the
nearer end. These are the same merges that LVS makes. Capacitors between the same two nets are summed, and a
floating piece is held by 1 GOhm. The filter's configuration gives each reduced netlist as the leaf's
`extracted` netlist, and signoff checks that it matches the schematic and holds at least half of Magic's
capacitance. The whole of Magic's capacitance is kept, except what lay between two inner nodes of one
resistor. The inner contact heads of a string segment (about 1 % of its resistance, the same in all four
segments) are left out with their nodes. With every leaf reduced, the step bench took 60 s at typical.
