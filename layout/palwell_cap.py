import sys

import gdstk

from draw import MIM_BOTTOM, mim, pin, write
from kit import METAL5, TOPMETAL1

SIDE = 57.7  # 5 pF at 1.5 fF/um2, as cap_cmim w=l=57.7u in cells/palwell_cap.spice


def palwell_cap():
    cell = gdstk.Cell("palwell_cap")
    x0, y0, x1, y1 = mim(cell, MIM_BOTTOM, MIM_BOTTOM, SIDE)

    # PORTS
    # top plate over its middle, bottom plate on the strip that Metal5 leaves round the MIM
    middle = MIM_BOTTOM + SIDE / 2
    pin(cell, "PLUS", TOPMETAL1, middle - 1, middle - 1, middle + 1, middle + 1)
    pin(cell, "MINUS", METAL5, x0, y0, x0 + 2, y0 + 0.5)
    return cell


if __name__ == "__main__":
    write(palwell_cap(), sys.argv[1])
