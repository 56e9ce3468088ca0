"""The trim search's logic bench: compile tb/tb_trim_sar.sv with rtl/trim_sar.sv
and the real-number model (model/rectifier_model.sv) in Icarus, run it, and
print its two figures, failures and reset_unknown, with its misses.

Run from the project's root (signoff's command bench `logic`, or `make
logic-bench`). Works in $SIGNOFF_DIR when set, else build/logic/; the whole
log is logic.log there. Exits non-zero when a source is missing, when the
compile or the run fails, or when the log does not end with both figures once
each as whole numbers (a missing or garbled figure is never a pass)."""

import os
import re
import subprocess
import sys

SOURCES = ["rtl/trim_sar.sv", "model/rectifier_model.sv", "tb/tb_trim_sar.sv"]
FIGURES = ["failures", "reset_unknown"]
END = "logic bench: end"


class BenchError(Exception):
    pass


def parse(text):
    """The bench's figures from its log: each of FIGURES exactly once as
    'name = N' (N a whole number, not negative), and the end marker after them."""
    lines = text.splitlines()
    if END not in lines:
        raise BenchError("the bench did not reach its end (no '%s')" % END)
    end = lines.index(END)
    found = {}
    for line in lines[:end]:
        for name in FIGURES:
            if line.startswith(name + " ") or line.startswith(name + "="):
                m = re.fullmatch(r"%s = (\d+)" % name, line.strip())
                if not m:
                    raise BenchError("garbled figure line: %r" % line)
                if name in found:
                    raise BenchError("figure %s printed twice" % name)
                found[name] = int(m.group(1))
    missing = [n for n in FIGURES if n not in found]
    if missing:
        raise BenchError("figures missing: %s" % ", ".join(missing))
    return found


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(out, exist_ok=True)
    for src in SOURCES:
        if not os.path.isfile(src):
            print("logic bench: missing source %s" % src)
            return 1
    vvp = os.path.join(out, "tb_trim_sar.vvp")
    log = os.path.join(out, "logic.log")
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", "tb", "-o", vvp] + SOURCES,
                          capture_output=True, text=True)
    if comp.returncode != 0 or not os.path.isfile(vvp):
        print("logic bench: compile failed (exit %d)" % comp.returncode)
        print(comp.stdout + comp.stderr)
        return 1
    if comp.stderr.strip():
        print("logic bench: compiler warnings:")
        print(comp.stderr.replace("=", ":"))
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print("logic bench: run failed (exit %d), log %s" % (run.returncode, log))
        print(run.stderr)
        return 1
    try:
        figures = parse(run.stdout)
    except BenchError as err:
        print("logic bench: %s (log %s)" % (err, log))
        return 1
    # misses and the cases' results, with '=' kept out of them (only figures carry it)
    for line in run.stdout.splitlines():
        if line.startswith("MISS") or line.startswith("case "):
            print(line.replace("=", ":"))
    for name in FIGURES:
        print("%s = %d" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
