import os
import re
import subprocess
import tempfile

NGSPICE = os.environ.get('NGSPICE', 'ngspice')
RUNS = 0  # ngspice runs made by this process


class BenchError(RuntimeError):
    """A simulation failed, or its result is missing or garbled."""


# ---------------------------------------------------------------- searches
def bisect_trip(decide, lo, hi, tol, dlo=None, dhi=None):
    """Trip point of a monotonic decision function by bisection.

    decide(v) returns +1 above the trip point, -1 below it, and 0 when the
    latch is still balanced at the end of its run (v within the metastable
    window of the trip).  lo and hi must bracket the trip with clear
    decisions (decide(lo) = -1, decide(hi) = +1), else BenchError.  A 0 is
    accepted only where clear decisions of -1 and +1 stand on its two
    sides within BALANCED_STEPS doublings of tol; the trip is then the
    middle of those two points.  Decisions already made at lo and hi may be
    passed as dlo and dhi.  Returns the midpoint of the last bracket, within
    tol/2 of the trip, or of the balanced window."""
    if not lo < hi or tol <= 0:
        raise BenchError('bad bracket %r..%r or tol %r' % (lo, hi, tol))
    dlo = decide(lo) if dlo is None else dlo
    dhi = decide(hi) if dhi is None else dhi
    for d in (dlo, dhi):
        if d not in (1, -1, 0):
            raise BenchError('decision %r is not +1, -1 or 0' % (d,))
    if dlo != -1 or dhi != 1:
        raise BenchError('trip point not within %g..%g (decisions %d, %d)' % (lo, hi, dlo, dhi))
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        d = decide(mid)
        if d == 1:
            hi = mid
        elif d == -1:
            lo = mid
        elif d == 0:
            return balanced_window(decide, mid, tol, lo, hi)
        else:
            raise BenchError('decision %r is not +1, -1 or 0' % (d,))
    return 0.5 * (lo + hi)


BALANCED_STEPS = 4


def balanced_window(decide, mid, tol, lo, hi):
    """Middle of the balanced window around mid: each side steps out by
    tol, 2 tol, 4 tol and 8 tol until it decides clearly, within lo..hi.
    At ss, 1.0 V, -40 C a draw can stay balanced for the whole run 25 uV
    from its trip, so one tol either side was not always enough."""
    edges = []
    for sign, want, limit in ((-1, -1, lo), (1, 1, hi)):
        found = None
        for k in range(BALANCED_STEPS):
            v = mid + sign * tol * 2 ** k
            if (v - limit) * sign >= 0:
                v = limit
            d = decide(v)
            if d == want:
                found = v
                break
            if d != 0:
                raise BenchError('decision %d at %g beside a balanced latch at %g' % (d, v, mid))
            if v == limit:
                break
        if found is None:
            raise BenchError('balanced decision at %g with no clear decision within %g on one side' % (mid, tol * 2 ** (BALANCED_STEPS - 1)))
        edges.append(found)
    return 0.5 * (edges[0] + edges[1])


def trim_search(decide_code, nbits=5):
    """Sign search of the trim code from the MSB down, one decision a bit.

    decide_code(c) is the comparator's decision in TEST (inputs shorted) at
    code c.  A higher code moves trim load from DIN to DIP, which raises the
    offset; +1 (OUTN fell) means the offset is still below zero, so the bit
    is kept.  Ends at the highest code whose test-mode offset is below zero
    (0 or 2**nbits - 1 when it saturates)."""
    code = 0
    for k in reversed(range(nbits)):
        trial = code | (1 << k)
        d = decide_code(trial)
        if d == 1:
            code = trial
        elif d != -1:
            raise BenchError('search decision %r at code %d is neither +1 nor -1' % (d, trial))
    return code


# ---------------------------------------------------------------- decks
def read_header(path, vdd=None, temp=None):
    """The run's model header, with its .temp and vdd replaced when asked.
    Raises BenchError when the file is missing or lacks either line."""
    if not path or not os.path.isfile(path):
        raise BenchError('no header file %r' % (path,))
    text = open(path).read()
    if not re.search(r'^\.temp\s', text, re.M) or not re.search(r'^\.param\s+vdd\s*=', text, re.M):
        raise BenchError('header %s has no .temp or .param vdd line' % path)
    if temp is not None:
        text = re.sub(r'^\.temp\s.*$', '.temp %g' % temp, text, flags=re.M)
    if vdd is not None:
        text = re.sub(r'^\.param\s+vdd\s*=.*$', '.param vdd=%g' % vdd, text, flags=re.M)
    return text


