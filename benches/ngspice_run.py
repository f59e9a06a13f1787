"""One ngspice run of a deck in a folder of its own, under the options of signoff's decks."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = [
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set norefvalue",
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
]


class SpiceRunError(Exception):
    pass


def run(folder, deck):
    """Runs ngspice -b on deck (a file name in folder), logging to the deck's .log there.

    Fails on a nonzero exit and on any line of the log that begins with 'error' or 'fatal'.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    log_path = folder / f"{Path(deck).stem}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    errors = [line for line in log_path.read_text().splitlines()
              if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise SpiceRunError(f"ngspice failed ({reason}), see {log_path}")
