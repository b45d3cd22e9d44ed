// okadualband.va: the behavioural model of okadualband, the dual-band 24/60 GHz receive input
// with its self-calibrating bias, for system simulation in place of the transistors.
// Compiled by OpenVAF (make model -> build/model/okadualband.osdi). Continuous-time constructs
// only: OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly, so the model has
// none of them (and no @ events); thresholds are smooth tanh steps, delays first-order lags.
// The parameters default to the tt figures of the transistor runs named beside them; the model
// bench (benches/model_bench.py) fits them at every corner and overrides them on the instance.
// docs/model.md states the equations and how far the model agrees with the transistors.

`include "constants.vams"
`include "disciplines.vams"

// One pole pair of a rational (vector) fit, realised on two internal nodes nr, ni that carry the
// scaled state y = |p| x of  dx/dt = p x + u,  p = 2 pi (sig + j f),  scale = |p| / 2 pi:
//   dyr/dt / |p| = (sig yr - f yi) / scale + u,   dyi/dt / |p| = (f yr + sig yi) / scale
// Its share of the fitted function is 2 Re(rho y) = 2 (rho_re yr - rho_im yi), rho = residue / |p|.
// A real pole (f = 0) takes one slot with half its residue; an unused slot has rho = 0.
`define POLE_PAIR(nr, ni, u, sig, f) \
    I(nr) <+ ddt(V(nr)) / (`M_TWO_PI * sqrt(sig * sig + f * f)) \
             - (sig * V(nr) - f * V(ni)) / sqrt(sig * sig + f * f) - (u); \
    I(ni) <+ ddt(V(ni)) / (`M_TWO_PI * sqrt(sig * sig + f * f)) \
             - (f * V(nr) + sig * V(ni)) / sqrt(sig * sig + f * f);
`define PAIR_OUT(nr, ni, rre, rim) (2 * ((rre) * V(nr) - (rim) * V(ni)))

// ===========================================================================================
// okadualband_rx: the receive path RFIN -> RFOUT after calibration, unilateral (S12 = 0).
//   input:      I(rfin) = Y_in(s) V(rfin) + i_n            Y_in(s) = y_g + y_c s + sum_k pairs
//   gain:       z = H(s) (V(rfin) + v_n)                   H(s)    = h_d + sum_k pairs
//   compression: w = z / v_sat,
//               y = v_sat tanh(w + k3 w^3 / (1 + w^2))     (small signal: y = z + (k3 - 1/3) z^3 / v_sat^2)
//   output:     I(rfout) = Y_out(s) (V(rfout) - y) - y / r_port,  Y_out(s) = o_g + o_c s + sum_k pairs:
//               into r_port (50 ohm) V(rfout) = y, so the law acts on the output voltage across the
//               port (as the transistors compress at stage two's output); into other loads the
//               output impedance is 1 / Y_out(s).
// With 50 ohm ports S11, S22 follow from Y_in, Y_out and S21 = H(s) (1 + S11), so the transistors
// give Y_in = (1 - S11) / ((1 + S11) R0), Y_out = (1 - S22) / ((1 + S22) R0), H = S21 / (1 + S11).
// Noise at the input, uncorrelated: a series voltage v_n = v_w + tau_n dv_f/dt (v_w, v_f white: PSD
// vn_psd + vn60_psd (f / 60 GHz)^2, tau_n = 1 / (2 pi 60 GHz); the f^2 part is the rise of the
// transistors' NF towards 60 GHz) and a white shunt current i_n (PSD in_psd):
//   F = 1 + ((vn_psd + vn60_psd (f/60 GHz)^2) / |(1 + S11)/2|^2 + in_psd R0^2) / (4 k T0 R0)
// (plus the load's own share, as in the transistors' decks). The sources are silent in transient.
// Defaults: the tt fit of the model bench, run build/runs/A_model_tt (2026-12-23 00:53 UTC,
// schematic with the extracted core; docs/model.md has the agreement at the five corners).
// ===========================================================================================
module okadualband_rx(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical h1r, h1i, h2r, h2i, h3r, h3i, h4r, h4i, h5r, h5i, h6r, h6i;   // gain fit states
    electrical y1r, y1i, y2r, y2i, y3r, y3i, y4r, y4i, y5r, y5i, y6r, y6i;   // input fit states
    electrical o1r, o1i, o2r, o2i, o3r, o3i, o4r, o4i, o5r, o5i, o6r, o6i;   // output fit states
    electrical nvn;                                                          // series input noise, white
    electrical nvf;                                                          // series input noise, rising with f

    // ---- gain H(s): constant and six pole slots (sig, f in Hz; rho = residue / |pole|, V/V)
    parameter real h_d = 0.006603689;                     // V/V, constant term of H
    parameter real h1_sig = -4.015538e+09 from (-inf:0);  // Hz, gain slot 1: Re(pole) / 2 pi
    parameter real h1_f = 6.40117e+10 from [0:inf);       // Hz, gain slot 1: Im(pole) / 2 pi
    parameter real h1_rre = -0.3171542;                   // V/V, gain slot 1: Re(residue) / |pole|
    parameter real h1_rim = -0.1440637;                   // V/V, gain slot 1: Im(residue) / |pole|
    parameter real h2_sig = -7.313917e+08 from (-inf:0);  // Hz, gain slot 2: Re(pole) / 2 pi
    parameter real h2_f = 0 from [0:inf);                 // Hz, gain slot 2: Im(pole) / 2 pi
    parameter real h2_rre = -0.3570305;                   // V/V, gain slot 2: Re(residue) / |pole|
    parameter real h2_rim = 0;                            // V/V, gain slot 2: Im(residue) / |pole|
    parameter real h3_sig = -1.351572e+10 from (-inf:0);  // Hz, gain slot 3: Re(pole) / 2 pi
    parameter real h3_f = 4.629385e+10 from [0:inf);      // Hz, gain slot 3: Im(pole) / 2 pi
    parameter real h3_rre = 3.250693;                     // V/V, gain slot 3: Re(residue) / |pole|
    parameter real h3_rim = 1.49157;                      // V/V, gain slot 3: Im(residue) / |pole|
    parameter real h4_sig = -2.550688e+10 from (-inf:0);  // Hz, gain slot 4: Re(pole) / 2 pi
    parameter real h4_f = 2.535456e+10 from [0:inf);      // Hz, gain slot 4: Im(pole) / 2 pi
    parameter real h4_rre = -17.55093;                    // V/V, gain slot 4: Re(residue) / |pole|
    parameter real h4_rim = 4.844247;                     // V/V, gain slot 4: Im(residue) / |pole|
    parameter real h5_sig = -9.43023e+09 from (-inf:0);   // Hz, gain slot 5: Re(pole) / 2 pi
    parameter real h5_f = 0 from [0:inf);                 // Hz, gain slot 5: Im(pole) / 2 pi
    parameter real h5_rre = 0.3765653;                    // V/V, gain slot 5: Re(residue) / |pole|
    parameter real h5_rim = 0;                            // V/V, gain slot 5: Im(residue) / |pole|
    parameter real h6_sig = -1.645707e+10 from (-inf:0);  // Hz, gain slot 6: Re(pole) / 2 pi
    parameter real h6_f = 1.729822e+10 from [0:inf);      // Hz, gain slot 6: Im(pole) / 2 pi
    parameter real h6_rre = 20.56282;                     // V/V, gain slot 6: Re(residue) / |pole|
    parameter real h6_rim = -2.821447;                    // V/V, gain slot 6: Im(residue) / |pole|
    // ---- input admittance Y_in(s): conductance, capacitance and six pole slots (rho in S)
    // y_g may take either sign: the pole terms carry the rest (Re Y_in >= 0 is checked by the bench)
    parameter real y_g = 0.9851548;                       // S, constant term of Y_in
    parameter real y_c = 0 from [0:inf);                  // F, proportional term of Y_in (input capacitance)
    parameter real y1_sig = -1.669911e+12 from (-inf:0);  // Hz, input admittance slot 1: Re(pole) / 2 pi
    parameter real y1_f = 0 from [0:inf);                 // Hz, input admittance slot 1: Im(pole) / 2 pi
    parameter real y1_rre = -0.492691;                    // S, input admittance slot 1: Re(residue) / |pole|
    parameter real y1_rim = 0;                            // S, input admittance slot 1: Im(residue) / |pole|
    parameter real y2_sig = -4.648697e+09 from (-inf:0);  // Hz, input admittance slot 2: Re(pole) / 2 pi
    parameter real y2_f = 6.367746e+10 from [0:inf);      // Hz, input admittance slot 2: Im(pole) / 2 pi
    parameter real y2_rre = -1.401766e-05;                // S, input admittance slot 2: Re(residue) / |pole|
    parameter real y2_rim = 0.0001735815;                 // S, input admittance slot 2: Im(residue) / |pole|
    parameter real y3_sig = -1.366805e+10 from (-inf:0);  // Hz, input admittance slot 3: Re(pole) / 2 pi
    parameter real y3_f = 4.605253e+10 from [0:inf);      // Hz, input admittance slot 3: Im(pole) / 2 pi
    parameter real y3_rre = 0.01580063;                   // S, input admittance slot 3: Re(residue) / |pole|
    parameter real y3_rim = -0.004526718;                 // S, input admittance slot 3: Im(residue) / |pole|
    parameter real y4_sig = -1.51931e+10 from (-inf:0);   // Hz, input admittance slot 4: Re(pole) / 2 pi
    parameter real y4_f = 1.606258e+10 from [0:inf);      // Hz, input admittance slot 4: Im(pole) / 2 pi
    parameter real y4_rre = -0.009698192;                 // S, input admittance slot 4: Re(residue) / |pole|
    parameter real y4_rim = 0.00179388;                   // S, input admittance slot 4: Im(residue) / |pole|
    parameter real y5_sig = -1.378595e+09 from (-inf:0);  // Hz, input admittance slot 5: Re(pole) / 2 pi
    parameter real y5_f = 0 from [0:inf);                 // Hz, input admittance slot 5: Im(pole) / 2 pi
    parameter real y5_rre = 0.2721307;                    // S, input admittance slot 5: Re(residue) / |pole|
    parameter real y5_rim = 0;                            // S, input admittance slot 5: Im(residue) / |pole|
    parameter real y6_sig = -1e+09 from (-inf:0);         // Hz, input admittance slot 6: Re(pole) / 2 pi
    parameter real y6_f = 0 from [0:inf);                 // Hz, input admittance slot 6: Im(pole) / 2 pi
    parameter real y6_rre = 0;                            // S, input admittance slot 6: Re(residue) / |pole|
    parameter real y6_rim = 0;                            // S, input admittance slot 6: Im(residue) / |pole|
    // ---- output admittance Y_out(s): conductance, capacitance and six pole slots (rho in S)
    parameter real o_g = 0.04485375;                      // S, constant term of Y_out (either sign)
    parameter real o_c = 1.604703e-14 from [0:inf);       // F, proportional term of Y_out
    parameter real o1_sig = -1.398072e+11 from (-inf:0);  // Hz, output admittance slot 1: Re(pole) / 2 pi
    parameter real o1_f = 0 from [0:inf);                 // Hz, output admittance slot 1: Im(pole) / 2 pi
    parameter real o1_rre = -0.01156282;                  // S, output admittance slot 1: Re(residue) / |pole|
    parameter real o1_rim = 0;                            // S, output admittance slot 1: Im(residue) / |pole|
    parameter real o2_sig = -8.515071e+09 from (-inf:0);  // Hz, output admittance slot 2: Re(pole) / 2 pi
    parameter real o2_f = 1.387721e+11 from [0:inf);      // Hz, output admittance slot 2: Im(pole) / 2 pi
    parameter real o2_rre = 0.01515547;                   // S, output admittance slot 2: Re(residue) / |pole|
    parameter real o2_rim = 0.006510887;                  // S, output admittance slot 2: Im(residue) / |pole|
    parameter real o3_sig = -3.859047e+09 from (-inf:0);  // Hz, output admittance slot 3: Re(pole) / 2 pi
    parameter real o3_f = 6.384141e+10 from [0:inf);      // Hz, output admittance slot 3: Im(pole) / 2 pi
    parameter real o3_rre = -3.167557e-05;                // S, output admittance slot 3: Re(residue) / |pole|
    parameter real o3_rim = 5.079405e-05;                 // S, output admittance slot 3: Im(residue) / |pole|
    parameter real o4_sig = -1.607114e+09 from (-inf:0);  // Hz, output admittance slot 4: Re(pole) / 2 pi
    parameter real o4_f = 0 from [0:inf);                 // Hz, output admittance slot 4: Im(pole) / 2 pi
    parameter real o4_rre = -0.005245679;                 // S, output admittance slot 4: Re(residue) / |pole|
    parameter real o4_rim = 0;                            // S, output admittance slot 4: Im(residue) / |pole|
    parameter real o5_sig = -1e+09 from (-inf:0);         // Hz, output admittance slot 5: Re(pole) / 2 pi
    parameter real o5_f = 0 from [0:inf);                 // Hz, output admittance slot 5: Im(pole) / 2 pi
    parameter real o5_rre = 0;                            // S, output admittance slot 5: Re(residue) / |pole|
    parameter real o5_rim = 0;                            // S, output admittance slot 5: Im(residue) / |pole|
    parameter real o6_sig = -1e+09 from (-inf:0);         // Hz, output admittance slot 6: Re(pole) / 2 pi
    parameter real o6_f = 0 from [0:inf);                 // Hz, output admittance slot 6: Im(pole) / 2 pi
    parameter real o6_rre = 0;                            // S, output admittance slot 6: Re(residue) / |pole|
    parameter real o6_rim = 0;                            // S, output admittance slot 6: Im(residue) / |pole|
    // ---- compression, referred to the output voltage across the port
    parameter real r_port = 50 from (0:inf);              // ohm, the port the law's output voltage is referred to
    parameter real v_sat = 0.278197 from (0:inf);         // V, saturation level of the source y (EMF)
    // k3: 0 is tanh; > 0 a harder knee, < 0 a softer one; below 1/3 the cubic term compresses
    parameter real k3 = 0.2180338 from (-0.88:0.3333);    // knee shape of the compression law
    // ---- input-referred noise
    parameter real vn_psd = 0 from [0:inf);               // V^2/Hz, series voltage noise, white part
    parameter real vn60_psd = 3.004449e-19 from [0:inf);  // V^2/Hz, series voltage noise, f^2 part at 60 GHz
    parameter real in_psd = 2.456863e-22 from [0:inf);    // A^2/Hz, shunt current noise

    real u, z, w, y, iy, vd, io;

    analog begin
        // series noise voltage on its own node: V(nvn) = v_n (1 ohm to gnd, noise current)
        I(nvn, gnd) <+ V(nvn, gnd);
        I(nvn, gnd) <+ white_noise(vn_psd, "vn");
        I(nvf, gnd) <+ V(nvf, gnd);
        I(nvf, gnd) <+ white_noise(vn60_psd, "vnf");
        u = V(rfin, gnd) + V(nvn, gnd) + ddt(V(nvf, gnd)) / (`M_TWO_PI * 60e9);

        // input admittance
        `POLE_PAIR(y1r, y1i, V(rfin, gnd), y1_sig, y1_f)
        `POLE_PAIR(y2r, y2i, V(rfin, gnd), y2_sig, y2_f)
        `POLE_PAIR(y3r, y3i, V(rfin, gnd), y3_sig, y3_f)
        `POLE_PAIR(y4r, y4i, V(rfin, gnd), y4_sig, y4_f)
        `POLE_PAIR(y5r, y5i, V(rfin, gnd), y5_sig, y5_f)
        `POLE_PAIR(y6r, y6i, V(rfin, gnd), y6_sig, y6_f)
        iy = y_g * V(rfin, gnd) + y_c * ddt(V(rfin, gnd))
            + `PAIR_OUT(y1r, y1i, y1_rre, y1_rim)
            + `PAIR_OUT(y2r, y2i, y2_rre, y2_rim)
            + `PAIR_OUT(y3r, y3i, y3_rre, y3_rim)
            + `PAIR_OUT(y4r, y4i, y4_rre, y4_rim)
            + `PAIR_OUT(y5r, y5i, y5_rre, y5_rim)
            + `PAIR_OUT(y6r, y6i, y6_rre, y6_rim);
        I(rfin, gnd) <+ iy;
        I(rfin, gnd) <+ white_noise(in_psd, "in");

        // gain, then compression
        `POLE_PAIR(h1r, h1i, u, h1_sig, h1_f)
        `POLE_PAIR(h2r, h2i, u, h2_sig, h2_f)
        `POLE_PAIR(h3r, h3i, u, h3_sig, h3_f)
        `POLE_PAIR(h4r, h4i, u, h4_sig, h4_f)
        `POLE_PAIR(h5r, h5i, u, h5_sig, h5_f)
        `POLE_PAIR(h6r, h6i, u, h6_sig, h6_f)
        z = h_d * u
            + `PAIR_OUT(h1r, h1i, h1_rre, h1_rim)
            + `PAIR_OUT(h2r, h2i, h2_rre, h2_rim)
            + `PAIR_OUT(h3r, h3i, h3_rre, h3_rim)
            + `PAIR_OUT(h4r, h4i, h4_rre, h4_rim)
            + `PAIR_OUT(h5r, h5i, h5_rre, h5_rim)
            + `PAIR_OUT(h6r, h6i, h6_rre, h6_rim);
        w = z / v_sat;
        y = v_sat * tanh(w + k3 * w * w * w / (1 + w * w));

        // output: y across r_port; 1 / Y_out(s) seen into RFOUT
        vd = V(rfout, gnd) - y;
        `POLE_PAIR(o1r, o1i, vd, o1_sig, o1_f)
        `POLE_PAIR(o2r, o2i, vd, o2_sig, o2_f)
        `POLE_PAIR(o3r, o3i, vd, o3_sig, o3_f)
        `POLE_PAIR(o4r, o4i, vd, o4_sig, o4_f)
        `POLE_PAIR(o5r, o5i, vd, o5_sig, o5_f)
        `POLE_PAIR(o6r, o6i, vd, o6_sig, o6_f)
        io = o_g * vd + o_c * ddt(vd)
            + `PAIR_OUT(o1r, o1i, o1_rre, o1_rim)
            + `PAIR_OUT(o2r, o2i, o2_rre, o2_rim)
            + `PAIR_OUT(o3r, o3i, o3_rre, o3_rim)
            + `PAIR_OUT(o4r, o4i, o4_rre, o4_rim)
            + `PAIR_OUT(o5r, o5i, o5_rre, o5_rim)
            + `PAIR_OUT(o6r, o6i, o6_rre, o6_rim);
        I(rfout, gnd) <+ io - y / r_port;
    end
endmodule

// ===========================================================================================
// okadualband_bias: the bias loop seen from the SAR logic.
//   code    = sum(b_k 2^k) + b_n / 2            (b = smooth logic level of d5..d0, dn)
//   x       : code after the bias line's first-order lag   x + tau_settle dx/dt = code
//   I_core  = icore_code0 + icore_lsb * x        (VCCA current, bleeders included)
//   I_rep   = rep_ratio * (I_core - i_bleed)     (the replica mirrors the code-set part only)
//   V(vrep) = V(vdd) - r_rep * I_rep             (internal replica sense node)
//   IREF pin: r_ref from vdd to iref; the bench sinks IREF out of the pin
//   cmp     = V(vdd) * (1 + tanh((V(iref) - V(vrep) + cmp_offset) / cmp_width)) / 2,
//             through cmp_rout into cmp_cout: high when the replica current exceeds the reference
//   V(icore) = I_core / 1 mA                     (monitor)
// ===========================================================================================
module okadualband_bias(d5, d4, d3, d2, d1, d0, dn, iref, vdd, cmp, icore);
    inout d5, d4, d3, d2, d1, d0, dn, iref, vdd, cmp, icore;
    electrical d5, d4, d3, d2, d1, d0, dn, iref, vdd, cmp, icore;
    electrical xcode;                  // internal: the settled code, V(xcode) = x (1 V a code)
    electrical vrep;                   // internal: the replica's sense node (INN of the comparator)

    // core current and replica against code: the model bench's tt fit (run build/runs/A_model_tt,
    // 2026-12-23 00:53 UTC, schematic with the extracted core): lines through the DAC's transfer
    // over codes 32-63; the transistors give 15.61 mA at code 44 with DONE (44.5 units), this line
    // 15.60 mA; at code 0 they give 0.543 mA, the line 1.07 mA (the unit is ~3 % larger below 32)
    parameter real icore_code0 = 0.001067399 from [0:inf);  // A, VCCA current at code 0 (bleeders, dividers)
    parameter real icore_lsb = 0.0003265207 from (0:inf);  // A, VCCA current per code LSB (20 emitters x I_unit)
    parameter real i_bleed = 0.0005371337 from [0:inf);   // A, the part of I_core the replica does not mirror
    // replica ~4 of 20 emitters: 3.0 mA at the calibrated code
    parameter real rep_ratio = 0.2006559 from (0:inf);    // replica current / mirrored core current
    parameter real r_ref = 2599.97 from (0:inf);          // ohm, Rref (F1 + F2, two 1.3 kohm rppd units)
    parameter real r_rep = 86.66568 from (0:inf);         // ohm, Rrep (fifteen 1.3 kohm units in parallel)
    // replica settling: 32 -> 48 reached 1/4 LSB of a 16-code step in 62.7 ns (dac_settle, tt,
    // 18:31 UTC): ln(64) tau = 62.7 ns -> tau ~15 ns
    parameter real tau_settle = 15e-9 from (0:inf);       // s, the bias line's settling time constant
    // comparator: +0.05 mV offset without mismatch (cmp_offset bench, tt); not fitted by the bench
    parameter real cmp_offset = 0.05e-3;                  // V, comparator input offset (signed, + favours "high")
    parameter real cmp_width = 0.1e-3 from (0:inf);       // V, input swing of the decision's tanh transition
    parameter real cmp_rout = 1e3 from (0:inf);           // ohm, decision output resistance (a stdcell buffer's)
    parameter real cmp_cout = 20e-15 from (0:inf);        // F, decision output capacitance (tau 20 ps)
    parameter real logic_width = 0.02 from (0:inf);       // V, width of a logic input's threshold

    real b5, b4, b3, b2, b1, b0, bn, code, i_core, i_rep, vin, dec;

    analog begin
        // logic levels: high above V(vdd)/2, smooth over logic_width; the pins draw no current
        b5 = 0.5 * (1 + tanh((V(d5) - V(vdd) / 2) / logic_width));
        b4 = 0.5 * (1 + tanh((V(d4) - V(vdd) / 2) / logic_width));
        b3 = 0.5 * (1 + tanh((V(d3) - V(vdd) / 2) / logic_width));
        b2 = 0.5 * (1 + tanh((V(d2) - V(vdd) / 2) / logic_width));
        b1 = 0.5 * (1 + tanh((V(d1) - V(vdd) / 2) / logic_width));
        b0 = 0.5 * (1 + tanh((V(d0) - V(vdd) / 2) / logic_width));
        bn = 0.5 * (1 + tanh((V(dn) - V(vdd) / 2) / logic_width));
        code = 32 * b5 + 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0 + 0.5 * bn;

        // bias line lag: x + tau_settle dx/dt = code (1 S conductance, tau_settle F)
        I(xcode) <+ V(xcode) - code;
        I(xcode) <+ ddt(tau_settle * V(xcode));

        i_core = icore_code0 + icore_lsb * V(xcode);
        i_rep = rep_ratio * (i_core - i_bleed);

        // replica: Rrep from vdd, the replica sinks I_rep; Rref from vdd to the IREF pin
        I(vdd, vrep) <+ V(vdd, vrep) / r_rep;
        I(vrep) <+ i_rep;
        I(vdd, iref) <+ V(vdd, iref) / r_ref;

        // decision: replica drop larger than the reference drop -> high
        vin = V(iref) - V(vrep) + cmp_offset;
        dec = V(vdd) * 0.5 * (1 + tanh(vin / cmp_width));
        I(cmp) <+ (V(cmp) - dec) / cmp_rout;
        I(cmp) <+ ddt(cmp_cout * V(cmp));

        // monitor: V(icore) = I_core / 1 mA
        V(icore) <+ i_core * 1e3;
    end
endmodule
