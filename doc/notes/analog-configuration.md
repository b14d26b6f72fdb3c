# First CI run of the drawn core

The first clean-clone CI run with palwell_gm drawn ended in SIGNOFF FAIL for `signoff/palwell_gm.toml`. Its
gm_dc row failed because the configuration listed the bias, trim, ladder and servo as cells with no layout,
and a configuration of kind analog holds every listed cell to its layout. The same run left the pairs bench
out of `signoff/palwell.toml`, because no row used its figures.

Fix: the gm_dc and pairs decks include one host file, `benches/block.sp`, which brings the bias, trim, ladder
and servo netlists. The analog configuration lists palwell_gm alone and judges its extraction, while the
filter's configuration still supplies its own copies of all the blocks. The pair spacing and its spread
became rows of the project, so the pairs bench runs at every corner. The next clean-clone run passed.
