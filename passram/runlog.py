"""Fail a bench run whose ngspice log shows that an initial condition missed its net, or that
its operating point fell back to a transient one.

ngspice only warns of an .ic on a node that does not exist and goes on, which leaves the
latch that it was meant to set at its metastable point.
"""
import os
import sys
from pathlib import Path

MISSED = ("IC on non-existent node", ".ic syntax error")

# When gmin and source stepping both fail, ngspice falls back to a transient operating point,
# which can leave a latch away from its .ic.
FALLBACK = "Transient op started"


def missed_conditions(text):
    return [line.strip() for line in text.splitlines() if any(mark in line for mark in MISSED)]


def problem(returncode, text, stopped):
    """Why a finished run's output cannot be used, or None: a failed exit, one of the `stopped`
    marks, a fallen-back operating point or a missed .ic."""
    marks = [mark for mark in stopped if mark in text]
    if returncode != 0 or marks:
        return "ngspice failed (" + (", ".join(repr(mark) for mark in marks) or f"exit {returncode}") + ")"
    if FALLBACK in text:
        return "the operating point fell back to a transient one"
    missed = missed_conditions(text)
    if missed:
        return f"{len(missed)} initial conditions missed their nets, first: {missed[0]}"
    return None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"runlog: no log at {log}", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    if FALLBACK in text:
        print(f"runlog: the operating point fell back to a transient one in {log}", file=sys.stderr)
        return 1
    missed = missed_conditions(text)
    if missed:
        print(f"runlog: {len(missed)} initial conditions missed their nets, first: {missed[0]}", file=sys.stderr)
        return 1
    print("missed_initial_conditions = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
