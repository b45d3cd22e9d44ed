# The Verilog-A model of okadualband

`model/okadualband.va` is the behavioural model that a system designer simulates in place of the
transistors: the calibrated receive path RFIN -> RFOUT (`okadualband_rx`) and the bias loop as the
SAR logic sees it (`okadualband_bias`). It is continuous-time Verilog-A only (OpenVAF compiles
`cross`, `timer`, `transition`, `idtmod` and `absdelay` wrongly, so the model has none: thresholds
are smooth tanh steps, delays first-order lags). `make model` compiles it to
`build/model/okadualband.osdi`.

Every parameter is fitted at each corner by the `model` command bench (`benches/model_bench.py`)
from block runs of that corner's transistors, in its own run folder; nothing is cached or shared.
The defaults in the file are the tt fit of the run named in the agreement table below.

## okadualband_rx: the receive path after calibration

Ports `rfin rfout gnd`; unilateral (S12 = 0), the calibrated operating point of the corner it was
fitted at. With R0 = 50 ohm:

| part | equation | fitted to |
|---|---|---|
| input | I(rfin) = Y_in(s) V(rfin) + i_n,  Y_in(s) = y_g + y_c s + sum of pole slots | Y_in = (1 - S11) / ((1 + S11) R0) of the transistors, 1-100 GHz |
| gain | z = H(s) (V(rfin) + v_n),  H(s) = h_d + sum of pole slots | H = S21 / (1 + S11), 1-100 GHz |
| compression | w = z / v_sat,  y = v_sat tanh(w + k3 w^3 / (1 + w^2)) | the 24 GHz single-tone steps |
| output | I(rfout) = Y_out(s) (V(rfout) - y) - y / r_port,  Y_out(s) = o_g + o_c s + sum of pole slots: V(rfout) = y into r_port = 50 ohm, 1 / Y_out(s) seen into RFOUT | Y_out = (1 - S22) / ((1 + S22) R0), 1-100 GHz |
| noise | v_n = v_w + tau_n dv_f/dt (PSD vn_psd + vn60_psd (f / 60 GHz)^2), i_n white (PSD in_psd) | NF at 24 and 60 GHz from `.noise` |

A pole slot realises one complex pole pair p = 2 pi (sig + j f) of a vector fit on two internal
nodes that carry the scaled state y = |p| x of dx/dt = p x + u:

    dyr/dt / |p| = (sig yr - f yi) / |p/2pi| + u,    dyi/dt / |p| = (f yr + sig yi) / |p/2pi|
    share of the function = 2 (rre yr - rim yi),      rre + j rim = residue / |p|

