# Model fitted to the current alone ran 1 % fast

The first fit of the tanh sum matched the gm_dc current only, over the whole ±450 mV sweep. Its residual was
under 0.1 % of the output swing, yet its slope at zero input was 1.3 % above the transistors' (gm on VBT,
typical, extracted palwell_gm). The filter's corner follows gm at zero, so the behavioural corner came out
1.04 % above the transistors at typical, 1.20 % at slow_cold and 0.72 % at fast_hot. These runs used
`signoff sim signoff/palwell.toml model` at commit 90d52d3.

Five pairs with one common width can't follow the small ripple of the measured gm exactly, so a fit that only
sees the current spends its freedom on the large-signal ends. The fit now takes the slope of the sweep as a
second residual, scaled by the peak gm, beside the current. The error of gm at zero fell to 0.9 % and the
corner error at typical to 0.63 % (same bench, working tree after 90d52d3). Weighting the slope 0.3 to 10 times
more moved the error at zero by less than 0.05 %, so the remaining part is the model's form, not the weight.
