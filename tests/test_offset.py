"""Tests of the comparator benches' measurement code (benches/comp_lib.py)."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))
import comp_lib as cl  # noqa: E402

CASES = os.path.join(ROOT, 'tests', 'cases')


def planted(trip):
    """A noiseless comparator whose trip point is `trip` volts."""
    return lambda v: 1 if v > trip else -1


@pytest.mark.parametrize('trip', [3.7e-3, -3.7e-3, 0.2e-3, -11.9e-3])
def test_bisection_finds_a_planted_offset_of_either_sign(trip):
    got = cl.bisect_trip(planted(trip), -0.05, 0.05, 10e-6)
    assert abs(got - trip) <= 5e-6          # a factor of 2 or a sign would be mV off


def test_bisection_rejects_a_swapped_decision():
    # a comparator wired the wrong way round decides +1 below its trip
    with pytest.raises(cl.BenchError):
        cl.bisect_trip(lambda v: -planted(2e-3)(v), -0.05, 0.05, 10e-6)


def test_bisection_rejects_a_trip_outside_the_bracket():
    with pytest.raises(cl.BenchError):
        cl.bisect_trip(planted(60e-3), -0.05, 0.05, 10e-6)


def test_bisection_accepts_a_balanced_latch_only_at_the_trip():
    trip = 12.501e-3

    def meta(v):
        return 0 if abs(v - trip) < 3e-6 else (1 if v > trip else -1)
    # the third midpoint, 12.5 mV, falls inside the 3 uV balanced window
    got = cl.bisect_trip(meta, -0.05, 0.05, 10e-6)
    assert abs(got - trip) <= 10e-6
    with pytest.raises(cl.BenchError):          # a latch that never decides
        cl.bisect_trip(lambda v: 0 if abs(v) < 0.04 else (1 if v > 0 else -1), -0.05, 0.05, 10e-6)


@pytest.mark.parametrize('half, left', [(30e-6, 0.0), (30e-6, 20e-6), (70e-6, -40e-6)])
def test_bisection_centres_a_balanced_window_wider_than_the_resolution(half, left):
    # a window from trip - half - left to trip + half - left, off centre by left
    trip = -0.2637e-3
    centre = trip - left

    def meta(v):
        return 0 if abs(v - centre) < half else (1 if v > centre else -1)
    got = cl.bisect_trip(meta, -0.05, 0.05, 25e-6)
    assert abs(got - centre) <= 25e-6        # within one resolution of the window's middle
    assert abs(got - trip) <= abs(left) + 25e-6


def test_bisection_rejects_a_balanced_window_past_eight_resolutions():
    def meta(v):
        return 0 if abs(v - 1e-3) < 250e-6 else (1 if v > 1e-3 else -1)
    with pytest.raises(cl.BenchError):
        cl.bisect_trip(meta, -0.05, 0.05, 25e-6)


def linear_trim(raw, step):
    """Test-mode decision at code c: offset(c) = raw + (c - 15.5) step, and
    the comparator decides +1 (OUTN falls) when 0 > offset."""
    return lambda c: 1 if raw + (c - 15.5) * step < 0 else -1


@pytest.mark.parametrize('raw, step, want', [
    (4.2e-3, 1e-3, 11),     # offset(11) = -0.3 mV < 0 < offset(12)
    (-4.2e-3, 1e-3, 19),    # the other sign lands the other side of mid code
    (-20e-3, 1e-3, 31),     # beyond the range: saturates high
    (20e-3, 1e-3, 0),       # and low
    (0.3e-3, 0.8e-3, 15),
])
def test_trim_search_on_planted_offsets(raw, step, want):
    assert cl.trim_search(linear_trim(raw, step)) == want


def test_trim_search_ends_with_a_one_sided_residual():
    for raw in [x * 0.37e-3 for x in range(-35, 36)]:
        c = cl.trim_search(linear_trim(raw, 1e-3))
        res = raw + (c - 15.5) * 1e-3
        if 0 < c < 31:
            assert -1e-3 <= res < 0


def test_parse_results_reads_a_log():
    res = cl.parse_results(open(os.path.join(CASES, 'offset_log_good.txt')).read())
    assert res['vop'] == pytest.approx(1.19988)
    assert cl.decision_from(res) == 1
    swapped = dict(res, vop=res['von'], von=res['vop'])
    assert cl.decision_from(swapped) == -1


def test_garbled_or_missing_results_raise():
    with pytest.raises(cl.BenchError):
        cl.parse_results(open(os.path.join(CASES, 'offset_log_garbled.txt')).read())
    res = cl.parse_results(open(os.path.join(CASES, 'offset_log_missing.txt')).read())
    with pytest.raises(cl.BenchError):
        cl.decision_from(res)


def test_decisions_that_are_not_decisions_raise():
    with pytest.raises(cl.BenchError):       # never fired
        cl.decision_from({'vop': 1.2, 'von': 1.19, 'vdd': 1.2})
    with pytest.raises(cl.BenchError):       # both low
        cl.decision_from({'vop': 0.01, 'von': 0.02, 'vdd': 1.2})
    assert cl.decision_from({'vop': 0.55, 'von': 0.50, 'vdd': 1.0}) == 0


def test_header_rewrite_and_missing_header():
    h = cl.read_header(os.path.join(CASES, 'offset_header_good.spice'), vdd=1.2, temp=27)
    assert '.temp 27' in h and '.param vdd=1.2' in h and '.option seed=7' in h
    assert cl.header_vdd(h) == 1.2
    with pytest.raises(cl.BenchError):
        cl.read_header(os.path.join(CASES, 'offset_header_notemp.spice'))
    with pytest.raises(cl.BenchError):
        cl.read_header(os.path.join(CASES, 'offset_no_such_file.spice'))


def test_missing_netlist_raises():
    with pytest.raises(cl.BenchError):
        cl.Comparator(os.path.join(CASES, 'offset_header_good.spice'), os.path.join(CASES, 'no_such.spice'), CASES)


def test_offset_bench_fails_without_its_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
    p = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'offset.py'), 'trimmed'],
                       env=env, capture_output=True, text=True, cwd=ROOT)
    assert p.returncode != 0


def test_one_real_strobe_each_side_of_a_planted_offset(tmp_path, monkeypatch):
    """Two ngspice strobes at tt on the schematic: a planted +10 mV in series
    with INP moves the trip to about -10 mV, so -5 mV decides +1 and -15 mV
    decides -1 (a swapped sign or a lost planted source fails one)."""
    pdk = os.environ.get('PDK_ROOT', '/opt/pdk')
    nets = [os.path.join(ROOT, 'build', 'xschem', c + '.spice') for c in ('lirmac_comp', 'lirmac_trim')]
    for n in nets:
        assert os.path.isfile(n), 'run make netlist first: %s' % n
    assert shutil.which('ngspice'), 'ngspice is not installed'
    osdi = os.path.join(pdk, 'ihp-sg13g2', 'libs.tech', 'ngspice', 'osdi')
    models = os.path.join(pdk, 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models')
    (tmp_path / '.spiceinit').write_text('set num_threads=1\n' + ''.join(
        "osdi '%s'\n" % os.path.join(osdi, f) for f in ('psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi', 'mosvar.osdi')))
    (tmp_path / 'header.spice').write_text(
        '.lib %s/cornerMOSlv.lib mos_tt\n.lib %s/cornerCAP.lib cap_typ\n'
        '.option reltol=1e-4 method=gear\n.temp 27\n.param vdd=1.2\n.param vcm=0.7\n' % (models, models))
    (tmp_path / 'cells.spice').write_text(''.join(open(n).read() for n in nets))
    monkeypatch.setenv('SPICE_USERINIT_DIR', str(tmp_path))
    monkeypatch.setenv('PDK', 'ihp-sg13g2')
    c = cl.Comparator(str(tmp_path / 'header.spice'), str(tmp_path / 'cells.spice'), str(tmp_path), vos=10e-3)
    assert c.decide(-5e-3, 16) == 1
    assert c.decide(-15e-3, 16) == -1


class _Planted(cl.Comparator):
    """A comparator whose decisions come from a planted trip point."""

    def __init__(self, trip):
        self.trip = trip
        self.count = 0

    def decide(self, dv, code, test=0):
        self.count += 1
        return 1 if dv > self.trip else -1


@pytest.mark.parametrize("trip", [2.1e-3, -2.7e-3, 9.3e-3, -21.4e-3])
def test_offset_near_finds_a_trip_inside_or_outside_its_bracket(trip):
    c = _Planted(trip)
    got = c.offset_near(16, 0.0, 3e-3)
    assert abs(got - trip) <= 5e-6


def test_offset_near_saves_runs_when_the_bracket_holds():
    narrow, wide = _Planted(1.1e-3), _Planted(1.1e-3)
    narrow.offset_near(16, 0.0, 3e-3)
    wide.offset(16)
    assert narrow.count < wide.count
