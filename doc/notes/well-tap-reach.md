# Long pMOS plates failed LU.a with ntaps at their ends only

The first DRC run of palwell_ladder flagged 37 strips under LU.a, the largest distance from P+ Activ in an
NWell to an ntap (20 um). The rule is in the kit's maximal deck, which signoff runs as its extra deck, and not in
the main deck that our notes quote for LU.b. The middle strips of the 45 um TOPG plate and of both 56 um foot
rows were 22 to 28 um from the vertical ntaps at the row ends. The gm tail plate, 31 um long, stays inside the
rule with the same end taps.

Fix: each long plate got an ntap row along its source side, inside the well and 0.18 um clear of the strips'
pSD. The source risers cross it, which ties it for free, since the foot wells sit on their sources and the
mirror's sources are on VDD. The well grows by 0.66 um on that side. In the foot pair the two rows face each
other with their drains, so each ntap row lies on an outer side and the wells stay 1.8 um apart.

The same run found two pSD notches under 0.31 um (pSD.b). One was between plates of different length in one
well, so the row now has one pSD rectangle over all its plates. The other was between a ptap row under a VSS
rail and the ptap column that it meets, so the row now ends 0.4 um short of the column's pSD.
