# Row dummy's supply drop collided at 2/8 um

Drawn for 2.5/10 um pair devices, palwell_gm passed DRC. With the constants set to 2/8 um it failed M1.b
and V1.a. Each row dummy took VDD down from the centre of its source row, a position that moves with the
device width. At 2/8 um the right dummy's drop fell 0.05 um from a join drop of the mirror below, and the
left one's Via1 overlapped the Via1 of the tail well's left tie on the VDD rail.

Fix: the dummy's terminals meet on a bar at the top of its well, and the drop to VDD runs 0.3 um outside
the well edge, which sits at a fixed distance from the end ptap and the DP column whatever the width. The
tail plate is also kept at least 0.5 um right of the first well, so that its left tie stays clear of that
drop.
