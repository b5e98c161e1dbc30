"""DAD charges per code, normalized to Icp x Tvco / 64 (Icp = 10 x bias)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.charge import slot_charges  # noqa: E402
from pllmeas.waves import MeasureError, print_figure, read_wrdata  # noqa: E402

TREF = 20e-9
TVCO = 1 / 617.28e6

# slot plan of benches/dad.sp: two slots a setting after ten idle ones, the second is used
PLAN = ["idle", "a1", "a2", "a3", "a4", "q0_x0", "q0_x21", "q0_x42", "q0_x63", "a1_42", "a1_21"]
IDLE_SLOTS = 10


def settings(path, count, bias=10e-6):
    waves = read_wrdata(path, ["pump", "supply", "vsupply"])
    unit = 10 * bias * TVCO / 64
    charge = slot_charges(waves["time"], waves["pump"], TREF, IDLE_SLOTS, 2 * count)
    supply_power = waves["supply"] * waves["vsupply"]
    energy = slot_charges(waves["time"], supply_power, TREF, IDLE_SLOTS, 2 * count)
    values = {name: charge[2 * k + 1] / unit for k, name in enumerate(PLAN[:count])}
    values["settling"] = (charge[1] - charge[0]) / unit
    values["power_uw"] = -energy.sum() / (2 * count * TREF) * 1e6
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        full = settings(folder / "dad_g16.txt", len(PLAN))
        offset = full["idle"]
        for array in range(1, 5):
            print_figure(f"a{array}_lsb", (full[f"a{array}"] - offset) / 63)
        print_figure("offset", offset)
        for name in ("q0_x0", "q0_x21", "q0_x42", "q0_x63"):
            print_figure(name, full[name])
        print_figure("a1_lsb_42", (full["a1_42"] - offset) / 42)
        print_figure("a1_lsb_21", (full["a1_21"] - offset) / 21)
        print_figure("offset_settling", full["settling"])
        print_figure("power_uw", full["power_uw"])
        for tag, bias in (("g0", 10e-6), ("g31", 10e-6), ("i8", 8e-6), ("i12", 12e-6)):
            run = settings(folder / f"dad_{tag}.txt", 2, bias)
            print_figure(f"a1_lsb_{tag}", (run["a1"] - run["idle"]) / 63)
            print_figure(f"offset_{tag}", run["idle"])
    except MeasureError as error:
        print(f"dad_post: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