A real pole (f = 0) takes one slot with half its residue; an unused slot has a zero residue. Six
slots each for H, Y_in and Y_out; the fit raises the order from one until it meets its tolerance
(1 % of 1/R0 for an admittance, 0.3 % of the peak for H). With 50 ohm ports the model gives
S11 and S22 from Y_in and Y_out and S21 = H (1 + S11), the transistors' own three. The output's
form puts the compression law on the output voltage across the 50 ohm port, where the transistors
compress (stage two's output), at every frequency.

Small-signal, the law is y = z + (k3 - 1/3) z^3 / v_sat^2: k3 below 1/3 keeps a compressive cubic
term, so IIP3 is defined; k3 = 0 is tanh. The fit weights each step by 1 / (0.05 dB + its
compression), so the gentle steps (the cubic term, IIP3) count as much as the deep ones (the knee,
P1dB). The law sits after H(s), so P1dB and IIP3 at another frequency follow the fitted gain in front
of it; only 24 GHz's compression is fitted. A one-off check at 60 GHz, not a bench: tr_comp.sp with
60 GHz tones of -40 to -6 dBm on the tt netlist of a model bench run of 00:33 UTC (the same cells as
the runs below), run at 2026-12-23 00:51 UTC: the transistors' input P1dB -15.8 dBm; the model's
(tt fit) -15.5 dBm.

Noise figure with a 50 ohm source at 290 K, a = (1 + S11) / 2:

    F = 1 + ((vn_psd + vn60_psd (f/60 GHz)^2) / |a|^2 + in_psd R0^2) / (4 k T0 R0)   (+ the load's share)

The bench solves two of the three PSDs exactly through the transistors' NF at 24 and 60 GHz (the
pair, all >= 0, nearest the NF at the other points of 20-66 GHz). The sources are silent in a
transient, like every device in ngspice.

| parameter | unit | what it is |
|---|---|---|
| h_d | V/V | constant term of H |
| hK_sig, hK_f | Hz | gain pole slot K (1..6): real and imaginary part of the pole over 2 pi |
| hK_rre, hK_rim | V/V | gain pole slot K: residue over the pole's magnitude |
| y_g | S | constant term of Y_in (either sign: the pole terms carry the rest; the bench checks Re Y_in >= 0) |
| y_c | F | proportional term of Y_in, >= 0 |
| yK_sig, yK_f, yK_rre, yK_rim | Hz, S | input admittance pole slot K |
| o_g, o_c | S, F | constant and proportional terms of Y_out (o_c >= 0) |
| r_port | ohm | the port the law's output voltage is referred to (50, not fitted) |
| oK_sig, oK_f, oK_rre, oK_rim | Hz, S | output admittance pole slot K |
| v_sat | V | saturation level of the output source |
| k3 | - | knee shape of the compression law, -0.88 .. 1/3 |
| vn_psd, vn60_psd | V^2/Hz | series input noise: white part, f^2 part at 60 GHz |
| in_psd | A^2/Hz | shunt input noise current |

## okadualband_bias: the bias loop

Ports `d5 d4 d3 d2 d1 d0 dn iref vdd cmp icore` (the interface the logic's bench codes against):

    code     = sum b_k 2^k + b_n / 2,  b = (1 + tanh((V(d) - V(vdd)/2) / logic_width)) / 2
    x + tau_settle dx/dt = code                  (the bias line's lag, internal node xcode)
    I_core   = icore_code0 + icore_lsb x
    I_rep    = rep_ratio (I_core - i_bleed)
    V(vrep)  = V(vdd) - r_rep I_rep              (internal; Rrep from vdd, the replica sinks I_rep)
    IREF pin: r_ref from vdd to iref; the bench sinks IREF out of the pin
    cmp      = V(vdd) (1 + tanh((V(iref) - V(vrep) + cmp_offset) / cmp_width)) / 2, through
               cmp_rout into cmp_cout: high when the replica current exceeds the reference
    V(icore) = I_core / 1 mA

| parameter | unit | what it is | from |
|---|---|---|---|
| icore_code0 | A | VCCA current at code 0 on the fitted line | the DAC's transfer, codes 32-63 |
| icore_lsb | A | VCCA current per code LSB | the same |
| i_bleed | A | part of I_core the replica does not mirror | the same, with the replica's line |
| rep_ratio | - | replica current over the mirrored core current | the same |
| r_ref | ohm | Rref | the reference's drop / 100 uA |
| r_rep | ohm | Rrep | r_ref / 30 (fifteen units in parallel against two in series) |
| tau_settle | s | the replica's settling time constant | default only: 15 ns (dac_settle tt, 62.7 ns to 1/4 LSB of a 16-code step) |
| cmp_offset | V | comparator input offset, signed | default only: +0.05 mV (cmp_offset tt) |
| cmp_width | V | input swing of the decision's transition | default only: 0.1 mV |
| cmp_rout, cmp_cout | ohm, F | decision output (1 kohm, 20 fF) | default only |
| logic_width | V | width of a logic input's threshold | default only: 20 mV |

The lines are fitted over codes 32-63 (the calibrated codes, 34-57 over the corners, lie there);
below code 32 the unit current is ~3 % higher, so the model's code-0 current is 1.5 to 2.5 LSB off
the transistors' over the corners (icore_inl_lsb below). The bench fits neither the settling nor the comparator: those stay the
tt defaults named above, and the logic's bench sets them per case.

## How the bench fits it (`model` bench, one corner a call)

In `$SIGNOFF_DIR`, with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (cells bias_dac, comparator,
ind_q12 and the extracted esd_half, stage1, stage2) and the kit's stdcells, from the templates in
`benches/model/`:

1. `openvaf` compiles the tree's `model/okadualband.va` into the run folder.
2. `tr_sp.sp`: the bias harness and the trim search (benches/include/bias_harness.inc and
   trim_search.inc, as benches/sparam.sp), the calibrated operating point, `.sp` 1-100 GHz in 1 GHz
   steps, then the DAC's transfer at codes 0, 16, 32, 40, 44, 48, 56, 63 (DONE low) and 63 with
   DONE (one operating point each, as tests/cases/dac_curve.sp).
3. At the code that search found (set on the same sources, DONE high): `tr_noise.sp`, `.noise`
   20-66 GHz in 2 GHz steps with the default solver (as benches/noise.sp: the source's noise off and
   counted at 290 K, the load noisy); `tr_comp.sp`, single tones at 24 GHz of -40, -24, -20, -17 and
   -14 dBm from 50 ohm, 16 periods at 48 steps a period, the 24 GHz amplitude by a DFT over the last
   4 (p1db.sp takes 36 periods at 160 steps: ~2 min a step; these agree with its gains within
   0.03 dB at tt).
4. `benches/model/fit.py` (numpy, scipy, scikit-rf's vector fitting) fits every parameter and writes
   `fit_params.txt` and `model_card.inc` (the two `.model` cards) into the run folder.
5. The model in ngspice: `m_rf.sp` (`.sp` 1-100 GHz and `.noise` as the transistors' decks),
   `m_lin.sp` (single tones at 24 GHz from -40 to -6 dBm; two tones at 23.9 and 24.1 GHz, 2 ns to
   settle, a DFT over the next 10 ns, at 20 and 15 dB below the transistors' P1dB a tone),
   `m_bias.sp` (the bias model at the transistors' code: I_core with DONE, the decisions at the
   code and one above).
6. It prints `gain24_err_db` (|model - transistors| on S21 at 24 GHz, row model_agreement) and
   `iip3_dbm` (the model's two-tone run at P1dB - 20 dB, stretch row iip3_24), and beside them the
   transistors' and the model's gain60, s11 (worst in each band), s22, nf24, nf60, p1db, the IIP3 at the
   level 5 dB higher and of the cubic term alone, I_core at the code, the model's balance code and
   `bias_cmp_agree` (1: the model decides as the transistors' search did). Any failed simulation or
   fit prints gain24_err_db = 99 and iip3_dbm = -99 and exits 1.

A run took 3.0 (fast_cold) to 6.7 min (fast_hot) a corner on one core, the machine shared with
other runs (most of it the trim search and the compression transients on the whole path).

## Using it in a system simulation

Load the compiled model and take the `.model` cards of the corner from a bench run folder
(`build/runs/.../spec/model/CORNER/model_card.inc`), or use the defaults (tt):

    .control
    pre_osdi build/model/okadualband.osdi
    .endc
    .include model_card.inc                   $ .model rxfit okadualband_rx ... and biasfit
    Nrx  rfin rfout 0 rxfit                   $ receive path: RFIN, RFOUT, ground
    Nbias d5 d4 d3 d2 d1 d0 done iref vddl cmp icore biasfit

or, in a signoff configuration, `[spice] osdi = ["build/model/okadualband.osdi"]`. RFIN is
DC-coupled (the ladder's shunt inductor: Y_in is large at DC); drive it through the source impedance
and keep its DC level at 0 V. The receive path has no supply pins and no bias dependence: it is the
calibrated state of the corner it was fitted at. What it leaves out: reverse isolation (S12 = 0),
AM-PM and the harmonics' phase, compression fitted only at 24 GHz and referred to the output
voltage across 50 ohm (into another load it still acts on y, not on that load's voltage), noise in
a transient, and the bias loop's settling and comparator (defaults, not fitted).

## How far it agrees

Runs: `signoff sim signoff/okadualband.toml model --corner C --out build/runs/A_model_C` on
2026-12-23: tt, slow_hot and fast_cold started together at 00:53:54 UTC (3.4, 5.0 and 3.0 min),
slow_cold and fast_hot at 00:58:23 UTC (4.0 and 6.7 min), with two to five other ngspice runs on
the machine. *Transistors*: the schematic with the extracted core (esd_half, stage1, stage2) as
signoff simulates it; *model*: the fitted Verilog-A model run in ngspice.

| figure | tt | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| trim code found on the transistors | 44 | 57 | 54 | 36 | 34 |
| gain at 24 GHz, transistors / model (dB) | 16.907 / 16.895 | 13.666 / 13.656 | 17.033 / 17.021 | 16.912 / 16.900 | 19.672 / 19.671 |
| **gain24_err_db** (row model_agreement, <= 1 dB) | 0.0120 | 0.0095 | 0.0113 | 0.0114 | 0.0014 |
| gain at 60 GHz, transistors / model (dB) | 13.077 / 13.090 | 10.107 / 10.112 | 14.098 / 14.101 | 11.513 / 11.519 | 14.110 / 14.109 |
| largest S21 error in 23-25 and 57-63 GHz (dB) | 0.013 | 0.012 | 0.013 | 0.013 | 0.002 |
| largest S21 error over 1-100 GHz (dB; at 94-100 GHz, S21 below -30 dB) | 0.15 | 0.45 | 0.21 | 0.37 | 0.68 |
| S11 worst in 23-25 GHz, transistors / model (dB) | -13.32 / -13.33 | -11.78 / -11.78 | -12.67 / -12.68 | -13.01 / -13.04 | -11.80 / -11.81 |
| S11 worst in 57-63 GHz, transistors / model (dB) | -9.49 / -9.48 | -12.59 / -12.58 | -9.98 / -9.98 | -8.82 / -8.82 | -7.25 / -7.25 |
| largest S11 error in the bands (dB) | 0.040 | 0.073 | 0.097 | 0.037 | 0.008 |
| S22 at 24 GHz, transistors / model (dB) | -6.61 / -6.62 | -5.91 / -5.91 | -5.99 / -5.99 | -7.35 / -7.36 | -7.48 / -7.50 |
| S22 at 60 GHz, transistors / model (dB) | -2.78 / -2.78 | -2.49 / -2.49 | -2.47 / -2.47 | -3.16 / -3.16 | -3.24 / -3.25 |
| least Re Y_in / Re Y_out of the fit, 0.1-200 GHz (mS; > 0: passive ports) | 4.583 / 0.031 | 5.351 / 0.126 | 4.940 / 0.064 | 4.226 / 0.012 | 3.663 / -0.023 |
| NF at 24 GHz, transistors / model (dB) | 3.01 / 3.01 | 4.18 / 4.18 | 2.72 / 2.72 | 3.19 / 3.19 | 2.09 / 2.09 |
| NF at 60 GHz, transistors / model (dB) | 5.38 / 5.38 | 7.26 / 7.26 | 4.94 / 4.94 | 5.68 / 5.68 | 3.79 / 3.79 |
| input P1dB at 24 GHz, transistors (5 steps) / model (dBm) | -19.24 / -19.23 | -17.26 / -17.34 | -18.78 / -18.75 | -19.69 / -19.78 | -21.50 / -21.43 |
| rms error of the compression fit over the 5 steps (dB) | 0.144 | 0.040 | 0.185 | 0.121 | 0.255 |
| **iip3_dbm**, model, two tones at P1dB - 20 dB (stretch row iip3_24, >= -10 dBm) | -7.66 | -6.92 | -6.38 | -8.80 | -7.15 |
| the same at P1dB - 15 dB / of the cubic term alone (dBm) | -8.28 / -7.38 | -7.33 / -7.06 | -7.32 / -6.08 | -9.19 / -8.46 | -8.41 / -4.75 |
| core current at the code with DONE, transistors / model (mA) | 15.61 / 15.60 | 15.32 / 15.32 | 15.51 / 15.50 | 15.69 / 15.70 | 15.51 / 15.53 |
| core current LSB of the fitted line (mA) | 0.3265 | 0.2475 | 0.2682 | 0.3945 | 0.4138 |
| the model's balance code (units, DONE = 0.5) | 44.16 | 57.64 | 54.14 | 36.25 | 34.75 |
| bias model decides as the transistors' search (1 = yes) | 1 | 1 | 1 | 1 | 1 |
| largest departure of I_core from the line, codes 0-63 (LSB) | 1.61 | 2.48 | 1.58 | 1.68 | 1.49 |

The gain, S11, S22 and NF follow the transistors to a few hundredths of a dB in both bands (S21
within 0.06 dB over 10-80 GHz at every corner, S22 within 0.004 as a complex number over 1-100 GHz;
S21 departs by up to 0.7 dB only at 97-100 GHz, where it is below -30 dB) because the fit is a
rational function of the small-signal data itself;
the check is that ngspice, running the compiled model, gives those figures back. The compression law
meets the transistors' P1dB within 0.1 dB; its IIP3 moves by up to 1.3 dB (fast_cold) between the
two two-tone levels and differs from the cubic term's alone by up to 2.4 dB, since the law's
higher-order terms are set by the deep steps too. The transistors' own IIP3 was not simulated (a
two-tone transient of the whole path is too long for CI), so the iip3_24 row is the model's figure
and says so.

## Records (make targets, too long for CI)

- `make model-linearity` -> `docs/records/model_linearity_tt.txt`: the model's P1dB and two-tone IIP3
  at 20-28 and 54-66 GHz from a model bench run at tt (build/runs/model_linearity_tt, 2026-12-23
  00:59 UTC). From the model: P1dB -19.9 .. -17.7 dBm over 20-28 GHz (-19.2 at 24) and -16.4 ..
  -12.8 dBm over 54-66 GHz (-15.4 at 60; the transistors' -15.8 in the one-off check above); IIP3
  -8.9 .. -5.7 dBm and -5.4 .. -1.1 dBm (-7.7 at 24, -4.5 at 60). Only 24 GHz's compression is
  fitted to the transistors; elsewhere the law is the same and the fitted gain in front of it sets
  where it bites.
- `make model-fault` -> `docs/records/model_fault_lp_halved.txt`: the model bench and the sparam bench
  at tt on the tree and on a scratch copy with `tests/faults/lna_lp_halved.patch` (Lp halved) applied
  (2026-12-23 01:03-01:14 UTC). With the fault the transistors' gain at 60 GHz falls from 13.08 to
  3.88 dB (gain_60, >= 8 dB, fails: the fault's [[fault]] entry) and at 24 GHz from 16.91 to
  16.16 dB; the model follows: 13.09 -> 3.88 dB and 16.90 -> 16.16 dB, its NF at 60 GHz
  5.38 -> 8.06 dB (transistors 5.38 -> 8.06), its P1dB -19.23 -> -18.76 dBm (transistors -19.24 ->
  -18.85). gain24_err_db stays 0.003 dB: the model agreement row does not catch such a slip (the
  model is refitted to whatever the transistors do); the gain row does.

Not run for this page: the calibration records over IREF and mismatch from the model (the logic's,
docs/records/model_cal_*.txt), a whole `signoff run`.

## Failures met while building the model

Listed with their causes and fixes in docs/design-notes.md (Step 3, the Verilog-A model).
