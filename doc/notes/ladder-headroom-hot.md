# Ladder top out of headroom at 3.0 V and 70 C

At ff and 70 C with a 3.0 V supply, THD at 300 mVpp and 1 kHz was -38.6 dBc, and -39.6 dBc at ss, 70 C,
3.0 V, against -63.4 dBc at fast_hot (3.6 V). W2P swung 2.707 to 2.859 V, half the swing of the other taps.

Cause: the foot follower (1/10 um at 300 nA) ran in strong inversion, so its |Vgs| was 1.16 V at ff and
70 C while the pairs' |Vgs| fell with temperature. The junction margin grew from 177 mV cold to 440 mV hot,
the spacing widens with temperature too, and the ladder top was left about 0.14 V for a top mirror at IC 20
that needed 0.3 V.

Fix: the foot followers now run at IC 0.3 with the pairs' gate length (45/6 um at 200 nA), so |Vgs_f|
tracks |Vgs_p| and the margin rests on the base drop, which the servo keeps in proportion to the spacing.
The top mirror runs at IC 1 (10/10 um diode, 20/10 um output) and saturates with about 0.15 V.

| Base segment (each of two) | gm_dc at slow_cold / typical / fast_hot | THD at ff 70 C 3.0 V | Least margin over the 1 kHz swing, slow_cold / ff 70 C 3.0 V |
|---|---|---|---|
| 800 um | 174.3 / 184.8 / 201.3 mV | -63.1 dBc | 104 / 160 mV |
| 1400 um (kept) | 176.1 / 188.1 / 207.3 mV | -64.4 dBc | 218 / 317 mV |
| 2000 um | 177.2 / 190.2 / 211.3 mV | -44.0 dBc | 342 / 474 mV |

Each figure is from `signoff sim` of the schematic with the foot on the mean of V1 and OUTF and 1.5/6 um
pairs. With 1400 um, ss at 70 C and 3.0 V gave -61.6 dBc. The cases stay as rows of the project at
vdd = 3.0 and temp = 70: THD and its stretch, and the well margin at 1 kHz, 6.4 kHz and 20 kHz.
