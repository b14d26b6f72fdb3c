# Operating points and ramps of the mode benches

Four faults met while the power-down work was built, each in a `signoff sim` run of one bench at one corner
on the working tree before commit 7f8021b.

- The DAC bench and the model bench's block host found no operating point once the bias cell held the
  release detector and the bias mirror: gmin and source stepping failed at every code, and the transient
  operating point left VBN at 60 mV, so the DAC rows read a weight error of 1650 % and the model's corner
  was 41 % off. Fix: both hosts give the guesses of `benches/host.sp` for EN, DET, PDB, VBN, the tail lines
  and the bias mirror. Without them, 8 of 30 mismatch samples of gm_dc at slow_cold had no operating point
  either; with them all 30 ran.
- The first power-up run that ramped VDD and IBIAS together stopped with "Timestep too small" at the bias
  mirror's reference node. Below about 1.4 V the mirror's two diodes can not carry the reference current,
  and an ideal sink drove the node below ground. Fix: the bench's reference sink gives way near ground
  (its current times tanh(V/0.2 V)) and has 1 pF on its node.
- In power-down the operating point does not solve, since V1, OUTF and VLG float on their capacitors, and
  ngspice settles it by a short transient, after which the supply current decays for some 200 us (from 246 nA
  at the start to 3.8 nA at 100 us at slow_cold). Fix: the powerdown bench counts its figures from 0.2 ms on,
  where its VIN sweep starts.
- In the first PD pulse of the wakeup bench VDD and IBIAS ramped from zero, so the run began with a power-up
  and not from normal operation. Fix: the wake run starts from the operating point, and only the two
  power-up runs start cold.
