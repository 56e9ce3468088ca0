#!/usr/bin/env python3
"""errand-bridge model bench: the real-number model against the transistors.

Run by signoff as the `model` command bench, once a corner, in the project's
root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set.

1. Block decks through the header and the corner's netlists give the model's
   parameters (PARAMS below names the deck and figure of each):
     benches/model_in.sp    ccii_in alone: R1, half-wave gains, offset, null DAC
     benches/model_core.sp  bias + bridge + ccii_out: IB, Is, copy gain, I_OFS, I_DAC
     benches/model_out.sp   itov alone (I_DAC from model_core): R2, Rf, Cf, I_LSB, centring
2. benches/model_top.sp: the transistor top finds the trimmed codes by a search
   of operating points (the transistor search; comparators taken as
   offset-free), then runs 50 kHz at 20 and 200 mV peak at those codes.
3. The model (model/rectifier_model.sv in model/tb_model.sv, Icarus) runs the
   same codes, SHORT low, and the same carrier segments.
Prints every parameter, the codes, both means of both, err_pct_20mv,
err_pct_200mv and err_pct (the larger; the `model` row). Exits non-zero when a
simulation fails, a figure is missing or not finite.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# model plusarg: (deck, figure, scale to SI)
PARAMS = {
    "R1": ("model_in", "r1_kohm", 1e3),
    "G_POS_LO": ("model_in", "gpos_lo", 1.0),
    "G_NEG_LO": ("model_in", "gneg_lo", 1.0),
    "G_POS_HI": ("model_in", "gpos_hi", 1.0),
    "G_NEG_HI": ("model_in", "gneg_hi", 1.0),
    "I_LO": ("model_in", "ix_lo_ua", 1e-6),
    "I_HI": ("model_in", "ix_hi_ua", 1e-6),
    "D_OS": ("model_in", "d_na", 1e-9),
    "I_NLSB": ("model_in", "inlsb_na", 1e-9),
    "I_NHALF": ("model_in", "nhalf_na", 1e-9),
    "C_CD": ("model_in", "cz_ff", 1e-15),
    "IB": ("model_core", "ib_na", 1e-9),
    "IB_NULL": ("model_core", "ib_null_na", 1e-9),
    "KZ": ("model_core", "kz", 1.0),
    "IS_X": ("model_core", "isx_ua", 1e-6),
    "IS_REC": ("model_core", "isrec_ua", 1e-6),
    "I_OFS": ("model_core", "iofs_ua", 1e-6),
    "I_LSB": ("model_out", "ilsb_na", 1e-9),
    "I_HALF": ("model_out", "ihalf_na", 1e-9),
    "R2": ("model_out", "r2_kohm", 1e3),
    "RF": ("model_out", "rf_kohm", 1e3),
    "CF": ("model_out", "cf_pf", 1e-12),
}
# The balance knob's step of G+ per code of BCODE (the model's B_STEP): taken
# from the input conveyor's deck, which prints it as `bstep_pct = N` (% a
# per code); a deck that prints none leaves the model's default (the
# architecture's 0.2 %) and the bench says so. The model row runs at the BCODE
# that the transistor top's search (model_top) finds, so the knob's steps
# scale its two gains.
KNOB = ("B_STEP", "model_in", "bstep_pct", 1e-2)
# G-'s fall a code (the model's B_STEP_NEG), printed by the same deck as
# `bstep_neg_pct = N`; near zero where the knob scales Z- alone, so its range
# admits zero and small negative values
KNOB_NEG = ("B_STEP_NEG", "model_in", "bstep_neg_pct", 1e-2)
KNOB_NEG_RANGE_PCT = (-0.5, 2.0)
# a step outside this range, % a side, is a misread figure, not a knob
KNOB_RANGE_PCT = (0.01, 2.0)
# figures each deck must print (model_core's idac_na feeds model_out)
EXPECT = {
    "model_in": ["r1_kohm", "gpos_lo", "gneg_lo", "gpos_hi", "gneg_hi", "ix_lo_ua",
                 "ix_hi_ua", "d_na", "inlsb_na", "nhalf_na", "cz_ff"],
    "model_core": ["ib_na", "ib_null_na", "kz", "isx_ua", "isrec_ua", "iofs_ua",
                   "idac_na", "iz0_ua", "law_pct"],
    "model_out": ["r2_kohm", "rf_kohm", "cf_pf", "ilsb_na", "ihalf_na", "idac30_na"],
    "model_top": ["ncode", "code", "bcode", "vout_20mv_v", "vout_200mv_v", "vrec_20mv_v",
                  "vrec_200mv_v"],
}
# the carrier of model_top.sp: duration, amplitude, frequency, averaging window
SEGMENTS = [(200e-6, 0.02, 50e3, 40e-6), (200e-6, 0.2, 50e3, 40e-6)]
TRAN_MEANS = ["vout_20mv_v", "vout_200mv_v"]

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|transient op|"
                    r"incomplete or empty netlist|too (few|many) parameters", re.I)


class BenchError(Exception):
    pass


def parse_figures(text):
    """'name = number' lines of a log (the first word after '=' must be a finite number)."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def log_errors(text):
    """Lines of an ngspice log that void its figures."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def need(figures, names, what):
    """The figures named, all present and finite, or a BenchError."""
    missing = [n for n in names if n not in figures or not math.isfinite(figures[n])]
    if missing:
        raise BenchError(f"{what}: no finite figure for {', '.join(missing)}")
    return {n: figures[n] for n in names}


def parse_tb(text, count):
    """The model bench's segments: [(amp, fcar, vout, vrec, cmp, ncmp)], exactly count of them, then 'done'."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["seg"]:
            if len(words) != 14 or words[2::2] != ["amp", "fcar", "vout", "vrec", "cmp", "ncmp"]:
                raise BenchError(f"model: garbled line {line!r}")
            try:
                values = [float(words[i]) for i in (3, 5, 7, 9)] + [int(words[i]) for i in (11, 13)]
            except ValueError:
                raise BenchError(f"model: garbled line {line!r}") from None
            if not all(math.isfinite(v) for v in values) or not set(values[4:]) <= {0, 1}:
                raise BenchError(f"model: not finite or not a decision in {line!r}")
            rows.append(tuple(values))
    if len(rows) != count or "done" not in text.split():
        raise BenchError(f"model: {len(rows)} segments of {count}, or no 'done'")
    return rows


