// Behavioural models of the CITRA filter's active blocks, continuous time only
`include "constants.vams"
`include "disciplines.vams"

// FULLY DIFFERENTIAL AMPLIFIER
// outp follows inp. Two poles behind an ideal CMFB, a series output resistance, and each output
// compressed softly towards the swing limit on its own side of vocm.
module citra_amp(inp, inn, outp, outn, vocm);
    inout inp, inn, outp, outn, vocm;
    electrical inp, inn, outp, outn, vocm;
    electrical first, second;

    parameter real gain = 1000 from (1:inf);          // DC gain, V/V
    parameter real gbw = 150e6 from (0:inf);          // Hz
    parameter real pole2 = 1e12 from (0:inf);         // Hz
    parameter real rout = 1 from (0:inf);             // ohm a side
    parameter real cin = 0 from [0:inf);              // F, each input to ground
    parameter real vmax = 1.5;                        // V, highest output
    parameter real vmin = 0.1;                        // V, lowest output

    real tau1, tau2, half, up, down, swing_p, swing_n;

    analog begin
        tau1 = gain / (2 * `M_PI * gbw);
        tau2 = 1 / (2 * `M_PI * pole2);

        // DOMINANT AND SECOND POLE
        I(first) <+ V(first) - gain * V(inp, inn);
        I(first) <+ tau1 * ddt(V(first));
        I(second) <+ V(second) - V(first);
        I(second) <+ tau2 * ddt(V(second));

        // SOFT SWING LIMITS
        // tanh on each side of vocm keeps the small-signal gain at one around vocm
        half = V(second) / 2;
        up = max(vmax - V(vocm), 1e-3);
        down = max(V(vocm) - vmin, 1e-3);
        if (half > 0) begin
            swing_p = up * tanh(half / up);
            swing_n = -down * tanh(half / down);
        end else begin
            swing_p = down * tanh(half / down);
            swing_n = -up * tanh(half / up);
        end

        // OUTPUTS AND INPUTS
        I(outp) <+ (V(outp) - V(vocm) - swing_p) / rout;
        I(outn) <+ (V(outn) - V(vocm) - swing_n) / rout;
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
    end
endmodule

// V-I DIFFERENTIATOR
// C_M into the mirror's input node X, whose impedance is rx in series with lx. The current
// through C_M is mirrored by ratio into the output pins, which sink it. The mirror's own
// bandwidth is a single pole.
module citra_diff(vinp, vinn, ioutp, ioutn, vss);
    inout vinp, vinn, ioutp, ioutn, vss;
    electrical vinp, vinn, ioutp, ioutn, vss;
    electrical xp, xn, mp, mn;

    parameter real cm = 30e-12 from (0:inf);          // F a side
    parameter real rx = 50 from [0:inf);              // ohm
    parameter real lx = 0;                            // H
    parameter real ratio = 2;                         // mirror ratio N
    parameter real pole = 1e12 from (0:inf);          // Hz, the mirror's bandwidth

    real tau;

    analog begin
        tau = 1 / (2 * `M_PI * pole);

        // INPUT CAPACITORS AND X NODES
        I(vinp, xp) <+ cm * ddt(V(vinp, xp));
        I(vinn, xn) <+ cm * ddt(V(vinn, xn));
        V(xp, vss) <+ rx * I(xp, vss) + lx * ddt(I(xp, vss));
        V(xn, vss) <+ rx * I(xn, vss) + lx * ddt(I(xn, vss));

        // MIRROR
        I(mp) <+ V(mp) - ratio * I(xp, vss);
        I(mp) <+ tau * ddt(V(mp));
        I(mn) <+ V(mn) - ratio * I(xn, vss);
        I(mn) <+ tau * ddt(V(mn));
        I(ioutp, vss) <+ V(mp);
        I(ioutn, vss) <+ V(mn);
    end
endmodule

// BIAS
// VOCM as a fraction of the supply behind the divider's Thevenin resistance. iref sees 20 kohm
// to vss, so the bench reference has a DC path.
module citra_bias_model(vdd, vss, iref, vocm);
    inout vdd, vss, iref, vocm;
    electrical vdd, vss, iref, vocm;

    parameter real share = 0.25;
    parameter real rvocm = 40e3 from (0:inf);         // ohm
    parameter real rref = 20e3 from (0:inf);          // ohm

    analog begin
        I(vocm, vss) <+ (V(vocm, vss) - share * V(vdd, vss)) / rvocm;
        I(iref, vss) <+ V(iref, vss) / rref;
    end
endmodule
