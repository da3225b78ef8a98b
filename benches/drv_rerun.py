"""make drv: run a block again with the trapezoidal rule where its gear ramp stopped on a time step.

About one drv ramp in a hundred stops on "timestep too small" where cells switch
(doc/failures/drv_ramp_timestep.rst), and signoff gives such a run no figures. For
make drv's fit, which needs every block, this script takes each run folder under
OUT/spec/drv/, with OUT one signoff sim --out folder, that has no post.log, checks that its ngspice log holds that stop
and nothing else went wrong, and runs the deck that signoff wrote for it (same
models, seed and temperature) again with method=trap in place of method=gear. It
then runs passram.drv on the new sweeps into post.log, as signoff's post would,
and leaves rerun.txt beside them, which the fit counts and prints. make drv calls
it only when signoff sim failed, so it fails when no folder stopped, and also when
a folder failed in any other way or its rerun stops too.
"""

import argparse
import io
import os
import shlex
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passram import drv  # noqa: E402

STOP = "Timestep too small"
GEAR = ".options method=gear"
TRAP = ".options method=trap"
DECK = "rerun_trap.sp"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class RerunError(RuntimeError):
    """A run folder that the script can't bring to figures."""


def trap_deck(text):
    """signoff's deck with its one gear options line set to the trapezoidal rule."""
    lines = text.splitlines()
    gear = [number for number, line in enumerate(lines) if line.strip() == GEAR]
    if len(gear) != 1:
        raise RerunError(f"the deck has {len(gear)} lines '{GEAR}', not one")
    lines[gear[0]] = TRAP
    return "\n".join(lines) + "\n"


def stopped_folders(root):
    """Run folders without figures, each of which stopped on a time step."""
    folders = sorted(path for path in Path(root).glob("spec/drv/*") if path.is_dir())
    if not folders:
        raise RerunError(f"{root}: no drv run folders")
    stopped = []
    for folder in folders:
        if (folder / "post.log").is_file():
            continue
        log = folder / "run.log"
        if not log.is_file():
            raise RerunError(f"{folder}: neither post.log nor run.log")
        if STOP not in log.read_text(errors="replace"):
            raise RerunError(f"{folder}: no figures, and its run did not stop on a time step")
        stopped.append(folder)
    return stopped


def rerun(folder, ngspice="ngspice"):
    deck = folder / DECK
    deck.write_text(trap_deck((folder / "run.sp").read_text()))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text("".join(
        f"osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi'\n" for name in OSDI))
    for name in ("drv_state1.data", "drv_state0.data"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "rerun_trap.log", "w") as log:
        code = subprocess.run(shlex.split(ngspice) + ["-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "rerun_trap.log").read_text(errors="replace")
    if code != 0 or STOP in text or "aborted" in text:
        raise RerunError(f"{folder}: the trapezoidal rerun failed too (rerun_trap.log)")

    printed = io.StringIO()
    with redirect_stdout(printed):
        status = drv.main(["--dir", str(folder), "drv_state1.data", "drv_state0.data"])
    if status != 0:
        raise RerunError(f"{folder}: passram.drv failed on the rerun's sweeps")
    (folder / "post.log").write_text(printed.getvalue())
    (folder / "rerun.txt").write_text(
        "the gear ramp stopped on a time step (run.log); this block's figures come from "
        f"{DECK}, signoff's deck with method=trap\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", type=Path, help="a signoff sim output folder of the drv bench")
    parser.add_argument("--ngspice", default="ngspice", help="the ngspice command, split as a shell would")
    arguments = parser.parse_args(argv)
    try:
        stopped = stopped_folders(arguments.root)
        if not stopped:
            raise RerunError(f"{arguments.root}: signoff failed, but no run stopped on a time step")
        for folder in stopped:
            print(f"drv-rerun: {folder} stopped on a time step; running it again with method=trap", flush=True)
            rerun(folder, arguments.ngspice)
    except (OSError, RerunError, drv.DrvError) as error:
        print(f"drv-rerun: {error}", file=sys.stderr)
        return 1
    print(f"drv-rerun: {len(stopped)} blocks run again with method=trap under {arguments.root}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
