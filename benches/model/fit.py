"""Fits of model/okadualband.va's parameters to block runs of the transistors (benches/model_bench.py),
and the measurements of the model's own runs. numpy and scikit-rf; no simulation here.

Receive path (okadualband_rx), with R0 = 50 ohm ports (unilateral: S12 is left out):
  Y_in(f) = (1 - S11) / ((1 + S11) R0)                 vector fit: y_g + y_c s + pole slots
  Y_out(f) = (1 - S22) / ((1 + S22) R0)               vector fit: o_g + o_c s + pole slots
  H(f)    = S21 / (1 + S11)                            vector fit: h_d + pole slots
            (the output: I(rfout) = Y_out (V(rfout) - y) - y / R0, so that V(rfout) = y into R0)
  noise:  F - 1 - F_RL = (vn_psd + vn60_psd (f/60 GHz)^2) / (|a|^2 4 k T0 R0) + in_psd R0 / (4 k T0),
          a = (1 + S11) / 2
  compression: y = v_sat tanh(w + k3 w^3 / (1 + w^2)), w = z / v_sat, fitted to the 24 GHz steps
Bias loop (okadualband_bias): straight lines through the DAC's transfer (core current and the
replica's drop against code)."""
import numpy as np
import skrf as rf
from scipy.optimize import minimize, nnls

R0 = 50.0
K_B = 1.380649e-23
T0 = 290.0
SLOTS = 6                      # pole slots of each fitted function in the Verilog-A model
BANDS = ((23e9, 25e9), (57e9, 63e9))


class FitError(Exception):
    pass


# ---------------------------------------------------------------- rational (vector) fits
def vector_fit(f, F, n_cmplx, proportional):
    """Pole-residue fit of the complex samples F(f): returns (constant, proportional, poles, residues)
    with poles in rad/s (stable, Im >= 0 listed once) and the model's response at f."""
    net = rf.Network(frequency=rf.Frequency.from_f(f, unit="hz"), s=F.reshape(-1, 1, 1), z0=R0)
    vf = rf.vectorFitting.VectorFitting(net)
    vf.vector_fit(n_poles_real=0, n_poles_cmplx=n_cmplx, fit_constant=True, fit_proportional=proportional)
    d = float(np.real(vf.constant_coeff[0]))
    e = float(np.real(vf.proportional_coeff[0])) if proportional else 0.0
    poles = np.array(vf.poles)
    res = np.array(vf.residues[0])
    return d, e, poles, res


def response(f, d, e, poles, res):
    """d + e s + sum over poles (with the conjugate of each complex one) of r / (s - p)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    out = d + e * s + 0j
    for p, r in zip(poles, res):
        out = out + r / (s - p)
        if abs(p.imag) > 0:
            out = out + np.conj(r) / (s - np.conj(p))
    return out


def slots(prefix, poles, res):
    """Parameters of the model's pole slots: sig, f in Hz, residue / |pole| (half for a real pole)."""
    if len(poles) > SLOTS:
        raise FitError(f"{prefix}: {len(poles)} poles for {SLOTS} slots")
    out = {}
    for k in range(SLOTS):
        if k < len(poles):
            p, r = poles[k], res[k]
            if p.real >= 0:
                raise FitError(f"{prefix}: unstable pole {p}")
            rho = r / abs(p)
            if p.imag == 0:
                rho = rho / 2          # the slot counts a real pole twice
            sig, fr = p.real / (2 * np.pi), abs(p.imag) / (2 * np.pi)
        else:
            sig, fr, rho = -1e9, 0.0, 0j
        out[f"{prefix}{k + 1}_sig"] = float(sig)
        out[f"{prefix}{k + 1}_f"] = float(fr)
        out[f"{prefix}{k + 1}_rre"] = float(rho.real)
        out[f"{prefix}{k + 1}_rim"] = float(rho.imag)
    return out


