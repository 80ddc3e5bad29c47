#-------------------------------------------------------------------------------
# measure.py   measurements on ngspice waveforms
#-------------------------------------------------------------------------------
# Waveforms are ngspice wrdata files written with wr_singlescale and wr_vecnames.
# The loop locks the rising zero crossing of the VCO's differential signal to the
# rising reference edge. The detector error is that crossing's time less the sampling
# instant, so a late VCO has a positive error and a negative held voltage.
# Every function raises ValueError on an input it cannot answer from, and none
# returns a silent zero or NaN.
import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

EDGES = ("rise", "fall")


#---- input checks -------------------------------------------------------------

def _vector(x, name):
    """x as a non-empty, finite, one-dimensional float array."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a one-dimensional array, got shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: non-finite value at index {int(np.flatnonzero(~np.isfinite(a))[0])}")
    return a


def _time(t):
    """t as a time axis: at least two points, strictly increasing."""
    t = _vector(t, "time")
    if t.size < 2:
        raise ValueError("time: fewer than two points")
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        k = int(bad[0])
        raise ValueError(f"time: not strictly increasing at index {k + 1} ({t[k]:.10g} then {t[k + 1]:.10g})")
    return t


def _series(t, v, name="v"):
    """A time axis and one vector on it, of equal lengths."""
    t = _time(t)
    v = _vector(v, name)
    if v.size != t.size:
        raise ValueError(f"{name}: {v.size} points against {t.size} time points")
    return t, v


def _finite(x, name):
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"{name}: not finite ({x!r})")
    return x


#---- reading ------------------------------------------------------------------

def read_wrdata(path):
    """The vectors of an ngspice `wrdata` file, by name: key 'time' and each vector name
    as the header writes it.

    The file is one header line of names, the first of them `time`, then rows of as many
    numbers.  Lines before the header that start with '*' or '#' are comments; blank lines
    are ignored.  A missing or empty file, a header without time first, a repeated name,
    no data row, a row of another length or with a non-number, a non-finite value or a
    time that does not strictly increase raises ValueError.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ValueError(f"{path}: cannot be read ({exc.strerror or exc})") from exc
    lines = text.splitlines()
    k = 0
    while k < len(lines) and (not lines[k].strip() or lines[k].lstrip()[:1] in ("*", "#")):
        k += 1
    if k == len(lines):
        raise ValueError(f"{path}: empty (no header line)")
    names = lines[k].split()
    if names[0] != "time":
        raise ValueError(f"{path}:{k + 1}: header does not start with 'time': {lines[k].strip()[:80]!r}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:{k + 1}: a vector name is repeated in the header")
    body = lines[k + 1:]
    if not any(l.strip() for l in body):
        raise ValueError(f"{path}: no data rows after the header")
    try:
        table = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as exc:
        for j, line in enumerate(body, start=k + 2):
            row = line.split()
            if row and len(row) != len(names):
                raise ValueError(f"{path}:{j}: {len(row)} fields, the header has {len(names)}") from exc
            try:
                [float(f) for f in row]
            except ValueError:
                raise ValueError(f"{path}:{j}: not a number row: {line.strip()[:80]!r}") from exc
        raise ValueError(f"{path}: unreadable data ({exc})") from exc
    if table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns, the header has {len(names)}")
    if not np.all(np.isfinite(table)):
        j = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise ValueError(f"{path}: non-finite value in data row {j + 1}")
    data = {n: table[:, c].copy() for c, n in enumerate(names)}
    try:
        _time(data["time"])
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc
    return data


#---- crossings and the detector error -----------------------------------------