def err_pct(model, transistor):
    """Largest |model - transistor| / |transistor|, %, over pairs of means."""
    if len(model) != len(transistor) or not model:
        raise BenchError("err_pct: unequal or empty lists of means")
    worst = 0.0
    for m, t in zip(model, transistor):
        if not (math.isfinite(m) and math.isfinite(t)) or t == 0.0:
            raise BenchError(f"err_pct: unusable means {m}, {t}")
        worst = max(worst, abs(m - t) / abs(t) * 100.0)
    return worst


def knob_step(figures, knob=KNOB, limits=None):
    """The knob's step for the model (B_STEP, or B_STEP_NEG with knob=KNOB_NEG;
    a fraction) from a deck's figures, or None when the deck prints no step
    (the model's default holds). A step that is not finite or outside the
    range (KNOB_RANGE_PCT, or KNOB_NEG_RANGE_PCT for KNOB_NEG) fails."""
    _, _, figure, scale = knob
    if figure not in figures:
        return None
    value = figures[figure]
    low, high = limits or (KNOB_NEG_RANGE_PCT if knob is KNOB_NEG else KNOB_RANGE_PCT)
    if not math.isfinite(value) or not low <= value <= high:
        raise BenchError(f"{figure} = {value}: not a knob step ({low} to {high} % a side)")
    return value * scale


def run_deck(name, folder, params=""):
    """Run benches/NAME.sp after the corner's header and netlists; its figures."""
    deck = folder / f"{name}.run.sp"
    deck.write_text(f"* {name} (model bench)\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{params}"
                    f".include {ROOT / 'benches' / (name + '.sp')}\n.end\n")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(text)
    errors = log_errors(text)
    if proc.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {proc.returncode}; " + "; ".join(errors[:5]))
    return need(parse_figures(text), EXPECT[name], name)


def run_model(folder, plusargs, code, ncode, segments, short=0, nullph=0, tag="model", bcode=32):
    """Compile and run the model's carrier bench; parse_tb's rows, one per segment."""
    folder = Path(folder).resolve()
    segfile = folder / f"{tag}_segments.txt"
    segfile.write_text("".join(f"{d:.9e} {a:.9e} {f:.9e} {w:.9e}\n" for d, a, f, w in segments))
    vvp = folder / "model.vvp"
    if not vvp.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model" / "rectifier_model.sv"),
                        str(ROOT / "model" / "tb_model.sv")], check=True)
    args = [f"+{k}={v:.9e}" for k, v in plusargs.items()]
    args += [f"+CODE={code}", f"+NCODE={ncode}", f"+BCODE={bcode}", f"+SHORT={short}", f"+NULLPH={nullph}",
             f"+SEGS={segfile}"]
    proc = subprocess.run(["vvp", "-n", str(vvp), *args], cwd=folder, capture_output=True, text=True)
    (folder / f"{tag}_tb.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"model: vvp exit {proc.returncode}: {proc.stdout[-300:]}{proc.stderr[-300:]}")
    return parse_tb(proc.stdout, len(segments))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    figures.update(run_deck("model_in", folder))
    figures.update(run_deck("model_core", folder))
    figures.update(run_deck("model_out", folder, f".param idac_bias={figures['idac_na'] * 1e-9:.9e}\n"))
    plusargs = {name: figures[fig] * scale for name, (deck, fig, scale) in PARAMS.items()}
    plusargs["TEMP_C"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    in_figures = parse_figures((folder / f"{KNOB[1]}.log").read_text())
    for knob, tag in ((KNOB, "b_step"), (KNOB_NEG, "b_step_neg")):
        step = knob_step(in_figures, knob)
        if step is None:
            print(f"{tag}: {knob[1]} prints no {knob[2]}; the model's default {knob[0]} holds")
        else:
            plusargs[knob[0]] = step
            print(f"{tag} = {step:.9g}")
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.9g}")
    top = run_deck("model_top", folder)
    code, ncode, bcode = int(round(top["code"])), int(round(top["ncode"])), int(round(top["bcode"]))
    if not (0 <= code <= 63 and 0 <= ncode <= 63 and 0 <= bcode <= 63):
        raise BenchError(f"model_top: codes out of range: {code}, {ncode}, {bcode}")
    transistor = [top[name] for name in TRAN_MEANS]
    rows = run_model(folder, plusargs, code, ncode, SEGMENTS, bcode=bcode)
    model = [row[2] for row in rows]
    print(f"code = {code}")
    print(f"ncode = {ncode}")
    print(f"bcode = {bcode}")
    for (amp_mv, t, m) in zip(("20mv", "200mv"), transistor, model):
        print(f"tran_{amp_mv}_v = {t:.9g}")
        print(f"model_{amp_mv}_v = {m:.9g}")
        print(f"err_pct_{amp_mv} = {err_pct([m], [t]):.6g}")
    print(f"err_pct = {err_pct(model, transistor):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, KeyError, OSError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