def header_vdd(header):
    m = re.search(r'^\.param\s+vdd\s*=\s*' + _NUM + r'\s*$', header, re.M)
    if not m:
        raise BenchError('no numeric .param vdd in the header')
    return float(m.group(1))


def strobe_deck(header, netlist, dv, code, test, vos=0.0, tstop=4.5e-9, delay=False):
    """One strobe: inputs VCM +- dv/2 through 500 ohm each with 700 fF (the
    column), an optional planted offset vos in series with the comparator's
    INP (after the TEST short), trim pins and CLKC through 200 ohm with 100 ps
    edges, VDD through 1 ohm, 10 fF and a kit-sized inverter (the next
    stage's input) on each output."""
    bits = ' '.join('t%d=%d' % (k, (code >> k) & 1) for k in range(5))
    lines = [
        'lirmac_comp strobe',
        header,
        '.include %s' % netlist,
        '.param dv=%.9g vos=%.9g test=%d %s' % (dv, vos, test, bits),
        'VS VDDS 0 {vdd}',
        'RS VDDS VDD 1',
        'VP INPS 0 {vcm+dv/2}',
        'RP INPS INP 500',
        'CP INP 0 700f',
        'VN INNS 0 {vcm-dv/2}',
        'RN INNS INN 500',
        'CN INN 0 700f',
        'VOS INPC INP {vos}',
    ]
    for k in range(5):
        lines += ['VT%d T%dS 0 {t%d*vdd}' % (k, k, k), 'RT%d T%dS T%d 200' % (k, k, k)]
    lines += ['VTE TES 0 {test*vdd}', 'RTE TES TEST 200',
              'VC CLKS 0 PWL(0 0 0.5n 0 0.6n {vdd})', 'RC CLKS CLKC 200',
              'XC CLKC INPC INN DIP DIN OUTP OUTN VDD 0 lirmac_comp',
              'XT DIP DIN T0 T1 T2 T3 T4 TEST INP INN VDD 0 lirmac_trim',
              'CLP OUTP 0 10f', 'CLN OUTN 0 10f',
              '* next stage: the input of a kit-sized inverter on each output',
              'XLPN YP OUTP 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u',
              'XLPP YP OUTP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u',
              'XLNN YN OUTN 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u',
              'XLNP YN OUTN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u',
              '.control',
              'set num_threads=1',
              'save v(outp) v(outn) v(clkc)',
              'tran 20p %.4gn' % (tstop * 1e9),
              'let n = length(v(outp)) - 1',
              'let vop = v(outp)[n]',
              'let von = v(outn)[n]',
              'echo "RESULT vop = $&vop"',
              'echo "RESULT von = $&von"']
    vdd = header_vdd(header)
    if delay:
        # 50 % of CLKC rising to 50 % of whichever output fell
        half = 0.5 * vdd
        lines += ['meas tran tclk when v(clkc)=%g rise=1' % half,
                  'if von < vop',
                  'meas tran tfall when v(outn)=%g fall=1' % half,
                  'else',
                  'meas tran tfall when v(outp)=%g fall=1' % half,
                  'end',
                  'echo "RESULT tclk = $&tclk"',
                  'echo "RESULT tfall = $&tfall"']
    lines += ['echo "RESULT vdd = %g"' % vdd, '.endc', '.end']
    return '\n'.join(lines) + '\n'


_NUM = r'([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)'


def parse_results(log):
    """RESULT name = value lines of a run's output, as floats.  A garbled
    value raises BenchError; a missing one is simply absent."""
    out = {}
    for line in log.splitlines():
        m = re.match(r'^RESULT (\w+) = (.*)$', line.strip())
        if not m:
            continue
        name, val = m.group(1), m.group(2).strip()
        if not re.fullmatch(_NUM, val):
            raise BenchError('garbled value for %s: %r' % (name, val))
        out[name] = float(val)
    return out


