"""Charge per code of every DAD array, pair matching and the q = 0 charges."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.charge import line_fit, pair_mismatch_pct, window_charges  # noqa: E402
from pllmeas.waves import MeasureError, print_figure, read_wrdata  # noqa: E402

# timing of benches/dad.sp
TVCO = 1 / 617.28e6
SLOT = 12 * TVCO
OPEN = SLOT - 0.6e-9 - 5 * TVCO
WARM = 6
CODES = 64
Q0_CODES = (0, 21, 42, 63)
Q0_SLOT = 3

# Each window's charge is taken from 2 ns before it opens to 2 ns after it closes.
MARGIN = 2e-9
LENGTH = 5 * TVCO + 2 * MARGIN


def slot_starts(first, count):
    return [(first + k) * SLOT + OPEN - MARGIN for k in range(count)]


def counting_codes():
    """Codes of the measured slots: 31, 32, 30, 33 and so on out to 0 and 63."""
    slots = np.arange(CODES)
    return np.where(slots % 2 == 0, CODES // 2 - 1 - slots // 2, CODES // 2 + slots // 2)


def read_run(path):
    waves = read_wrdata(path, ["pump", "vpump", "iref"])
    icp = -10 * float(np.mean(waves["iref"]))
    if not 50e-6 < icp < 200e-6:
        raise MeasureError(f"{path}: reference current {icp / 10:g} A is off")
    return waves, icp


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        codes = counting_codes()
        table = []
        slopes = []
        for array in range(1, 5):
            waves, icp = read_run(folder / f"dad_count{array}.txt")
            charges = window_charges(waves["time"], waves["pump"], slot_starts(WARM, CODES), LENGTH)
            intercept, slope = line_fit(codes, charges)
            lsb = icp * TVCO / 64
            residual = charges - (intercept + slope * codes)
            slopes.append(-slope)
            print_figure(f"a{array}_lsb_fc", -slope * 1e15)
            print_figure(f"a{array}_lsb_rel", -slope / lsb)
            print_figure(f"a{array}_dnl_lsb", float(np.max(np.abs(residual))) / lsb)
            for code, charge in sorted(zip(codes, charges - intercept)):
                table.append(f"{array} {code} {charge * 1e15:.4f}")
        print_figure("pair_mismatch_pct", pair_mismatch_pct(slopes))

        for x in Q0_CODES:
            waves, icp = read_run(folder / f"dad_q0_{x}.txt")
            charge = window_charges(waves["time"], waves["pump"], slot_starts(Q0_SLOT, 1), LENGTH)[0]
            print_figure(f"q0_x{x}_fc", charge * 1e15)
            print_figure(f"q0_x{x}_lsb", charge / (icp * TVCO / 64))
            table.append(f"q0 {x} {charge * 1e15:.4f}")
    except MeasureError as error:
        print(f"dad_post: {error}", file=sys.stderr)
        sys.exit(1)

    header = [
        "# DAD charge into the pump node per window of 5 periods at 617.28 MHz, gain code 16",
        "# rows 'array code charge_fc': charge of that array at that code less its fitted charge at code 0",
        "# rows 'q0 x charge_fc': whole charge with arrays 1 and 4 at 63 - x and arrays 2 and 3 at x",
    ]
    (folder / "dad_charge.txt").write_text("\n".join(header + table) + "\n")


if __name__ == "__main__":
    main()
