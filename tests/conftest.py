import shutil
import subprocess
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


# Waveforms are not kept in the repository, so the raw-file cases are simulated once a session.
@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    shutil.copy(CASES / "rawfile.cir", folder)
    done = subprocess.run(["ngspice", "-b", "rawfile.cir"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "rawfile_ascii.raw").is_file():
        pytest.fail(f"ngspice could not write the raw-file cases:\n{done.stdout}{done.stderr}")
    return folder