def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, rising (below level, then at or above it) or
    falling (at or above, then below), linearly interpolated between the two samples.
    An empty array if there is none."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _series(t, v)
    level = _finite(level, "level")
    high = v >= level
    if edge == "rise":
        k = np.flatnonzero(~high[:-1] & high[1:])
    else:
        k = np.flatnonzero(high[:-1] & ~high[1:])
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def detector_error(t, vdiff, t_samples):
    """Timing form of the detector error: for each sampling instant, the time of the
    nearest rising zero crossing of vdiff minus the instant (s).  Positive: the VCO is
    late (its crossing comes after the instant).  Each instant must lie between two
    rising crossings, so that the nearest one is in the record; a tie goes to the
    earlier crossing."""
    c = crossings(t, vdiff, 0.0, "rise")
    ts = _vector(t_samples, "t_samples")
    if c.size < 2:
        raise ValueError(f"detector_error: {c.size} rising zero crossing(s), need two or more")
    out = np.flatnonzero((ts < c[0]) | (ts > c[-1]))
    if out.size:
        raise ValueError(f"detector_error: sampling instant {ts[out[0]]:.6g} is outside the rising "
                         f"crossings [{c[0]:.6g}, {c[-1]:.6g}]")
    j = np.clip(np.searchsorted(c, ts), 1, c.size - 1)
    before = c[j - 1] - ts
    after = c[j] - ts
    return np.where(np.abs(after) < np.abs(before), after, before)


def held_error(vhold, amp, f_vco):
    """Voltage form of the detector error: -asin(vhold / amp) / (2 pi f_vco) (s), for a
    held sample vhold of a sine of amplitude amp and frequency f_vco; it covers errors
    within a quarter VCO period.  Arrays broadcast; the answer is an array, one element
    for scalars.  |vhold| > amp, amp <= 0 or f_vco <= 0 raises."""
    vhold, amp, f_vco = np.broadcast_arrays(np.atleast_1d(np.asarray(vhold, dtype=float)),
                                            np.asarray(amp, dtype=float),
                                            np.asarray(f_vco, dtype=float))
    for a, name in ((vhold, "vhold"), (amp, "amp"), (f_vco, "f_vco")):
        _vector(a.ravel(), name)
    if np.any(amp <= 0):
        raise ValueError("held_error: amplitude not positive")
    if np.any(f_vco <= 0):
        raise ValueError("held_error: frequency not positive")
    over = np.flatnonzero(np.abs(vhold.ravel()) > amp.ravel())
    if over.size:
        k = int(over[0])
        raise ValueError(f"held_error: |vhold| = {abs(vhold.ravel()[k]):.6g} exceeds the amplitude "
                         f"{amp.ravel()[k]:.6g} (index {k})")
    return -np.arcsin(vhold / amp) / (2 * np.pi * f_vco)


def first_settled(amp, share=0.8):
    """Index of the first sampling instant whose amplitude reaches share of the
    largest in the record: the oscillator has started."""
    amp = _vector(amp, "amp")
    share = _finite(share, "share")
    if not 0 < share <= 1:
        raise ValueError(f"first_settled: share must be in (0, 1], not {share!r}")
    top = float(np.max(amp))
    if top <= 0:
        raise ValueError("first_settled: no positive amplitude in the record")
    return int(np.flatnonzero(amp >= share * top)[0])

def positive_peaks(t, v):
    """Time and value of the largest sample between each rising zero crossing of v and
    the falling one after it."""
    t, v = _series(t, v)
    r = crossings(t, v, 0.0, "rise")
    f = crossings(t, v, 0.0, "fall")
    peaks_t, peaks_v = [], []
    for a in r:
        j = np.searchsorted(f, a)
        if j >= f.size:
            break
        sel = (t >= a) & (t <= f[j])
        if np.any(sel):
            k = np.argmax(v[sel])
            peaks_t.append(t[sel][k])
            peaks_v.append(v[sel][k])
    return np.array(peaks_t), np.array(peaks_v)


#---- cycle counts -------------------------------------------------------------

