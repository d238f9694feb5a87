import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

CASES = Path(__file__).resolve().parent / "cases"


def write_raw(path, vectors, points=None, title="synthetic waveforms of the test suite"):
    """Writes vectors (name to array, time first) as an ngspice binary raw file."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [f"Title: {title}", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + table.astype("<f8").tobytes())
    return Path(path)


@pytest.fixture
def raw_writer():
    return write_raw


@pytest.fixture
def cases():
    return CASES
