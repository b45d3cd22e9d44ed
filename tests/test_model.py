"""The model bench's fit and post code (benches/model/fit.py) on a known case
(tests/cases/model_fit_case.toml): data made from known parameters must fit back to them. No
simulation."""
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf as rf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import fit  # noqa: E402

CASE = tomllib.loads((ROOT / "tests" / "cases" / "model_fit_case.toml").read_text())


def known_params():
    c = CASE["rx"]
    p = {"h_d": c["h_d"], "y_g": c["y_g"], "y_c": c["y_c"], "o_g": c["o_g"], "o_c": c["o_c"]}
    for pref, poles, rho in (("h", c["h_poles_ghz"], c["h_rho"]), ("y", c["y_poles_ghz"], c["y_rho"]),
                             ("o", c["o_poles_ghz"], c["o_rho"])):
        for k in range(fit.SLOTS):
            if k < len(poles):
                sig, fr = poles[k][0] * 1e9, poles[k][1] * 1e9
                rre, rim = rho[k]
            else:
                sig, fr, rre, rim = -1e9, 0.0, 0.0, 0.0
            p.update({f"{pref}{k + 1}_sig": sig, f"{pref}{k + 1}_f": fr,
                      f"{pref}{k + 1}_rre": rre, f"{pref}{k + 1}_rim": rim})
    return p


def known_network():
    p = known_params()
    f = np.linspace(1e9, 100e9, 199)
    s11, s21, s22 = fit.model_s(f, p)
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11, s21, s22
    return rf.Network(frequency=rf.Frequency.from_f(f, unit="hz"), s=s, z0=50), p


def test_rational_fit_gives_back_the_s_parameters():
    net, p = known_network()
    q, rep = fit.fit_rf(net)
    s11, s21, s22 = fit.model_s(net.f, q)
    assert np.max(np.abs(20 * np.log10(np.abs(s21 / net.s[:, 1, 0])))) < 0.05
    assert np.max(np.abs(s11 - net.s[:, 0, 0])) < 0.01
    assert np.max(np.abs(s22 - net.s[:, 1, 1])) < 0.01
    assert rep["y_re_min_ms"] > 0 and rep["o_re_min_ms"] > 0


def test_slots_hold_a_real_pole_as_half():
    poles = np.array([-2 * np.pi * 5e9 + 0j])
    res = np.array([2 * np.pi * 5e9 * 0.4 + 0j])
    p = {"h_d": 0.0}
    p.update(fit.slots("h", poles, res))
    f = np.array([1e9, 10e9])
    want = fit.response(f, 0.0, 0.0, poles, res)
    assert np.allclose(fit.slot_response(f, "h", p), want)


def test_noise_fit_gives_back_the_sources():
    net, p = known_network()
    c = CASE["noise"]
    f = np.linspace(20e9, 66e9, 24)
    s11, s21, s22 = fit.model_s(f, p)
    p.update(vn_psd=c["vn_psd"], vn60_psd=c["vn60_psd"], in_psd=c["in_psd"])
    nf = fit.model_nf_db(f, p, s11, s21, s22, c["temp_c"])
    q = fit.fit_noise(f, nf, s11, s21, s22, c["temp_c"])
    for k in ("vn_psd", "vn60_psd", "in_psd"):
        assert abs(q[k] - c[k]) <= 1e-4 * max(c[k], 1e-30), k
    assert np.max(np.abs(fit.model_nf_db(f, dict(p, **q), s11, s21, s22, c["temp_c"]) - nf)) < 1e-6


def test_compression_fit_gives_back_the_law():
    c = CASE["compression"]
    pin = np.array(c["pin_dbm"], float)
    z = c["zgain"] * fit.emf(pin)
    aout = fit.describing_gain(z, c["v_sat"], c["k3"]) * z      # any fixed scale
    q, rms = fit.fit_compression(pin, aout, c["zgain"])
    assert rms < 0.01
    assert abs(q["v_sat"] / c["v_sat"] - 1) < 0.02
    assert abs(q["k3"] - c["k3"]) < 0.05


def test_ip1db_as_the_p1db_post():
    c = CASE["p1db_steps"]
    pin = np.array(c["pin_dbm"], float)
    aout = np.sqrt(2 * 50 * 1e-3 * 10 ** ((pin + np.array(c["gain_db"])) / 10))
    assert abs(fit.ip1db(pin, aout) - c["ip1db_dbm"]) < 0.02
    assert fit.ip1db(pin[:3], aout[:3]) == -99.0          # never falls by 1 dB: a failing value


def test_iip3_of_a_cubic():
    # y = x - a3 x^3 with two tones of amplitude A: fundamental A (1 - 9/4 a3 A^2), IM3 3/4 a3 A^3
    a3, amp = 0.1, 0.05
    fund = amp * (1 - 9 / 4 * a3 * amp ** 2)
    im3 = 3 / 4 * a3 * amp ** 3
    pin = 10 * np.log10(amp ** 2 / (8 * 50) / 1e-3)
    want = 10 * np.log10((4 / (3 * a3)) / (8 * 50) / 1e-3)
    got = fit.iip3_from_tones(pin, fund, fund, im3, im3)
    assert abs(got - want) < 0.05
    assert abs(fit.iip3_cubic_dbm(1 / np.sqrt(3 * a3), 0.0, 1.0) - want) < 1e-9


def test_bias_lines_and_balance():
    c = CASE["bias"]
    code = np.array([0, 16, 32, 40, 44, 48, 56, 63])
    icore = c["icore_code0"] + c["icore_lsb"] * code
    icore = np.append(icore, icore[-1] + c["icore_lsb"] / 2)
    r_rep = c["r_ref"] / 30
    irep = c["rep_ratio"] * (icore - c["i_bleed"])
    q, rep = fit.fit_bias(code, icore, irep * r_rep, np.full(len(code) + 1, 100e-6 * c["r_ref"]))
    for k in ("icore_code0", "icore_lsb", "i_bleed", "rep_ratio", "r_ref"):
        assert abs(q[k] / c[k] - 1) < 1e-9
    assert abs(rep["done_half_lsb"] - 0.5) < 1e-9
    # balance: replica drop = reference drop, 3 mA x r_rep
    x = fit.code_balance(q)
    i_core = c["icore_code0"] + c["icore_lsb"] * x
    assert abs(c["rep_ratio"] * (i_core - c["i_bleed"]) * r_rep - 100e-6 * c["r_ref"]) < 1e-12


def test_bias_fit_refuses_a_short_transfer():
    try:
        fit.fit_bias(np.arange(10), np.zeros(10), np.zeros(10), np.zeros(10))
    except fit.FitError:
        return
    raise AssertionError("a short transfer was fitted")


def test_bench_prints_failing_values_without_a_run_folder(tmp_path):
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path / "missing"))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "gain24_err_db = 99.0" in r.stdout and "iip3_dbm = -99.0" in r.stdout
