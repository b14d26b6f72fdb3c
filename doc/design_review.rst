Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who worked concrete
cases by hand. Findings R1 to R11 come from the first round and its recheck of the well bias. S1 and S2 come
from a second reading of the plan and the specification. C1 to C4 were seen in runs of the first transistor
circuit. The repair of C1 and C2 changed the ladder foot and top, and that revised plan was reviewed by a
reviewer who had only the specification and the plan, with hand calculation and small ngspice decks of its
own. Its findings are L1 to L3. D1 to D12 come from a later review of the drawn core and the whole landed
design, which read the netlists and the extracted core and ran short benches at the worst corner. D3, D4
and D12 were closed by the power-down and protection work. Its plan was reviewed before any circuit
existed (P1 to P4). The circuit departed from that plan in the bias detector, the correction branch and a
new overload clamp, and a reviewer who had only the specification and the changed plan checked it by hand
and with small ngspice decks of its own (P5 to P9). Each row names the failing case, how bad it was, what
was changed, and the row or run of this project that now covers it. A row marked *pending* is covered by work
that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ladder resting on a diode puts W2N near 0.7 V while the pair sources sit at 1.6 to 1.9 V, so every
       source-well junction is forward-biased at any corner with VIN = 1.0 V.
     - fatal
     - Ladder foot is a pMOS follower with its well on its source, plus a base rhigh segment.
     - ``well_bias`` and ``well_bias_hf`` at every corner.
   * - R2
     - A ladder driven by a current times rhigh tracks only UT. At fast_hot the spacing passes 1.6 pair widths
       and the linear range falls to about 50 mV.
     - fatal
     - Back-gate replica servo (wide device in W1P, unit device in W1N, shared gate and tail) forces the
       spacing from the pairs' own n.
     - ``linear_range`` and ``servo_stability`` at every corner, power-up in ``response``.
   * - R3
     - A ground-referenced ladder level drifts with temperature and sheet resistance: -30 to -80 mV of
       junction margin at ss, 0 C, 3.0 V with rhigh bcs.
     - serious
     - Foot follows OUTF, so the margin is ``|Vgs_f|`` - ``|Vgs_p|`` + I_L R_base at every input level.
     - ``well_bias`` at every corner, and the crossing runs in ``doc/records/crossings.md``.
   * - R4
     - Five weak-inversion pairs give at most 147 mV of linear range at 0 C with n = 1.36.
     - serious
     - Pairs at IC 0.15 to 0.3 (W/L 0.25 at 4.5 nA, now W/L 0.2 at 5 nA after D2), which widens each pair's transfer.
     - ``linear_range`` at every corner, and the tt 0 C crossing run.
   * - R5
     - The untrimmed spread needs x1.39 to x1.44 of tail current at slow_cold, beyond the DAC's x1.25.
     - serious
     - Servo removes the spacing term, gm target includes node capacitance, IBIAS from a 1 GOhm source.
     - ``corner_supply`` and ``corner_untrimmed`` at every corner, ``function_typical``.
   * - R6
     - A model on DC gm and bare 5 pF sits 4.5 to 5.3 % above the transistors.
     - serious
     - Model takes input, output and gate-to-well capacitance and the mirror pole from block runs.
     - ``model_corner`` at every corner (``model`` bench).
   * - R7
     - Single 0.3/10 um mirror and tail devices sit at IC 0.7 to 1.9 and give about 12 mV of offset sigma.
     - moderate
     - Mirror and tails as series stacks of 10 um segments, each its own instance.
     - ``offset`` (30 samples).
   * - R8
     - A servo output below 1.5 V cannot bias a top pMOS whose drain is at W2P, which then sits in triode.
     - serious
     - VLG drives an nMOS whose current, with a copy of IBIAS, flows in a pMOS diode mirrored into W2P.
     - ``servo_stability``, ``servo_range``, ``linear_range`` at every corner, and the ss 70 C 3.0 V wcs
       crossing run.
   * - R9
     - Wells that follow VIN couple the input into V1 and OUTF through gate-to-well capacitance, with zeros
       near 30 to 43 kHz.
     - serious
     - Foot and replica gates follow OUTF, so the OUTF gates are bootstrapped. Since C2 the foot follows
       the mean of V1 and OUTF, which still keeps VIN off every well (L3).
     - ``function_typical``, ``function``, ``well_bias``, and ``model_corner``, whose model carries the
       gate-to-well capacitance.
   * - R10
     - With the ladder current set by the servo alone, a 10 % IBIAS step moves the spacing by about 1.5 mV,
       the size of the solver's error.
     - serious
     - Ladder's nominal current is half a copy of IBIAS, so the step is a real disturbance.
     - ``servo_stability``.
   * - R11
     - The replica balance is not ln(ratio) nUT in moderate inversion, and an untrimmed replica tail drifts
       against the pairs over the trim range.
     - moderate
     - Unit replica device at a pair device's current, replica tail a pair tail on VBT, ratio chosen in
       the gm_dc bench.
     - ``linear_range`` at every corner, and codes 0 and 31 in ``doc/records/trim_ends.md``.
   * - S1
     - At 300 mVpp near 5 to 6.4 kHz, VIN - OUTF reaches about 190 mV. In gm1's pair -2 the VIN device sits
       in W2N and carries most of the current, so the pair source rises against the lowest well. With the
       budget's 100 mV static margin that junction goes forward, and the 1 kHz run does not see it.
     - serious
     - The foot follower and base segment give a 1 kHz margin near 330 mV at typical and 260 mV at
       slow_cold, which leaves room for the high-frequency swing. The 3.0 V ceiling is checked by the trim
       bench's supply and temperature runs.
     - Project row ``well_bias_hf`` (300 mVpp at 6.4 kHz) at every corner.
   * - S2
     - A DAC with two branches swapped still contains all 32 currents, so the code search finds a code that
       meets the corner rows and the mid-code rows are unchanged. A wrong weight on the VBQ side alone
       changes Q at some codes.
     - moderate
     - Operating-point sweep of all 32 codes through real transconductor tails on VBT and VBQ.
     - Project rows ``trim_low_end``, ``trim_high_end``, ``trim_weights``, ``trim_monotonic`` and
       ``trim_ratio`` at every corner, and the planted trim-weight fault, which ``trim_weights`` catches.
   * - C1
     - THD at 300 mVpp and 1 kHz at ff, 70 C, 3.0 V was -38.6 dBc, and -39.6 dBc at ss, 70 C, 3.0 V. The
       strong-inversion foot follower (``|Vgs|`` 1.16 V hot) and a top mirror at IC 20 left W2P 0.14 V from
       the supply, while the junction margin grew from 177 mV cold to 440 mV hot.
     - serious
     - Foot followers at IC 0.3 with the pairs' length, so the margin rests on the base drop, and a top
       mirror at IC 1. THD -64.4 dBc at ff, 70 C, 3.0 V on the schematic.
     - Project rows ``thd_hot_low_supply`` (and its stretch), ``well_bias_hot_low_supply`` and
       ``well_bias_hf_hot_low_supply``, at vdd = 3.0 and temp = 70 at every corner.
   * - C2
     - gm fell early on the positive side: 164.3 mV of range at slow_cold. The pairs' sources follow the
       input common mode while the wells followed INN, so n and K changed across the sweep.
     - moderate
     - Ladder foot on the mean of V1 and OUTF. The replica on OUTF still tilts the DC sweep, and the stretch
       row stays missed after three recorded attempts.
     - ``linear_range`` at every corner, ``linear_range_mismatch`` (30 samples), the trim-end record.
   * - C3
     - The slow_cold power-up stalled with "Timestep too small" under the default truncation error, and the
       cause was not known.
     - moderate
     - Traced to a Newton failure when the last mirror turns on, not a circuit event. trtol=1 stays. Pair
       junctions go forward only before the bias is up, carrying at most the tail's current.
     - ``response`` powers up in two orders at every corner and prints ``powerup_margin_mv``.
   * - C4
     - The replica ratio was chosen by range, and the spacing against a pair's own transfer width was not
       known at any corner.
     - minor
     - A bench of the five pairs apart gives the width, the mean spacing and its spread at each corner.
     - ``pairs`` bench at every corner (figures only), and the README.
   * - L1
     - gm1's pair -2 loses junction margin above 6 kHz, down to about 130 mV at ss, 0 C, 3.0 V, wcs and the
       top code, while the new hot-supply row runs only at 70 C.
     - moderate
     - The well margin is held at 6.4 kHz and 20 kHz at every corner, at 3.0 V and 70 C, and at code 31.
       Simulated: 134 to 140 mV at slow_cold.
     - ``well_bias_hf``, ``well_bias_hf_hot_low_supply``, ``well_bias_hf_top_code``.
   * - L2
     - If the IBIAS copy alone set the nominal ladder current, the servo, which can only add current, could
       not lower it at slow_cold with wcs rhigh.
     - moderate
     - The copy is half of IBIAS, so the correction has room both ways. VLG settles at 0.82 to 0.97 V over
       the corners, and the servo bench steps IBIAS up and back down.
     - ``servo_range`` (VLG 0.6 to 1.4 V) and ``servo_stability`` for both steps, at every corner.
   * - L3
     - Gates on OUTF with their wells on the mean inject half of V1 - OUTF into OUTF, a zero near 185 kHz.
       The 20 kHz rejection is not affected, but a model that grounds the gate-to-well capacitance is off by
       0.8 % in the corner.
     - minor
     - The model refers the gate-to-well capacitance to the mean of V1 and OUTF, scaled by the wells' own
       gain, both measured in the block runs of the model bench.
     - ``model_corner`` at every corner.
   * - D1
     - The pair row was nested (P2 P1 P0 M1 M2 | M2 M1 P0 P1 P2), so the two devices of a pair sat 5.0 to
       45.4 um apart and a linear gradient of 20 mV/mm put about 0.9 mV on pair 2, bending the spacing.
     - serious
     - Each pair's two devices side by side in the same order, dummies at the row ends, every device in its
       own well. The separation is 5.04 um for every pair, traced through the GDS.
     - ``pair_separation_spread`` (at most 0.1 um) in ``signoff/palwell_gm.toml``; LVS with the well-merge fault.
   * - D2
     - ``linear_range_mismatch`` ran at typical only. At slow_cold sample 2 gave 139.3 mV against 150 mV
       with 2/8 um pairs.
     - serious
     - Pairs of 2/10 um, the servo replica at 24 units of 1/5 um and the tails 11 % up, after the attempts
       in the note on the linear range under mismatch. Least sample 162.8 mV at slow_cold and 175.7 mV at
       typical (gm_dc, 30 samples, extracted, commit 3fb77b3).
     - ``linear_range_mismatch`` at typical and slow_cold.
   * - D3
     - VIN held at 3.0 V for 1.5 ms at slow_cold winds VLG up to 2.445 V. On release the spacing overshoots
       to 398 mV, VOUT takes 941 us to settle within 1 mV and a gm3 pair junction goes 113 mV forward.
     - serious
     - A cap on the correction current (P3) and a clamp that parks V1 and OUTF near the top of the input
       range once the ladder top leaves saturation, so the spacing stays standing and the servo does not wind
       up far. Attempts are in the note on overload recovery.
     - ``overload_recovery`` (at most 500 us) and ``overload_well_bias`` at every corner; the overload bench
       prints the peak ladder current and the spacing after each release.
   * - D4
     - A pair junction goes 266 to 393 mV forward at every power-up before the ladder carries current.
     - moderate
     - Wells at VDD (EN low) until a bias detector sees IBIAS flowing into the VBN diode; the tails, VBN
       copies, carry only leakage until then.
     - ``powerup_well_bias`` (from VDD at 3.0 V on, both orders) at every corner.
   * - D5
     - Both end strips of the tail plate belonged to pair 2's tail and both end strips of the mirror were diode
       strips, so edge effects fell on one branch.
     - moderate
     - A tied-off dummy strip at each end of both plates, and a ptap strip at the same distance on both sides
       of the mirror.
     - The drawn cell, DRC and LVS of ``signoff/palwell_gm.toml`` (no figure counts the dummies).
   * - D6
     - Extracted INP-OUT 5.39 fF against INN-OUT 1.17 fF, DP-OUT 9.62 fF, and SP2 had 7.31 fF to the VDD
       rail.
     - moderate
     - Tracks DP, VSS, OUT, VSS, INP, VSS, INN, VSS, DP and OUT risers 2 um apart, source tracks clear of
       the rails. INP-OUT 0.08 fF, INN-OUT 0.69 fF, DP-OUT 0.27 fF, largest source to VDD 0.35 fF (rules
       bench on commit 3fb77b3).
     - Figures of the ``rules`` bench in every sign-off of ``signoff/palwell_gm.toml`` (no row), and the
       rejection at 100 kHz in the datasheet.
   * - D7
     - One contact and one Via1 on each well tap, one contact on each pair gate, one ptap strip 7 to 50 um from
       the signal wells.
     - moderate
     - A tap strip with four contacts and two Via1 on every well, two gate contacts on every pair device, ptap
       strips in every gap between wells and on both sides of the mirror.
     - ``latchup_tie_distance`` and ``wide_line_space``; the cut counts are drawn, not measured by a row.
   * - D8
     - The offset bench measured OUTF - VIN, leaving out the follower's mismatch and its level shift.
     - minor
     - The bench measures VOUT - VIN and prints the follower's shift VOUT - OUTF.
     - ``offset`` (30 samples); the shift at every corner in the datasheet figures record.
   * - D9
     - No corner in Hz from ``make filter``, no word of the kit when PDK_ROOT is wrong, no results table in the
       README, and no pin order, kit libraries, power per corner, passband gain or IBIAS compliance in the
       datasheet.
     - minor
     - The trim bench prints the chosen code and its corner in Hz, make and CI check the kit under PDK_ROOT
       first, the README opens with the design and its results, and the datasheet has the user's items.
     - ``tests/test_kit.py``; the datasheet figures record.
   * - D10
     - The noise bench swept ``dec 20`` from 10 Hz, whose last point is 4467 Hz, so the integral was 5 % low
       and moved with the grid.
     - minor
     - A linear grid from 10 Hz to 5 kHz that lands on both band edges, fine enough that doubling it moves
       the figure by less than 1 %.
     - ``noise`` at every corner, and the note on the noise grid.
   * - D11
     - The model records were compared with the transistors at 300 mVpp, 1 kHz and typical only.
     - serious for the records
     - A transistor point at each record's extremes, at typical and the worst corner, with the
       difference beside it and every region over 3 dB marked.
     - The model records (``make model-thd``, ``model-trim``, ``model-spectrum``).
   * - D12
     - The second power-up of the response bench keeps every vector (195 MB at slow_cold, 487 s).
     - minor
     - The save list is given again after the reset, and holds only what the figures read.
     - ``response`` at every corner.
   * - P1
     - With PD high and the wells at VDD, each ladder foot with its gate on V1 or OUTF at 0.9 V conducts
       0.46 to 1.38 uA through its base segment, against a 10 nA budget.
     - serious
     - An nMOS switch in the drain of each foot follower, open while EN is low.
     - ``standby`` and ``standby_well_bias`` at every corner, with V1 and OUTF started at 0, 0.9 V and
       VDD - 1 V; the planted foot-switch fault, which ``standby`` catches.
   * - P2
     - Sinking IBIAS at the pin keeps 114 nA flowing at 70 C, and an ideal source with 1 GOhm into an open pin
       runs to 114 V.
     - serious
     - A series switch opens the pin from the VBN diode and an nMOS pulls VBN to VSS. Every bench feeds IBIAS
       from a cascoded pMOS mirror from VDD, so the opened pin runs into the mirror's compliance.
     - ``standby``, which counts the IBIAS pin's current with the VDD pin's.
   * - P3
     - A fixed clamp on VLG does not bound the ladder: at 1.4 V the correction asks for about 820 nA against a
       281 nA ceiling, and a lower clamp cuts into the slow corner's operating point.
     - serious
     - The correction stack returns through a 72-finger VBN copy (1.3 IBIAS), in triode at the 0.25 to 1.04
       IBIAS that the corners need. The cap alone still let VLG wind to 1.70 to 1.85 V and recovery took up
       to 790 us, so the overload clamp of D3 was added.
     - ``overload_recovery`` and ``overload_well_bias``; the peak ladder current printed by the overload bench.
   * - P4
     - A floating VLG keeps 32 to 77 nA in the correction stack in power-down, and a grounded VLG must slew
       back on wake-up with the ladder at half current.
     - serious
     - With VBN at VSS the cap's VBN copy is off, so the correction branch is open and VLG keeps its charge
       (no separate switch). The plan's release at 60 % of the ladder's IBIAS copy could not be built: with
       EN fed back through the tails, the servo and VLG, ngspice found no operating point at any corner. A
       detector on the bias current itself releases EN instead (note on the bias detector).
     - ``wakeup_time`` (at most 1 ms), ``wakeup_well_bias`` and ``powerup_well_bias`` at every corner.
   * - P5
     - A first anti-windup nMOS on the cap node was charged up through the correction stack in power-down and
       discharged VLG, to zero within 100 us at fast_hot and 10 ms at typical (reviewer's decks), so most
       wake-ups would start cold.
     - serious
     - The anti-windup device was removed; the overload clamp bounds the wind-up. VLG holds in power-down,
       with only the stack's gates and the servo's off devices on it.
     - ``wakeup_time`` and ``wakeup_well_bias``. A wake-up after a power-down long enough for VLG to leak
       away starts as the power-up runs do, with VLG at zero, which ``powerup_well_bias`` covers.
   * - P6
     - The DC sweep that justified the release on bias alone was run at slow_cold only. At fast_hot the cold
       start lacks 68 % of the ladder current, against 33 % at slow_cold.
     - moderate
     - The sweep was repeated at fast_hot at 3.6 and 3.0 V (note on the bias detector). The power-up runs
       give the transient figure at every corner.
     - ``powerup_well_bias`` at every corner.
   * - P7
     - While EN is low with IBIAS flowing, the pull-up holds W2P at VDD, the clamp's sensing pMOS would
       conduct, and the clamp would draw 12 to 34 nA from V1 and OUTF (reviewer's decks).
     - minor
     - The clamp's diode node is held at VSS while EN is low.
     - ``wakeup_time``, ``powerup_well_bias``.
   * - P8
     - The bench's IBIAS mirror runs from VDD, so IBIAS can not arrive before VDD.
     - minor
     - None yet. The two orders simulated are IBIAS 200 us after VDD and both ramped together; an IBIAS
       that arrives first from another supply is not simulated.
     - open
   * - P9
     - The plan said the PD pin drives two gates, and listed four.
     - minor
     - The pin drives gates only: the PDB inverter, the VBN pull-down and the VOUT hold. The datasheet lists
       them.
     - The datasheet's pin table.
