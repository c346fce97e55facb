"""Tests of the model bench's Python: the hold equations used by the fit against the Icarus model, the
fit on a known response, the agreement figure and the failure paths."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402
import model_params as mp  # noqa: E402

TT = {"a0": 2.658e4, "beta": 0.974, "wc": 2.581e8, "wp2": 1.389e9, "wp3": 1e10, "wz": 1e10, "sr": 4.26e7,
      "ff": 0.0867, "wt": 2.581e8, "td_p1e": 0.474, "td_p2": 1.69, "td_r": 0.367, "ron0": 280.0, "ron1": 258.0,
      "ron2": -1185.0}
# a loop with its zero and third pole apart, as fitted at ff_hot from the extracted blocks
FF = dict(TT, wc=2.1e8, wp2=4.4e8, wp3=6e9, wz=1.6e9, sr=3.33e7, ff=0.026, a0=2.06e4, beta=0.924)


def errors(t, p, sr, ff, l0):
    return mp.hold_errors(t, *(np.array([p[k]]) for k in mp.FIT_NAMES), sr, ff, l0)[:, 0]


def two_pole_of(fit):
    """The fitted loop's crossover and second pole when its zero cancels one of its two upper poles."""
    wc, wp2, wp3, wz = fit
    if abs(wz / wp3 - 1) < 0.01:
        return wc, wp2
    assert abs(wz / wp2 - 1) < 0.01, "the zero cancels neither pole"
    return wc, wp3


def test_a_zero_on_either_upper_pole_leaves_the_two_pole_loop():
    t = np.arange(1, 3000) * 0.01e-9
    two = errors(t, {"wc": 2.6e8, "wp2": 1.4e9, "wp3": 5e9, "wz": 5e9}, 1e8, 0.09, 2.6e4)
    other = errors(t, {"wc": 2.6e8, "wp2": 5e9, "wp3": 1.4e9, "wz": 5e9}, 1e8, 0.09, 2.6e4)
    assert np.max(np.abs(two - other)) < 1e-9


def test_fit_recovers_known_loop():
    t = np.arange(1, 4000) * 0.01e-9
    wc, wp2, sr, ff, l0 = 2.6e8, 1.4e9, 0.4e8 / 0.4, 0.09, 2.6e4
    err = errors(t, {"wc": wc, "wp2": wp2, "wp3": 1e10, "wz": 1e10}, sr, ff, l0)
    *fit, misfit = mp.fit_hold(t, err, sr, ff, l0)
    fwc, fwp2 = two_pole_of(fit)
    assert abs(fwc / wc - 1) < 0.01
    assert abs(fwp2 / wp2 - 1) < 0.05
    assert misfit < 0.01


def test_fit_recovers_a_loop_with_a_zero():
    t = np.arange(1, 4000) * 0.01e-9
    sr, l0 = FF["sr"] / 0.4, FF["a0"] * FF["beta"]
    err = errors(t, FF, sr, FF["ff"], l0)
    fwc, fwp2, fwp3, fwz, misfit = mp.fit_hold(t, err, sr, FF["ff"], l0)
    assert abs(fwc / FF["wc"] - 1) < 0.01 and abs(fwp2 / FF["wp2"] - 1) < 0.02
    assert misfit < 0.002
    # the zero stays apart from both upper poles: not a two-pole loop in disguise
    assert 1.5 * fwp2 < fwz < fwp3 / 1.5


def test_fit_handles_an_overshoot():
    t = np.arange(1, 4000) * 0.01e-9
    wc, wp2 = 2.7e8, 8.7e8          # wp2 < 4 wc: complex poles, the error crosses zero
    err = errors(t, {"wc": wc, "wp2": wp2, "wp3": 1e10, "wz": 1e10}, 1.15e8, 0.09, 2e4)
    assert err.min() < 0
    *fit, _ = mp.fit_hold(t, err, 1.15e8, 0.09, 2e4)
    fwc, fwp2 = two_pole_of(fit)
    assert abs(fwc / wc - 1) < 0.02 and abs(fwp2 / wp2 - 1) < 0.05


def test_fit_refuses_a_record_that_does_not_settle():
    t = np.arange(1, 200) * 0.01e-9
    with pytest.raises(mp.ModelError):
        mp.fit_hold(t, np.full_like(t, 0.5), 1e8, 0.1, 2e4)


@pytest.mark.parametrize("params", [TT, FF], ids=["two_pole", "zero_and_third_pole"])
def test_python_hold_equations_match_the_icarus_model(tmp_path, params):
    """The fit's replica of the hold loop and the SystemVerilog model give the same settling (same step)."""
    tm, em = model.model_hold(str(tmp_path), params)
    # the model's hold: step of 0.4 V from its reset level, starting td_p2 after the clk fall
    sel = (tm > params["td_p2"] + 3) & (tm < 40)
    t_rel = (tm[sel] - params["td_p2"]) * 1e-9
    err = errors(t_rel, params, params["sr"] / 0.4, params["ff"], params["a0"] * params["beta"]) * 0.4
    big = np.abs(em[sel]) > 1e-4
    rel = np.abs(err[big] + em[sel][big]) / np.abs(em[sel][big])
    # the model's p2 edge lies between its 0.05 ns steps, the replica's on one: a tenth of a step apart
    assert np.median(rel) < 0.05


def test_agreement_reads_45ns_and_the_last_crossing():
    t = np.linspace(0, 100, 10001)
    et = -0.4 * np.exp(-t / 3.0)
    em = -0.4 * np.exp(-t / 2.9)
    r = model.agreement(t, et, t, em)
    t_star = 3.0 * np.log(0.4 / 400e-6)
    assert abs(r["t_star_ns"] - t_star) < 0.02
    assert abs(r["tstar"][0] + 400e-6) < 1e-7
    assert r["settle_diff_pct"] == pytest.approx(abs(r["tstar"][1] - r["tstar"][0]) / 0.8 * 100, rel=1e-6)


def test_agreement_fails_when_the_error_never_reaches_the_band():
    t = np.linspace(0, 100, 1001)
    with pytest.raises(mp.ModelError):
        model.agreement(t, np.full_like(t, 1e-6), t, np.zeros_like(t))


def test_agreement_fails_when_the_error_is_still_large_at_the_end():
    t = np.linspace(0, 100, 1001)
    with pytest.raises(mp.ModelError):
        model.agreement(t, np.full_like(t, 1e-2), t, np.zeros_like(t))


def test_missing_environment_fails(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(mp.ModelError):
        mp.env()


def test_command_deck_drops_the_netlists_cells_and_inlines_includes(tmp_path):
    hdr = tmp_path / "header.spice"
    hdr.write_text(".temp 27\n.param vdd=1.2\n")
    net = tmp_path / "cells.spice"
    net.write_text(".subckt phase_gen a b\n.ends phase_gen\n.subckt flip_array a b\n.ends flip_array\n"
                   ".subckt wake_seq a b\n.ends wake_seq\n")
    text = mp.command_deck("benches/blocks/phase_tran.sp", str(hdr), str(net))
    assert ".include design/phase_gen.spice" not in text
    assert ".include design/flip_array.spice" not in text
    assert text.splitlines()[0].startswith("phase_tran:")
    assert f".include {net}" in text


def test_grab_fails_on_a_missing_or_garbled_print():
    with pytest.raises(mp.ModelError):
        mp.grab("nothing here", r"clk->p1e\s+" + mp.NUM, "phase")
    with pytest.raises(mp.ModelError):
        mp.grab("clk->p1e nan", r"clk->p1e\s+" + mp.NUM, "phase")
