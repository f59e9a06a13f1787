"""SKY130 corners, model headers and single-thread ngspice runs, outside signoff."""

import dataclasses
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "misfire_guard.limits.toml"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

ERROR = re.compile(r"^\s*(error\b|fatal\b)|could not find a valid modelname|simulation interrupted|timestep too small|"
                   r"no such command|unable to open|is not a valid .* line|undefined parameter|unknown subckt|"
                   r"too (few|many) parameters for subcircuit|no such vector|no simulations run", re.I | re.M)


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def corners(path=LIMITS):
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"no corners read from {path}: {error}") from error
    found = {}
    for entry in entries:
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typical"), entry.get("cap", "typical"))
        if corner.process not in ("tt", "ss", "ff", "sf", "fs") or {corner.res, corner.cap} - {"typical", "high", "low"}:
            raise KitError(f"corner {corner.name} has a process or passive corner this kit lacks")
        found[corner.name] = corner
    return found


def header(corner):
    """Model lines for a corner, as signoff writes them, then its temperature."""
    if isinstance(corner, str):
        known = corners()
        if corner not in known:
            raise KitError(f"corner {corner} is not in {LIMITS.name}")
        corner = known[corner]
    if not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")

    # The kit pairs its res/cap corners with tt transistors only, so they are swapped in by name.
    res = {"typical": "nom"}.get(corner.res, corner.res)
    cap = {"typical": "nom"}.get(corner.cap, corner.cap)
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{corner.res}__cap_{corner.cap}.spice", f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise KitError(f"{folder} lacks {', '.join(missing)}")

    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder / name}" for name in files]
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"


def mos(name, model, drain, gate, source, body, width, length, fingers=1):
    """One kit MOS instance, sizes in um, with its junctions.

    Junctions follow the kit's schematic symbols, with 0.29 um diffusion beside each finger (W = total width):
    ad = int((nf+1)/2) * W/nf * 0.29, pd = 2*int((nf+1)/2) * (W/nf + 0.29),
    as = int((nf+2)/2) * W/nf * 0.29, ps = 2*int((nf+2)/2) * (W/nf + 0.29).
    """
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:.6g} l={length:.6g} nf={fingers} "
            f"ad={drains * finger * 0.29:.6g} as={sources * finger * 0.29:.6g} "
            f"pd={2 * drains * (finger + 0.29):.6g} ps={2 * sources * (finger + 0.29):.6g}")


def run(deck, folder, timeout=120):
    """Run a deck in batch mode in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise KitError(f"ngspice did not run in {folder}: {error}") from error
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode or errors:
        tail = "\n".join(log.strip().split("\n")[-12:])
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise KitError(f"ngspice failed in {folder}: {reason}\n{tail}")
    return log


def read_data(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    try:
        names = path.read_text().split("\n", 1)[0].split()
        values = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise KitError(f"no data in {path}: {error}") from error
    if not names or values.shape[1] != len(names) or not np.isfinite(values).all():
        raise KitError(f"{path} does not hold one finite column per vector")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}
