"""Tests of the noise bench's contributor list (scripts/noise_parts.py) on the run folders tests/cases/noise_*,
written by tests/cases/make_cases.py with known parts."""
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import noise_parts  # noqa: E402
from rawfile import read_raw  # noqa: E402

# a "name = number" anywhere in a line, as a figure reads
FIGURE = re.compile(r"[A-Za-z_][\w.]*\s*=\s*[-+]?(\d|\.\d)")


def run(*args, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_parts.py"), *args],
                          capture_output=True, text=True, env=env)


def hold_parts(case="noise_ok"):
    plot = read_raw(os.path.join(CASES, case, "noise_hold.raw"))[0]
    return noise_parts.split_parts(noise_parts.entries(plot))


def test_known_parts_add_up_to_the_total():
    total, dev, _ = hold_parts()
    assert total == pytest.approx(math.sqrt(45.25) * 1e-6, rel=1e-12)
    assert math.sqrt(sum(dev.values())) == pytest.approx(total, rel=1e-12)
    assert noise_parts.check_sum(total, dev) == pytest.approx(total, rel=1e-12)
    assert dev["n.xamp.xpfa.xm33.nsg13_lv_pmos"] == pytest.approx(16e-12)
    assert dev["rinp"] == pytest.approx(4e-12)
    assert dev["r.xfa.xcbn.r1"] == pytest.approx(0.25e-12)


def test_a_duplicated_name_is_added():
    _, dev, src = hold_parts()
    # idid 9, igig 1, two flicker entries of 4 each
    assert src["n.xamp.xcs.xp1.nsg13_lv_pmos"]["flicker"] == pytest.approx(8e-12)
    assert dev["n.xamp.xcs.xp1.nsg13_lv_pmos"] == pytest.approx(18e-12)


def test_bare_totals_are_ignored_and_cut_names_kept():
    _, dev, src = hold_parts()
    # the bare entries hold 1.2e5 V and 3e10 V; the rppd names are cut at their first space
    assert max(dev.values()) < 1e-10
    assert src["n.xamp.xcs.xrz1.nr1"] == pytest.approx({"body": 5e-12, "end": 1e-12})
    assert set(dev) == {"n.xamp.xcs.xp1.nsg13_lv_pmos", "n.xamp.xcs.xrz1.nr1", "n.xamp.xpfa.xm33.nsg13_lv_pmos",
                        "rinp", "n.xmbr.nsg13_lv_pmos", "r.xfa.xcbn.r1"}


def test_an_entry_of_no_device_fails():
    ents = [("onoise_total", 1e-6), ("onoise_total_rinp_thermal", 1e-6)]
    with pytest.raises(noise_parts.PartsError, match="belongs to no device"):
        noise_parts.split_parts(ents)


def test_devices_are_named_by_instance_path_role_and_block():
    cells = noise_parts.read_netlist(os.path.join(CASES, "noise_ok", "run.sp"))
    want = {
        "n.xamp.xpfa.xm33.nsg13_lv_pmos": ("xamp.xpfa.xm33", "pmos d=o1p g=pc s=vdd, 48u/1u", "pfa_stage", "xamp.xpfa"),
        "n.xamp.xcs.xp1.nsg13_lv_pmos": ("xamp.xcs.xp1", "pmos d=voutp g=o1p s=vs, 240u/0.5u", "cs_stage", "xamp.xcs"),
        "n.xamp.xcs.xrz1.nr1": ("xamp.xcs.xrz1", "rppd 2u/4u", "cs_stage", "xamp.xcs"),
        "r.xfa.xcbn.r1": ("xfa.xcbn", "cap_cmim 18.2u/18.2u", "flip_array", "xfa"),
        "rinp": ("rinp", "resistor 500", "", ""),
        "n.xmbr.nsg13_lv_pmos": ("xmbr", "pmos d=ibr g=ibr s=gnd, 8u/1u", "", ""),
    }
    for device, (path, role, block, bpath) in want.items():
        p, inst, b, bp = noise_parts.locate(device, cells)
        assert (p, noise_parts.role(inst), b, bp) == (path, role, block, bpath)
    with pytest.raises(noise_parts.PartsError, match="no instance xm99"):
        noise_parts.locate("n.xamp.xpfa.xm99.nsg13_lv_pmos", cells)


def test_the_listing_of_a_good_run():
    res = run(os.path.join(CASES, "noise_ok"))
    assert res.returncode == 0, res.stderr
    out = res.stdout.splitlines()
    assert out[0] == "hold: output noise 6.73 uVrms, its 6 devices add up to 6.73 uVrms"
    assert "      4.24  39.78 %  xamp.xcs.xp1 (pmos d=voutp g=o1p s=vs, 240u/0.5u)  idid 50 %, flicker 44 %" in out
    assert "      4.90  53.04 %  cs_stage (xamp.xcs)" in out
    assert "      2.24  11.05 %  bench sources (top level)" in out
    track = out[out.index("track: output noise 8.32 uVrms, its 6 devices add up to 8.32 uVrms"):]
    assert "xmbr (pmos d=ibr g=ibr s=gnd, 8u/1u)" in track[2]
    assert not [line for line in out if FIGURE.search(line)]


def test_top_limits_the_list_and_signoff_dir_is_the_default():
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "noise_ok"))
    res = run("--top", "2", env=env)
    assert res.returncode == 0, res.stderr
    out = res.stdout.splitlines()
    first = out.index("hold: the 2 largest devices (uVrms, share of the output noise power, largest sources "
                      "by share of the device's power)")
    assert out[first + 3] == "hold: by block (uVrms, share of the output noise power)"


def test_a_sum_mismatch_fails():
    res = run(os.path.join(CASES, "noise_mismatch"))
    assert res.returncode == 2
    assert "hold: the parts add up to 6.727 uVrms, onoise_total is 7.063 uVrms" in res.stderr
    assert res.stdout == ""


@pytest.mark.parametrize("case, message", [("noise_no_track", "noise_track.raw is missing"),
                                           ("no_such_case", "run.sp is missing")])
def test_a_missing_file_fails(case, message):
    res = run(os.path.join(CASES, case))
    assert res.returncode == 2
    assert message in res.stderr
    assert res.stdout == ""


def test_no_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = run(env=env)
    assert res.returncode == 2
    assert "no run folder" in res.stderr
