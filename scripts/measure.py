#!/usr/bin/env python3
"""errand-bridge: the figures of the lin, xover, halves, main, startup, imb_step and blk_balance benches.

Each bench's deck writes its waveforms with ngspice's `wrdata` (one time
column, a header of vector names) into its run folder; this script reads that
file and prints the figures as `name = number`, the form the sign-off command
judges. The xover and halves decks first write their three operating points
(a DC sweep of VIN's level: its own header, `v-sweep` first), then append the
transient under its own header; the imb_step deck writes two transients, each
under its own header. Anything missing, garbled or too short to
measure is an error: the script prints the reason and exits non-zero, and
prints no figure.

    python3 scripts/measure.py lin   FILE     linearity: err_pct_fs
    python3 scripts/measure.py xover FILE     crossover: err_pct, imbalance_pct, imb_dc_pct, dyn_abs_pct
    python3 scripts/measure.py halves FILE    half-wave balance: imb_dc_pct, imb_500k_pct, dyn_pct, ...
    python3 scripts/measure.py main  FILE     main: trim_us, code_margin_lsb, imbalance_pct, ...
    python3 scripts/measure.py startup FILE   startup: ready_us
    python3 scripts/measure.py imb_step FILE  the imbalance figure's time-step error: err_pct
    python3 scripts/measure.py hold  FILE     balance decision: kicks, droop, settling, thresholds
    python3 scripts/measure.py balance FILE   blk_balance: the balance code's step, range and
                                              monotonicity, the search's pick, the test's asymmetry

The schedules (segment length, settling time, averaging window) are those of
the decks; they are written once below and the decks follow them.
"""

import math
import os
import sys

# --- the benches' schedules (seconds) ---------------------------------------

# lin: one amplitude per segment; VREC is averaged over the last WINDOW of each
# segment, after SETTLE (>= 7 filter time constants at ss_cold, 20 us each).
LIN_AMPLITUDES_MV = (2, 5, 10, 20, 50, 100, 150, 200)
SEGMENT = 200e-6
SETTLE = 160e-6
WINDOW = 40e-6  # 2 periods at 50 kHz, 20 at 500 kHz, 40 at 1 MHz

# xover: segments of zero input, 20 mV at 50 kHz, 20 mV at 500 kHz.
XOVER_SEGMENTS = ("zero", "f50k", "f500k")

# xover and halves: three operating points, VIN at VCM - DC_STEP, VCM and VCM + DC_STEP.
DC_STEP = 20e-3
# halves: a 200 us transient from the VCM point, 20 mV peak at 500 kHz from t = 0;
# the half-wave peaks over its last 40 us (20 periods).
HALVES_RECORD = 200e-6
HALVES_WINDOW = (160e-6, 200e-6)
HALVES_C0 = 30                 # the output DAC's reset code, which the deck sets
HALVES_SEARCH = 64             # ncode = 64: the deck finds each draw's DC null code first

# main: the trim bench's fixed schedule.
MAIN_TRIM_EN = 410e-6             # TRIM_EN rises, 400 us after VDD reached 90% (the startup row's bound)
MAIN_BEFORE = (370e-6, 410e-6)    # offset window at the reset codes, input at VCM
MAIN_AFTER = (1510e-6, 1550e-6)   # offset window after the search, SHORT released
MAIN_IMBALANCE = (1720e-6, 1760e-6)  # 20 mV, 500 kHz from 1560 us: 20 whole periods
MAIN_FINE = (1560e-6, 1760e-6)   # the 500 kHz segment, where the deck's step pacer runs
MAIN_CARRIER = (1920e-6, 1960e-6)  # 200 mV, 50 kHz from 1760 us: two whole periods

# imb_step: main's 500 kHz segment from rest, t = 0 to 200 us, run twice (main's step, then half
# of it); the window is main's, 160 us into the segment.
IMB_STEP_RECORD = 200e-6
IMB_STEP_WINDOW = (160e-6, 200e-6)
IMB_STEP_FINER = 0.6           # the second run's largest step over the first's, at most: else the
                               # two runs were not at two steps, and their agreement shows nothing
GAIN = 5.027                   # VOUT over the input peak's rectified mean: 0.64 / (0.2 * 2 / pi)
LSB_V = 21.43e-9 * 51.4e3      # one DAC step at VOUT (I_LSB R2, typical), for trim settling

# startup: VDD ramps 0 to VDD in 1 ms; the final values are the means over the
# last STARTUP_FINAL of the record.
STARTUP_FINAL = 50e-6
STARTUP_VOUT_TOL = 1e-3        # VOUT within 1 mV of its final value
STARTUP_IDD_TOL = 0.01         # the supply current within 1% of its final value


