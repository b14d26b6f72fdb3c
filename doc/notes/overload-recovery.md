# Overload recovery

The overload bench holds VIN at VDD for 1 ms, releases it into a 300 mVpp, 1 kHz tone, then holds it at
VSS for 1 ms and releases it again. The row asks VOUT to track the tone within 1 mV 500 us after each
release. Every attempt below is `signoff sim` of an exploration deck or of the overload bench, with the
leaves as schematic, at mid code, on the working tree before the commit named.

1. Correction cap alone (a 72-finger VBN copy, 1.3 IBIAS, in series with the correction stack) and an nMOS
   on the cap node that pulls VLG down once the node climbs to its threshold (before commit 94464c5). After
   the VDD release VOUT needed 573, 790 and 475 us (typical, slow_cold, fast_hot). VLG wound up to 1.72,
   1.85 and 1.57 V, because the ladder is pressed against VDD while V1 and OUTF sit near 2.4 V, so the
   spacing collapses to 1 mV and the servo pushes VLG up to the anti-windup's threshold. At slow_cold V1
   and OUTF then slewed for 300 us at 6 mV/us (the tail sum less gm3's share into 5.3 pF) while the ladder
   stayed pinned, and VLG took a further 300 us to come down.
2. VLG forced to its operating value, as a bound on what any servo fix can give: 471, 480 and 483 us. The
   slew back from near VDD alone uses most of the budget.
3. A wind-up guard that diverted the replica's wide device to VSS while the ladder top was out of
   saturation, through two inverters. The operating point failed at typical and slow_cold, as in the note
   on the bias detector, and the attempt was dropped.
4. A clamp of V1 and OUTF at two pMOS |Vgs| under VDD, set by three pMOS diodes: 431, 674 and 345 us. The
   clamp sits 0.2 to 0.6 V above the top of the input range, so the ladder was still pinned at slow_cold and
   VLG wound up to 1.8 V there.
5. A clamp from the ladder top (commit 1aa6f08): a pMOS with its source on W2P and its gate on TOPG conducts
   once XPO leaves saturation, and copies of its current are drawn from V1 and OUTF. V1 and OUTF then park
   where the ladder just reaches VDD and the spacing stays standing. At five times the sensing current VLG
   wound only to 1.06, 1.01 and 1.47 V.
   - At five times the sensing current and no offset: 257, 295 and 270 us after the VDD release, but THD at
     ss, 70 C, 3.0 V fell from -60.8 to -33.4 dBc (the `thd_hot_low_supply` row asks -35 dBc). There W2P
     comes within 146 mV of VDD at the 300 mVpp peaks, the sensing pMOS already carries a few nA, and its
     copies distort V1 and OUTF.
   - Two VBN fingers now take the first 3.6 nA of the sensing current, and THD there is -59.2 dBc.
     With that offset and five times the current, fast_hot needed 1000 us after the VDD release, since the
     ladder pinned harder before the clamp engaged and VLG wound up.
   - At ten times the current with the offset, and the sensing pMOS twice as wide: 262.9, 276.6 and 246.7 us
     after the VDD release and 402.8, 450.6 and 320.1 us after the VSS release, with the least pair margin
     from 100 us after a release 154.7 mV and the peak spacing after the VDD release 353, 312 and 410 mV
     against 304, 270 and 358 mV settled. The VSS release is now the longer one: it is the filter's own
     settling of a 0.9 V step, with the spacing steady.

The clamp's diode node is held at VSS while EN is low, because the W2P pull-up would otherwise make the
sensing pMOS draw current from V1 and OUTF during the hold (review finding P7).

An anti-windup nMOS on the cap node (attempt 1) was kept at first. The review of the changed plan showed in
small decks of its own that in power-down the correction stack charges that node from TOPG, so the nMOS
discharges VLG, to zero within 100 us at ff, 70 C and within 10 ms at typical, and most wake-ups would start
cold. With the clamp the anti-windup is not needed, and it was removed.