def cycle_counts(t, vdiff, t_edges):
    """Number of rising zero crossings of vdiff in each window [t_k + T/2, t_k+1 + T/2)
    between consecutive reference edges t_k, T the median VCO period of the record.
    The half-period shift keeps a crossing locked to a reference edge off the window
    boundaries.  Every window must lie inside the record."""
    t, vdiff = _series(t, vdiff, "vdiff")
    c = crossings(t, vdiff, 0.0, "rise")
    if c.size < 2:
        raise ValueError(f"cycle_counts: {c.size} rising zero crossing(s), need two or more for the period")
    e = _vector(t_edges, "t_edges")
    if e.size < 2:
        raise ValueError("cycle_counts: fewer than two reference edges")
    if np.any(np.diff(e) <= 0):
        raise ValueError("cycle_counts: reference edges not strictly increasing")
    half = 0.5 * float(np.median(np.diff(c)))
    lo = e[:-1] + half
    hi = e[1:] + half
    if lo[0] < t[0] or hi[-1] > t[-1]:
        raise ValueError(f"cycle_counts: windows [{lo[0]:.6g}, {hi[-1]:.6g}) reach outside the record "
                         f"[{t[0]:.6g}, {t[-1]:.6g}]")
    return (np.searchsorted(c, hi, "left") - np.searchsorted(c, lo, "left")).astype(int)


def slips(counts, n):
    """Number of windows whose cycle count differs from n."""
    if isinstance(n, bool) or int(n) != n or n <= 0:
        raise ValueError(f"slips: n must be a positive integer, not {n!r}")
    c = _vector(counts, "counts")
    if np.any(c != np.round(c)):
        raise ValueError("slips: counts are not integers")
    return int(np.count_nonzero(c != n))


#---- reductions ---------------------------------------------------------------

def rms(x):
    """Root mean square of x."""
    x = _vector(x, "x")
    return float(np.sqrt(np.mean(x * x)))


def signed_worst(x):
    """The element of x of largest magnitude, with its sign; a tie goes to the first."""
    x = _vector(x, "x")
    return float(x[int(np.argmax(np.abs(x)))])


