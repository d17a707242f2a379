"""Sweep output parsing, verdicts, tables and the post step of the sweep benches."""

import csv
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import PROJECT, grid, pwl, write_raw

from bolsterclamp import sweep
from bolsterclamp.configs import ConfigError
from bolsterclamp.measure import MeasureError
from bolsterclamp.post import PostError
from bolsterclamp.rawfile import RawFileError

NS = 1e-9
US = 1e-6
MA = 1e-3
HBM = sweep.SWEEPS["hbm"]
RAMP = sweep.SWEEPS["ramp"]
CORNERS = ["tt", "ss_cold"]


# signoff sim output

HBM_OUTPUT = """\
signoff sim sweeps/sweeps.toml hbm_sweep ...
hbm_sweep tt vzap=500.0: peak_rail_v=2.5, max_stress_v=1.25
hbm_sweep tt vzap=2000.0: peak_rail_v=3.3186, max_stress_v=2.3256
hbm_sweep ss_cold vzap=2000.0: the run of bench hbm_sweep failed: timestep too small; time = 7.1e-06
hbm_sweep ss_cold vzap=4000.0: peak_rail_v=5.2, max_stress_v=nan
hbm_sweep tt vzap=4000.0: peak_rail_v=4.9
row hbm_sweep_peak_rail, printed on the schematic: 5.2 V at ss_cold vzap=4000.0
Not a sign-off. Schematic of clamp_stack, test_port; runs in build/signoff/sweeps/hbm/spec
"""


def test_parse_known_answers():
    results = sweep.parse_results(HBM_OUTPUT, HBM, CORNERS)
    assert set(results) == {("tt", 500.0), ("tt", 2000.0), ("ss_cold", 2000.0), ("ss_cold", 4000.0), ("tt", 4000.0)}
    assert results["tt", 500.0].figures == {"peak_rail_v": 2.5, "max_stress_v": 1.25}
    assert results["tt", 2000.0].figures == {"peak_rail_v": pytest.approx(3.3186), "max_stress_v": pytest.approx(2.3256)}

    # a failed run keeps its reason, colons and equals signs included
    failed = results["ss_cold", 2000.0]
    assert failed.failed
    assert failed.reason == "the run of bench hbm_sweep failed: timestep too small; time = 7.1e-06"

    assert results["ss_cold", 4000.0].failed and "max_stress_v" in results["ss_cold", 4000.0].reason
    assert results["tt", 4000.0].failed and "no max_stress_v" in results["tt", 4000.0].reason


def test_parse_ramp_settings():
    text = ("ramp_sweep ss_cold tramp=1e-08 vdd=3.6: late_clamp_ma=0.0017678, retriggers=0, max_stress_v=2.4822, "
            "peak_clamp_ma=1213.1\n"
            "ramp_sweep tt tramp=1e-05 vdd=3.6: the post of bench ramp_sweep exited with 1: no output; "
            "see build/signoff/sweeps/ramp/spec/ramp_sweep/tt_tramp_1e-05_vdd_3.6/post.log\n")
    results = sweep.parse_results(text, RAMP, CORNERS)
    assert results["ss_cold", 10e-9].figures == {
        "peak_clamp_ma": pytest.approx(1213.1), "late_clamp_ma": pytest.approx(0.0017678),
        "max_stress_v": pytest.approx(2.4822), "retriggers": 0.0}
    assert results["tt", 10e-6].reason.startswith("the post of bench ramp_sweep exited with 1")


@pytest.mark.parametrize("line", [
    "hbm_sweep tt vzap=500.0 peak_rail_v=2.5, max_stress_v=1.25",
    "hbm_sweep tt: peak_rail_v=2.5, max_stress_v=1.25",
    "hbm_sweep tt vzap=750.0: peak_rail_v=2.5, max_stress_v=1.25",
    "hbm_sweep tt vzap=big: peak_rail_v=2.5, max_stress_v=1.25",
    "hbm_sweep ff_cold vzap=500.0: peak_rail_v=2.5, max_stress_v=1.25",
    "hbm_sweep tt vzap=500.0 vdd=3.3: peak_rail_v=2.5, max_stress_v=1.25",
])
def test_parse_garbled_line(line):
    with pytest.raises(sweep.SweepError):
        sweep.parse_results(line + "\n", HBM, CORNERS)


def test_parse_wrong_fixed_supply():
    text = "ramp_sweep tt tramp=1e-08 vdd=3.3: late_clamp_ma=0, retriggers=0, max_stress_v=2, peak_clamp_ma=1\n"
    with pytest.raises(sweep.SweepError, match="vdd"):
        sweep.parse_results(text, RAMP, CORNERS)


