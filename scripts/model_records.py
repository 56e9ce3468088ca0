#!/usr/bin/env python3
"""errand-bridge model records: long runs of the real-number model alone
(model/rectifier_model.sv at its typical parameters, the tt figures of the model
bench; model/tb_model.sv), outside the sign-off rows. Results in OUT (default
build/model_records/), one text file a record, and a summary of "name = value"
lines on stdout (make model-records keeps it as OUT/summary.txt):

  code_sweep.txt   CODE 0..63, SHORT = 1, NULLPH = 0, input at VCM: VOUT - VREF
                   and CMPOUT after 200 us (the offset search's view)
  ncode_sweep.txt  NCODE 0..63, SHORT = 1, NULLPH = 1: NCMPOUT (the null search's view)
  lin_1mhz.txt     2..200 mV peak at 1 MHz (and lin_50khz.txt at 50 kHz), the
                   trimmed codes, SHORT = 0: means and the linearity figure of
                   benches/lin.sp (largest deviation from the least-squares line,
                   % of the line at 200 mV)
  carrier_20ms.txt 20 ms of 50 kHz in ten 2 ms amplitude steps: each step's mean
                   over its last 0.5 ms, and against G (2/pi) A
Exit status non-zero when a model run fails.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as mb  # noqa: E402

CODE, NCODE = 30, 31                 # trimmed codes of the model bench at tt
AMPS = [2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 150e-3, 200e-3]
STEPS = [0.0, 20e-3, 200e-3, 100e-3, 2e-3, 150e-3, 50e-3, 5e-3, 200e-3, 10e-3]
G = 5.027


def lin_err_pct_fs(amps, means):
    """Largest |mean - least-squares line| over the line's value at the last amplitude, %."""
    n = len(amps)
    if n < 3 or len(means) != n:
        raise mb.BenchError("linearity: need three or more equal-length points")
    ax, ay = sum(amps) / n, sum(means) / n
    sxx = sum((a - ax) ** 2 for a in amps)
    slope = sum((a - ax) * (m - ay) for a, m in zip(amps, means)) / sxx
    icpt = ay - slope * ax
    full = slope * amps[-1] + icpt
    if full == 0.0 or not math.isfinite(full):
        raise mb.BenchError("linearity: zero full-scale line")
    return max(abs(m - (slope * a + icpt)) for a, m in zip(amps, means)) / abs(full) * 100.0


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model_records").resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "model.vvp").unlink(missing_ok=True)
    params = {}
    lines = []

    # trim codes: each code held 200 us, input at VCM
    rows = []
    for code in range(64):
        r = mb.run_model(out, params, code, NCODE, [(200e-6, 0.0, 50e3, 40e-6)], short=1, tag="code")
        rows.append((code, r[0][2], r[0][4]))
    (out / "code_sweep.txt").write_text("# code vout_minus_vref_v cmpout\n" +
                                        "".join(f"{c} {v:.9e} {d}\n" for c, v, d in rows))
    steps = [rows[i + 1][1] - rows[i][1] for i in range(63)]
    lines += [f"code_step_mean_mv = {1e3 * sum(steps) / 63:.6g}",
              f"code_step_monotonic = {int(all(s < 0 for s in steps))}",
              f"code_vout_c0_mv = {1e3 * rows[0][1]:.6g}",
              f"code_vout_c63_mv = {1e3 * rows[63][1]:.6g}",
              f"code_last_cmp1 = {max((c for c, _, d in rows if d == 1), default=-1)}"]

    rows = []
    for ncode in range(64):
        r = mb.run_model(out, params, 30, ncode, [(20e-6, 0.0, 50e3, 10e-6)], short=1, nullph=1, tag="ncode")
        rows.append((ncode, r[0][5]))
    (out / "ncode_sweep.txt").write_text("# ncode ncmpout\n" + "".join(f"{c} {d}\n" for c, d in rows))
    flips = sum(1 for i in range(63) if rows[i][1] != rows[i + 1][1])
    lines += [f"ncode_last_ncmp1 = {max((c for c, d in rows if d == 1), default=-1)}",
              f"ncode_decision_flips = {flips}"]

    for name, fcar, dt in (("lin_50khz", 50e3, 10e-9), ("lin_1mhz", 1e6, 2e-9)):
        segs = [(200e-6, a, fcar, 40e-6) for a in AMPS]
        r = mb.run_model(out, {"DT": dt}, CODE, NCODE, segs, tag=name)
        means = [row[2] for row in r]
        (out / f"{name}.txt").write_text("# amp_v vout_minus_vref_v\n" +
                                         "".join(f"{a:.6g} {m:.9e}\n" for a, m in zip(AMPS, means)))
        lines.append(f"{name}_err_pct_fs = {lin_err_pct_fs(AMPS, means):.6g}")

    segs = [(2e-3, a, 50e3, 0.5e-3) for a in STEPS]
    r = mb.run_model(out, {}, CODE, NCODE, segs, tag="carrier")
    body = "# amp_v vout_minus_vref_v ratio_to_G_2_over_pi_A\n"
    for a, row in zip(STEPS, r):
        ideal = G * 2.0 / math.pi * a
        body += f"{a:.6g} {row[2]:.9e} {row[2] / ideal if a else float('nan'):.6g}\n"
    (out / "carrier_20ms.txt").write_text(body)
    lines += [f"carrier_rest_mv = {1e3 * r[0][2]:.6g}",
              f"carrier_200mv_first_v = {r[2][2]:.6g}",
              f"carrier_200mv_second_v = {r[8][2]:.6g}",
              f"carrier_20mv_v = {r[1][2]:.6g}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, OSError) as exc:
        print(f"model records failed: {exc}", file=sys.stderr)
        sys.exit(1)
