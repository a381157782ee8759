import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Drawing  # noqa: E402

# GRID
# Rows of the mirror pair, bottom to top, inside the dummy ring. I diode side, O source side,
# D dummy. Each row holds one three-unit stack of each side, and over the three rows both
# sides take the same column sum, so both centroids fall on the grid's centre.
GRID = ["IOIDOIO",
        "OIIDOOI",
        "OIODIOI"]
GROUPS = {"I": "xdiode", "O": "xsource"}

# PERIPHERAL ROWS
CASCODES = ["xdiodecascode", "xsourcecascode"]
CASCODE_BIAS = [f"xcascodebias_{unit}" for unit in range(1, 9)]
STEERING_PMOS = ["xinverterp", "xpassp", "xdump"]
CANCEL = [f"xcancel_{unit}" for unit in range(1, 5)] + ["xcancelcascode", "xstack", "xinvertern", "xpassn"]
FEED = [[f"xcascodefeed_{unit}" for unit in units] for units in ((1, 2), (3, 4))]
DIODES = [[f"xcanceldiode_{unit}"] for unit in range(1, 5)]
CAPS = ["xcascodehold"]
PROBED = []


def array_names():
    """Instance names for the ring and the grid, bottom row first."""
    dummies = iter(range(1, 28))
    names = []
    width = len(GRID[0])
    for number, pattern in enumerate(["D" * width] + GRID + ["D" * width]):
        taken = {letter: 0 for letter in GROUPS}
        line = []
        for letter in "D" + pattern + "D":
            if letter == "D":
                line.append(f"xdummy{next(dummies)}")
                continue
            taken[letter] += 1
            line.append(f"{GROUPS[letter]}{number}_{taken[letter]}")
        names.append(line)
    return names


# DRAWING
ROWS = [(names, False) for names in [CANCEL] + FEED + DIODES]
ROWS += [(names, True) for names in array_names() + [CASCODES, CASCODE_BIAS, STEERING_PMOS]]
Drawing("input_mirror").draw(ROWS, ["VSS", "cascode"], CAPS, PROBED)