# hold (blk_hold): the balance decision's schedule. A trial starts at t0: state N
# with BYP for N_BN, HOLD from t0 + N_BN, state P from t0 + N_BN + N_BH,
# CMPCLK high from t0 + N_BN + N_BH + N_BP for one period; trials every
# HOLD_PERIOD, HOLD_TRIALS in each search; trial k's V_N - V_P is about
# (k - HOLD_TRIALS // 2) x 0.2 mV (the deck's 4 nA steps), measured here.
HOLD_N_BN, HOLD_N_BH, HOLD_N_BP = 8e-6, 1e-6, 3e-6
HOLD_PERIOD = 14e-6
HOLD_TRIALS = 21
HOLD_SEARCHES = ((69e-6, 0), (365e-6, 1))   # (first trial's start, SWAP)
HOLD_CREF = 3e-6                 # CREF rises, Rf closed, zero state
HOLD_LONG = (10e-6, 30e-6, 31e-6, 51e-6)   # long trial: N (BYP), HOLD, P, strobe
HOLD_R24 = (668e-6, 669e-6)      # HOLD rises, then CREF rises (R24's failing order)
HOLD_TOL = 0.05e-3               # settling tolerance, V
HOLD_AFTER = 0.5e-6              # a kick is read this long after its edge
HOLD_BEFORE = 5e-9               # and this long before it
HOLD_DROOP_FROM = 3e-6           # the long trial's droop is read from this long into state P (VREC settled)
HOLD_UNDECIDED = 0.05e-3         # |V_N - V_P| below this counts in no resolution figure


class MeasureError(Exception):
    """The data can't give the figure."""


# --- reading -------------------------------------------------------------------

