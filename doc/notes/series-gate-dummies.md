# Row dummies failed LVS with gates in series

With the pair device drawn as two 3/6 um gates in series, LVS of palwell_gm found 62 sg13_hv_pmos in the
layout against 60 in the schematic, and two unmatched nets. Each row dummy had been drawn like a pair device,
with an uncontacted diffusion between its two gates. With every other terminal on VDD it extracted as two
devices in series through a floating node, and neither has source and drain on one net, so LVS kept both
instead of dropping them as shorted devices.

Fix: a dummy is drawn with one gate over the whole length, so it keeps the pair device's Activ and poly
outline and is one device with every terminal on VDD at every size. The 2/8, 2.5/10 and 3/12 um single gates
and 2 x 3/6 and 2 x 2/8 um in series then passed drc and lvs.
