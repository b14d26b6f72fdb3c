# The release detector and the DC operating point

The plan held the tails off and the wells at VDD until the ladder carried about 60 % of its IBIAS copy. We
built that as a comparator: a tenth of the top diode's current (a pMOS copy on TOPG) against a VBN copy at
0.6 of the IBIAS share of that tenth, then three inverters to EN. EN drives the tail pull-ups, the W2P
pull-up and the foot drain switches.

What the runs showed (`signoff sim` of an operating-point deck at the three corners, working tree before
commit 94464c5):

- ngspice found no operating point at any corner. Newton from the starting guesses, dynamic and true gmin
  stepping and source stepping all failed, and the transient operating point stopped with VBN at 50 to 70
  mV, so an AC bench (trim, noise, gain, model) would have run on a wrong state.
- The same cells with EN tied to PDB converged at every corner, and so did the comparator with its TOPG input
  tied off. The fault is the loop: EN reaches the top diode through the tails, the servo and VLG, and the
  homotopy crosses the comparator's decision. A version with the comparator's output inverted, so that an
  all-low start is the running state, failed the same way, since the pMOS diodes on both sides of it carry
  the gmin currents.
- DC sweeps of IBIAS from 5 % to 100 % with VLG forced gave the least pair junction margin at every bias
  level. At slow_cold it was 157 mV at full bias and -0.4 mV at 5 % with VLG at 0, and 258 to 115 mV with VLG
  held at 0.86 V. At fast_hot it was 90 mV at full bias (88.5 mV at 3.0 V), at least 0 from 10 % and -3.8 mV
  at 5 % with VLG at 0, and at least 79 mV from 20 % up with VLG held at 1.06 V (runs of commit 1aa6f08). So
  the tails and the ladder, both VBN copies, keep the margin as IBIAS rises when they follow VBN together.

Cause: a decision inside a DC loop, which the simulator's continuation methods can not cross.

Fix: the release needs to know only that IBIAS flows. DET is coupled to VDD by 0.1 pF of cap_cmim, so it
rises with VDD at power-up, and a pMOS holds it at VDD in power-down. A 10-finger VBN copy, about 18 nA at
full bias, is the only path that discharges it. EN is DET inverted three times. With no IBIAS, DET keeps
its charge and the filter stays held; once IBIAS flows, DET falls in about 10 us at full bias. In DC, DET
sits at VSS whenever VBN is up and no loop passes through it, and the operating point converges at every
corner. The power-up rows show the transient margin in both orders at every corner.

A second case of the same fault came up in the CI run on commit 7f8021b: with EN on the tail pull-ups, the
DAC bench, which holds no ladder and so no loop, still found no operating point at any of its 32 codes at
slow_cold. Its rows gave no value and the run spent 1317 s on failing solves. Single operating points of
that deck at slow_cold (working tree before commit caaadd0, run by hand in its run folder) showed:

- the solve converged with the tail pull-ups' gates tied to VDD and failed with them on PDB, the pin's own
  complement, and with the pull-ups left out;
- with 1 GOhm across the bench mirror's output, as the old ideal source had, code 0 converged and code 3
  did not;
- code 3 converged with the IBIAS series switch shorted, with DET tied low, and with the switch moved ahead
  of the 2 kOhm rppd, at the pin itself, and failed with the switch's gate tied to VDD or a pMOS beside it.

The switch now sits at the pin, ahead of the rppd, every host keeps the 1 GOhm, and all 32 codes converge at
the three corners. The tail pull-ups were left out: with VBN at VSS in power-down every trim branch is off
and the tails carry only leakage, and before IBIAS flows their sources stay below the wells at VDD. EN
holds only the wells.
