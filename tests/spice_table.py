"""ngspice runs that the tests read back as tables."""

import kit


def run_table(workdir, name, deck, vectors):
    """Run a deck that ends in `wrdata NAME.txt` and return its columns by name."""
    kit.run(deck, workdir)
    waves = kit.read_data(workdir / f"{name}.txt")
    assert list(waves) == vectors, f"unexpected vectors {list(waves)}"
    assert len(waves["time"]) > 1000
    return waves
