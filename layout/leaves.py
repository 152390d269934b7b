#!/usr/bin/env python3
"""Draws the leaves of the ustpulse macro and the macro itself with gdstk: python3 layout/leaves.py OUTDIR [CELL ...]."""

import pathlib
import sys

import gdstk

from tx_midrail import tx_midrail
from tx_output import tx_output
from tx_pulse_former import tx_pulse_former
from tx_shaper import tx_shaper_n, tx_shaper_p
from ustpulse_tx import ustpulse_tx

CELLS = {"tx_output": tx_output, "tx_shaper_p": tx_shaper_p, "tx_shaper_n": tx_shaper_n, "tx_pulse_former": tx_pulse_former,
         "tx_midrail": tx_midrail, "ustpulse_tx": ustpulse_tx}


def main(arguments):
    if not arguments or any(name not in CELLS for name in arguments[1:]):
        print(f"usage: leaves.py OUTDIR [CELL ...], cells {' '.join(CELLS)}", file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in arguments[1:] or CELLS:
        draw = CELLS[name]
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        draw(library)
        library.write_gds(folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