def slot_response(f, prefix, p, d=0.0, e=0.0):
    """The model's own function from its parameters (what the Verilog-A realises)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    out = d + e * s + 0j
    for k in range(1, SLOTS + 1):
        sig, fr = p[f"{prefix}{k}_sig"], p[f"{prefix}{k}_f"]
        rho = p[f"{prefix}{k}_rre"] + 1j * p[f"{prefix}{k}_rim"]
        pole = 2 * np.pi * (sig + 1j * fr)
        r = rho * abs(pole)
        out = out + r / (s - pole) + np.conj(r) / (s - np.conj(pole))
    return out


def fit_admittance(f, yv, prefix, rep):
    """Vector fit of an admittance: constant, a proportional term only if it comes out a capacitance
    (>= 0), pole slots; the lowest order that meets 1 % of 1 / R0 (else the best found), so that no
    more poles than the data need make the relocation ill-conditioned."""
    best = None
    for n in range(1, SLOTS):
        for prop in (True, False):
            try:
                d, e, poles, res = vector_fit(f, yv, n, prop)
            except Exception as exc:          # a fit that does not converge: try the next order
                rep[f"{prefix}_fit_{n}_{prop}"] = str(exc)
                continue
            if e < 0 or len(poles) > SLOTS or np.any(poles.real >= 0):
                continue
            err = np.max(np.abs(response(f, d, e, poles, res) - yv) * R0)
            if best is None or err < best[0]:
                best = (err, d, e, poles, res)
        if best is not None and best[0] < 0.01:
            break
    if best is None:
        raise FitError(f"{prefix}: no stable admittance fit with a non-negative capacitance")
    err, d, e, poles, res = best
    p = {f"{prefix}_g": d, f"{prefix}_c": e}
    p.update(slots(prefix, poles, res))
    rep[f"{prefix}_fit_err_max"] = float(err)   # max |Y_fit - Y| x R0 over the sweep
    # passivity: least Re Y over 0.1-200 GHz (negative = an active port)
    fg = np.linspace(0.1e9, 200e9, 4000)
    rep[f"{prefix}_re_min_ms"] = float(np.min(slot_response(fg, prefix, p, d, e).real) * 1e3)
    return p


def fit_rf(net):
    """Y_in, Y_out and H from the transistors' two-port. Returns (params, report)."""
    if net.s.shape[1:] != (2, 2) or not np.all(np.isfinite(net.s)):
        raise FitError("not a two-port with finite S-parameters")
    f = net.f
    s11, s21, s22 = net.s[:, 0, 0], net.s[:, 1, 0], net.s[:, 1, 1]
    rep = {}
    p = {}
    p.update(fit_admittance(f, (1 - s11) / ((1 + s11) * R0), "y", rep))
    p.update(fit_admittance(f, (1 - s22) / ((1 + s22) * R0), "o", rep))
    h = s21 / (1 + s11)
    best = None
    for n in range(1, SLOTS + 1):
        try:
            d, e, poles, res = vector_fit(f, h, n, False)
        except Exception as exc:
            rep[f"h_fit_{n}"] = str(exc)
            continue
        if len(poles) > SLOTS or np.any(poles.real >= 0):
            continue
        err = np.max(np.abs(response(f, d, 0.0, poles, res) - h) / np.max(np.abs(h)))
        if best is None or err < best[0]:
            best = (err, d, poles, res)
        if err < 0.003:             # 0.3 % of the peak: a few hundredths of a dB in band
            break
    if best is None:
        raise FitError("gain: no stable fit within the model's slots")
    err, d, poles, res = best
    p["h_d"] = d
    p.update(slots("h", poles, res))
    rep["h_fit_err_max"] = float(err)          # max |H_fit - H| / max |H| over 1-100 GHz
    return p, rep


