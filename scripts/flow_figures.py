#!/usr/bin/env python3
"""errand-bridge: the figures of the trim logic's OpenROAD flow (flow/run.sh).

    python3 scripts/flow_figures.py OUT [ROOT]

OUT is the folder flow/run.sh wrote (build/flow, or a bench's run folder);
ROOT the project's root (default: the working directory). Printed as
`name = number`, the form the sign-off command judges:

    violations      DRC violations after detailed routing plus antenna nets
    drc_violations  entries of 5_route_drc.rpt (equal to the router's last count)
    antenna_nets    nets that break the antenna rule after routing
    slack_slow_ns   worst of setup and hold slack at the slow corner (ns)
    slack_fast_ns   worst of setup and hold slack at the fast corner (ns)
    setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns

Every figure comes from a report or log of that run, read strictly: a missing
file or line, a garbled entry, an infinite or absent slack, a timing check
that found unconstrained or unclocked points, or a run whose sources
(OUT/inputs.sha256) have changed since is an error. The script then prints
the reason, no figure, and exits non-zero.
"""

import hashlib
import math
import os
import re
import sys

DESIGN_DIR = os.path.join("sky130hd", "trim_sar", "base")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    """The run can't give the figure."""


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise FlowError(f"cannot read {path}: {err.strerror}") from None


# --- the router's DRC report -------------------------------------------------

DRC_TYPE = re.compile(r"^\s*violation type: (\S.*)$")
DRC_SRCS = re.compile(r"^\s*srcs:")
DRC_BBOX = re.compile(
    r"^\s*bbox = \( *-?[0-9.]+, *-?[0-9.]+ *\) - \( *-?[0-9.]+, *-?[0-9.]+ *\) on Layer \S+\s*$")


def parse_drc_report(text):
    """Entries of a detailed router DRC report: three lines each (violation
    type, srcs, bbox). An empty report is no violation; anything else that is
    not whole entries is an error."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report: {len(lines)} lines are not whole three-line entries")
    for k in range(0, len(lines), 3):
        kind, srcs, bbox = lines[k:k + 3]
        if not (DRC_TYPE.match(kind) and DRC_SRCS.match(srcs) and DRC_BBOX.match(bbox)):
            raise FlowError(f"DRC report: garbled entry at line {k + 1}: {kind.strip()!r}")
    return len(lines) // 3


# --- the routing step's log ----------------------------------------------------

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
ANT_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
ANT_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$")


def parse_route_log(text):
    """(violations at the router's last iteration, antenna nets, antenna pins)
    from 5_2_route.log. The router may run again after antenna repair: the
    last count is the result, it must be followed by the end of routing, and
    the antenna check must come after that."""
    count = done = nets = pins = None
    for number, line in enumerate(text.splitlines()):
        m = ROUTE_COUNT.match(line)
        if m:
            count, done, nets, pins = (int(m.group(1)), number), None, None, None
            continue
        if ROUTE_DONE.match(line) and count is not None:
            done = number
            nets = pins = None
            continue
        m = ANT_NETS.match(line)
        if m and done is not None:
            nets = int(m.group(1))
            continue
        m = ANT_PINS.match(line)
        if m and done is not None:
            pins = int(m.group(1))
    if count is None:
        raise FlowError("route log: no 'Number of violations' line (DRT-0199)")
    if done is None:
        raise FlowError("route log: detailed routing did not complete after its last count (DRT-0198)")
    if nets is None or pins is None:
        raise FlowError("route log: no antenna check after detailed routing (ANT-0001, ANT-0002)")
    return count[0], nets, pins


# --- flow/sta.tcl's report -----------------------------------------------------

NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?|-?INF)"
STA_CORNER = re.compile(rf"^corner (\S+) setup_ns {NUMBER} hold_ns {NUMBER}$")
STA_CHECK = re.compile(r"^check_setup ([01])$")


def parse_sta_report(text):
    """{corner: (setup_ns, hold_ns)} from flow/sta.tcl's report: one line for
    each corner, each corner once, then check_setup 1. A slack that is not a
    finite number (INF: nothing constrained) is an error."""
    found = {}
    check = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        m = STA_CORNER.match(line)
        if m:
            corner = m.group(1)
            if corner not in CORNERS:
                raise FlowError(f"STA report: unknown corner {corner!r}")
            if corner in found:
                raise FlowError(f"STA report: corner {corner} twice")
            found[corner] = (float(m.group(2)), float(m.group(3)))
            continue
        m = STA_CHECK.match(line)
        if m and check is None:
            check = int(m.group(1))
            continue
        raise FlowError(f"STA report: unexpected line {line!r}")
    for corner in CORNERS:
        if corner not in found:
            raise FlowError(f"STA report: no line for the {corner} corner")
    if check is None:
        raise FlowError("STA report: no check_setup line")
    if check != 1:
        raise FlowError("STA report: check_setup found unconstrained or unclocked points (sta.log)")
    for corner, pair in found.items():
        if not all(math.isfinite(v) for v in pair):
            raise FlowError(f"STA report: slack at {corner} is not finite")
    return found


def worst(setup, hold):
    """The worse of a corner's setup and hold slack."""
    return min(setup, hold)


# --- the run's sources -------------------------------------------------------------

STAMP_LINE = re.compile(r"^([0-9a-f]{64})  (\S+)$")


def check_stamp(out, root):
    """The run's sources (OUT/inputs.sha256, written before the run) are the
    files in ROOT now; returns the stamp's time, before which no report of the
    run may be dated."""
    path = os.path.join(out, "inputs.sha256")
    entries = [line for line in read(path).splitlines() if line.strip()]
    if not entries:
        raise FlowError(f"{path}: no sources named")
    for line in entries:
        m = STAMP_LINE.match(line)
        if not m:
            raise FlowError(f"{path}: garbled line {line!r}")
        digest, name = m.groups()
        source = os.path.join(root, name)
        try:
            with open(source, "rb") as handle:
                now = hashlib.sha256(handle.read()).hexdigest()
        except OSError:
            raise FlowError(f"stale run: {name} is gone") from None
        if now != digest:
            raise FlowError(f"stale run: {name} has changed since {out} was made; run the flow again")
    return os.path.getmtime(path)


def read_report(path, since):
    text = read(path)
    if os.path.getmtime(path) < since:
        raise FlowError(f"stale run: {path} is older than the run's start")
    return text


def figures(out, root):
    since = check_stamp(out, root)
    reports = os.path.join(out, "reports", DESIGN_DIR)
    logs = os.path.join(out, "logs", DESIGN_DIR)
    drc = parse_drc_report(read_report(os.path.join(reports, "5_route_drc.rpt"), since))
    routed, nets, _pins = parse_route_log(read_report(os.path.join(logs, "5_2_route.log"), since))
    if drc != routed:
        raise FlowError(f"DRC report holds {drc} entries, the router's last count is {routed}")
    sta = parse_sta_report(read_report(os.path.join(out, "sta.rpt"), since))
    result = {
        "violations": drc + nets,
        "drc_violations": drc,
        "antenna_nets": nets,
    }
    for corner in CORNERS:
        setup, hold = sta[corner]
        result[f"slack_{corner}_ns"] = worst(setup, hold)
    for corner in CORNERS:
        setup, hold = sta[corner]
        result[f"setup_{corner}_ns"] = setup
        result[f"hold_{corner}_ns"] = hold
    return result


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.split("\n\n")[1])
        return 2
    out = argv[1]
    root = argv[2] if len(argv) == 3 else os.getcwd()
    try:
        result = figures(out, root)
    except FlowError as err:
        print(f"flow_figures: {err}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
