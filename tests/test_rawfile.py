"""Raw file reading, on a real ngspice file and on damaged copies of it."""

import shutil
import subprocess

import numpy as np
import pytest
from conftest import CASES, raw_bytes, write_raw

from bolsterclamp.rawfile import RawFileError, Waveforms, read_raw

DECK = CASES / "raw" / "divider.sp"


@pytest.fixture(scope="module")
def fixture_path(tmp_path_factory):
    # the raw file is made here from its deck, so no waveform is committed
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(DECK, folder)
    subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "divider.raw"


@pytest.fixture
def fixture_bytes(fixture_path):
    return fixture_path.read_bytes()


def damaged(tmp_path, blob):
    path = tmp_path / "damaged.raw"
    path.write_bytes(blob)
    return path


# good files

def test_ngspice_fixture_reads_back(fixture_path):
    waves = read_raw(fixture_path)
    assert waves.names == ["time", "v(rail)", "v(vddio)", "i(vpin)", "i(vsup)", "v(xdut.mid)"]
    assert waves.time[0] == 0.0
    assert waves.time[-1] == pytest.approx(200e-9)
    assert waves["v(xdut.mid)"][-1] == pytest.approx(1.65, rel=1e-6)
    assert waves["i(vpin)"][-1] == pytest.approx(165e-6, rel=1e-6)


def test_fixture_title_names_its_deck(fixture_path):
    deck = DECK.read_text().splitlines()[0]
    assert fixture_path.read_bytes().startswith(f"Title: {deck}\n".encode())


def test_helper_writes_the_ngspice_layout(fixture_path, fixture_bytes):
    waves = read_raw(fixture_path)
    written = raw_bytes({name: waves[name] for name in waves.names})
    marker = b"Binary:\n"
    assert written.split(marker)[1] == fixture_bytes.split(marker)[1]


def test_round_trip(tmp_path):
    t = np.linspace(0, 1e-6, 57)
    path = write_raw(tmp_path / "a.raw", {"time": t, "v(xdut.vx)": 3 * t, "i(vpin)": -t})
    waves = read_raw(path)
    np.testing.assert_array_equal(waves.time, t)
    np.testing.assert_array_equal(waves["v(xdut.vx)"], 3 * t)
    np.testing.assert_array_equal(waves["i(vpin)"], -t)


def test_lookup_ignores_case(fixture_path):
    waves = read_raw(fixture_path)
    np.testing.assert_array_equal(waves["V(XDUT.MID)"], waves["v(xdut.mid)"])
    assert "I(VPIN)" in waves


def test_missing_vector_is_an_error(fixture_path):
    waves = read_raw(fixture_path)
    with pytest.raises(RawFileError, match="v\\(xdut.vx\\)"):
        waves["v(xdut.vx)"]


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "hbm.raw")


# damaged files

@pytest.mark.parametrize("cut", [1, 7, 8, 48, 1000])
def test_truncated_binary_section(tmp_path, fixture_bytes, cut):
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, fixture_bytes[:-cut]))


@pytest.mark.parametrize("keep", [0, 10, 120, 300])
def test_truncated_header(tmp_path, fixture_bytes, keep):
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, fixture_bytes[:keep]))


HEADER_DAMAGE = {
    "fewer points": (b"No. Points: 211", b"No. Points: 210"),
    "more points": (b"No. Points: 211", b"No. Points: 212"),
    "garbled points": (b"No. Points: 211", b"No. Points: 2x1"),
    "fewer variables": (b"No. Variables: 6", b"No. Variables: 5"),
    "more variables": (b"No. Variables: 6", b"No. Variables: 7"),
    "complex data": (b"Flags: real", b"Flags: complex"),
    "no binary marker": (b"Binary:\n", b"Bunary:\n"),
    "ascii marker": (b"Binary:\n", b"Values:\n"),
    "broken variable line": (b"\t2\tv(vddio)\tvoltage", b"\t2 v(vddio) voltage"),
    "variables out of order": (b"\t2\tv(vddio)", b"\t3\tv(vddio)"),
    "no variables card": (b"Variables:\n", b"Varibles:\n"),
    "no flags": (b"Flags: real\n", b""),
    "binary noise": (b"Plotname: Transient", b"Plot\xff\xfe\x00\x01: Transient"),
}


@pytest.mark.parametrize("damage", sorted(HEADER_DAMAGE))
def test_damaged_header(tmp_path, fixture_bytes, damage):
    old, new = HEADER_DAMAGE[damage]
    assert old in fixture_bytes
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, fixture_bytes.replace(old, new, 1)))


def test_trailing_bytes(tmp_path, fixture_bytes):
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, fixture_bytes + b"\x00" * 8))


def test_two_plots_in_one_file(tmp_path, fixture_bytes):
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, fixture_bytes + fixture_bytes))


def test_text_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, b"ngspice crashed before writing\n" * 20))


def test_empty_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, b""))


# bad contents

def test_no_time_vector(tmp_path):
    x = np.linspace(0, 1, 11)
    path = write_raw(tmp_path / "a.raw", {"v(a)": x, "v(b)": x})
    with pytest.raises(RawFileError, match="time"):
        read_raw(path)


def test_time_going_backwards(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9, 1.5e-9, 3e-9])
    path = write_raw(tmp_path / "a.raw", {"time": t, "v(a)": t})
    with pytest.raises(RawFileError, match="backwards"):
        read_raw(path)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_nan_in_a_vector(tmp_path, bad):
    t = np.linspace(0, 1e-6, 11)
    y = t.copy()
    y[4] = bad
    path = write_raw(tmp_path / "a.raw", {"time": t, "v(a)": y})
    with pytest.raises(RawFileError, match="v\\(a\\)"):
        read_raw(path)


def test_waveforms_check_lengths():
    with pytest.raises(RawFileError):
        Waveforms({"time": np.linspace(0, 1, 5), "v(a)": np.zeros(4)})
