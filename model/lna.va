`include "disciplines.vams"
`include "constants.vams"

// ports: rf_in, rf_out and their ground reference gnd
module lna_ds(rf_in, rf_out, gnd);
    inout rf_in, rf_out, gnd;
    electrical rf_in, rf_out, gnd;
    electrical xn;

    (* desc = "K1, in phase", units = "V/V" *)      parameter real k1r = 1.0;
    (* desc = "K1, quadrature", units = "V/V" *)    parameter real k1i = 0.0;
    (* desc = "K3, in phase", units = "V/V^3" *)    parameter real k3r = 0.0;
    (* desc = "K3, quadrature", units = "V/V^3" *)  parameter real k3i = 0.0;
    (* desc = "K5, in phase", units = "V/V^5" *)    parameter real k5r = 0.0;
    (* desc = "K5, quadrature", units = "V/V^5" *)  parameter real k5i = 0.0;
    (* desc = "input resistance, noiseless", units = "ohm" *)
        parameter real rin = 50.0 from (0:inf);
    (* desc = "output resistance, noiseless", units = "ohm" *)
        parameter real rout = 50.0 from (0:inf);
    (* desc = "frequency where ddt scales by j", units = "Hz" *)
        parameter real fc = 2.44e9 from (0:inf);
    (* desc = "noise figure from 50 ohm at 290 K", units = "dB" *)
        parameter real nf_db = 0.0 from [0:inf);

    localparam real z0 = 50.0;   // NF source resistance
    localparam real t0 = 290.0;  // NF reference temperature

    real src2, en2, x, x3, x5, p, q;

    analog begin
        // The source's 4 k T0 z0 reaches x through the z0-rin divider (k T0 z0
        // when matched); the added en2 at x then gives F = 1 + en2 / src2.
        src2 = 4.0 * `P_K * t0 * z0 * (rin / (z0 + rin)) * (rin / (z0 + rin));
        en2 = (pow(10.0, nf_db / 10.0) - 1.0) * src2;

        // matched input: v(rf_in) = A, the incident wave
        I(rf_in, gnd) <+ V(rf_in, gnd) / rin;

        // x with the input-referred noise
        V(xn, gnd) <+ V(rf_in, gnd) + white_noise(en2, "input");
        x = V(xn, gnd);
        x3 = x * x * x;
        x5 = x3 * x * x;

        // y = p + ddt(q) / (2 pi fc): a tone A cos(wt) near fc gives the
        // fundamental (K1 + 3/4 K3 A^2 + 5/8 K5 A^4) A, with K = kr + j ki
        // and v = Re{V exp(jwt)}
        p = k1r * x + k3r * x3 + k5r * x5;
        q = k1i * x + k3i * x3 + k5i * x5;

        // source 2 y behind rout: y across a 50 ohm load
        I(rf_out, gnd) <+ (V(rf_out, gnd) - 2.0 * (p + ddt(q) / (2.0 * `M_PI * fc))) / rout;
    end
endmodule
