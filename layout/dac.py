import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Drawing  # noqa: E402

# GRID
# Rows of the unit array, bottom to top, inside the dummy ring. R reference, O out1,
# W out2, H half stack, D dummy. The pattern is symmetric about the array's centre.
GRID = ["RORORORO",
        "OROROROR",
        "DHWHHWHD",
        "DHWHHWHD",
        "RORORORO",
        "OROROROR"]
GROUPS = {"R": "xr", "O": "xu", "W": "xwa", "H": "xha"}

# PERIPHERAL ROWS
SERVO_LOADS = [f"xsc{stack}{unit}" for stack in "abc" for unit in (1, 2, 3)]
SERVO_MIRROR = [f"xsd{stack}{unit}" for stack in "abc" for unit in (1, 2, 3)]
REFERENCE = ["xfol", "xrcas", "xsu", "xmh1", "xmh2", "xml1", "xml2", "xc1", "xs1", "xd1"]
SWITCHES = (["xc2a", "xc2b", "xc2c", "xc2d", "xs2", "xd2"] + [f"xc3{s}" for s in "abcdefgh"]
            + ["xmrn"] + [f"x{kind}{cell}{s}" for cell in (1, 2) for kind in "ud" for s in "abcd"])
PMOS = ["xsa", "xsb", "xpz1", "xpz2a", "xpz2b", "xpz2c", "xpz2d", "xmrp"]
CAPS = ["xcp1", "xcp2", "xcomp", "xcdec"]
PROBED = ["reference_drain", "cell1_units"]


def array_names():
    """Instance names for the ring and the grid, bottom row first."""
    taken = {group: 0 for group in GROUPS}
    dummies = iter(range(1, 37))
    stacks = {"R": "abcd", "O": "abcd"}
    names = []
    for pattern in ["D" * 8] + GRID + ["D" * 8]:
        line = []
        for letter in "D" + pattern + "D":
            if letter == "D":
                line.append(f"xdummy{next(dummies)}")
                continue
            count = taken[letter]
            taken[letter] += 1
            if letter in stacks:
                line.append(f"{GROUPS[letter]}{stacks[letter][count // 4]}{count % 4 + 1}")
            else:
                line.append(f"{GROUPS[letter]}{count + 1}")
        names.append(line)
    return names


# DRAWING
PERIPHERY = [SERVO_LOADS, SERVO_MIRROR, REFERENCE, SWITCHES]
ROWS = [(names, False) for names in array_names() + PERIPHERY] + [(PMOS, True)]
Drawing("dac").draw(ROWS, ["VSS", "cascode_level", "servo_out", "iref"], CAPS, PROBED)
