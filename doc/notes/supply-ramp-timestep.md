# The 1 ms supply ramps stopped on a time step too small with every leaf extracted

With every leaf simulated from its extraction, the runs in which VDD and IBIAS ramp together over 1 ms
stopped with ngspice's "Timestep too small ... trouble with node ibd": the response bench at typical
(0.637 ms) and the wakeup bench at typical and slow_cold (0.637 and 0.770 ms), in `signoff run
signoff/palwell.toml` on commit 1221656. Node ibd is the reference of the benches' IBIAS mirror in `benches/host.sp`. The tables of a copy of
the slow_cold deck show the moment. The release detector's DET falls through the first inverter's threshold
with VDD near 2.2 V, DETB and DETC switch, and the tails and the ladder start. The runs with IBIAS 200 us after
VDD did not stop. With the schematics of the leaves in place of their extractions, the same deck ran to its
end. With any one of the ladder, servo, bias, trim or follower back to its schematic it ran too, while
palwell_gm or palwell_cap back to schematic did not help. No single leaf was the cause.

Copies of the ramp runs (the decks of `signoff sim` at each corner, with only the ramp run kept) tried the
solver and the bench's source. Each line gives the cases run and where each stopped.

| Change | Result |
|---|---|
| 10 pF in place of 1 pF on ibd | response typical ran; wakeup slow_cold stopped at 0.733 ms |
| 100 pF on ibd | wakeup slow_cold stopped at 0.669 ms |
| itl4 = 100, alone and with reltol = 1e-3; maxord = 2; trtol = 7; abstol = 1e-11; vntol = 1e-5 | wakeup slow_cold stopped at 0.733 or 0.770 ms |
| gmin = 1e-11 | ran at response fast_hot and slow_cold; stopped at wakeup typical, slow_cold and fast_hot and at response typical |
| at most 0.5 us a step | ran at every corner of the response bench and at wakeup typical and fast_hot; wakeup slow_cold stopped at 0.770 ms |
| at most 0.5 us a step and gmin = 1e-11 | ran at wakeup slow_cold; response slow_cold stopped at 0.770 ms |
| at most 0.2 us a step | wakeup slow_cold stopped at 0.770 ms |
| the reference sink's tanh(V/0.05 V) | ran at typical and at wakeup slow_cold; both fast_hot runs stopped near 0.47 ms |
| the reference sink's tanh(V/0.1 V) | ran at response typical; wakeup typical and slow_cold and both fast_hot runs stopped |
| 1 pF on the IBIAS pin | ran at typical; wakeup slow_cold stopped at 0.778 ms, both fast_hot runs near 0.50 ms |
| trapezoidal, at most 0.5 us a step | wakeup slow_cold stopped at 0.770 ms |
| trapezoidal, at most 0.2 us a step | ran at every corner of the wakeup bench and at response typical and fast_hot; response slow_cold was stopped after 20 min, too long for CI |

Fix: the response bench's ramp run takes at most 0.5 us a step, and the wakeup bench's ramp run uses the
trapezoidal method with at most 0.2 us a step, in place of gear at 1 us. Each was run at the three corners
with `signoff sim` or a copy of its deck before it was kept. The circuit, the source and every other run
are unchanged. The cost is time: in the copies the wakeup ramp run took 499 s at slow_cold, and in `signoff
sim` the response ramp run took 8.8 min at slow_cold.
