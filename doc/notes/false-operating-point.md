# A false operating point at the start of a DC sweep

The pairs bench refused its first run at typical: the pairs did not steer fully, because at VD = -0.45 V
every tail carried 5.05 nA instead of 9.08 nA. The operating point that ngspice found there, after gmin
stepping, had VLG at 7 mV and the replica's mirror diode at 17 mV, while the replica's unit device still
carried 1.39 nA into that diode. Its currents do not add up, so it is not a solution of the circuit. The
same sweep with a starting guess for VLG and the diode found 9.08 nA, and the sweep from there was smooth.

Fix: gm_dc and pairs give `.nodeset` guesses for VLG and the replica's mirror diode, as the filter benches
do for their bias lines. The measurement refuses a pair that does not steer from one side to the other, and
that check caught it.
