"""Netlist flattening and device stress."""

import numpy as np
import pytest
from conftest import CASES, grid, pwl

from bolsterclamp.rawfile import RawFileError, Waveforms
from bolsterclamp.stress import Mos, NetlistError, max_stress, mos_instances

US = 1e-6
RUN = CASES / "stress" / "run"
ROOT = CASES / "stress" / "root"


def deck(tmp_path, text, files=None, title="test deck"):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    (run_folder / "run.sp").write_text(f"{title}\n{text}")
    for name, body in (files or {}).items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
    return run_folder, tmp_path


# flattening

def test_case_netlist_flattens():
    assert mos_instances(RUN, ROOT) == [
        Mos("xdut.xladder.xmp1", "sky130_fd_pr__pfet_01v8", "vddio", "xdut.vmid", "xdut.vmid", "vddio"),
        Mos("xdut.xladder.xmn2", "sky130_fd_pr__nfet_01v8_lvt", "xdut.vmid", "xdut.xladder.gate", "0", "0"),
        Mos("xdut.xbig", "sky130_fd_pr__nfet_01v8", "xdut.vx", "xdut.glow", "0", "0"),
    ]


def test_title_line_is_not_a_card(tmp_path):
    run_folder, root = deck(tmp_path, "xa d g 0 0 sky130_fd_pr__nfet_01v8\n", title="xtitle a b c d sky130_fd_pr__pfet_01v8")
    assert [device.path for device in mos_instances(run_folder, root)] == ["xa"]


def test_run_folder_include_wins_over_project_root(tmp_path):
    run_folder, root = deck(tmp_path, ".include spice/cell.spice\nx1 a b cell\n", {
        "run/spice/cell.spice": ".subckt cell p q\nxnear p q q q sky130_fd_pr__nfet_01v8\n.ends\n",
        "spice/cell.spice": ".subckt cell p q\nxfar p q q q sky130_fd_pr__nfet_01v8\n.ends\n",
    })
    assert [device.path for device in mos_instances(run_folder, root)] == ["x1.xnear"]


def test_nested_include_beside_its_parent(tmp_path):
    run_folder, root = deck(tmp_path, ".inc 'spice/top.spice'\nx1 a b top\n", {
        "spice/top.spice": ".include leaf.spice\n.subckt top p q\nx2 p q leaf\n.ends\n",
        "spice/leaf.spice": ".subckt leaf d s\nxm d d s 0 sky130_fd_pr__pfet_01v8_lvt\n.ends\n",
    })
    assert mos_instances(run_folder, root) == [Mos("x1.x2.xm", "sky130_fd_pr__pfet_01v8_lvt", "a", "a", "b", "0")]


def test_control_block_and_kit_cells_are_skipped(tmp_path):
    run_folder, root = deck(tmp_path, (
        "xr a b sky130_fd_pr__res_high_po_0p35 l=3.5\n"
        "xm a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        ".control\nxbad a b nothing\n.endc\n"
        ".end\n"
        "xafter a b nothing\n"))
    assert [device.path for device in mos_instances(run_folder, root)] == ["xm"]


def test_kit_definitions_stay_leaves(tmp_path):
    kit_cell = ".subckt sky130_fd_pr__nfet_01v8 d g s b\nmsky130_fd_pr__nfet_01v8 d g s b nmos_model\n.ends\n"
    run_folder, root = deck(tmp_path, kit_cell + kit_cell + "xm a b 0 0 sky130_fd_pr__nfet_01v8\n")
    assert mos_instances(run_folder, root) == [Mos("xm", "sky130_fd_pr__nfet_01v8", "a", "b", "0", "0")]


def test_global_net_keeps_its_name(tmp_path):
    run_folder, root = deck(tmp_path, (
        ".global vsub\n"
        ".subckt cell d\nxm d g vsub vsub sky130_fd_pr__nfet_01v8\n.ends\n"
        "x1 a cell\n"))
    assert mos_instances(run_folder, root) == [Mos("x1.xm", "sky130_fd_pr__nfet_01v8", "a", "x1.g", "vsub", "vsub")]


