"""ngspice runs that the tests read back as tables."""

import shutil
import subprocess

import numpy as np


def run_table(workdir, name, deck, vectors):
    """Run a deck that ends in `wrdata NAME.txt` and return its columns by name."""
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    (workdir / f"{name}.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=workdir,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    data = workdir / f"{name}.txt"
    assert data.exists(), "ngspice wrote no data: " + result.stderr[-2000:]

    header = data.read_text().split("\n", 1)[0].split()
    assert header == vectors, f"unexpected vectors {header}"
    table = np.loadtxt(data, skiprows=1)
    assert table.ndim == 2 and table.shape[0] > 1000
    return dict(zip(vectors, table.T))