def model_s(f, p):
    """S11, S21 and S22 that the model's parameters give with 50 ohm ports (the fit, not a simulation)."""
    y = slot_response(f, "y", p, p["y_g"], p["y_c"])
    yo = slot_response(f, "o", p, p["o_g"], p["o_c"])
    h = slot_response(f, "h", p, p["h_d"])
    s11 = (1 - R0 * y) / (1 + R0 * y)
    s22 = (1 - R0 * yo) / (1 + R0 * yo)
    s21 = h * (1 + s11)
    return s11, s21, s22


# ---------------------------------------------------------------- noise
def nf_db(inoise):
    """NF (dB) from the input-referred noise density of .noise with the source's noise off, RS = 50 ohm at 290 K."""
    return 10 * np.log10(1 + np.asarray(inoise) ** 2 / (4 * K_B * T0 * R0))


def f_load(s21, s22, temp_c):
    """Noise factor share of the 50 ohm load at RFOUT (noisy at the circuit's temperature), across
    the output's impedance 1/Y_out (a divider |1 + S22|/2), referred to the source:
    |V2/Vs|^2 = |S21 / 2|^2."""
    t = temp_c + 273.15
    v2 = 4 * K_B * t * R0 * np.abs((1 + s22) / 2) ** 2
    return v2 / (np.abs(s21) ** 2 / 4) / (4 * K_B * T0 * R0)


F_NOISE = 60e9                 # the f^2 part of the series noise is referred to 60 GHz


def noise_columns(f, s11):
    """The noise factor that each source gives per unit PSD: vn_psd, vn60_psd, in_psd."""
    a2 = np.abs((1 + s11) / 2) ** 2
    f = np.asarray(f, float)
    return np.column_stack([1 / (a2 * 4 * K_B * T0 * R0), (f / F_NOISE) ** 2 / (a2 * 4 * K_B * T0 * R0),
                            np.full(len(f), R0 / (4 * K_B * T0))])


def fit_noise(f, nf_meas_db, s11, s21, s22, temp_c, at=(24e9, 60e9)):
    """vn_psd, vn60_psd, in_psd >= 0 that meet the transistors' NF exactly at the two frequencies 'at':
    of the three pairs of sources that do so with non-negative PSDs, the one nearest the NF at the
    other points (relative error of F - 1); if none does, non-negative least squares over all points
    with the two weighted 100 times."""
    f = np.asarray(f, float)
    fm = 10 ** (np.asarray(nf_meas_db) / 10) - 1 - f_load(s21, s22, temp_c)
    A = noise_columns(f, s11)
    sc = np.max(np.abs(A), axis=0)
    An = A / sc
    idx = [int(np.argmin(np.abs(f - x))) for x in at]
    best = None
    for pair in ((0, 1), (0, 2), (1, 2)):
        try:
            y = np.linalg.solve(An[np.ix_(idx, pair)], fm[idx])
        except np.linalg.LinAlgError:
            continue
        if np.any(y < 0):
            continue
        x = np.zeros(3)
        x[list(pair)] = y
        err = float(np.sum(((An @ x - fm) / np.maximum(fm, 1e-3)) ** 2))
        if best is None or err < best[0]:
            best = (err, x)
    if best is not None:
        x = best[1]
    else:
        w = np.ones(len(f))
        w[idx] = 100.0
        w = w / np.maximum(fm, 1e-3)
        x, _ = nnls(An * w[:, None], fm * w)
    x = x / sc
    if not np.all(np.isfinite(x)) or not np.any(x > 0):
        raise FitError("noise fit: no non-negative sources")
    return {"vn_psd": float(x[0]), "vn60_psd": float(x[1]), "in_psd": float(x[2])}


def model_nf_db(f, p, s11, s21, s22, temp_c):
    """The NF that the fitted noise sources give (for the report)."""
    x = np.array([p["vn_psd"], p.get("vn60_psd", 0.0), p["in_psd"]])
    fx = noise_columns(f, s11) @ x + f_load(s21, s22, temp_c)
    return 10 * np.log10(1 + fx)


# ---------------------------------------------------------------- compression
def law(z, v_sat, k3):
    w = z / v_sat
    return v_sat * np.tanh(w + k3 * w ** 3 / (1 + w ** 2))