@pytest.mark.parametrize("text, message", [
    ("r1 a 0 1k\nv1 a 0 1\n", "no MOS"),
    ("x1 a b undefined_cell\n", "undefined"),
    (".subckt cell p q\nxm p q q q sky130_fd_pr__nfet_01v8\n.ends\nx1 a b c cell\n", "ports"),
    ("xm a b 0 sky130_fd_pr__nfet_01v8 w=1\n", "4"),
    (".include missing.spice\n", "not found"),
    ("xm a b 0 0 sky130_fd_pr__nfet_01v8\n= stray line\n", "parse"),
    (".subckt cell p\nxm p p p p sky130_fd_pr__nfet_01v8\n", "no .ends"),
    (".subckt cell p\nx1 p cell\n.ends\nx1 a cell\n", "itself"),
])
def test_bad_netlists(tmp_path, text, message):
    run_folder, root = deck(tmp_path, text)
    with pytest.raises(NetlistError, match=message):
        mos_instances(run_folder, root)


def test_missing_deck(tmp_path):
    with pytest.raises(NetlistError):
        mos_instances(tmp_path, tmp_path)


# stress

def case_waves(vddio, vmid, gate, vx, glow, spike_at=None, spike=0.0):
    t = grid(1 * US, 1001, [0.5 * US])
    ones = np.ones_like(t)
    vectors = {
        "time": t,
        "v(vddio)": vddio * ones,
        "v(xdut.vmid)": vmid * ones,
        "v(xdut.xladder.gate)": gate * ones,
        "v(xdut.vx)": vx * ones,
        "v(xdut.glow)": glow * ones,
    }
    if spike_at is not None:
        vectors["v(xdut.xladder.gate)"] = vectors["v(xdut.xladder.gate)"] + pwl(
            t, [(0, 0), (spike_at - 0.01 * US, 0), (spike_at, spike), (spike_at + 0.01 * US, 0), (1 * US, 0)])
    return Waveforms(vectors)


@pytest.mark.parametrize("levels, expected", [
    # ladder gate spikes to 2.4 V, the big device sits at 1 V
    (dict(vddio=3.3, vmid=1.65, gate=0.0, vx=1.0, glow=0.5, spike_at=0.5 * US, spike=2.4),
     (2.4, "xdut.xladder.xmn2", "vgs")),
    # the big device drain sits at 3 V, the ladder stays below 1.7 V
    (dict(vddio=3.3, vmid=1.65, gate=1.0, vx=3.0, glow=0.2), (3.0, "xdut.xbig", "vds")),
    # a negative middle node puts the worst across gate and drain
    (dict(vddio=0.5, vmid=-1.0, gate=1.5, vx=0.3, glow=0.2), (2.5, "xdut.xladder.xmn2", "vgd")),
    # a negative spike counts by its magnitude
    (dict(vddio=0.5, vmid=-0.2, gate=0.0, vx=1.0, glow=0.5, spike_at=0.5 * US, spike=-2.6),
     (2.6, "xdut.xladder.xmn2", "vgs")),
])
def test_worst_device_and_kind(levels, expected):
    value, device, kind = max_stress(case_waves(**levels), mos_instances(RUN, ROOT))
    assert (device, kind) == expected[1:]
    assert value == pytest.approx(expected[0], abs=1e-12)


def test_window_leaves_out_an_early_spike():
    waves = case_waves(vddio=3.3, vmid=1.65, gate=0.0, vx=1.0, glow=0.5, spike_at=0.3 * US, spike=2.4)
    devices = mos_instances(RUN, ROOT)
    assert max_stress(waves, devices)[1:] == ("xdut.xladder.xmn2", "vgs")
    value, device, kind = max_stress(waves, devices, start=0.5 * US)
    assert value == pytest.approx(1.65, abs=1e-12)
    assert device == "xdut.xladder.xmp1"


def test_missing_node_is_an_error():
    waves = case_waves(vddio=3.3, vmid=1.65, gate=0.0, vx=1.0, glow=0.5)
    vectors = {name: waves[name] for name in waves.names if name != "v(xdut.xladder.gate)"}
    with pytest.raises(RawFileError, match="xdut.xladder.xmn2"):
        max_stress(Waveforms(vectors), mos_instances(RUN, ROOT))


def test_no_devices_is_an_error():
    waves = case_waves(vddio=3.3, vmid=1.65, gate=0.0, vx=1.0, glow=0.5)
    with pytest.raises(NetlistError):
        max_stress(waves, [])