def test_parse_two_results_for_one_point():
    line = "hbm_sweep tt vzap=500.0: peak_rail_v=2.5, max_stress_v=1.25\n"
    with pytest.raises(sweep.SweepError, match="two results"):
        sweep.parse_results(line * 2, HBM, CORNERS)


@pytest.mark.parametrize("text", ["", "SIGNOFF ERROR: the configuration cannot be read\n"])
def test_parse_output_without_results(text):
    with pytest.raises(sweep.SweepError, match="no result"):
        sweep.parse_results(text, HBM, CORNERS)


# limits and verdicts

ROWS = [
    {"name": "typical_rail", "figure": "hbm2k.peak_rail_v", "max": 5.0, "unit": "V", "corners": ["tt"]},
    {"name": "rail", "figure": "hbm2k.peak_rail_v", "max": 5.0, "unit": "V"},
    {"name": "stress", "figure": "hbm2k.max_stress_v", "max": 3.0, "unit": "V"},
    {"name": "stress_mismatch", "figure": "hbm2k.max_stress_v", "max": 3.0, "unit": "V", "samples": 30},
    {"name": "rail_3k", "figure": "hbm3k.peak_rail_v", "max": 6.0, "unit": "V", "stretch": True},
    {"name": "turn_on", "figure": "hbm2k.turn_on_ns", "max": 5.0, "unit": "ns"},
    {"name": "plug", "figure": "hotplug.peak_clamp_ma", "max": 5.0, "unit": "mA", "at": {"vdd": 3.6}},
    {"name": "plug_low", "figure": "hotplug.peak_clamp_ma", "max": 5.0, "unit": "mA", "at": {"vdd": 3.0}},
    {"name": "plug_hot", "figure": "hotplug.peak_clamp_ma", "max": 5.0, "unit": "mA", "at": {"temp": 125}},
    {"name": "release", "figure": "ramp100.late_clamp_ma", "max": 1.0, "unit": "mA", "at": {"vdd": [3.0, 3.6]}},
]


def names(rows):
    return [row["name"] for row in rows]


def test_applicable_rows():
    assert names(sweep.applicable(ROWS, HBM, "tt", 2000.0)) == ["typical_rail", "rail", "stress"]
    assert names(sweep.applicable(ROWS, HBM, "ss_cold", 2000.0)) == ["rail", "stress"]
    assert names(sweep.applicable(ROWS, HBM, "ss_cold", 3000.0)) == ["rail_3k"]
    assert sweep.applicable(ROWS, HBM, "tt", 500.0) == []
    assert names(sweep.applicable(ROWS, RAMP, "tt", 1e-6)) == ["plug"]
    assert names(sweep.applicable(ROWS, RAMP, "tt", 100e-9)) == ["release"]
    assert sweep.applicable(ROWS, RAMP, "tt", 300e-9) == []


def test_limits_text_joins_equal_rows():
    text = sweep.limits_text(sweep.applicable(ROWS, HBM, "tt", 2000.0))
    assert text == "peak_rail_v at most 5 V (typical_rail, rail); max_stress_v at most 3 V (stress)"
    assert sweep.limits_text(sweep.applicable(ROWS, HBM, "tt", 3000.0)) == "peak_rail_v at most 6 V (rail_3k stretch)"


@pytest.mark.parametrize("point, figures, expected", [
    (2000.0, {"peak_rail_v": 4.2, "max_stress_v": 2.9}, ("met", "")),
    (2000.0, {"peak_rail_v": 5.2, "max_stress_v": 2.9}, ("missed", "peak_rail_v 5.2 against at most 5 V (rail)")),
    (2000.0, {"peak_rail_v": 4.0, "max_stress_v": 3.0}, ("met", "")),
    (3000.0, {"peak_rail_v": 6.5, "max_stress_v": 3.5},
     ("stretch missed", "peak_rail_v 6.5 against at most 6 V (rail_3k)")),
    (4000.0, {"peak_rail_v": 9.0, "max_stress_v": 9.0}, ("no limit", "")),
])
def test_verdict(point, figures, expected):
    rows = sweep.applicable(ROWS, HBM, "ss_cold", point)
    assert sweep.verdict(sweep.Result(figures=figures), rows) == expected


def test_failed_run_verdict():
    rows = sweep.applicable(ROWS, HBM, "tt", 2000.0)
    assert sweep.verdict(sweep.Result(reason="no convergence"), rows) == ("fail", "no convergence")


