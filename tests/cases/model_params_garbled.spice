.model palwell_gm_t palwell_gm i1=9.636521e-09 i2=9.199383e-09 i3=9.06181Oe-09 i4=8.935506e-09 i5=8.663948e-09 d1=-2.219112e-01 d2=-1.070378e-01 d3=7.589208e-03 d4=1.229214e-01 d5=2.377282e-01 w=8.545645e-02 go=1.850048e-10 fmirror=1.874609e+05 cin=8.334216e-15 cdiff=1.456605e-14 cgw=1.158700e-13 kwell=1.004420e+00 cout=3.469031e-14 vout0=9.000000e-01
.model palwell_gm_q palwell_gm i1=3.972276e-09 i2=3.788739e-09 i3=3.771898e-09 i4=3.761221e-09 i5=3.664244e-09 d1=-2.222217e-01 d2=-1.085414e-01 d3=4.900971e-03 d4=1.203540e-01 d5=2.369578e-01 w=7.901173e-02 go=7.403465e-11 fmirror=1.211371e+05 cin=8.284602e-15 cdiff=1.130350e-14 cgw=1.161679e-13 kwell=1.004420e+00 cout=3.467104e-14 vout0=9.000000e-01
.param c1=5.054728e-12 c2=5.054688e-12