def decision_from(res):
    """+1 when OUTN fell below OUTP, -1 for the reverse, read at the end of
    the run: the outputs must differ by at least 10 % of VDD.  Outputs still
    within 10 % of each other in mid-rail (below 0.8 VDD) are a latch still
    balanced: 0.  Both high (the comparator never fired), both low, a
    missing or impossible value raise."""
    for k in ('vop', 'von', 'vdd'):
        if k not in res:
            raise BenchError('result %s missing' % k)
    vdd, vop, von = res['vdd'], res['vop'], res['von']
    if not (vdd > 0 and -0.2 * vdd < vop < 1.2 * vdd and -0.2 * vdd < von < 1.2 * vdd):
        raise BenchError('outputs out of range: OUTP %g V, OUTN %g V at VDD %g V' % (vop, von, vdd))
    if vop < 0.2 * vdd and von < 0.2 * vdd:
        raise BenchError('both outputs low: OUTP %.3f V, OUTN %.3f V' % (vop, von))
    if vop > 0.8 * vdd and von > 0.8 * vdd:
        raise BenchError('no decision: OUTP %.3f V, OUTN %.3f V at VDD %.3f V' % (vop, von, vdd))
    if abs(vop - von) < 0.1 * vdd:
        return 0
    return 1 if von < vop else -1


def run_deck(deck, workdir, tag):
    """Runs one deck in workdir; returns its parsed results.  A non-zero
    exit, an ngspice error line or no results raises BenchError."""
    global RUNS
    RUNS += 1
    path = os.path.join(workdir, tag + '.sp')
    with open(path, 'w') as f:
        f.write(deck)
    p = subprocess.run([NGSPICE, '-b', path], cwd=workdir, capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, tag + '.log'), 'w') as f:
        f.write(log)
    if p.returncode != 0:
        raise BenchError('ngspice exit %d on %s' % (p.returncode, path))
    for bad in ('Error:', 'error:', 'Timestep too small', 'simulation(s) aborted', 'doAnalyses'):
        if bad in log:
            raise BenchError('ngspice reported %r on %s' % (bad, path))
    res = parse_results(log)
    if not res:
        raise BenchError('no results in the log of %s' % path)
    return res


class Comparator:
    """One mismatch sample of lirmac_comp + lirmac_trim at one supply and
    temperature: decisions on demand, each a fresh ngspice run."""

    def __init__(self, header_path, netlist, workdir, vdd=None, temp=None, vos=0.0, tstop=4.5e-9):
        if not os.path.isfile(netlist):
            raise BenchError('no netlist %r' % netlist)
        self.header = read_header(header_path, vdd, temp)
        self.netlist = netlist
        self.workdir = workdir
        self.vos = vos
        self.tstop = tstop
        self.count = 0

    def strobe(self, dv, code, test, delay=False):
        self.count += 1
        deck = strobe_deck(self.header, self.netlist, dv, code, test, self.vos, self.tstop, delay)
        return run_deck(deck, self.workdir, 'run%04d' % self.count)

    def decide(self, dv, code, test=0):
        return decision_from(self.strobe(dv, code, test))

    def offset(self, code, lo=-0.05, hi=0.05, tol=10e-6):
        """Trip point V(INP) - V(INN) in volts at this code, TEST off."""
        return bisect_trip(lambda v: self.decide(v, code, 0), lo, hi, tol)

    def offset_near(self, code, center, half, tol=10e-6):
        """Trip point as offset(), bracketed first within center +- half,
        and within +-50 mV when the narrow bracket does not hold it."""
        lo, hi = center - half, center + half
        dlo, dhi = self.decide(lo, code), self.decide(hi, code)
        if dlo == -1 and dhi == 1:
            return bisect_trip(lambda v: self.decide(v, code, 0), lo, hi, tol, dlo, dhi)
        return self.offset(code, tol=tol)

    def search(self):
        """The 5-bit sign search in TEST (inputs shorted, dv = 0)."""
        return trim_search(lambda c: self.decide(0.0, c, 1))


def signoff_env():
    """The run's settings from signoff's environment; a missing one raises."""
    env = {}
    for k in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SIGNOFF_VDD', 'SIGNOFF_TEMP'):
        v = os.environ.get(k)
        if not v:
            raise BenchError('%s is not set' % k)
        env[k] = v
    env['vdd'] = float(env['SIGNOFF_VDD'])
    env['temp'] = float(env['SIGNOFF_TEMP'])
    return env
