"""Tests of benches/inl_fit.py, the inl bench's fit (inputs in tests/cases/inl_*).

The bowed cases are 30 mV and 29 mV per count lines through zero at N = 8.5
plus c (N - 8)^2: the least-squares line absorbs the mean 24 c, leaving
40 c at the ends, so INL = 40 c / step: 0.1 LSB (c = 0.075 mV) on one set,
0.05 LSB (c = 0.03625 mV) on the other, in both orders.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import inl_fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "inl_fit.py")


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("name,worse", [("inl_bow_in.txt", "in"), ("inl_bow_w.txt", "w")])
def test_known_bow_both_orders(name, worse):
    fig = inl_fit.analyse(inl_fit.read_data(case(name)))
    other = "w" if worse == "in" else "in"
    assert fig["inl_lsb"] == pytest.approx(0.1, abs=1e-9)          # the worse set wins
    assert fig["gain_mv"] == pytest.approx(29.0, abs=1e-9)         # the smaller step wins
    assert fig[f"gain_{worse}_mv"] == pytest.approx(30.0, abs=1e-9)
    assert fig[f"gain_{other}_mv"] == pytest.approx(29.0, abs=1e-9)
    c = 0.075
    assert fig[f"step01_{worse}_mv"] == pytest.approx(30.0 + 15 * c, abs=1e-9)
    assert fig[f"step1516_{worse}_mv"] == pytest.approx(30.0 - 15 * c, abs=1e-9)
    assert fig["mid_mv"] == pytest.approx(24 * c, abs=1e-9)        # 1.8 mV, the larger of 1.8 and 0.87
    step01 = (29.0 + 15 * 0.03625, 30.0 + 15 * c)
    step1516 = (29.0 - 15 * 0.03625, 30.0 - 15 * c)
    want = max(abs(step01[0] / step01[1] - 1), abs(step1516[0] / step1516[1] - 1)) * 100
    if worse == "w":
        want = max(abs(step01[1] / step01[0] - 1), abs(step1516[1] / step1516[0] - 1)) * 100
    assert fig["gain_match_pct"] == pytest.approx(want, rel=1e-9)


def test_sign_swapped_shows_negative_gain():
    fig = inl_fit.analyse(inl_fit.read_data(case("inl_sign_swapped.txt")))
    assert fig["gain_mv"] == pytest.approx(-30.0, abs=1e-9)
    assert fig["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_fit_line_exact():
    a, b = inl_fit.fit_line([0, 1, 2, 3], [1.0, 3.0, 5.0, 7.0])
    assert (a, b) == pytest.approx((1.0, 2.0))


@pytest.mark.parametrize("name", ["inl_missing_count.txt", "inl_garbled.txt", "inl_duplicate.txt",
                                  "no_such_inl_file.txt"])
def test_bad_input_raises(name):
    with pytest.raises(inl_fit.DataError):
        inl_fit.read_data(case(name))


@pytest.mark.parametrize("name", ["inl_missing_count.txt", "inl_garbled.txt", "no_such_inl_file.txt"])
def test_script_fails_on_bad_input(name):
    r = subprocess.run([sys.executable, SCRIPT, case(name)], capture_output=True, text=True)
    assert r.returncode != 0
    assert "inl_lsb" not in r.stdout


def test_script_reads_signoff_dir(tmp_path):
    (tmp_path / "inl_data.txt").write_text(open(case("inl_bow_w.txt")).read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode == 0
    line = [x for x in r.stdout.splitlines() if x.startswith("inl_lsb = ")]
    assert len(line) == 1 and float(line[0].split("=")[1]) == pytest.approx(0.1, abs=1e-5)


def test_script_fails_without_signoff_dir(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert r.returncode != 0
