"""Charge per code of every DAD array, pair matching and the q = 0 charges."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.charge import (code_values, ladder_bits, line_fit, pair_mismatch_pct,  # noqa: E402
                            switching_slopes, window_charges)
from pllmeas.waves import MeasureError, print_figure, read_wrdata  # noqa: E402

# timing of benches/dad.sp
TVCO = 1 / 617.28e6
SLOT = 12 * TVCO
OPEN = SLOT - 0.6e-9 - 5 * TVCO
WINDOW = 5 * TVCO

# code sets of its slots, arrays 1 to 4
SETS = [(63, 0, 0, 63), (42, 21, 21, 42), (21, 42, 42, 21), (0, 63, 63, 0),
        (32, 31, 31, 32), (63, 31, 32, 0), (32, 31, 31, 32), (0, 31, 32, 63),
        (32, 31, 31, 32), (31, 63, 0, 32), (32, 31, 31, 32), (31, 0, 63, 32),
        (0, 31, 32, 31), (63, 31, 32, 31)]
BALANCED = 126

# Slots 5 to 13 give the switching charge. The earlier ones follow sets that differ too much.
FITTED = slice(5, 14)
Q0_SLOTS = {0: 0, 21: 1, 42: 2, 63: 3}

# Each window's charge is taken from 2 ns before it opens to 2 ns after it closes.
MARGIN = 2e-9
LENGTH = WINDOW + 2 * MARGIN
LINE = re.compile(r"^i\(vamm\)\s*=\s*(\S+)\s*$")


def read_ladder(path):
    """Pump currents of the ladder's operating points, as ngspice printed them."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            values.append(float(found.group(1)))
        except ValueError:
            raise MeasureError(f"{path}: unreadable value {found.group(1)!r}") from None
    return np.array(values)


def set_current(base, bits, codes):
    return base + sum(code_values(bits[array])[code] for array, code in enumerate(codes))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        levels = read_ladder(folder / "dad_bits.txt")
        bits = ladder_bits(levels)
        waves = read_wrdata(folder / "dad_windows.txt", ["pump", "vpump", "iref"])
        icp = -10 * float(np.mean(waves["iref"]))
        if not 50e-6 < icp < 200e-6:
            raise MeasureError(f"reference current {icp / 10:g} A is off")
        lsb = icp * TVCO / 64

        # switching charge: what the held currents leave of each window
        starts = [slot * SLOT + OPEN - MARGIN for slot in range(len(SETS))]
        charges = window_charges(waves["time"], waves["pump"], starts, LENGTH)
        rest = np.array([charge - set_current(levels[0], bits, codes) * WINDOW for charge, codes in zip(charges, SETS)])
        slopes, _, left = switching_slopes(SETS[FITTED], rest[FITTED], np.arange(len(SETS))[FITTED], BALANCED)
        print_figure("switching_fit_lsb", left / lsb)

        codes = np.arange(64)
        table = []
        gains = []
        for array in range(4):
            charge = code_values(bits[array]) * WINDOW + slopes[array] * codes
            intercept, slope = line_fit(codes, charge)
            residual = charge - (intercept + slope * codes)
            gains.append(-slope)
            print_figure(f"a{array + 1}_lsb_fc", -slope * 1e15)
            print_figure(f"a{array + 1}_lsb_rel", -slope / lsb)
            print_figure(f"a{array + 1}_dnl_lsb", float(np.max(np.abs(residual))) / lsb)
            table += [f"{array + 1} {code} {value * 1e15:.4f}" for code, value in zip(codes, charge - intercept)]
        print_figure("pair_mismatch_pct", pair_mismatch_pct(gains))

        for x, slot in Q0_SLOTS.items():
            print_figure(f"q0_x{x}_fc", charges[slot] * 1e15)
            print_figure(f"q0_x{x}_lsb", charges[slot] / lsb)
            table.append(f"q0 {x} {charges[slot] * 1e15:.4f}")
    except MeasureError as error:
        print(f"dad_post: {error}", file=sys.stderr)
        sys.exit(1)

    header = [
        "# DAD charge into the pump node per window of 5 periods at 617.28 MHz, gain code 16",
        "# rows 'array code charge_fc': bit currents times the window plus the array's switching charge,",
        "# less the fitted charge at code 0",
        "# rows 'q0 x charge_fc': whole charge of a window with arrays 1 and 4 at 63 - x and arrays 2 and 3 at x",
    ]
    (folder / "dad_charge.txt").write_text("\n".join(header + table) + "\n")


if __name__ == "__main__":
    main()
