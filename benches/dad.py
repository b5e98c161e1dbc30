"""DAD bench at one corner: bit currents, then the windows, then the figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import dad_post  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
DECKS = ("dad_bits", "dad")
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|undefined parameter|could not find|unknown subckt|no such vector", re.I | re.M)


def run(name, header, netlist, folder):
    lines = (HERE / f"{name}.sp").read_text().splitlines()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"',
                               f'.include "{KIT_CELLS}"', *lines[1:], ""]))
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    with log.open("w") as output, errors.open("w") as error_output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=error_output,
                              check=False)
    text = log.read_text(errors="replace")
    found = FAILED.search(text + errors.read_text(errors="replace"))
    if done.returncode != 0 or found:
        why = found.group(0).strip() if found else f"exit {done.returncode}"
        sys.exit(f"dad: {deck.name} failed ({why}); see {log}")
    return text


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"dad: not run by signoff, {', '.join(missing)} unset")
    if not KIT_CELLS.is_file():
        sys.exit(f"dad: {KIT_CELLS} is missing")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Both decks draw the same mismatch for the DAD, because each places the bias block, the
    # window buffer, the tie cell and the DAD first and in that order.
    for name in DECKS:
        text = run(name, header, netlist, folder)
        for line in text.splitlines():
            if line.startswith("unit_"):
                print(line.strip())
    dad_post.main()


if __name__ == "__main__":
    main()
