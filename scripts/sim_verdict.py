"""make's exit status for a `signoff sim` run, read against signoff/pending.

    python3 scripts/sim_verdict.py --pending signoff/pending --name rectifier \
        -- signoff sim signoff/rectifier.toml main --corner tt

Runs the command after `--` (stderr joined to stdout), passes every line it
prints through unchanged, then prints one plain line and exits:

  0  signoff sim ended 0, or it ended 1 and every row it printed as missed
     has its key NAME:spec:ROW on the pending list (first word of a line;
     `*` may stand in NAME and ROW, as in the list's own keys);
  1  the command could not start or ended with any other status (a crash),
     or printed no row line, or a line of none of the shapes below, or a row
     that was not measured, or a missed row that is not on the pending list,
     or it ended 1 with no missed row (a failed run), or the pending list
     can't be read.

It reads only signoff's printed words (met, missed, measured, not measured)
and the pending list's keys; it judges no figure. A missed stretch row is
printed as missed too, and is treated like any other: it must be pending.

The shapes of signoff sim's lines that it reads:
    BENCH POINT[ mismatch]: NAME=VALUE, ...       a bench's runs (anything
                                                  else after the colon is a
                                                  failed run)
    row ROW, WORD[ on the schematic]: TEXT        WORD: met, missed, measured,
                                                  not measured
    Not a sign-off. ...                           the last line, once
"""

import fnmatch
import re
import subprocess
import sys

ROW = re.compile(r"row ([\w][\w.+-]*), (met|missed|measured|not measured)( on the schematic)?: (\S.*)")
RUNS = re.compile(r"([\w][\w.+-]*) ([^:]+): (.*)")
FIGURES = re.compile(r"[\w.+-]+=[^,\s(]+(\(sigma [^)]*\))?(, [\w.+-]+=[^,\s(]+(\(sigma [^)]*\))?)*")
LAST = "Not a sign-off."


class VerdictError(Exception):
    pass


def pending_keys(text):
    """The keys of a pending list: the first word of each line that is
    neither blank nor a comment."""
    keys = []
    for line in text.splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.append(words[0])
    return keys


def on_pending(keys, name, row):
    """Whether a key NAME:spec:ROW covers the row (`*` allowed in NAME and ROW)."""
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" \
                and fnmatch.fnmatchcase(name, parts[0]) and fnmatch.fnmatchcase(row, parts[2]):
            return True
    return False


def rows(text):
    """(row, word) for each row line, in order; VerdictError on a line of no
    known shape, a failed run, no row line at all, or no last line."""
    found = []
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(LAST) or sum(line.startswith(LAST) for line in lines) != 1:
        raise VerdictError("signoff sim did not end with its line '%s ...' (its output is cut or mixed)" % LAST)
    for line in lines[:-1]:
        if line.startswith("row "):
            m = ROW.fullmatch(line)
            if not m:
                raise VerdictError("a row line can't be read: %r" % line)
            found.append((m.group(1), m.group(2)))
            continue
        m = RUNS.fullmatch(line)
        if not m:
            raise VerdictError("a line can't be read: %r" % line)
        if not FIGURES.fullmatch(m.group(3)):
            raise VerdictError("a run of %s %s failed or printed no figure: %r" % (m.group(1), m.group(2), m.group(3)))
    if not found:
        raise VerdictError("signoff sim printed no row line")
    return found


def verdict(text, status, keys, name):
    """(exit status, plain line) for signoff sim's output and exit status."""
    if status not in (0, 1):
        return 1, "signoff sim ended with status %d (a crash, not a verdict): make fails" % status
    try:
        found = rows(text)
    except VerdictError as err:
        return 1, "%s: make fails" % err
    unmeasured = [row for row, word in found if word == "not measured"]
    if unmeasured:
        return 1, "row %s not measured (a run failed): make fails" % ", ".join(unmeasured)
    missed = [row for row, word in found if word == "missed"]
    loose = [row for row in missed if not on_pending(keys, name, row)]
    if loose:
        return 1, "missed and not on signoff/pending: %s: make fails" % ", ".join(
            "%s:spec:%s" % (name, row) for row in loose)
    if status == 1 and not missed:
        return 1, "signoff sim ended 1 with no missed row (a failed run or check): make fails"
    if missed:
        return 0, ("every missed row is on signoff/pending (%s), so make ends 0; not a sign-off"
                   % ", ".join("%s:spec:%s" % (name, row) for row in missed))
    return 0, "no row missed, so make ends 0; not a sign-off"


def run(command):
    """Run the command, echo its output line by line; (output, exit status)."""
    try:
        proc = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace")
    except OSError as err:
        return "", None, "could not start %r: %s" % (command[0], err)
    lines = []
    for line in proc.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        lines.append(line)
    proc.stdout.close()
    return "".join(lines), proc.wait(), ""


def main(argv):
    if len(argv) < 6 or argv[0] != "--pending" or argv[2] != "--name" or argv[4] != "--":
        print("usage: sim_verdict.py --pending FILE --name NAME -- COMMAND ...")
        return 1
    pending, name, command = argv[1], argv[3], argv[5:]
    try:
        with open(pending) as handle:
            keys = pending_keys(handle.read())
    except OSError as err:
        print("sim_verdict: can't read the pending list %s (%s): make fails" % (pending, err.strerror))
        return 1
    text, status, why = run(command)
    if status is None:
        print("sim_verdict: %s: make fails" % why)
        return 1
    code, line = verdict(text, status, keys, name)
    print("sim_verdict: signoff sim ended %d; %s" % (status, line))
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