def supply_power(t, v, i, t0, t1):
    """Mean of -v*i over [t0, t1] by trapezoidal integration (W).  i is ngspice's current
    through the supply source, negative when the source delivers power.  The power is
    interpolated linearly at the window's ends, which must lie inside the record."""
    t, v = _series(t, v, "v")
    _, i = _series(t, i, "i")
    t0 = _finite(t0, "t0")
    t1 = _finite(t1, "t1")
    if not t0 < t1:
        raise ValueError(f"supply_power: empty window [{t0:.6g}, {t1:.6g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"supply_power: window [{t0:.6g}, {t1:.6g}] outside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    p = -v * i
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    return float(trapezoid(pp, tt) / (t1 - t0))


#---- sampling instants --------------------------------------------------------

def _names(names, role):
    x = names[role]
    lst = [x] if isinstance(x, str) else list(x)
    if not lst or not all(isinstance(s, str) for s in lst):
        raise ValueError(f"sample_errors: role {role!r} must name one vector or a list of them")
    return lst


def vco_frequency(t, vdiff, t0, t1):
    """Mean frequency of vdiff over [t0, t1] (Hz): whole periods between the first and
    the last rising zero crossings inside the window, over their span.  Fewer than two
    crossings in the window raises."""
    t, vdiff = _series(t, vdiff, "vdiff")
    t0 = _finite(t0, "t0")
    t1 = _finite(t1, "t1")
    if not t0 < t1:
        raise ValueError(f"vco_frequency: empty window [{t0:.6g}, {t1:.6g}]")
    c = crossings(t, vdiff, 0.0, "rise")
    c = c[(c >= t0) & (c <= t1)]
    if c.size < 2:
        raise ValueError(f"vco_frequency: {c.size} rising crossing(s) in [{t0:.6g}, {t1:.6g}]")
    return float((c.size - 1) / (c[-1] - c[0]))


def cycles_frequency(t, vdiff, t_end, cycles):
    """Mean frequency of vdiff over its last `cycles` whole periods before t_end (Hz):
    cycles over the span of the cycles + 1 rising zero crossings that end them. Fewer
    crossings than that raises."""
    t, vdiff = _series(t, vdiff, "vdiff")
    t_end = _finite(t_end, "t_end")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles_frequency: cycles must be a whole number >= 1, not {cycles!r}")
    c = crossings(t, vdiff, 0.0, "rise")
    c = c[c <= t_end]
    if c.size < cycles + 1:
        raise ValueError(f"cycles_frequency: {c.size} rising crossing(s) before {t_end:.6g}, "
                         f"need {int(cycles) + 1}")
    return float(cycles / (c[-1] - c[-1 - int(cycles)]))


def _roles(data, names, roles):
    """The time axis and each role's vector; the supplies as lists."""
    missing = [r for r in roles if r not in names]
    if missing:
        raise ValueError(f"sample_errors: roles without a vector name: {missing}")
    if "time" not in data:
        raise ValueError("sample_errors: no 'time' vector")
    t = _time(data["time"])

    def vec(name):
        if name not in data:
            raise ValueError(f"sample_errors: vector {name!r} not in the data "
                             f"(has {sorted(k for k in data if k != 'time')})")
        return _series(t, data[name], name)[1]

    out = {"t": t}
    for r in roles:
        if r in ("vdd", "idd"):
            out[r] = [vec(s) for s in _names(names, r)]
        else:
            out[r] = vec(names[r])
    return out


def sample_errors(data, names):
    """Every sampling instant of a record and the detector error there.

    names maps the roles 'vp', 'vn', 'ref', 'hp', 'hn', 'sp', 'sn' and 'vdd' to vector
    names, a list of names for the supplies.  The instants are the rising crossings of ref at half the
    first supply's median voltage that have a hold phase (a falling ref crossing) and a
    whole VCO cycle around them inside the record.  Returns a dict of arrays:
      t_ref          the instants (s)
      vhold          hp - hn at the middle of each hold phase (V)
      amp            peak of |sp - sn| from the instant to the next instant, or over one
                     reference period for the last (V)
      f_loc          frequency of the VCO cycle of vp - vn around the instant (Hz)
      held_err_ps    held_error(vhold, amp, f_loc) (ps)
      timing_err_ps  detector_error of vp - vn at the instant (ps)
    """
    r = _roles(data, names, ("vp", "vn", "ref", "hp", "hn", "sp", "sn", "vdd"))
    t = r["t"]
    vdiff = r["vp"] - r["vn"]
    vheld = r["hp"] - r["hn"]
    vsamp = np.abs(r["sp"] - r["sn"])
    level = 0.5 * float(np.median(r["vdd"][0]))
    if level <= 0:
        raise ValueError(f"sample_errors: supply {names['vdd']!r} not positive")
    rises = crossings(t, r["ref"], level, "rise")
    falls = crossings(t, r["ref"], level, "fall")
    c = crossings(t, vdiff, 0.0, "rise")
    if c.size < 2:
        raise ValueError(f"sample_errors: {c.size} rising crossing(s) of vp - vn")
    if rises.size < 2:
        raise ValueError(f"sample_errors: {rises.size} rising reference edge(s)")
    per = float(np.median(np.diff(rises)))
    keep = []
    for k, a in enumerate(rises):
        j = np.searchsorted(falls, a, "right")
        m = np.searchsorted(c, a, "right")
        if j < falls.size and falls[j] < a + per and 1 <= m < c.size:
            keep.append(k)
    if not keep:
        raise ValueError("sample_errors: no sampling instant with a hold phase and a VCO cycle")
    ts = rises[keep]
    vh, amp, f = [], [], []
    for a in ts:
        j = np.searchsorted(falls, a, "right")
        vh.append(float(np.interp(0.5 * (a + falls[j]), t, vheld)))
        i0, i1 = np.searchsorted(t, a, "left"), np.searchsorted(t, min(a + per, t[-1]), "right")
        if i1 <= i0:
            raise ValueError(f"sample_errors: no samples in the reference cycle from {a:.6g}")
        amp.append(float(np.max(vsamp[i0:i1])))
        m = np.searchsorted(c, a, "right")
        f.append(1.0 / (c[m] - c[m - 1]))
    vh, amp, f = np.array(vh), np.array(amp), np.array(f)
    return {
        "t_ref": ts,
        "vhold": vh,
        "amp": amp,
        "f_loc": f,
        "held_err_ps": held_error(vh, amp, f) * 1e12,
        "timing_err_ps": detector_error(t, vdiff, ts) * 1e12,
    }


#---- pump charge and its sign -------------------------------------------------
def cycle_charge(t, i, t_edges):
    """Charge of current i in each window [t_k, t_k+1) between consecutive edges (C),
    by trapezoidal integration with i interpolated at the window ends."""
    t, i = _series(t, i, "i")
    e = _vector(t_edges, "t_edges")
    if e.size < 2:
        raise ValueError("cycle_charge: fewer than two edges")
    if np.any(np.diff(e) <= 0):
        raise ValueError("cycle_charge: edges not strictly increasing")
    if e[0] < t[0] or e[-1] > t[-1]:
        raise ValueError(f"cycle_charge: edges [{e[0]:.6g}, {e[-1]:.6g}] reach outside the record "
                         f"[{t[0]:.6g}, {t[-1]:.6g}]")
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    k = np.clip(np.searchsorted(t, e, "right") - 1, 0, t.size - 2)
    ie = np.interp(e, t, i)
    qe = q[k] + 0.5 * (i[k] + ie) * (e - t[k])
    return np.diff(qe)


def loop_zero(err, charge, span=10.0):
    """Error at which the charge a cycle crosses zero: the loop's own balance point,
    from a straight line through the cycles with |err| < span. Needs three such cycles
    and a charge that rises with the error."""
    err = _vector(err, "err")
    charge = _vector(charge, "charge")
    if err.size != charge.size:
        raise ValueError(f"loop_zero: {err.size} errors against {charge.size} charges")
    span = _finite(span, "span")
    sel = np.abs(err) < span
    if np.count_nonzero(sel) < 3:
        raise ValueError(f"loop_zero: {np.count_nonzero(sel)} cycle(s) with |err| < {span:g}, need 3")
    slope, offset = np.polyfit(err[sel], charge[sel], 1)
    if not slope > 0:
        raise ValueError(f"loop_zero: the charge does not rise with the error (slope {slope:.3g})")
    return float(-offset / slope)


def wrong_sign(err, charge, floor):
    """Cycles with |err| >= floor whose charge does not have the sign of err.

    A late VCO (err > 0) needs charge into the filter (> 0), which raises vtune and
    the frequency; a zero charge on such a cycle is wrong too. Returns (wrong, judged).
    No judged cycle raises, since it would show nothing."""
    err = _vector(err, "err")
    charge = _vector(charge, "charge")
    if err.size != charge.size:
        raise ValueError(f"wrong_sign: {err.size} errors against {charge.size} charges")
    floor = _finite(floor, "floor")
    if floor <= 0:
        raise ValueError(f"wrong_sign: floor must be positive, not {floor!r}")
    judged = np.abs(err) >= floor
    if not np.any(judged):
        raise ValueError(f"wrong_sign: no cycle with |err| >= {floor:g}")
    bad = judged & (np.sign(charge) != np.sign(err))
    return int(np.count_nonzero(bad)), int(np.count_nonzero(judged))


#---- model against circuit ----------------------------------------------------
def agreement(model, circuit, step):
    """Largest |model - circuit| over cycles aligned by index, as % of |step|."""
    model = _vector(model, "model")
    circuit = _vector(circuit, "circuit")
    if model.size != circuit.size:
        raise ValueError(f"agreement: {model.size} model cycles against {circuit.size} circuit cycles")
    step = _finite(step, "step")
    if step == 0:
        raise ValueError("agreement: zero step")
    return float(np.max(np.abs(model - circuit)) / abs(step) * 100.0)