_TH = np.linspace(0, 2 * np.pi, 256, endpoint=False)


def describing_gain(zamp, v_sat, k3):
    """Fundamental of law(Z cos t) over Z: the single-tone gain relative to small signal."""
    z = np.outer(np.atleast_1d(zamp), np.cos(_TH))
    y1 = 2 * np.mean(law(z, v_sat, k3) * np.cos(_TH), axis=1)
    return y1 / np.atleast_1d(zamp)


def emf(pin_dbm):
    return np.sqrt(8 * R0 * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


def ip1db(pin, aout):
    """Input power at which the gain is 1 dB below that of the lowest step (linear between steps);
    -99 if it never falls by 1 dB. Same rule as benches/p1db_post.py."""
    pin, aout = np.asarray(pin, float), np.asarray(aout, float)
    gain = 20 * np.log10(aout) - pin
    drop = gain[0] - gain
    for i in range(1, len(pin)):
        if drop[i] >= 1.0:
            return float(pin[i - 1] + (1.0 - drop[i - 1]) * (pin[i] - pin[i - 1]) / (drop[i] - drop[i - 1]))
    return -99.0


K3_MAX = 0.32                  # below 1/3: the law keeps a compressive cubic term, so IIP3 is defined


def fit_compression(pin, aout, zgain):
    """v_sat, k3 from the transistors' steps: pin (dBm available), aout (V at RFOUT); zgain = |H a| at
    24 GHz, so that the law's input amplitude is zgain x EMF. The lowest step is the small-signal one.
    Each step's error is weighted by 1 / (0.05 dB + its compression): the gentle steps, which set the
    cubic term (IIP3), count as much as the deep ones, which set the knee (P1dB). Returns the
    parameters and the rms of the error in dB."""
    pin, aout = np.asarray(pin, float), np.asarray(aout, float)
    if len(pin) < 4 or np.any(aout <= 0) or not np.all(np.isfinite(aout)):
        raise FitError("compression: too few or empty steps")
    gdb = 20 * np.log10(aout / emf(pin))
    c_meas = gdb - gdb[0]
    zamp = zgain * emf(pin)
    wgt = 1.0 / (0.05 + np.abs(c_meas))

    def model_c(v_sat, k3):
        return 20 * np.log10(np.abs(describing_gain(zamp, v_sat, k3) / describing_gain(zamp[:1], v_sat, k3)))

    def cost(x):
        v_sat, k3 = np.exp(x[0]), x[1]
        if k3 <= -0.85 or k3 > K3_MAX:
            return 1e6
        return float(np.sum(((model_c(v_sat, k3) - c_meas) * wgt) ** 2))

    best = None
    for lv in np.log(zamp[-1]) + np.linspace(-3, 1.5, 19):
        for k3 in np.linspace(-0.8, K3_MAX, 15):
            c = cost([lv, k3])
            if best is None or c < best[0]:
                best = (c, lv, k3)
    r = minimize(cost, [best[1], best[2]], method="Nelder-Mead",
                 options={"xatol": 1e-5, "fatol": 1e-10, "maxiter": 2000})
    v_sat, k3 = float(np.exp(r.x[0])), float(r.x[1])
    if r.fun >= 1e6:
        raise FitError("compression: no fit within the law's range")
    rms = float(np.sqrt(np.mean((model_c(v_sat, k3) - c_meas) ** 2)))
    return {"v_sat": v_sat, "k3": k3}, rms


def iip3_cubic_dbm(v_sat, k3, zgain):
    """IIP3 (dBm a tone, available) of the law's cubic term alone: A_z^2 = 4 / (3 |a3|)."""
    a3 = (k3 - 1.0 / 3.0) / v_sat ** 2
    if a3 >= 0:
        return 99.0
    az = np.sqrt(4 / (3 * abs(a3)))
    e = az / zgain
    return float(10 * np.log10(e ** 2 / (8 * R0) / 1e-3))


def iip3_from_tones(pin, a1, a2, a_lo, a_hi):
    """IIP3 (dBm a tone) from a two-tone run: Pin + (P_fund - P_im3) / 2, fundamentals and IM3
    products each the mean of both sides (in dB)."""
    fund = 10 * np.log10((a1 * a2))           # 20 log of the geometric mean
    im3 = 10 * np.log10((a_lo * a_hi))
    return float(pin + (fund - im3) / 2)


# ---------------------------------------------------------------- bias loop
CAL_CODES = 32                 # the lines are fitted from this code up: the calibrated codes (34..57
                               # over the corners) lie there; below it the unit current is ~3 % higher


def fit_bias(codes, icore, drep, dref, iref=100e-6, ratio_units=30.0):
    """icore (A), drep, dref (V) at the codes (DONE low), then one more row: the last code with DONE
    high. r_ref from the reference's drop, r_rep = r_ref / 30 (fifteen units against two); straight
    lines through I_core and I_rep against code over the codes >= CAL_CODES (all codes if fewer
    than three are there); icore_inl_lsb is the largest departure from the line over all codes."""
    codes = np.asarray(codes, float)
    icore, drep, dref = (np.asarray(x, float) for x in (icore, drep, dref))
    n = len(codes)
    if n < 3 or len(icore) != n + 1 or len(drep) != n + 1 or len(dref) != n + 1 \
            or not all(np.all(np.isfinite(x)) for x in (icore, drep, dref)):
        raise FitError(f"bias: the transfer needs {n + 1} finite rows for {n} codes")
    r_ref = float(np.median(dref) / iref)
    r_rep = r_ref / ratio_units
    irep = drep / r_rep
    sel = codes >= CAL_CODES
    if sel.sum() < 3:
        sel = np.ones(n, bool)
    b1, b0 = np.polyfit(codes[sel], icore[:n][sel], 1)
    c1, c0 = np.polyfit(codes[sel], irep[:n][sel], 1)
    if b1 <= 0 or c1 <= 0:
        raise FitError("bias: the core or replica current does not rise with code")
    rep_ratio = c1 / b1
    i_bleed = b0 - c0 / rep_ratio
    inl = float(np.max(np.abs(icore[:n] - (b0 + b1 * codes))) / b1)
    half = float((icore[n] - icore[n - 1]) / b1)
    p = {"icore_code0": float(b0), "icore_lsb": float(b1), "i_bleed": float(i_bleed),
         "rep_ratio": float(rep_ratio), "r_ref": r_ref, "r_rep": float(r_rep)}
    return p, {"icore_inl_lsb": inl, "done_half_lsb": half}


def code_balance(p, iref=100e-6):
    """The code (units, DONE counted as 0.5) at which the model's replica drop equals the reference's."""
    i_rep = iref * p["r_ref"] / p["r_rep"]
    i_core = i_rep / p["rep_ratio"] + p["i_bleed"]
    return (i_core - p["icore_code0"]) / p["icore_lsb"]


# ---------------------------------------------------------------- files
def model_card(name, module, p):
    lines = [f".model {name} {module}"]
    for k in sorted(p):
        lines.append(f"+ {k}={p[k]!r}")
    return "\n".join(lines) + "\n"


def p1db_law_dbm(v_sat, k3, zgain):
    """The law's own input P1dB (dBm available) for a law input of zgain x EMF: where the describing
    gain is 1 dB down (bisection; 99 if it never is within 40 dB above v_sat)."""
    def drop(pdbm):
        z = zgain * emf(pdbm)
        return -20 * np.log10(describing_gain(z, v_sat, k3)[0])
    lo = 10 * np.log10((v_sat / zgain) ** 2 / (8 * R0) / 1e-3) - 40
    hi = lo + 80
    if drop(hi) < 1.0:
        return 99.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if drop(mid) < 1.0 else (lo, mid)
    return float((lo + hi) / 2)