def _rows(path):
    """(line number, words) of each non-blank line of a file."""
    try:
        with open(path) as handle:
            return [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None


def _table(path, rows, scale):
    """{vector name: [floats]} of one wrdata table: a header of distinct names, `scale` first, then rows."""
    (_, header), body = rows[0], rows[1:]
    names = [name.lower() for name in header]
    if names[0] != scale or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header {' '.join(header)!r} is not {scale!r} and distinct vector names")
    columns = {name: [] for name in names}
    for number, words in body:
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in {' '.join(words)!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def _transient(path, rows):
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} lines of a transient, too few to measure")
    columns = _table(path, rows, "time")
    time = columns["time"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def read_wrdata(path):
    """{vector name: [floats]} from a wrdata file written with wr_singlescale and wr_vecnames."""
    return _transient(path, _rows(path))


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _split_tables(path, count, what):
    """The rows of each of `count` wrdata tables in one file, each under its own header (a line
    whose first word is not a number); `what` names the tables for the error."""
    rows = _rows(path)
    starts = [k for k, (_, words) in enumerate(rows) if not _is_number(words[0])]
    if len(starts) != count or starts[0] != 0:
        raise MeasureError(f"{path}: {len(starts)} table headers, not {what}")
    return [rows[a:b] for a, b in zip(starts, starts[1:] + [len(rows)])]


def read_op_and_tran(path):
    """(operating points, transient) from a file holding two wrdata tables, each under its own
    header: the DC sweep's (`v-sweep` first), then the transient's (`time` first)."""
    op, tran = _split_tables(path, 2, "the operating points' and the transient's")
    return _table(path, op, "v-sweep"), _transient(path, tran)


def read_transients(path, count):
    """`count` transients from one file, each a wrdata table under its own header (`time` first)."""
    return [_transient(path, rows) for rows in _split_tables(path, count, f"{count} transients'")]


def need(columns, *names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"the data has no vector {', '.join(missing)} (it has {', '.join(columns)})")
    return [columns[name] for name in names]


# --- primitives ------------------------------------------------------------------

def _at(t, y, when):
    """y linearly interpolated at time `when` (inside the record)."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def window_mean(t, y, start, stop):
    """Time average of y from start to stop, trapezoidal on the simulator's own time points."""
    if not t or stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    stop = min(stop, t[-1])
    points = [(start, _at(t, y, start))] + [(a, b) for a, b in zip(t, y) if start < a < stop] + [(stop, _at(t, y, stop))]
    area = sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def line_fit(x, y):
    """Least-squares line y = a + b x."""
    n = len(x)
    if n < 2 or len(y) != n:
        raise MeasureError("a line needs two points or more, as many x as y")
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((v - mx) ** 2 for v in x)
    if sxx == 0:
        raise MeasureError("all x are equal")
    b = sum((u - mx) * (v - my) for u, v in zip(x, y)) / sxx
    return my - b * mx, b


def linearity_pct_fs(amplitudes, means):
    """Largest deviation of the means from their least-squares line, % of the line at the largest amplitude."""
    a, b = line_fit(amplitudes, means)
    full = a + b * max(amplitudes)
    if full <= 0:
        raise MeasureError(f"the fitted line is {full:g} at full scale: the output does not rise with the input")
    return 100 * max(abs(m - (a + b * x)) for x, m in zip(amplitudes, means)) / full


def crossover_pct(zero, m50, m500):
    """|m500 - m50| / m50 in %, both means taken above the zero-input level (R7: an absolute value)."""
    above50, above500 = m50 - zero, m500 - zero
    if above50 <= 0:
        raise MeasureError(f"the 50 kHz mean is not above the zero-input level ({above50:g} V)")
    return 100 * abs(above500 - above50) / above50


def sampled_peak(t, y):
    """The peak of a smooth record from its samples: the largest sample, refined by the parabola
    through it and its two neighbours (unequal steps allowed), so that the figure does not depend
    on where the simulator's time steps fell (a step of 1/20 period reads a sine's peak within
    about 0.01%, against 1.2% for the largest sample alone)."""
    k = max(range(len(y)), key=lambda i: y[i])
    if k == 0 or k == len(y) - 1:
        return y[k]
    (t0, t1, t2), (y0, y1, y2) = t[k - 1:k + 2], y[k - 1:k + 2]
    h0, h1 = t1 - t0, t2 - t1
    if h0 <= 0 or h1 <= 0:
        return y1
    # slopes of the two chords, then the parabola's curvature and its slope at t1
    s0, s1 = (y1 - y0) / h0, (y2 - y1) / h1
    a = (s1 - s0) / (h0 + h1)
    if a >= 0:
        return y1
    b = (s0 * h1 + s1 * h0) / (h0 + h1)
    return y1 - b * b / (4 * a)


def half_wave_peaks(t, vin, vrec, start, stop, zero):
    """Mean peak of VREC above `zero` over the half periods where the input is above, and below, its mean.

    Half periods are found from the input's own crossings of its mean, so they hold for any carrier
    frequency and phase; only whole half periods inside the window count."""
    pairs = [(a, v, r) for a, v, r in zip(t, vin, vrec) if start <= a <= stop]
    if len(pairs) < 20:
        raise MeasureError(f"only {len(pairs)} points between {start:g} and {stop:g} s")
    centre = window_mean(t, vin, start, stop)
    sign = [1 if v > centre else -1 for _, v, _ in pairs]
    edges = [i for i in range(1, len(pairs)) if sign[i] != sign[i - 1]]
    peaks = {1: [], -1: []}
    for i0, i1 in zip(edges, edges[1:]):
        peaks[sign[i0]].append(sampled_peak([a for a, _, _ in pairs[i0:i1]], [r for _, _, r in pairs[i0:i1]]) - zero)
    if not peaks[1] or not peaks[-1]:
        raise MeasureError("the window holds no whole half period of each sign")
    return sum(peaks[1]) / len(peaks[1]), sum(peaks[-1]) / len(peaks[-1])


def signed_imbalance_pct(p_pos, p_neg):
    """(p+ - p-) / max(p+, p-) in %: positive when the half with the input above VCM is the larger."""
    larger = max(p_pos, p_neg)
    if larger <= 0:
        raise MeasureError(f"no half-wave peak rises above the zero-input level ({p_pos:g}, {p_neg:g} V)")
    return 100 * (p_pos - p_neg) / larger


def imbalance_pct(p_pos, p_neg):
    """|p+ - p-| / max(p+, p-) in % (R7: absolute, over the larger peak)."""
    return abs(signed_imbalance_pct(p_pos, p_neg))


def dc_halves(op):
    """VREC - VREF at the VCM operating point, and each half's DC level above it:
    (zero, p+ at VCM + DC_STEP, p- at VCM - DC_STEP)."""
    sweep, vin, vrec, vref = need(op, "v-sweep", "vin", "vrec", "vref")
    if len(sweep) != 3:
        raise MeasureError(f"{len(sweep)} operating points, not 3 (VCM - 20 mV, VCM, VCM + 20 mV)")
    for k in (1, 2):
        if abs(sweep[k] - sweep[k - 1] - DC_STEP) > 1e-6:
            raise MeasureError(f"the operating points' levels {sweep} are not {DC_STEP:g} V apart, rising")
        if abs(vin[k] - vin[k - 1] - DC_STEP) > 0.01 * DC_STEP:
            raise MeasureError(f"VIN at the operating points {vin} does not step by {DC_STEP:g} V")
    low, zero, high = (a - b for a, b in zip(vrec, vref))
    p_pos, p_neg = high - zero, low - zero
    if p_pos <= 0 or p_neg <= 0:
        raise MeasureError(f"a DC half does not rise above the VCM level (p+ {p_pos:g}, p- {p_neg:g} V)")
    return zero, p_pos, p_neg


def balance(dc_pos, dc_neg, p_pos, p_neg):
    """The signed imbalances at DC and at the carrier, and the part that the carrier's frequency makes."""
    imb_dc, imb_ac = signed_imbalance_pct(dc_pos, dc_neg), signed_imbalance_pct(p_pos, p_neg)
    return imb_dc, imb_ac, imb_ac - imb_dc


def settled_time(t, y, final, tolerance, after):
    """The first time after `after` from which y stays within tolerance of final to the end of the record."""
    if t[-1] <= after:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before {after:g} s")
    last = None
    for a, v in zip(t, y):
        if a >= after and abs(v - final) > tolerance:
            last = a
    if last is None:
        return after
    later = [a for a in t if a > last]
    if not later:
        raise MeasureError("the signal never settles within the record")
    return later[0]


def first_rise(t, y, level, after=0.0):
    """The first time after `after` at which y crosses level upwards, interpolated."""
    for (t0, y0), (t1, y1) in zip(zip(t, y), zip(t[1:], y[1:])):
        if t1 > after and y0 < level <= y1:
            return t0 + (t1 - t0) * (level - y0) / (y1 - y0)
    raise MeasureError(f"the signal never rises through {level:g} after {after:g} s")


def code_of(bits_high, vdd):
    """The code of six logic levels given most significant first; any level between the rails is an error."""
    code = 0
    for level in bits_high:
        if level > 0.9 * vdd:
            code = 2 * code + 1
        elif level < 0.1 * vdd:
            code = 2 * code
        else:
            raise MeasureError(f"a code bit sits at {level:g} V, between the rails")
    return code


# --- the benches -------------------------------------------------------------------

def settle_residue(t, vrec, vout, windows):
    """Largest |mean(VREC) - mean(VOUT)| over the windows, in volts.

    Once Cf has settled no mean current flows in Rf, so the two means agree; a
    difference is VREC read low or high while the filter still moves."""
    return max(abs(window_mean(t, vrec, *w) - window_mean(t, vout, *w)) for w in windows)


def lin(columns):
    t, vrec, vout, vref = need(columns, "time", "vrec", "vout", "vref")
    if t[-1] < SEGMENT * len(LIN_AMPLITUDES_MV) * (1 - 1e-6):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the last segment")
    diff = [a - b for a, b in zip(vrec, vref)]
    windows = [(k * SEGMENT + SETTLE, k * SEGMENT + SETTLE + WINDOW) for k in range(len(LIN_AMPLITUDES_MV))]
    means = [window_mean(t, diff, *w) for w in windows]
    figures = {f"mean_{a}mv_v": m for a, m in zip(LIN_AMPLITUDES_MV, means)}
    figures["err_pct_fs"] = linearity_pct_fs(list(LIN_AMPLITUDES_MV), means)
    a, b = line_fit(list(LIN_AMPLITUDES_MV), means)
    figures["settle_pct_fs"] = 100 * settle_residue(t, vrec, vout, windows) / (a + b * max(LIN_AMPLITUDES_MV))
    return figures


def xover(op, columns):
    t, vin, vrec, vout, vref = need(columns, "time", "vin", "vrec", "vout", "vref")
    if t[-1] < SEGMENT * len(XOVER_SEGMENTS) * (1 - 1e-6):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the last segment")
    diff = [a - b for a, b in zip(vrec, vref)]
    windows = [(k * SEGMENT + SETTLE, k * SEGMENT + SETTLE + WINDOW) for k in range(len(XOVER_SEGMENTS))]
    zero, m50, m500 = (window_mean(t, diff, *w) for w in windows)
    p_pos, p_neg = half_wave_peaks(t, vin, diff, *windows[2], zero)
    _, dc_pos, dc_neg = dc_halves(op)
    imb_dc, imb_ac, dyn = balance(dc_pos, dc_neg, p_pos, p_neg)
    return {"zero_v": zero, "m50_v": m50 - zero, "m500_v": m500 - zero, "p_pos_v": p_pos, "p_neg_v": p_neg,
            "err_pct": crossover_pct(zero, m50, m500), "imbalance_pct": imbalance_pct(p_pos, p_neg),
            "settle_pct": 100 * settle_residue(t, vrec, vout, windows[1:]) / (m50 - zero),
            "dc_pos_v": dc_pos, "dc_neg_v": dc_neg, "imb_dc_pct": imb_dc, "imb_500k_pct": imb_ac,
            "dyn_abs_pct": abs(dyn)}


def halves(op, columns, expect_ncode=None):
    """The half-waves at DC and at 500 kHz, one draw: signed imbalances, their difference, and how far
    each half's 500 kHz peak lies from its DC level. expect_ncode, when given, must be the null code
    that the pins carry at the VCM operating point."""
    t, vin, vrec, vref = need(columns, "time", "vin", "vrec", "vref")
    if t[-1] < HALVES_RECORD * (1 - 1e-6):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before {HALVES_RECORD:g} s")
    zero, dc_pos, dc_neg = dc_halves(op)
    vdd, *bits = need(op, "vdd", "d5", "d4", "d3", "d2", "d1", "d0", "n5", "n4", "n3", "n2", "n1", "n0")
    code = code_of([bit[1] for bit in bits[:6]], vdd[1])
    ncode = code_of([bit[1] for bit in bits[6:]], vdd[1])
    if code != HALVES_C0:
        raise MeasureError(f"the output DAC's pins carry {code}, not the reset code {HALVES_C0}")
    if expect_ncode is not None:
        try:
            expected = float(expect_ncode)
        except ValueError:
            raise MeasureError(f"the null code parameter {expect_ncode!r} is not a number") from None
        if expected == HALVES_SEARCH:
            pass  # the deck searched the DC null itself: any code 0..63 (code_of read it)
        elif expected != ncode:
            raise MeasureError(f"the null code's pins carry {ncode}, not the parameter's {expect_ncode}")
    diff = [a - b for a, b in zip(vrec, vref)]
    p_pos, p_neg = half_wave_peaks(t, vin, diff, *HALVES_WINDOW, zero)
    imb_dc, imb_ac, dyn = balance(dc_pos, dc_neg, p_pos, p_neg)
    return {"code": code, "ncode": ncode, "dc_zero_v": zero, "dc_pos_v": dc_pos, "dc_neg_v": dc_neg,
            "p_pos_v": p_pos, "p_neg_v": p_neg, "imb_dc_pct": imb_dc, "imb_500k_pct": imb_ac,
            "dyn_pct": dyn, "dyn_abs_pct": abs(dyn),
            "gpos_dyn_pct": 100 * (p_pos / dc_pos - 1), "gneg_dyn_pct": 100 * (p_neg / dc_neg - 1)}


def half_drift(t, y, start, stop):
    """|mean of the window's second half - mean of its first half|: how far y still moves in the window."""
    middle = (start + stop) / 2
    return abs(window_mean(t, y, middle, stop) - window_mean(t, y, start, middle))


def main(columns):
    names = ["time", "vin", "vout", "vref", "vrec", "done", "idd", "supply"]
    names += [f"code{k}" for k in range(5, -1, -1)] + [f"ncode{k}" for k in range(5, -1, -1)]
    names += [f"bcode{k}" for k in range(5, -1, -1)]
    t, vin, vout, vref, vrec, done, idd, vdd, *bits = need(columns, *names)
    if t[-1] < MAIN_CARRIER[1] * (1 - 1e-6):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the carrier window")
    supply = vdd[-1]
    diff = [a - b for a, b in zip(vout, vref)]
    rec = [a - b for a, b in zip(vrec, vref)]
    before = window_mean(t, diff, *MAIN_BEFORE)
    after = window_mean(t, diff, *MAIN_AFTER)
    full = window_mean(t, diff, *MAIN_CARRIER)
    t_done = first_rise(t, done, supply / 2, MAIN_TRIM_EN)
    final = _at(t, diff, MAIN_AFTER[1])
    upto = sum(1 for a in t if a <= MAIN_AFTER[1])
    t_vout = settled_time(t[:upto], diff[:upto], final, LSB_V / 2, MAIN_TRIM_EN)
    code = code_of([_at(t, bit, MAIN_AFTER[1]) for bit in bits[:6]], supply)
    ncode = code_of([_at(t, bit, MAIN_AFTER[1]) for bit in bits[6:12]], supply)
    bcode = code_of([_at(t, bit, MAIN_AFTER[1]) for bit in bits[12:]], supply)
    zero = window_mean(t, rec, *MAIN_AFTER)
    p_pos, p_neg = half_wave_peaks(t, vin, rec, *MAIN_IMBALANCE, zero)
    return {
        "vout_fs_v": full,
        "trim_us": 1e6 * (max(t_done, t_vout) - MAIN_TRIM_EN),
        "idd_ua": 1e6 * window_mean(t, idd, *MAIN_CARRIER),
        "offset_before_mv": 1e3 * before / GAIN,
        "before_drift_mv": 1e3 * half_drift(t, diff, *MAIN_BEFORE) / GAIN,
        "offset_after_mv": 1e3 * after / GAIN,
        "code": code,
        "code_margin_lsb": min(code, 63 - code),
        "ncode": ncode,
        "ncode_margin_lsb": min(ncode, 63 - ncode),
        "bcode": bcode,
        "bcode_margin_lsb": min(bcode, 63 - bcode),
        "p_pos_v": p_pos,
        "p_neg_v": p_neg,
        "imbalance_pct": imbalance_pct(p_pos, p_neg),
        "imb_step_max_ns": 1e9 * largest_step(t, *MAIN_FINE),
    }


def largest_step(t, start, stop):
    """The largest time step between the simulator's points inside [start, stop]."""
    steps = [b - a for a, b in zip(t, t[1:]) if start <= a and b <= stop]
    if not steps:
        raise MeasureError(f"no time step between {start:g} and {stop:g} s")
    return max(steps)


def imb_step(runs):
    """The imbalance of each run (main's step, then half of it) over the window, above the operating
    point's level (the record's first point, VIN at VCM), and the signed figures' difference."""
    figures, signed = {}, []
    for name, columns in zip(("main_step", "half_step"), runs):
        t, vin, vrec, vref = need(columns, "time", "vin", "vrec", "vref")
        if t[0] != 0 or t[-1] < IMB_STEP_RECORD * (1 - 1e-6):
            raise MeasureError(f"the {name} record spans {t[0]:g} to {t[-1]:g} s, not 0 to {IMB_STEP_RECORD:g} s")
        rec = [a - b for a, b in zip(vrec, vref)]
        p_pos, p_neg = half_wave_peaks(t, vin, rec, *IMB_STEP_WINDOW, rec[0])
        signed.append(signed_imbalance_pct(p_pos, p_neg))
        figures[f"imbalance_{name}_pct"] = abs(signed[-1])
        figures[f"max_step_{name}_ns"] = 1e9 * largest_step(t, 0.0, IMB_STEP_RECORD)
    ratio = figures["max_step_half_step_ns"] / figures["max_step_main_step_ns"]
    if ratio > IMB_STEP_FINER:
        raise MeasureError(f"the second run's largest step is {ratio:.3g} of the first's, not at most "
                           f"{IMB_STEP_FINER:g}: the runs were not at main's step and half of it")
    figures["err_pct"] = abs(signed[0] - signed[1])
    return figures


def startup(columns):
    t, vout, vref, idd, vdd = need(columns, "time", "vout", "vref", "idd", "supply")
    end = t[-1]
    if end <= STARTUP_FINAL * 4:
        raise MeasureError(f"the record ends at {end:g} s, too short for a start-up")
    top = vdd[-1]
    t90 = first_rise(t, vdd, 0.9 * top)
    diff = [a - b for a, b in zip(vout, vref)]
    final_window = (end - STARTUP_FINAL, end)
    final_vout = window_mean(t, diff, *final_window)
    final_idd = window_mean(t, idd, *final_window)
    if final_idd <= 0:
        raise MeasureError(f"the final supply current is {final_idd:g} A: the top did not start")
    t_vout = settled_time(t, diff, final_vout, STARTUP_VOUT_TOL, t90)
    t_idd = settled_time(t, idd, final_idd, STARTUP_IDD_TOL * final_idd, t90)
    if max(t_vout, t_idd) > final_window[0]:
        raise MeasureError("VOUT or the supply current is still moving in the final window")
    return {
        "ready_us": 1e6 * (max(t_vout, t_idd) - t90),
        "vout_ready_us": 1e6 * (t_vout - t90),
        "idd_ready_us": 1e6 * (t_idd - t90),
        "vout_final_v": final_vout,
        "idd_final_ua": 1e6 * final_idd,
    }


def _last_outside(t, y, final, tolerance, start, stop):
    """Time from start after which y stays within tolerance of final up to stop (0 if always inside)."""
    last = start
    for a, v in zip(t, y):
        if start <= a <= stop and abs(v - final) > tolerance:
            last = a
    return last - start


def decision_threshold(deltas, decided):
    """(threshold, wrong) of one search's decisions: `decided` is 1 where the comparator read V_N above
    V_P. The threshold is the midpoint between neighbouring deltas where the count of decisions
    disagreeing with it is least (the lowest such); a search that decides all one way has none."""
    pairs = sorted(zip(deltas, decided))
    if len(pairs) < 2:
        raise MeasureError("fewer than two decisions in a search")
    if all(d for _, d in pairs) or not any(d for _, d in pairs):
        raise MeasureError(f"a search decided every trial alike: the threshold lies outside "
                           f"{pairs[0][0] * 1e3:.3g} .. {pairs[-1][0] * 1e3:.3g} mV")
    best = None
    for k in range(1, len(pairs)):
        wrong = sum(1 for j, (_, d) in enumerate(pairs) if d != (j >= k))
        if best is None or wrong < best[1]:
            best = ((pairs[k - 1][0] + pairs[k][0]) / 2, wrong)
    return best


def resolution(deltas, decided):
    """Smallest |V_N - V_P| level L of the set at which every decision with |V_N - V_P| >= 0.9 L is right
    (the comparator resolves +-L both ways; 0.9 takes the grid's +-L pair as one level); deltas
    within HOLD_UNDECIDED of zero are left out."""
    kept = [(x, d) for x, d in zip(deltas, decided) if abs(x) >= HOLD_UNDECIDED]
    if not kept:
        raise MeasureError("no decision away from zero")
    wrong = [abs(x) for x, d in kept if d != (x > 0)]
    for level in sorted(abs(x) for x, _ in kept):
        if all(w < 0.9 * level for w in wrong):
            return level
    raise MeasureError(f"a decision at {max(wrong) * 1e3:.3g} mV, the largest swept, is wrong")


def hold(columns):
    t, vrec, vout, out, vdd = need(columns, "time", "vrec", "vout", "out", "supply")
    last_trial = max(start for start, _ in HOLD_SEARCHES) + (HOLD_TRIALS - 1) * HOLD_PERIOD
    end = max(HOLD_R24[1], last_trial + HOLD_N_BN + HOLD_N_BH + HOLD_N_BP + 1e-6) + HOLD_AFTER
    if t[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the schedule's {end:g} s")

    def at(y, when):
        return _at(t, y, when)

    def step(y, when):
        return at(y, when + HOLD_AFTER) - at(y, when - HOLD_BEFORE)

    n0, hold_at, p0, strobe = HOLD_LONG
    vn = at(vrec, hold_at - HOLD_BEFORE)          # V_N settled: 20 us of state N through the bypass
    if abs(at(vout, hold_at - HOLD_BEFORE) - vn) > HOLD_TOL:
        raise MeasureError("VOUT does not follow VREC through the bypass in the long trial")
    vp0 = at(vrec, strobe - HOLD_BEFORE)          # V_P settled at the middle trial's current
    # the held VOUT's drift over a trial's length, from the long trial's P state (no step there)
    droop = (at(vout, strobe - HOLD_BEFORE) - at(vout, p0 + HOLD_DROOP_FROM)) * HOLD_PERIOD / (strobe - HOLD_DROOP_FROM - p0)
    figures = {
        "vn_v": vn,
        "vn_vp_mid_mv": 1e3 * (vn - vp0),
        "cref_kick_mv": 1e3 * step(vout, HOLD_CREF),
        "cref_after_hold_kick_mv": 1e3 * step(vout, HOLD_R24[1]),
        "droop_mv": 1e3 * droop,
        "first_settle_us": 1e6 * _last_outside(t, vout, vn, HOLD_TOL, n0, hold_at),
    }
    kicks_hold, kicks_strobe, drifts, settle_n, settle_p, held_mid, sums = [], [], [], [], [], [], []
    settle_n_us, settle_p_us, settle_first, settle_first_us = [], [], [], []
    thresholds, deltas_all, decided_all = [], [], []
    for first, swap in HOLD_SEARCHES:
        deltas, decided = [], []
        for k in range(HOLD_TRIALS):
            t0 = first + k * HOLD_PERIOD
            th = t0 + HOLD_N_BN
            tp = th + HOLD_N_BH
            ts = tp + HOLD_N_BP
            te = ts + 1e-6
            kicks_hold.append(step(vout, th))
            kicks_strobe.append(step(vout, ts))
            drifts.append(at(vout, ts - HOLD_BEFORE) - at(vout, th + HOLD_AFTER))
            # a search's first trial starts from VOUT near the zero state's level; the others
            # from V_N less what one period with Rf closed took off it
            (settle_first if k == 0 else settle_n).append(at(vout, th - HOLD_BEFORE) - vn)
            (settle_first_us if k == 0 else settle_n_us).append(_last_outside(t, vout, vn, HOLD_TOL, t0, th))
            level = at(out, te - 10e-9)
            if HOLD_TRIALS // 2 == k:
                settle_p.append(at(vrec, ts - HOLD_BEFORE) - vp0)
                settle_p_us.append(_last_outside(t, vrec, vp0, HOLD_TOL, tp, ts))
                held_mid.append(at(vout, ts - HOLD_BEFORE) - vn)
                # the held VOUT's whole move in a trial at V_N = V_P: hold kick, droop, strobe kick
                sums.append(at(vout, ts + HOLD_AFTER) - at(vout, th - HOLD_BEFORE))
            supply = at(vdd, te)
            if 0.1 * supply < level < 0.9 * supply:
                raise MeasureError(f"the comparator's OUT sits at {level:g} V at {te - 10e-9:g} s, between the rails")
            deltas.append(vn - at(vrec, ts - HOLD_BEFORE))
            decided.append(int(level > supply / 2) ^ swap)
        threshold, wrong = decision_threshold(deltas, decided)
        thresholds.append((threshold, wrong))
        deltas_all += deltas
        decided_all += decided

    def worst(values):
        return max(values, key=abs)

    figures.update({
        "hold_kick_mv": 1e3 * worst(kicks_hold),
        "strobe_kick_mv": 1e3 * worst(kicks_strobe),
        "held_drift_mv": 1e3 * worst(drifts),
        "held_err_mv": 1e3 * worst(held_mid),
        "trial_sum_mv": 1e3 * worst(sums),
        "vout_settle_mv": 1e3 * worst(settle_n),
        "vout_settle_us": 1e6 * max(settle_n_us),
        "first_trial_settle_mv": 1e3 * worst(settle_first),
        "first_trial_settle_us": 1e6 * max(settle_first_us),
        "vrec_settle_mv": 1e3 * worst(settle_p),
        "vrec_settle_us": 1e6 * max(settle_p_us),
        "thr0_mv": 1e3 * thresholds[0][0],
        "thr1_mv": 1e3 * thresholds[1][0],
        "thr_mean_mv": 1e3 * (thresholds[0][0] + thresholds[1][0]) / 2,
        "wrong_decisions": thresholds[0][1] + thresholds[1][1],
        "resolve_mv": 1e3 * resolution(deltas_all, decided_all),
    })
    return figures


# --- the input conveyor's balance code and balance test (blk_balance) --------------

BAL_CODES = 64
BAL_MID = 32   # the reset code: e = (B - 32) x step

BALANCE_VECTORS = ("gpos", "gneg", "zp_rest", "zn_rest", "zp_0", "zn_0", "zp_n", "zn_n", "zp_p", "zn_p",
                   "it_0", "it_n", "it_p", "vm_0", "vm_n", "vm_p", "vx_0", "vx_n", "vx_p",
                   "vcm_0", "vcm_n", "vcm_p", "vref_0", "vref_n", "vref_p",
                   "vrtx_0", "vrtx_n", "vrtx_p", "vrtf_0", "vrtf_n", "vrtf_p")


def read_balance(path):
    """{vector name: [64 floats]} of balance.dat: one row a balance code, scale `code` = 0 .. 63 in order."""
    rows = _rows(path)
    if len(rows) != BAL_CODES + 1:
        raise MeasureError(f"{path} holds {len(rows) - 1 if rows else 0} rows, not one for each of the {BAL_CODES} codes")
    columns = _table(path, rows, "code")
    if [round(c) for c in columns["code"]] != list(range(BAL_CODES)) or any(
            abs(c - round(c)) > 1e-6 for c in columns["code"]):
        raise MeasureError(f"{path}: the codes are not 0 .. {BAL_CODES - 1} in order")
    return columns


def rt_current(size, v_x_end, v_far_end):
    """The current out of X through Rt: the simulator gives its switch's drain current as a size
    (`size`), the direction is Rt's voltage's (X's end against the far end)."""
    return math.copysign(abs(size), v_x_end - v_far_end)


def test_currents(c, k):
    """The balance test's two currents about the zero state at code k, both positive when right:
    state N's into X, state P's out of X."""
    it_0, it_n, it_p = (rt_current(c["it_" + s][k], c["vrtx_" + s][k], c["vrtf_" + s][k]) for s in "0np")
    i_n, i_p = it_0 - it_n, it_p - it_0
    if i_n <= 0 or i_p <= 0:
        raise MeasureError(f"the test currents are {i_n:g} A (N, into X) and {i_p:g} A (P, out of X): "
                           "one has the wrong sign or none flows")
    return i_n, i_p


def asymmetry_terms(c, k):
    """The test currents' asymmetry 100 (I_P - I_N) / mean at code k, and its terms, % of the mean
    drive (VCM - VREF)/2 in the zero state: the divider's ratio (M off the pins' midpoint), the pins'
    source resistance (VCM and VREF moving between the states), M's load change between the states
    (the divider's Thevenin resistance), the conveyor's offset change between the states (X moving
    against M), and the rest (the switches' on-resistance and Rt's voltage coefficient)."""
    i_n, i_p = test_currents(c, k)
    asym = 100 * (i_p - i_n) / ((i_p + i_n) / 2)
    drive = (c["vcm_0"][k] - c["vref_0"][k]) / 2
    if drive <= 0:
        raise MeasureError(f"VCM - VREF is {2 * drive:g} V in the zero state")
    m0, mn, mp = c["vm_0"][k], c["vm_n"][k], c["vm_p"][k]
    off0, offn, offp = c["vx_0"][k] - m0, c["vx_n"][k] - mn, c["vx_p"][k] - mp
    terms = {
        "div_pct": 100 * (2 * m0 - c["vcm_0"][k] - c["vref_0"][k]) / drive,
        "pins_pct": 100 * ((c["vcm_0"][k] - c["vcm_n"][k]) + (c["vref_0"][k] - c["vref_p"][k])) / drive,
        "mload_pct": 100 * ((mn - m0) + (mp - m0)) / drive,
        "xmove_pct": 100 * ((offn - off0) + (offp - off0)) / drive,
    }
    terms["rest_pct"] = asym - sum(terms.values())
    return asym, terms


def search_pick(reading):
    """The code a search settles on: the least |reading| (the test's G+ - G- by code); the lower code
    of a tie."""
    return min(range(len(reading)), key=lambda k: (abs(reading[k]), k))


def balance_figures(c):
    need(c, *BALANCE_VECTORS)
    gdiff = [100 * (p - n) for p, n in zip(c["gpos"], c["gneg"])]
    steps = [b - a for a, b in zip(gdiff, gdiff[1:])]
    gavg = [(p + n) / 2 for p, n in zip(c["gpos"], c["gneg"])]
    d_na = [1e9 * (p - n) / 2 for p, n in zip(c["zp_rest"], c["zn_rest"])]
    reading, gpos_t, gneg_t = [], [], []
    for k in range(BAL_CODES):
        i_n, i_p = test_currents(c, k)
        s_n = c["zp_0"][k] - c["zp_n"][k]     # ZP's sink rise in state N
        s_p = c["zn_0"][k] - c["zn_p"][k]     # ZN's sink rise in state P
        if s_n <= 0 or s_p <= 0:
            raise MeasureError(f"code {k}: the Z sinks move {s_n:g} A (ZP, state N) and {s_p:g} A (ZN, state P)")
        gneg_t.append(s_n / i_n)
        gpos_t.append(s_p / i_p)
        reading.append(100 * (s_p - s_n) / ((s_p + s_n) / 2))
    pick = search_pick(reading)
    asym, terms = asymmetry_terms(c, BAL_MID)
    asyms = [asymmetry_terms(c, k)[0] for k in range(BAL_CODES)]
    figures = {
        "gpos_32": c["gpos"][BAL_MID], "gneg_32": c["gneg"][BAL_MID], "gdiff_32_pct": gdiff[BAL_MID],
        "step_mean_pct": (gdiff[-1] - gdiff[0]) / (BAL_CODES - 1),
        "step_min_pct": min(steps), "step_max_pct": max(steps),
        "side_step_max_pct": max(steps) / 2,
        "nonmono_steps": sum(1 for s in steps if s <= 0),
        "range_down_pct": gdiff[BAL_MID] - gdiff[0], "range_up_pct": gdiff[-1] - gdiff[BAL_MID],
        "side_range_pct": min(gdiff[BAL_MID] - gdiff[0], gdiff[-1] - gdiff[BAL_MID]) / 2,
        "gavg_span_pct": 100 * max(abs(g - gavg[BAL_MID]) for g in gavg),
        "d32_na": d_na[BAL_MID], "d_span_na": max(abs(d - d_na[BAL_MID]) for d in d_na),
        "gpos_t_32": gpos_t[BAL_MID], "gneg_t_32": gneg_t[BAL_MID],
        "reading_32_pct": reading[BAL_MID],
        "test_err_32_pct": reading[BAL_MID] - gdiff[BAL_MID],
        "pick_code": pick, "pick_margin": min(pick, BAL_CODES - 1 - pick),
        "resid_pct": gdiff[pick], "resid_abs_pct": abs(gdiff[pick]),
        "asym_pct": asym, "asym_max_pct": max(asyms, key=abs), "asym_abs_max_pct": max(abs(a) for a in asyms),
    }
    figures.update(terms)
    return figures


def balance_bench(path):
    return balance_figures(read_balance(path))


BENCHES = {"hold": hold, "lin": lin, "xover": xover, "halves": halves, "main": main, "startup": startup,
           "balance": balance_bench, "imb_step": imb_step}
# the benches whose file holds the operating points' table before the transient's
WITH_OP = ("xover", "halves")


def run(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}}} FILE", file=sys.stderr)
        return 2
    try:
        if argv[1] == "halves":
            # signoff passes a row's `at` parameter to the post script as SIGNOFF_NCODE
            figures = halves(*read_op_and_tran(argv[2]), os.environ.get("SIGNOFF_NCODE"))
        elif argv[1] == "balance":
            figures = balance_bench(argv[2])
        elif argv[1] == "imb_step":
            figures = imb_step(read_transients(argv[2], 2))
        elif argv[1] in WITH_OP:
            figures = BENCHES[argv[1]](*read_op_and_tran(argv[2]))
        else:
            figures = BENCHES[argv[1]](read_wrdata(argv[2]))
    except MeasureError as error:
        print(f"Error: {argv[1]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv))
