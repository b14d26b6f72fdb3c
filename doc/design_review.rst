Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who worked concrete
cases by hand. Findings R1 to R11 come from the first round and its recheck of the well bias. S1 and S2 come
from a second reading of the plan and the specification. C1 to C4 were seen in runs of the first transistor
circuit. The repair of C1 and C2 changed the ladder foot and top, and that revised plan was reviewed by a
reviewer who had only the specification and the plan, with hand calculation and small ngspice decks of its
own. Its findings are L1 to L3. Each row names the failing case, how bad it was, what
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
     - Pairs at IC 0.15 to 0.3 (W/L 0.25 at 4.5 nA), which widens each pair's transfer.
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

