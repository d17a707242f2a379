"""Spread of figures over mismatch samples, from written post logs."""

import pytest

from bolsterclamp.spread import FIGURES, SpreadError, spread, table


def write_samples(spec, bench, values, skip=None):
    for index, value in enumerate(values, start=1):
        folder = spec / bench / f"tt_vdd_3.6_sample_{index}"
        folder.mkdir(parents=True)
        lines = [f"{name} = {value!r}" for name in FIGURES[bench] if name != skip]
        (folder / "post.log").write_text("\n".join(lines + ["worst stress: xdut.xm1 vds"]) + "\n")


def test_spread_over_samples(tmp_path):
    write_samples(tmp_path, "steady", [0.49, 0.5, 0.51])
    write_samples(tmp_path, "hotplug", [0.1, 0.3])
    found = spread(tmp_path, "steady", FIGURES["steady"])
    assert found["vx_ratio_max"].tolist() == [0.49, 0.5, 0.51]
    lines = table(tmp_path).splitlines()
    assert "| steady | vx_ratio_min | 3 | 0.49 | 0.5 | 0.01 | 0.51 |" in lines
    assert "| hotplug | det_lag_v | 2 | 0.1 | 0.2 | 0.141 | 0.3 |" in lines


def test_samples_are_read_in_number_order(tmp_path):
    values = [float(index) for index in range(1, 12)]
    write_samples(tmp_path, "steady", values)
    assert spread(tmp_path, "steady", ["vx_ratio_min"])["vx_ratio_min"].tolist() == values


def test_no_samples(tmp_path):
    write_samples(tmp_path, "steady", [0.5, 0.5])
    with pytest.raises(SpreadError, match="no mismatch samples"):
        table(tmp_path)


def test_figure_missing_from_a_sample(tmp_path):
    write_samples(tmp_path, "steady", [0.5, 0.5], skip="vx_ratio_max")
    with pytest.raises(SpreadError, match="has no vx_ratio_max"):
        spread(tmp_path, "steady", FIGURES["steady"])
