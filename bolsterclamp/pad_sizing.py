"""Paper sizing of the pad diode pair: python3 -m bolsterclamp.pad_sizing."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .configs import read_toml

ZAP_CURRENT_A = 1.33
TAP_GAP_UM = 0.27

# well sheet resistances in Magic's sky130A tech file, Ohm/sq: nominal, high and low corners
NWELL_SHEET = {"typical": 950.0, "high": 1350.0, "low": 550.0}
PWELL_SHEET = 4400.0

# drawn stripes: count, length and width in um, and the facing edge of each stripe's two long sides
UP_STRIPES = (10, 20.0, 0.25)
DOWN_STRIPES = (29, 20.0, 0.25)

UP_CARD = "sky130_fd_pr__diode_pd2nw_05v5"
DOWN_CARD = "sky130_fd_pr__diode_pw2nd_05v5"

KIT = "$PDK_ROOT/sky130A/libs.tech/combined"
PROCESS = {"tt": "tt", "ss": "ss", "ff": "ff"}
PARAMETER_CORNER = {"typical": "nom", "high": "high", "low": "low"}


class SizingError(Exception):
    pass


def facing_edge(stripes):
    count, length, _ = stripes
    return 2 * count * length


def area_perimeter(stripes):
    count, length, width = stripes
    return count * length * width, count * 2 * (length + width)


def spreading(sheet, stripes):
    return sheet * TAP_GAP_UM / facing_edge(stripes)


def kit_header(corner):
    process = PROCESS[corner["process"]]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    kit = os.path.expandvars(KIT)
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{PARAMETER_CORNER[res]}.spice",
        f".include {kit}/continuous/parameters_cap_{PARAMETER_CORNER[cap]}.spice",
    ]
    lines += [f".include {kit}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
    ]
    return "\n".join(lines)


def card_figures(corner, card, stripes):
    """Forward voltage of the kit's card at the zap current, and its capacitance at PAD = VDDIO/2."""
    area, perimeter = area_perimeter(stripes)
    reverse = corner["vdd"] / 2
    deck = f"""* {card} at {corner['name']}
{kit_header(corner)}
.temp {corner['temp']}
XF forward 0 {card} area={area:g} perim={perimeter:g}
IF 0 forward {ZAP_CURRENT_A}
XR reverse 0 {card} area={area:g} perim={perimeter:g}
VR reverse 0 dc {-reverse} ac 1
.control
set num_threads=1
op
print v(forward)
ac lin 1 1meg 1meg
print imag(i(vr))/(2*pi*1e6)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "card.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    forward = re.search(r"^v\(forward\) = (\S+)", output, re.MULTILINE)
    capacitance = re.search(r"^imag\(i\(vr\)\)/\(2\*pi\*1e6\) = (\S+)", output, re.MULTILINE)
    if result.returncode != 0 or not forward or not capacitance:
        raise SizingError(f"{card} at {corner['name']}: ngspice gave no figure\n{output[-2000:]}")
    return float(forward.group(1)), abs(float(capacitance.group(1))) * 1e15


def rows(corners):
    table = []
    for corner in corners:
        up_voltage, up_ff = card_figures(corner, UP_CARD, UP_STRIPES)
        down_voltage, down_ff = card_figures(corner, DOWN_CARD, DOWN_STRIPES)
        up_ohm = spreading(NWELL_SHEET[corner.get("res", "typical")], UP_STRIPES)
        down_ohm = spreading(PWELL_SHEET, DOWN_STRIPES)
        table.append({
            "corner": corner["name"],
            "up_card_v": up_voltage,
            "up_ohm": up_ohm,
            "up_v": up_voltage + ZAP_CURRENT_A * up_ohm,
            "down_card_v": down_voltage,
            "down_ohm": down_ohm,
            "down_v": down_voltage + ZAP_CURRENT_A * down_ohm,
            "up_ff": up_ff,
            "down_ff": down_ff,
            "pair_ff": up_ff + down_ff,
        })
    return table


def main(argv=None):
    limits = read_toml("signoff/pad_diodes.limits.toml")
    try:
        table = rows(limits["corner"])
    except SizingError as error:
        print(f"pad_sizing: {error}", file=sys.stderr)
        return 1

    print(f"up: {UP_STRIPES[0]} stripes of {UP_STRIPES[1]:g} x {UP_STRIPES[2]:g} um, "
          f"{facing_edge(UP_STRIPES):g} um of facing edge")
    print(f"down: {DOWN_STRIPES[0]} stripes of {DOWN_STRIPES[1]:g} x {DOWN_STRIPES[2]:g} um, "
          f"{facing_edge(DOWN_STRIPES):g} um of facing edge")
    print(f"tap gap {TAP_GAP_UM} um, zap current {ZAP_CURRENT_A} A, junctions only (no wiring)")
    print()
    print("| corner | up card (V) | up well (Ohm) | up drop (V) | down card (V) | down well (Ohm) "
          "| down drop (V) | up (fF) | down (fF) | pair (fF) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in table:
        print(f"| {row['corner']} | {row['up_card_v']:.2f} | {row['up_ohm']:.2f} | {row['up_v']:.2f} "
              f"| {row['down_card_v']:.2f} | {row['down_ohm']:.2f} | {row['down_v']:.2f} "
              f"| {row['up_ff']:.0f} | {row['down_ff']:.0f} | {row['pair_ff']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
