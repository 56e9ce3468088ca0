"""errand-bridge: the datasheet's table of rows, from a sign-off run.

Reads the values that `signoff run` leaves in BUILD/signoff/NAME/spec/values.csv
for both configurations (rectifier: the whole IP, kind models; core: the
drawn core, kind analog) and the rows' limits and units from the
configurations' TOML files, and prints a Markdown table: row, limit, least,
typical (tt, nominal), greatest, where the extremes lie, and what was
simulated (schematic, extracted layout or model). A row with no value in the
run is printed as "no figure", never left out.
Usage: python3 scripts/datasheet_table.py [BUILD]   (default: build)
"""
import csv
import os
import sys
import tomllib

CONFIGS = [("rectifier", ["signoff/rectifier.limits.toml", "signoff/rectifier.toml"]),
           ("core", ["signoff/core.toml"])]


def rows_of(files):
    rows = []
    for f in files:
        with open(f, "rb") as fh:
            rows += tomllib.load(fh).get("spec", [])
    return rows


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    return "(printed)"


# What each bench simulates, in the datasheet's words. signoff's values.csv
# says "schematic" for a run in which any cell is a schematic; the benches of
# the analog top hold the drawn core (bridge, ccii_out) as its extraction.
SIMULATED = {
    "cmp": "schematic (itov, comparator)",
    "blk_balance": "schematic (ccii_in alone)",
    "logic": "logic (Icarus, around the model)",
    "flow": "logic (OpenROAD, routed)",
    "model": "extracted core + schematics, against the model",
    "core_dc": "extracted core",
}
TOP = "extracted core + schematics"


def simulated(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench in SIMULATED:
        return SIMULATED[bench]
    if netlists == ["layout"]:
        return "extracted"
    return TOP


def fmt(v):
    return f"{v:.4g}"


def table(build):
    out = ["| row | limit | unit | least | typ (tt) | greatest | values | simulated |",
           "|---|---|---|---|---|---|---|---|"]
    for name, files in CONFIGS:
        path = os.path.join(build, "signoff", name, "spec", "values.csv")
        if not os.path.isfile(path):
            sys.exit(f"datasheet_table: no {path} (run signoff run signoff/{name}.toml)")
        values = {}
        with open(path) as fh:
            for r in csv.DictReader(fh):
                values.setdefault(r["row"], []).append(r)
        for row in rows_of(files):
            rname = row["name"]
            label = rname + (" (stretch)" if row.get("stretch") else "")
            got = values.get(rname)
            if not got:
                out.append(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | no figure | | | | |")
                continue
            vals = [float(r["value"]) for r in got]
            typ = [float(r["value"]) for r in got if r["where"].split()[0] == "tt" and "sample" not in r["where"]]
            netlists = sorted({r["netlist"] for r in got})
            sim = simulated(row, netlists)
            where = f"{len(vals)}" if len(vals) > 1 else got[0]["where"]
            if any("sigma" in r["where"] for r in got):
                where = got[0]["where"]
            out.append(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | {fmt(min(vals))} | "
                       f"{fmt(typ[0]) if typ else ''} | {fmt(max(vals))} | {where} | {sim} |")
    return "\n".join(out)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else "build"))
