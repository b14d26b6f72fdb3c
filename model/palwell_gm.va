// palwell_gm: five back-gate shifted pMOS pairs summed into one output through an nMOS mirror
`include "disciplines.vams"
`include "constants.vams"

module palwell_gm(inp, inn, out, wa, wb);
    inout inp, inn, out, wa, wb;
    electrical inp, inn, out, wa, wb;
    electrical mirror;

    // PAIRS
    parameter real i1 = 9n from [0:inf);     // tail current of each pair
    parameter real i2 = 9n from [0:inf);
    parameter real i3 = 9n from [0:inf);
    parameter real i4 = 9n from [0:inf);
    parameter real i5 = 9n from [0:inf);
    parameter real d1 = -0.12;               // offset of each pair, V+ - V- where it is balanced
    parameter real d2 = -0.06;
    parameter real d3 = 0;
    parameter real d4 = 0.06;
    parameter real d5 = 0.12;
    parameter real w = 0.045 from (0:inf);   // transfer width of one pair

    // OUTPUT
    parameter real go = 0 from [0:inf);      // output conductance about vout0
    parameter real vout0 = 0.9;
    parameter real fmirror = 200k from (0:inf);

    // CAPACITANCE
    parameter real cin = 0 from [0:inf);     // each input to ground
    parameter real cdiff = 0 from [0:inf);   // input to input, through the pair sources
    parameter real cgw = 0 from [0:inf);     // each input to the wells
    parameter real kwell = 1;                // well swing over the mean of wa and wb
    parameter real cout = 0 from [0:inf);

    // the mirror's node holds its current over iscale, to keep it near one volt
    parameter real iscale = 100n from (0:inf);

    real vd, near, far, well;

    analog begin
        vd = V(inp, inn);

        // far side: drains on out; near side: drains on the mirror diode
        far = 0.5 * (i1 * (1 + tanh((vd - d1) / w)) + i2 * (1 + tanh((vd - d2) / w)) + i3 * (1 + tanh((vd - d3) / w))
                     + i4 * (1 + tanh((vd - d4) / w)) + i5 * (1 + tanh((vd - d5) / w)));
        near = i1 + i2 + i3 + i4 + i5 - far;

        // MIRROR
        I(mirror) <+ iscale * V(mirror) - near;
        I(mirror) <+ ddt(iscale * V(mirror)) / (`M_TWO_PI * fmirror);

        // OUTPUT
        I(out) <+ iscale * V(mirror) - far + go * (V(out) - vout0);
        I(out) <+ ddt(cout * V(out));

        // INPUTS
        well = kwell * 0.5 * (V(wa) + V(wb));
        I(inp) <+ ddt(cin * V(inp) + cgw * (V(inp) - well));
        I(inn) <+ ddt(cin * V(inn) + cgw * (V(inn) - well));
        I(inp, inn) <+ ddt(cdiff * V(inp, inn));
    end
endmodule
