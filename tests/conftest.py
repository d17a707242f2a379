"""Shared helpers for the bolsterclamp tests."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(PROJECT) not in sys.path:
    sys.path.insert(0, str(PROJECT))


def raw_bytes(vectors, title="bolsterclamp test waveforms"):
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    header = [
        f"Title: {title}",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {columns.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    header.append("Binary:\n")
    return "\n".join(header).encode() + columns.astype("<f8").tobytes()


def write_raw(path, vectors, title="bolsterclamp test waveforms"):
    path = Path(path)
    path.write_bytes(raw_bytes(vectors, title))
    return path


def pwl(t, corners):
    times, values = zip(*corners)
    return np.interp(t, times, values)


def grid(stop, points, corners=()):
    # corner times are added so that piecewise-linear crossings land exactly
    return np.unique(np.concatenate((np.linspace(0.0, stop, points), corners)))


@pytest.fixture
def stress_case(tmp_path):
    run_folder = tmp_path / "run"
    shutil.copytree(CASES / "stress" / "run", run_folder)
    return run_folder, CASES / "stress" / "root"
