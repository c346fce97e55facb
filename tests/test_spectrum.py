"""Tests of the coherent-record spectrum (scripts/spectrum.py) on records generated here."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import spectrum  # noqa: E402
from spectrum import SpectrumError, analyse, coherent_bin, fold  # noqa: E402


def sine(n, m, amp, phase=0.3, offset=0.0):
    k = np.arange(n)
    return offset + amp * np.sin(2 * np.pi * (m * k % n) / n + phase)   # small arguments: exact phases


def test_coherent_bin_is_odd_coprime_and_nearest():
    assert coherent_bin(64, 10e6, 5e6) == 31
    assert coherent_bin(4096, 10e6, 5e6) == 2047
    assert coherent_bin(4096, 10e6, 1e6) == 409          # 409.6 wanted; 409 is odd and prime
    m = coherent_bin(100, 10e6, 4.9e6)                   # 49 wanted; 49 is odd and coprime with 100
    assert m == 49
    assert coherent_bin(100, 10e6, 2.5e6) in (23, 27)    # 25 shares a factor with 100: the lower of two
    assert coherent_bin(100, 10e6, 2.5e6) == 23
    for n, f in ((64, 4.9e6), (4096, 4.99e6), (1000, 3.3e6)):
        m = coherent_bin(n, 10e6, f)
        assert m % 2 == 1 and math.gcd(m, n) == 1 and 2 * m < n


@pytest.mark.parametrize("args", [(2, 10e6, 1e6), (64, 10e6, 0.0), (64, 10e6, 6e6), (64, -1.0, 1e6),
                                  (64.0, 10e6, 1e6), (64, 10e6, float("nan"))])
def test_coherent_bin_refuses_what_it_cannot_choose(args):
    with pytest.raises(SpectrumError):
        coherent_bin(*args)


def test_pure_coherent_sine_is_limited_by_float_precision():
    n, m = 4096, 2047
    res = analyse(sine(n, m, 0.4, offset=0.6), n, m)
    assert res.amplitude == pytest.approx(0.4, rel=1e-12)
    assert res.sndr_db > 250
    assert res.snr_db > 250
    assert res.collisions == []


def test_third_harmonic_folded_near_nyquist():
    n, m = 64, 31
    # h3 at 93 folds to bin 29, beside the fundamental at 31; h2 at 62 folds to bin 2, beside DC
    assert fold(3 * m, n) == 29 and fold(2 * m, n) == 2
    k = np.arange(n)
    a3 = 0.4 * 10 ** (-70 / 20)
    x = sine(n, m, 0.4) + a3 * np.sin(2 * np.pi * 3 * m * k / n + 1.1)
    res = analyse(x, n, m)
    assert res.thd_db == pytest.approx(-70.0, abs=0.1)
    h3 = [h for h in res.harmonics if h.order == 3][0]
    assert h3.bin == 29 and h3.status == "own bin"
    assert h3.dbc == pytest.approx(-70.0, abs=0.1)
    assert res.sndr_db == pytest.approx(70.0, abs=0.1)
    assert res.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert res.amplitude == pytest.approx(0.4, rel=1e-9)


def test_white_noise_of_known_rms():
    n = 4096
    m = coherent_bin(n, 10e6, 5e6)
    rng = np.random.default_rng(20261225)
    noise = rng.normal(0.0, 100e-6, n)
    rms = float(np.sqrt(np.mean(noise ** 2)))          # rms of the draw itself, mean included
    res = analyse(sine(n, m, 0.4, offset=0.6) + noise, n, m)
    expected = 10 * math.log10((0.4 ** 2 / 2) / rms ** 2)
    assert res.snr_db == pytest.approx(expected, abs=0.3)
    assert res.sndr_db == pytest.approx(expected, abs=0.3)
    assert res.thd_db < -res.snr_db - 15             # the harmonic bins hold only noise


def test_noise_estimate_covers_the_excluded_bins():
    # with 64 samples and nine harmonics a third of the bins are not noise bins: the estimate must
    # still average to the whole noise power (mean of many seeded records)
    n, m = 64, 31
    rng = np.random.default_rng(7)
    ratios = []
    for _ in range(400):
        noise = rng.normal(0.0, 1e-3, n)
        res = analyse(sine(n, m, 0.4) + noise, n, m)
        ratios.append(res.noise_power / 1e-6)
    assert np.mean(ratios) == pytest.approx(1.0, abs=0.05)


def test_harmonics_on_dc_and_on_the_fundamental_are_reported():
    # bin 16 of 64 shares a factor with N: h3 folds onto the fundamental, h4 onto DC
    n, m = 64, 16
    k = np.arange(n)
    x = sine(n, m, 0.4) + 1e-3 * np.sin(2 * np.pi * 2 * m * k / n + 0.4) + 1e-4 * np.sin(2 * np.pi * 3 * m * k / n)
    res = analyse(x, n, m, n_harm=5)
    status = {h.order: h.status for h in res.harmonics}
    assert status[3] == "fundamental"
    assert status[4] == "dc"
    assert status[5] == "fundamental"                # 80 = 64 + 16
    text = " ".join(res.collisions)
    assert "h3 folds onto the fundamental" in text
    assert "h4 folds onto DC" in text
    assert "distinct phases" in text
    assert math.isnan([h for h in res.harmonics if h.order == 4][0].dbc)


def test_record_of_the_wrong_length_raises():
    with pytest.raises(SpectrumError, match="63 samples, 64 were asked"):
        analyse(sine(63, 31, 0.4), 64, 31)


def test_record_with_nan_raises():
    x = sine(64, 31, 0.4)
    x[17] = np.nan
    with pytest.raises(SpectrumError, match="non-finite"):
        analyse(x, 64, 31)
    x[17] = np.inf
    with pytest.raises(SpectrumError, match="non-finite"):
        analyse(x, 64, 31)


@pytest.mark.parametrize("m", [0, 32, 40, -3])
def test_bin_out_of_range_raises(m):
    with pytest.raises(SpectrumError, match="outside"):
        analyse(sine(64, 31, 0.4), 64, m)


def test_no_signal_and_no_noise_bins_raise():
    with pytest.raises(SpectrumError, match="no signal"):
        analyse(np.zeros(64), 64, 31)
    with pytest.raises(SpectrumError, match="no bin is left"):
        analyse(sine(8, 3, 0.4), 8, 3, n_harm=9)


def test_two_dimensional_record_raises():
    with pytest.raises(SpectrumError, match="one dimension"):
        analyse(np.zeros((8, 8)), 64, 31)


def test_command_line(tmp_path):
    rec = tmp_path / "rec.txt"
    rec.write_text("# a coherent sine\n" + "\n".join(f"{v:.17g}" for v in sine(64, 31, 0.4)) + "\n")
    res = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spectrum.py"), str(rec),
                          "--n", "64", "--bin", "31"], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert "amplitude 0.4 V peak" in res.stdout
    res = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spectrum.py"), str(rec),
                          "--n", "4096", "--bin", "31"], capture_output=True, text=True)
    assert res.returncode == 2
    assert "64 samples, 4096 were asked" in res.stderr
