#!/usr/bin/env python3
"""errand-bridge: the summary of the halves record (make halves).

    python3 scripts/halves_summary.py CONFIG RUNS

CONFIG is the record's configuration (records/halves.toml), RUNS the halves
bench's run folders (OUT/spec/halves, one CORNER_ncode_N[_sample_S] folder a
run, each with the post.log of scripts/measure.py halves). For each corner:
the mismatch rows' runs (nominal from the code sweep, then each sample) with
imb_dc, imb_500k, dyn, gpos_dyn and gneg_dyn in %, the mean and sigma of dyn
over the samples, and the code sweep with the code of the least |imb_500k|
and of the least |imb_dc|. NCODE 64 stands for the DC null that the deck
searches in each draw (the code it found is printed beside each run). A run that the configuration's rows ask for and
that is not there, or whose figures are missing, is listed, and the script
exits 1.
"""

import math
import re
import sys
import tomllib
from pathlib import Path

COLUMNS = ("imb_dc_pct", "imb_500k_pct", "dyn_pct", "gpos_dyn_pct", "gneg_dyn_pct")
HEADS = ("imb_dc", "imb_500k", "dyn", "gpos_dyn", "gneg_dyn")


def figures(folder):
    """{name: value} from a run's post.log, or None where it holds an error or no figure."""
    try:
        text = (folder / "post.log").read_text()
    except OSError:
        return None
    found = dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text))
    if "Error" in text or not all(name in found for name in COLUMNS):
        return None
    return found


def expected(config):
    """The corners, and {(corner, ncode): samples (0 for a nominal run)} that the halves rows ask for."""
    corners = [corner["name"] for corner in config["corner"]]
    wanted = {}
    for row in config["spec"]:
        codes = row["at"]["ncode"]
        for corner in row.get("corners", corners):
            for code in codes if isinstance(codes, list) else [codes]:
                wanted[corner, float(code), row.get("samples", 0)] = True
    return corners, list(wanted)


def runs(folder):
    """{(corner, ncode, sample or None): figures or None} of the run folders found."""
    found = {}
    for run in sorted(folder.iterdir()):
        name = re.fullmatch(r"(.+)_ncode_([0-9.]+)(?:_sample_(\d+))?", run.name)
        if name:
            found[name[1], float(name[2]), int(name[3]) if name[3] else None] = figures(run)
    return found


SEARCH = 64.0  # the halves deck's ncode that asks it to search each draw's DC null


def line(label, found):
    text = f"  {label:<10}" + "".join(f"{found[name]:>10.3f}" for name in COLUMNS)
    return text + (f"   (DC null: NCODE {found['ncode']:g})" if "dc_null_code" in found else "")


def code_label(code):
    return "the DC null" if code == SEARCH else f"NCODE {code:g}"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    with open(argv[1], "rb") as handle:
        corners, wanted = expected(tomllib.load(handle))
    results = runs(Path(argv[2]))
    missing = [f"{c} ncode {n:g}" + (f" sample {s}" if s else "") for (c, n, s), found in results.items() if found is None]
    for corner, code, samples in wanted:
        have = [key for key in results if key[:2] == (corner, code) and bool(key[2]) == bool(samples)]
        if len(have) != max(samples, 1):
            missing.append(f"{corner} ncode {code:g}: {len(have)} of {max(samples, 1)} runs")
    head = f"  {'':<10}" + "".join(f"{name:>10}" for name in HEADS)
    print("Half-wave balance, 20 mV peak, C0 = 30 (halves bench): signed %, 100 (p+ - p-) / max(p+, p-) of VREC - VREF;")
    print("dyn = imb_500k - imb_dc; gpos_dyn, gneg_dyn = each half's 500 kHz peak over its DC level, less one.")
    for corner in corners:
        sampled = sorted(key[1:] for key in results if key[0] == corner and key[2])
        swept = sorted(key[1] for key in results if key[0] == corner and not key[2])
        for code in sorted({code for code, _ in sampled}):
            print(f"\n{corner}, {code_label(code)}: nominal and each mismatch sample")
            print(head)
            if results.get((corner, code, None)):
                print(line("nominal", results[corner, code, None]))
            dyn = []
            for _, seed in (pair for pair in sampled if pair[0] == code):
                found = results[corner, code, seed]
                print(line(f"sample {seed}", found) if found else f"  sample {seed}  failed")
                dyn += [found["dyn_pct"]] if found else []
            if len(dyn) > 1:
                mean = sum(dyn) / len(dyn)
                sigma = math.sqrt(sum((d - mean) ** 2 for d in dyn) / (len(dyn) - 1))
                print(f"  dyn over {len(dyn)} samples: mean {mean:.3f}, sigma {sigma:.3f} (n - 1)")
        if swept:
            print(f"\n{corner}, nominal: against NCODE")
            print(f"  {'NCODE':<10}" + "".join(f"{name:>10}" for name in HEADS))
            for code in swept:
                found = results[corner, code, None]
                label = "DC null" if code == SEARCH else f"{code:g}"
                print(line(label, found) if found else f"  {label:<10}failed")
            done = [(code, results[corner, code, None]) for code in swept if results[corner, code, None] and code != SEARCH]
            if done:
                best_ac = min(done, key=lambda pair: abs(pair[1]["imb_500k_pct"]))
                best_dc = min(done, key=lambda pair: abs(pair[1]["imb_dc_pct"]))
                print(f"  least |imb_500k|: NCODE {best_ac[0]:g} ({best_ac[1]['imb_500k_pct']:.3f} %);"
                      f" least |imb_dc|: NCODE {best_dc[0]:g} ({best_dc[1]['imb_dc_pct']:.3f} %)")
    if missing:
        print("\nmissing or failed runs: " + "; ".join(missing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
