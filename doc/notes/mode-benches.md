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

## The DAC bench's time (after commit b969314)

CI's clean-clone run of commit b969314 took 28.6 min (1718 s), close to the 30 minutes that the issue
allows; the filter's rows took 1168 s and its planted faults 512 s. The DAC bench at slow_cold took 376 s (and 510 s again in the trim_weight fault): each of its 32 operating points
needed ngspice's dynamic gmin stepping, about 12 s each. Three attempts, each run on four codes at
slow_cold from the deck that CI had written:

- A DC sweep of one code voltage, the trim pins made from it by behavioural sources, took 5 min 22 s for the
  32 codes and gave code 5 a tail current of 0.12 nA against 7.2 nA beside it, so the trim_monotonic and
  trim_ratio rows missed. Not kept.
- ngspice's true gmin stepping (`gminsteps=3` or `30`) and source stepping alone (`gminsteps=0`) each
  took longer and reached a second solution, VBT at 2.657 V against 2.029 V, with VBN at 51 mV and the
  release detector off. It is not a state of the circuit: ammeters on every device at VBN show 80.8 nA
  flowing into the trim cell's gates and 2.87 nA into each of two 55-finger gates at 51 mV, against
  1e-16 A or less in the other solution. It is the same false state that the transient operating point
  found in the first fault above. Not kept.
- Guesses for the IBIAS switch's two ends, the detector's inverters, the mirror's output cascode and the two
  tail lines cut four codes from 74.5 s to 33.2 s, with the same VBT at every code to 10 uV. Kept, in
  `benches/dac.sp`. Guesses for every node of the trim and transconductor stacks, taken from a solved
  point, cut them to 7.1 s, but hold some 200 levels of one corner, and were not kept.

The rows that read the longest runs are also listed first among the project's rows in `signoff/palwell.toml`,
since CI started the benches in the order of the rows that read them.

Result: the clean-clone run of commit c7da708 took 20.6 min (1238 s): the filter's rows 919 s and its
planted faults 281 s, against 1168 s and 512 s on b969314, with the same figure in every row.