def test_locked_rows_at_their_points():
    rows = sweep.spec_rows(PROJECT / "signoff" / "bolsterclamp.limits.toml")
    assert names(sweep.applicable(rows, HBM, "ss_hot", 2000.0)) == ["hbm_2kv_peak_rail", "hbm_2kv_stress"]
    assert names(sweep.applicable(rows, HBM, "ss_hot", 3000.0)) == ["hbm_3kv_peak_rail"]
    assert names(sweep.applicable(rows, RAMP, "ff_hot", 1e-6)) == ["hot_plug"]
    assert names(sweep.applicable(rows, RAMP, "ff_hot", 100e-9)) == ["fast_ramp_release"]
    assert names(sweep.applicable(rows, RAMP, "ff_hot", 10e-6)) == ["startup"]


def test_locked_corners():
    assert sweep.corner_names(PROJECT / "signoff" / "bolsterclamp.limits.toml") == ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]


def test_missing_configuration(tmp_path):
    with pytest.raises(ConfigError):
        sweep.spec_rows(tmp_path / "absent.toml")
    (tmp_path / "broken.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(ConfigError):
        sweep.spec_rows(tmp_path / "broken.toml")


# table

def test_table_keeps_every_point(tmp_path):
    results = sweep.parse_results(HBM_OUTPUT, HBM, CORNERS)
    lines = sweep.table(HBM, CORNERS, results, ROWS)
    assert len(lines) == len(CORNERS) * len(HBM.points)

    by_point = {(line["corner"], line["vzap_kv"]): line for line in lines}
    assert by_point["tt", "2"]["verdict"] == "met"
    assert by_point["tt", "2"]["peak_rail_v"] == "3.3186"
    assert by_point["tt", "0.5"]["verdict"] == "no limit"
    assert by_point["ss_cold", "2"]["verdict"] == "fail"
    assert "timestep too small" in by_point["ss_cold", "2"]["note"]
    assert by_point["ss_cold", "1"]["verdict"] == "fail"
    assert by_point["ss_cold", "1"]["note"] == "signoff sim printed no result for this point"
    assert by_point["ss_cold", "1"]["peak_rail_v"] == ""

    path = tmp_path / "hbm_sweep.csv"
    words = sweep.command(HBM, CORNERS)
    sweep.write_table(HBM, lines, words, path)
    text = path.read_text().splitlines()
    comments = [line for line in text if line.startswith("#")]
    assert " ".join(words) in "\n".join(comments)
    assert any("extracted blocks" in line for line in comments)
    rows = list(csv.DictReader(line for line in text if not line.startswith("#")))
    assert len(rows) == 10
    assert rows[0] == {"corner": "tt", "vzap_kv": "0.5", "peak_rail_v": "2.5", "max_stress_v": "1.25",
                       "verdict": "no limit", "limits": "", "note": ""}


def test_command():
    words = sweep.command(RAMP, ["tt", "ff_hot"])
    assert words[:4] == ["signoff", "sim", "sweeps/sweeps.toml", "ramp_sweep"]
    assert "--at" in words and "vdd=3.6" in words
    assert "tramp=1e-08,3e-08,1e-07,3e-07,1e-06,3e-06,1e-05" in words
    assert words[words.index("--corner") + 1] == "tt,ff_hot"
    assert words[words.index("-j") + 1] == "3"


# post step

def clamp_vectors(t, rail, current, vmid_share=0.6):
    # nodes of the stress fixture: ladder from VDDIO to VMID, big device on VX and GLOW
    return {
        "time": t,
        "v(vddio)": rail,
        "i(vpin)": current,
        "v(xdut.vx)": 0.4 * rail,
        "v(xdut.glow)": 1.0 + 0 * t,
        "v(xdut.vmid)": vmid_share * rail,
        "v(xdut.xladder.gate)": 0.1 + 0 * t,
    }


def test_hbm_figures(stress_case):
    run_folder, root = stress_case
    t = grid(200 * NS, 2001, [10 * NS, 30 * NS])
    rail = pwl(t, [(0, 0), (10 * NS, 4.5), (30 * NS, 3.5), (200 * NS, 3.0)])
    write_raw(run_folder / "hbm.raw", clamp_vectors(t, rail, 0.2 * rail))
    report = sweep.hbm_figures(run_folder, root)
    assert report.figures == {"peak_rail_v": pytest.approx(4.5, abs=1e-9), "max_stress_v": pytest.approx(2.7, abs=1e-9)}
    assert "worst stress: xdut.xladder.xmn2 vds" in report.lines


def test_hbm_figures_without_a_raw_file(stress_case):
    run_folder, root = stress_case
    with pytest.raises(RawFileError, match="hbm.raw"):
        sweep.hbm_figures(run_folder, root)


def bump(t, at, height, half_width=0.05 * US):
    return pwl(t, [(0, 0), (at - half_width, 0), (at, height), (at + half_width, 0), (t[-1], 0)])


def write_ramp_files(run_folder):
    t = grid(20 * US, 4001, np.arange(0.05, 20, 0.05) * US)
    rail = pwl(t, [(0, 0), (1 * US, 0), (1.3 * US, 3.6), (t[-1], 3.6)])
    core_on = bump(t, 1.2 * US, 30 * MA) + bump(t, 5.0 * US, 0.9 * MA) + bump(t, 6 * US, 0.4 * MA)
    core_off = bump(t, 1.25 * US, 45 * MA) + bump(t, 10 * US, 0.2 * MA)
    write_raw(run_folder / "ramp_core_on.raw", clamp_vectors(t, rail, core_on, vmid_share=0.5))
    write_raw(run_folder / "ramp_core_off.raw", clamp_vectors(t, rail, core_off, vmid_share=0.7))


# a 10 ns ramp opens the late window on the falling side of the 0.9 mA bump at 5 us
@pytest.mark.parametrize("ramp_s, late_ma", [(300 * NS, 0.4), (3 * US, 0.2), (10 * NS, 0.72)])
def test_ramp_figures(stress_case, ramp_s, late_ma):
    run_folder, root = stress_case
    write_ramp_files(run_folder)
    report = sweep.ramp_figures(run_folder, root, ramp_s)
    assert report.figures["peak_clamp_ma"] == pytest.approx(45.0, abs=1e-9)
    assert report.figures["late_clamp_ma"] == pytest.approx(late_ma, abs=1e-9)
    assert report.figures["max_stress_v"] == pytest.approx(0.7 * 3.6, abs=1e-9)
    assert "worst peak current case: ramp_core_off" in report.lines


def test_ramp_release_after_the_run(stress_case):
    run_folder, root = stress_case
    write_ramp_files(run_folder)
    with pytest.raises(MeasureError):
        sweep.ramp_figures(run_folder, root, 20 * US)


@pytest.mark.parametrize("value, message", [(None, "not set"), ("", "not set"), ("fast", "not a time"),
                                            ("-1e-7", "positive"), ("nan", "positive")])
def test_ramp_time_setting(monkeypatch, value, message):
    monkeypatch.delenv("SIGNOFF_TRAMP", raising=False)
    if value is not None:
        monkeypatch.setenv("SIGNOFF_TRAMP", value)
    with pytest.raises(PostError, match=message):
        sweep.ramp_time()


def test_ramp_time_known_answer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRAMP", "1e-07")
    assert sweep.ramp_time() == pytest.approx(100 * NS)


def run_post(name, folder, root, extra=None):
    env = dict(os.environ)
    env["PYTHONPATH"] = str(PROJECT)
    env.pop("SIGNOFF_TRAMP", None)
    env["SIGNOFF_DIR"] = str(folder)
    env.update(extra or {})
    return subprocess.run([sys.executable, "-m", "bolsterclamp.sweep", "post", name], cwd=root, env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_cli_prints_figures(stress_case):
    run_folder, root = stress_case
    write_ramp_files(run_folder)
    result = run_post("ramp", run_folder, root, {"SIGNOFF_TRAMP": "3e-07"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"late_clamp_ma", "retriggers", "max_stress_v", "peak_clamp_ma"}
    assert float(figures["peak_clamp_ma"]) == pytest.approx(45.0, abs=1e-9)


def test_post_cli_fails_without_the_ramp_time(stress_case):
    run_folder, root = stress_case
    write_ramp_files(run_folder)
    result = run_post("ramp", run_folder, root)
    assert result.returncode != 0
    assert "SIGNOFF_TRAMP" in result.stderr
    assert " = " not in result.stdout


def test_post_cli_fails_on_a_garbled_raw_file(stress_case):
    run_folder, root = stress_case
    t = grid(200 * NS, 201)
    path = write_raw(run_folder / "hbm.raw", clamp_vectors(t, 3.0 + 0 * t, 0 * t))
    path.write_bytes(path.read_bytes()[:-100])
    result = run_post("hbm", run_folder, root)
    assert result.returncode != 0
    assert "hbm.raw" in result.stderr
    assert " = " not in result.stdout


# plot

def test_plot_with_a_failed_point(tmp_path):
    results = sweep.parse_results(HBM_OUTPUT, HBM, CORNERS)
    path = tmp_path / "hbm_sweep.png"
    sweep.plot(HBM, CORNERS, results, ROWS, "peak_rail_v", "peak rail (V)", path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = np.frombuffer(path.read_bytes()[16:24], dtype=">u4")
    assert (width, height) == (800, 500)
