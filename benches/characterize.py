#!/usr/bin/env python3
"""Block characterization at the corner for the loop model and the noise budget."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllmeas import isf as isfmeas  # noqa: E402
from pllmeas import params as paramfile  # noqa: E402
from pllmeas import waves  # noqa: E402
import swing  # noqa: E402

FREF = 50e6
WINDOW = (0.55, 1.25)
CURVE_POINTS = np.linspace(*WINDOW, 5)
POINT_TIME = 14e-9
START_TIME = 4e-9
BANDS = 8
MODULUS = 12
NOISE_CHANNELS = (500.1e6, 617.28e6)
KICK_CHARGE = 4e-15
KICKS = 24
KICK_SPACING = 6
BIAS_POINTS = 16
STEPS_PER_CYCLE = 100
PUMP_POINTS = np.linspace(*WINDOW, 8)
SAMPLES = 10
RAMP_TIME = 100e-6
RAMP_STEP = 1.5e-6
RAMP_MARGIN = 0.035
SAMPLE_SEED = 7
TRIM_CODES = range(32)
NOMINAL_CODE = 16
RING_NODES = ["outp", "outn", "xvco.p2", "xvco.n2", "xvco.p3", "xvco.n3", "xvco.p4", "xvco.n4"]
NOISE_SWEEP = "dec 3 1k 10g"
FEED_SWEEP = "dec 10 10k 100meg"
# .noise needs an input source with an AC value; this one is isolated, so only the output counts
NOISE_INPUT = "vnoise noise_in 0 dc 0 ac 1\nrnoise noise_in 0 1meg"

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|undefined parameter|could not find|unknown subckt|no such vector", re.I | re.M)


class BenchError(RuntimeError):
    pass


class Bench:
    """Decks of one corner, run in the signoff run folder."""

    def __init__(self):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.ports = subckt_ports(self.netlist.read_text())

    def place(self, name, cell, **nets):
        """Instance line with nets given by port name; vdd and vss default to themselves."""
        if cell not in self.ports:
            raise BenchError(f"the netlist has no subcircuit {cell}")
        nets = {"vdd": "vdd", "vss": "vss", **nets}
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise BenchError(f"{cell}: no net given for {', '.join(missing)}")
        return f"x{name} " + " ".join(nets[port] for port in self.ports[cell]) + f" {cell}"

    def run(self, name, body, kit_cells=False, header=None, supplies=True):
        """Write and run one deck; return its log text."""
        if kit_cells and not KIT_CELLS.is_file():
            raise BenchError(f"{KIT_CELLS} is missing")
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join([
            f"{name} deck of the characterization at {self.corner}",
            f'.include "{header or self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{KIT_CELLS}"' if kit_cells else "",
            "vsupply vdd 0 {vdd}\nvground vss 0 0" if supplies else "",
            body,
            ".end",
            "",
        ]))
        # stderr goes to its own file: mixed into stdout it can split a printed value
        errors = self.folder / f"{name}.err"
        used = child_cpu()
        with log.open("w") as output, errors.open("w") as error_output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                  stderr=error_output, check=False)
        with (self.folder / "characterize_cpu.txt").open("a") as record:
            record.write(f"{name} {child_cpu() - used:.1f}\n")
        text = log.read_text(errors="replace")
        found = ERROR_LINE.search(text + errors.read_text(errors="replace"))
        if done.returncode != 0 or found:
            why = found.group(0).strip() if found else f"exit {done.returncode}"
            raise BenchError(f"{deck.name} failed ({why}); see {log} and {errors}")
        return text

    def sample_header(self, seed):
        """The corner's header with device mismatch switched on and its own seed."""
        text = self.header.read_text()
        text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
        text, seeded = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
        if switched != 1 or seeded != 1:
            raise BenchError("the corner header has no mismatch switch or seed line to set")
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def subckt_ports(text):
    """Port names of every subcircuit in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I):
        words = [word for word in match.group(2).split() if "=" not in word]
        ports[match.group(1)] = words
    return ports


def values(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"no value printed for {name}")
    numbers = [float(value) for value in found]
    if not all(np.isfinite(numbers)):
        raise BenchError(f"{name} is not finite")
    return numbers


def static_bits(value, names, vdd):
    width = len(names)
    lines = []
    for index, name in enumerate(names):
        level = vdd * ((value >> (width - 1 - index)) & 1)
        lines += [f"vbit_{name} {name}_src 0 dc {level:.4f}", f"rbit_{name} {name}_src {name} 1k"]
    return lines


def alter_bits(value, names, vdd):
    width = len(names)
    return [f"alter vbit_{name} dc = {vdd * ((value >> (width - 1 - index)) & 1):.4f}"
            for index, name in enumerate(names)]


BAND_BITS = ["b2", "b1", "b0"]
MODULUS_BITS = ["p4", "p3", "p2", "p1", "p0"]
UPDN_BITS = ["updn4", "updn3", "updn2", "updn1", "updn0"]
OFS_BITS = ["ofs4", "ofs3", "ofs2", "ofs1", "ofs0"]
GAIN_BITS = ["g4", "g3", "g2", "g1", "g0"]


def array_bits(array):
    return [f"d{array}_{bit}" for bit in range(5, -1, -1)]


# oscillator as the loop runs it

def core_oscillator(bench):
    """The oscillator, divider and buffer lines of pll_core with their wire loads.

    The loop's ring carries the core's own wire estimates and loads, which a bench that places
    the blocks by hand leaves out; that made the old characterization read about 2% fast. The
    lines are therefore taken from the core itself, less the front end, whose bias line is
    supplied here by the bias block.
    """
    text = (ROOT / "circuits/pll_core.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+pll_core\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("circuits/pll_core.spice has no pll_core subcircuit")
    lines = [line for line in match.group(1).splitlines()
             if line.strip() and not line.lstrip().startswith("*") and not re.match(r"\s*xfront\b", line, re.I)]
    if not any(re.match(r"\s*xvco\b", line, re.I) for line in lines):
        raise BenchError("pll_core has no xvco instance")
    return lines


def bias_lines(bench):
    """The bias block, its oscillator line left to the caller and its other two sinks loaded."""
    return [
        bench.place("bias", "bias", iref_cp="iref_cp", iref_dad="iref_dad", iref_vco="iref_vco", vmid="vmid"),
        "* the front end's mirror diodes as the bias sinks see them",
        "rload_cp vdd iref_cp 80k",
        "rload_dad vdd iref_dad 80k",
    ]


def oscillator_lines(bench, band, divider=True):
    lines = [
        *bias_lines(bench),
        *[divider_supply(line) for line in core_oscillator(bench) if divider or not re.match(r"\s*xmmd\b", line, re.I)],
        # The divider powers up at the start of each run. Powered in the operating point, its
        # floating dynamic nodes failed dynamic gmin stepping at ff, which cost about 8 s a point.
        "vsupply_mmd vdd_mmd 0 pwl(0 0 0.2n {vdd})" if divider else "",
        "cload clk_out vss 50f",
        *static_bits(band, BAND_BITS, bench.vdd),
        *static_bits(MODULUS, MODULUS_BITS, bench.vdd),
        "vctl vctl_src 0 dc 0.9",
        "rctl vctl_src vctrl 100",
    ]
    return lines


def divider_supply(line):
    if not re.match(r"\s*xmmd\b", line, re.I):
        return line
    fields = line.split()
    if fields[-3:] != ["vdd", "vss", "mmd"]:
        raise BenchError("pll_core's xmmd line does not end in vdd vss mmd")
    return " ".join(fields[:-3] + ["vdd_mmd", "vss", "mmd"])


def oscillator_runs(bench, name, divider, points, saved):
    """One transient a (band, vctrl) point, each from its own operating point."""
    lines = oscillator_lines(bench, 0, divider) + [
        ".ic v(outp)=0 v(outn)=1",
        ".option klu",
        ".control", "set num_threads=1", "option method=trap",
    ]
    for band, vctrl in points:
        ftop = 1.5e9 / (1 + 0.25 * (BANDS - 1 - band))
        lowest = 0.35 * ftop
        stop = max(POINT_TIME, START_TIME + 4.5 / lowest)
        lines += alter_bits(band, BAND_BITS, bench.vdd)
        lines += [f"alter vctl dc = {vctrl:.4f}",
                  f"tran {1 / (50 * ftop):.4e} {stop:.4e} 0 {1 / (50 * ftop):.4e}",
                  f"wrdata {name}{band}_{vctrl:.4f}.data {' '.join(saved)}", "destroy all"]
    lines.append(".endc")
    bench.run(name, "\n".join(lines))
    result = {}
    for band, vctrl in points:
        wave = waves.read_wrdata(bench.folder / f"{name}{band}_{vctrl:.4f}.data", saved)
        edges = waves.crossings(wave["time"], wave["v(outp)"] - wave["v(outn)"], 0.0)
        edges = edges[edges > START_TIME]
        if edges.size < 3:
            raise BenchError(f"{name}: band {band} at {vctrl:.3f} V gave {edges.size} edges after the start")
        result[band, vctrl] = (isfmeas.frequency(edges), wave)
    return result


def tuning_curves(bench):
    """Every band's tuning curve as the loop loads it, and the ring node's mean voltage at each point.

    Each point is a fresh transient from its own operating point, so that none inherits the
    settling of the one before. The divider costs six times the rest of the deck a
    time step, so the curves run without it and each band is scaled by the ratio that one
    point at mid window shows with the divider in place.
    """
    points = [(band, float(vctrl)) for band in range(BANDS) for vctrl in CURVE_POINTS]
    bare = oscillator_runs(bench, "curve", False, points, ["v(outp)", "v(outn)", "v(xvco.ring)"])
    middle = float(CURVE_POINTS[CURVE_POINTS.size // 2])
    loaded = oscillator_runs(bench, "loaded", True, [(band, middle) for band in range(BANDS)], ["v(outp)", "v(outn)"])
    rows, ratios = [], []
    for band in range(BANDS):
        ratio = loaded[band, middle][0] / bare[band, middle][0]
        ratios.append(ratio)
        rows += [(band, vctrl, bare[band, vctrl][0] * ratio) for vctrl in (float(v) for v in CURVE_POINTS)]
    levels = {}
    for point, (_, wave) in bare.items():
        running = wave["time"] > START_TIME
        levels[point] = float(np.mean(wave["v(xvco.ring)"][running]))
    return rows, ratios, levels


def feed_response(bench, levels):
    """Response of the ring's current to vctrl at each point of the tuning curves.

    The tuning path (XMT into the XMTD diode, mirrored into XMTM) has a pole of its own, which
    the static curves cannot show. The feed runs alone from the bias block, its vctrl driven with
    an AC source and the ring node held at the mean voltage that the ring ran at in the curve's
    transient at the same point. The current that vctrl delivers is kept as well: the tuning
    transistor's gate loads the filter's last capacitor.

    vctrl comes from an ideal source because the loop model puts the filter's R3 and C3, with
    this measured gate, in front of it; through R3 here the filter would be counted twice. The
    ring node is held because it adds no pole of its own: after the kick deck's 5 uA step into
    it the ring's period has made about 99% of its change from the second period on.
    """
    lines = [
        *bias_lines(bench),
        bench.place("feed", "vco_feed", vctrl="vctrl", iref="iref_vco", ring="ring"),
        "vctl vctrl 0 dc 0.9 ac 1",
        "vring ring 0 dc 1.1",
        ".control", "set num_threads=1",
    ]
    for (band, vctrl), level in sorted(levels.items()):
        lines += [f"alter vctl dc = {vctrl:.4f}", f"alter vring dc = {level:.4f}", f"ac {FEED_SWEEP}",
                  f"wrdata feed_ac{band}_{vctrl:.4f}.data i(vring) i(vctl)", "destroy all"]
    lines.append(".endc")
    bench.run("feed_ac", "\n".join(lines))
    rows = []
    for band, vctrl in sorted(levels):
        table = np.atleast_2d(np.loadtxt(bench.folder / f"feed_ac{band}_{vctrl:.4f}.data"))
        if table.shape[1] != 6 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
            raise BenchError(f"feed_ac: band {band} at {vctrl:.3f} V gave no complex response")
        # the source's current runs into its positive node, so the feed draws the opposite
        rows += [(band, vctrl, row[0], row[1], row[2], -row[4], -row[5]) for row in table]
    return rows


def lock_point(rows, target):
    """Band and control voltage of a channel, the band nearest mid window."""
    rows = np.array(rows)
    best = None
    for band in range(BANDS):
        chosen = rows[rows[:, 0] == band]
        vctrl, freq = chosen[:, 1], chosen[:, 2]
        if not freq[0] <= target <= freq[-1]:
            continue
        distance = abs(np.log(np.interp(np.mean(WINDOW), vctrl, freq) / target))
        if best is None or distance < best[0]:
            best = (distance, band, float(np.interp(np.log(target), np.log(freq), vctrl)))
    if best is None:
        raise BenchError(f"no band covers {target / 1e6:.2f} MHz")
    return best[1], best[2]


# pump

def pump_lines(bench, copies):
    """copies of the bias and pump, all pump nodes on one swept source through their own ammeters.

    With the kit's mismatch switched on every copy draws its own devices, so one deck holds all
    the samples of a seed.
    """
    lines = []
    for copy in range(copies):
        lines += [
            bench.place(f"bias{copy}", "bias", iref_cp=f"iref_cp{copy}", iref_dad=f"iref_dad{copy}",
                        iref_vco=f"iref_vco{copy}", vmid=f"vmid{copy}"),
            f"rload_dad{copy} vdd iref_dad{copy} 80k",
            f"rload_vco{copy} vdd iref_vco{copy} 80k",
            bench.place(f"cp{copy}", "cp", up="up", upb="upb", dn="dn", dnb="dnb", pump=f"pump{copy}",
                        iref=f"iref_cp{copy}", **{name: name for name in UPDN_BITS}),
            f"vmeas{copy} pump pump{copy} 0",
        ]
    return lines + [
        "vpump pump 0 dc 0.9",
        *static_bits(NOMINAL_CODE, UPDN_BITS, bench.vdd),
        *static_bits(0, ["up", "dn"], bench.vdd),
        *static_bits(1, ["upb"], bench.vdd), *static_bits(1, ["dnb"], bench.vdd),
    ]


def pump_curves(bench, name, copies, header=None, ramp=False):
    """Up and down currents against v(pump) for every trim code, for each copy.

    The trim units add to the source alone, so the down current is swept once, and the up current
    at code 0, at each single bit and at code 31; the other codes are built from the bits and
    code 31 shows how well the sum holds. With ramp set, each state is a slow transient ramp of
    v(pump) up and back down instead of a DC sweep (see pump_ramps).
    """
    ammeters = [f"i(vmeas{copy})" for copy in range(copies)]
    states = [("dn", 0, (0, 1))] + [(f"up{code}", code, (1, 0)) for code in (0, 1, 2, 4, 8, 16, 31)]
    lines = pump_lines(bench, copies)
    if ramp:
        lines = [line for line in lines if not line.startswith("vpump ")] + [pump_ramp_source()]
    lines += [".control", "set num_threads=1"]
    if ramp:
        lines += ["option method=trap"]
    for state, code, (up, down) in states:
        lines += alter_bits(code, UPDN_BITS, bench.vdd)
        lines += [f"alter vbit_up dc = {up * bench.vdd:.4f}", f"alter vbit_upb dc = {(1 - up) * bench.vdd:.4f}",
                  f"alter vbit_dn dc = {down * bench.vdd:.4f}", f"alter vbit_dnb dc = {(1 - down) * bench.vdd:.4f}"]
        if ramp:
            lines += [f"tran {RAMP_STEP:.4e} {2 * RAMP_TIME:.4e} 0 {RAMP_STEP:.4e}",
                      f"wrdata {name}_{state}.data v(pump) {' '.join(ammeters)}", "destroy all"]
        else:
            lines += [f"dc vpump {PUMP_POINTS[0]:.4f} {PUMP_POINTS[-1]:.4f} {PUMP_POINTS[1] - PUMP_POINTS[0]:.5f}",
                      f"wrdata {name}_{state}.data {' '.join(ammeters)}"]
    lines.append(".endc")
    bench.run(name, "\n".join(lines), header=header)
    names = [f"copy{copy}" for copy in range(copies)]
    measured = {}
    for state, _, (up, _) in states:
        path = bench.folder / f"{name}_{state}.data"
        if ramp:
            currents = pump_ramps(path, names)
        else:
            data = waves.read_wrdata(path, names)
            if data["time"].size != PUMP_POINTS.size:
                raise BenchError(f"{name}_{state}: {data['time'].size} sweep points, not {PUMP_POINTS.size}")
            currents = np.array([data[copy] for copy in names])
        # an up current leaves the source through pump, so it flows out of the ammeter
        measured[state] = (-1 if up else 1) * currents
    if np.any(measured["dn"] <= 0) or np.any(measured["up0"] <= 0):
        raise BenchError(f"{name}: a pump current is not positive")
    steps = {bit: measured[f"up{1 << bit}"] - measured["up0"] for bit in range(5)}
    built = measured["up0"] + sum(steps.values())
    superposition = float(np.max(np.abs(built / measured["up31"] - 1)))
    curves = []
    for copy in range(copies):
        for code in TRIM_CODES:
            up = measured["up0"][copy] + sum(steps[bit][copy] for bit in range(5) if code >> bit & 1)
            for index, vpump in enumerate(PUMP_POINTS):
                curves.append((copy, code, vpump, up[index], measured["dn"][copy][index]))
    return curves, superposition


def pump_ramp_source():
    low, high = PUMP_POINTS[0] - RAMP_MARGIN, PUMP_POINTS[-1] + RAMP_MARGIN
    return f"vpump pump 0 pwl(0 {low:.4f} {RAMP_TIME:.4e} {high:.4f} {2 * RAMP_TIME:.4e} {low:.4f})"


def pump_ramps(path, names):
    """Currents at PUMP_POINTS from a ramp up and back down, the mean of the two.

    The pump's replica loop draws a current that follows the slope of v(pump); it changes sign
    between the two ramps, so the mean leaves the static current. The ramps turn outside the
    window because the replica takes a few microseconds to pick up the new slope.
    """
    data = waves.read_wrdata(path, ["vpump", *names])
    rising = data["time"] <= RAMP_TIME
    falling = data["time"] >= RAMP_TIME
    for part in (rising, falling):
        level = data["vpump"][part]
        if level.min() > PUMP_POINTS[0] or level.max() < PUMP_POINTS[-1] or np.sum(part) < 2 * PUMP_POINTS.size:
            raise BenchError(f"{path.name}: the ramp does not cover the window")
    currents = []
    for copy in names:
        up = np.interp(PUMP_POINTS, data["vpump"][rising], data[copy][rising])
        order = np.argsort(data["vpump"][falling])
        down = np.interp(PUMP_POINTS, data["vpump"][falling][order], data[copy][falling][order])
        currents.append((up + down) / 2)
    return np.array(currents)


# DAD

def dad_lines(bench, vlock, win):
    codes = {name: name for array in range(1, 5) for name in array_bits(array)}
    return [
        bench.place("bias", "bias", iref_cp="iref_cp", iref_dad="iref_dad", iref_vco="iref_vco", vmid="vmid"),
        "rload_cp vdd iref_cp 80k",
        "rload_vco vdd iref_vco 80k",
        bench.place("dad", "dad", win="win", pump="pump", iref="iref_dad",
                    **codes, **{name: name for name in GAIN_BITS}),
        f"vpump pump 0 dc {vlock:.4f}",
        *static_bits(win, ["win"], bench.vdd),
        *static_bits(NOMINAL_CODE, GAIN_BITS, bench.vdd),
        *[line for array in range(1, 5) for line in static_bits(0, array_bits(array), bench.vdd)],
    ]


def dad_currents(bench, vlock):
    """Each array's sunk current per code and the offset source's, win held high.

    With nominal devices the bit cells add, so each bit is measured once and the codes are
    built from the bits; code 63 of every array is measured as well, to show the sum holds.
    The gain DAC's steps are found the same way from its bits, with the offset source's share
    taken out at each gain code because it follows the arrays.
    """
    lines = dad_lines(bench, vlock, 1) + [".control", "set num_threads=1", "op", "let izero = i(vpump)", "print izero"]
    for array in range(1, 5):
        for bit in range(6):
            lines += alter_bits(1 << bit, array_bits(array), bench.vdd)
            lines += ["op", f"let i{array}_{bit} = i(vpump)", f"print i{array}_{bit}"]
        lines += alter_bits(63, array_bits(array), bench.vdd)
        lines += ["op", f"let i{array}_full = i(vpump)", f"print i{array}_full"]
        lines += alter_bits(0, array_bits(array), bench.vdd)
    for bit in range(-1, 5):
        lines += alter_bits(0 if bit < 0 else 1 << bit, GAIN_BITS, bench.vdd)
        lines += ["op", f"let gzero{bit + 1} = i(vpump)", f"print gzero{bit + 1}"]
        lines += alter_bits(63, array_bits(2), bench.vdd)
        lines += ["op", f"let gfull{bit + 1} = i(vpump)", f"print gfull{bit + 1}"] + alter_bits(0, array_bits(2), bench.vdd)
    lines.append(".endc")
    text = bench.run("dad", "\n".join(lines))
    offset = values(text, "izero")[0]
    rows, superposition = [], []
    for array in range(1, 5):
        bits = np.array([offset - values(text, f"i{array}_{bit}")[0] for bit in range(6)])
        full = offset - values(text, f"i{array}_full")[0]
        superposition.append(abs(bits.sum() / full - 1))
        rows += [(array, code, float(sum(bits[bit] for bit in range(6) if code >> bit & 1))) for code in range(64)]
    full = [values(text, f"gzero{index}")[0] - values(text, f"gfull{index}")[0] for index in range(6)]
    steps = np.array(full[1:]) - full[0]
    scale = [full[0] + sum(steps[bit] for bit in range(5) if code >> bit & 1) for code in range(32)]
    gains = [(code, scale[code] / scale[NOMINAL_CODE]) for code in range(32)]
    return rows, offset, gains, max(superposition)


# comparator

def comparator(bench, vlock):
    """Threshold at trim codes 0, 16 and 31 from slow ramps, one decision a reference cycle.

    Every ramp spans 300 mV, so that a threshold tens of millivolts off is still found.
    """
    cycles = 100
    period = 1 / FREF
    stop = cycles * period
    lines = [
        bench.place("cmp", "trimcmp", inp="inp", inn="inn", clk="clk", q="q", **{name: name for name in OFS_BITS}),
        *static_bits(NOMINAL_CODE, OFS_BITS, bench.vdd),
        f"vinn inn_src 0 dc {vlock:.4f}", "rinn inn_src inn 1k", "cinn inn vss 2p",
        f"vramp ramp 0 pwl(0 -1 {stop * 1e9:.2f}n 1)",
        "einp inp_src inn_src ramp 0 0.01", "rinp inp_src inp 1k", "cinp inp vss 2p",
        f"vclk clk_src 0 pulse(0 {{vdd}} 10n 100p 100p {1e9 / 617.28e6:.3f}n {period * 1e9:.1f}n)",
        "rclk clk_src clk 50",
        "cq q vss 5f",
        ".control", "set num_threads=1", "option method=trap",
    ]
    # Steps of at most 20 ps: at 100 ps the latch's regeneration went wrong numerically at ff and
    # -40 C, and the decisions flipped back and forth over 25 mV of the ramp.
    for index, (code, span) in enumerate(((0, 0.15), (NOMINAL_CODE, 0.15), (31, 0.15))):
        lines += alter_bits(code, OFS_BITS, bench.vdd)
        lines += [f"alter einp gain = {span}", f"tran 20p {stop:.4e} 0 20p",
                  f"wrdata cmp{index}.data v(q) v(inp) v(inn) v(clk)", "destroy all"]
    lines.append(".endc")
    bench.run("comparator", "\n".join(lines), kit_cells=True)
    thresholds = []
    for index in range(3):
        wave = waves.read_wrdata(bench.folder / f"cmp{index}.data", ["q", "inp", "inn", "clk"])
        thresholds.append(isfmeas.ramp_threshold(wave, bench.vdd, 10e-9, period))
    return thresholds[1], (thresholds[2] - thresholds[0]) / 31


# filter

def filter_values(bench, vlock):
    """Filter elements at the corner from port admittances, and the share switch's resistance."""
    lines = [
        bench.place("lpf", "lpf", pump="pump", filt="filt", vctrl="vctrl", vmid="vmid", share="share",
                    share_en="share_en", hold="hold", holdb="holdb"),
        bench.place("bias", "bias", iref_cp="iref_cp", iref_dad="iref_dad", iref_vco="iref_vco", vmid="vmid"),
        "rload_vco vdd iref_vco 80k",
        "* pump, DAD and comparator on the pump node, idle",
        bench.place("cp", "cp", up="up", upb="upb", dn="dn", dnb="dnb", pump="pump", iref="iref_cp",
                    **{name: name for name in UPDN_BITS}),
        *static_bits(NOMINAL_CODE, UPDN_BITS, bench.vdd),
        *static_bits(0, ["up", "dn"], bench.vdd), *static_bits(1, ["upb"], bench.vdd), *static_bits(1, ["dnb"], bench.vdd),
        bench.place("dad", "dad", win="win", pump="pump", iref="iref_dad",
                    **{name: name for array in range(1, 5) for name in array_bits(array)},
                    **{name: name for name in GAIN_BITS}),
        *static_bits(0, ["win"], bench.vdd), *static_bits(NOMINAL_CODE, GAIN_BITS, bench.vdd),
        *[line for array in range(1, 5) for line in static_bits(32, array_bits(array), bench.vdd)],
        bench.place("cmp", "trimcmp", inp="pump", inn="filt", clk="share", q="cmpq", **{name: name for name in OFS_BITS}),
        *static_bits(NOMINAL_CODE, OFS_BITS, bench.vdd),
        *static_bits(0, ["share"], bench.vdd), *static_bits(1, ["share_en"], bench.vdd),
        *static_bits(0, ["hold"], bench.vdd), *static_bits(1, ["holdb"], bench.vdd),
        f"vpump pump 0 dc {vlock:.4f} ac 0",
        f"vfilt filt 0 dc {vlock:.4f} ac 1",
        f"vvctrl vctrl 0 dc {vlock:.4f} ac 0",
        ".control", "set num_threads=1",
        "ac lin 1 1k 1k", "let yf_low = imag(i(vfilt))", "let yr_low = real(i(vvctrl))", "print yf_low yr_low",
        "ac lin 1 2g 2g", "let yf_high = real(i(vfilt))", "let yf_highc = imag(i(vfilt))", "print yf_high yf_highc",
        "alter vfilt acmag = 0", "alter vvctrl acmag = 1",
        "ac lin 1 1meg 1meg", "let yc = imag(i(vvctrl))", "print yc",
        "alter vvctrl acmag = 0", "alter vpump acmag = 1",
        "ac lin 1 1meg 1meg", "let yp = imag(i(vpump))", "print yp",
        "alter vpump acmag = 0",
        "alter vbit_share dc = {vdd}",
        f"alter vpump dc = {vlock + 0.005:.4f}", "op", "let ion = i(vpump)", "let vm = v(vmid)", "print ion vm",
        f"alter vpump dc = {vlock - 0.005:.4f}", "op", "let ioff = i(vpump)", "print ioff",
        ".endc",
    ]
    text = bench.run("filter", "\n".join(lines).replace("{vdd}", f"{bench.vdd:.4f}"))
    pick = lambda name: values(text, re.escape(name))[0]  # noqa: E731
    # currents into a source's positive node are negative, so admittances change sign
    low = 2 * np.pi * 1e3
    high = 2 * np.pi * 2e9
    mid = 2 * np.pi * 1e6
    r3 = 1 / pick("yr_low")
    total = -pick("yf_low") / low
    r1 = 1 / (-pick("yf_high") - 1 / r3)
    c2 = -pick("yf_highc") / high
    c3 = -pick("yc") / mid
    c1 = total - c2 - c3
    cs = -pick("yp") / mid
    ron = 0.01 / abs(pick("ion") - pick("ioff"))
    result = {"cs": cs, "r1": abs(r1), "c1": c1, "c2": c2, "r3": abs(r3), "c3": c3, "share_ron": ron,
              "vmid": pick("vm")}
    for name, value in result.items():
        if not value > 0:
            raise BenchError(f"filter {name} came out {value:.3g}")
    return result


def hold_resistances(bench):
    """Hold switch resistance at filt, the zero node and vctrl, with hold on and share open.

    One microampere into each node in turn gives the resistance matrix of the held filter; its
    inverse holds R1 and R3 between the nodes and each node's own switch to vmid on the diagonal.
    """
    nodes = ("filt", "xlpf.zero", "vctrl")
    lines = [
        bench.place("lpf", "lpf", pump="pump", filt="filt", vctrl="vctrl", vmid="vmid", share="share",
                    share_en="share_en", hold="hold", holdb="holdb"),
        bench.place("bias", "bias", iref_cp="iref_cp", iref_dad="iref_dad", iref_vco="iref_vco", vmid="vmid"),
        "rload_cp vdd iref_cp 80k", "rload_dad vdd iref_dad 80k", "rload_vco vdd iref_vco 80k",
        *static_bits(0, ["share"], bench.vdd), *static_bits(0, ["share_en"], bench.vdd),
        *static_bits(1, ["hold"], bench.vdd), *static_bits(0, ["holdb"], bench.vdd),
        "cpump pump vss 1p",
        *[f"iprobe{index} 0 {node} dc 0" for index, node in enumerate(nodes)],
        ".control", "set num_threads=1",
    ]
    for case in range(4):
        lines += [f"alter iprobe{index} dc = {1e-6 if index == case - 1 else 0}" for index in range(3)]
        lines += ["op"] + [f"let v{case}_{index} = v({node})" for index, node in enumerate(nodes)]
        lines += ["print " + " ".join(f"v{case}_{index}" for index in range(3))]
    lines.append(".endc")
    text = bench.run("hold", "\n".join(lines))
    level = np.array([[values(text, f"v{case}_{index}")[0] for index in range(3)] for case in range(4)])
    resistance = (level[1:] - level[0]).T / 1e-6
    conductance = np.linalg.inv(resistance)
    result = {}
    for index, name in enumerate(("filt", "zero", "vctrl")):
        to_vmid = conductance[index].sum()
        if not to_vmid > 0:
            raise BenchError(f"hold switch at {name} shows no conductance to vmid")
        result[name] = 1 / to_vmid
    return result


def share_delay(bench, vlock):
    """Time from share crossing mid supply to the switch's NMOS gate crossing it."""
    lines = [
        bench.place("lpf", "lpf", pump="pump", filt="filt", vctrl="vctrl", vmid="vmid", share="share",
                    share_en="share_en", hold="hold", holdb="holdb"),
        bench.place("bias", "bias", iref_cp="iref_cp", iref_dad="iref_dad", iref_vco="iref_vco", vmid="vmid"),
        "rload_cp vdd iref_cp 80k", "rload_dad vdd iref_dad 80k", "rload_vco vdd iref_vco 80k",
        *static_bits(1, ["share_en"], bench.vdd), *static_bits(0, ["hold"], bench.vdd), *static_bits(1, ["holdb"], bench.vdd),
        f"vshare share_src 0 pulse(0 {bench.vdd:.4f} 2n 100p 100p 1.6n 20n)", "rshare share_src share 50",
        f".ic v(pump)={vlock + 0.05:.4f} v(filt)={vlock:.4f} v(vctrl)={vlock:.4f} v(xlpf.zero)={vlock:.4f}",
        ".control", "set num_threads=1", "option method=trap",
        "tran 2p 5n 0 5p",
        f"meas tran tshare when v(share)={bench.vdd / 2:.4f} rise=1",
        f"meas tran tgate when v(xlpf.sw)={bench.vdd / 2:.4f} rise=1",
        "let delay = tgate - tshare", "print delay",
        ".endc",
    ]
    text = bench.run("share", "\n".join(lines))
    delay = values(text, "delay")[0]
    if not 0 < delay < 2e-9:
        raise BenchError(f"share delay came out {delay:.3g} s")
    return delay


def divider_delay(bench, band, vlock):
    """Median time from the ring's rising crossing to the divider's next rising edge."""
    lines = oscillator_lines(bench, band) + [
        ".ic v(outp)=0 v(outn)=1", ".option klu",
        ".control", "set num_threads=1", "option method=trap",
        f"alter vctl dc = {vlock:.4f}",
        "tran 30p 70n 0 30p",
        "wrdata divider.data v(outp) v(outn) v(div)",
        ".endc",
    ]
    bench.run("divider", "\n".join(lines))
    wave = waves.read_wrdata(bench.folder / "divider.data", ["outp", "outn", "div"])
    ring = waves.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0)
    divider = waves.crossings(wave["time"], wave["div"], bench.vdd / 2)
    divider = divider[divider > ring[2]]
    if divider.size < 2:
        raise BenchError(f"the divider gave {divider.size} edges in 70 ns")
    before = ring[np.searchsorted(ring, divider) - 1]
    return float(np.median(divider - before))


# q-dependent residual

def residual_curve(bench):
    """The pump and DAD bench's residual charge against q, from its own deck and post script.

    Until that deck exists the model gets no residual curve, and the count printed says so.
    """
    deck = ROOT / "benches/qsweep.sp"
    if not deck.is_file():
        return []
    body = re.sub(r"^\.end\s*$", "", deck.read_text().split("\n", 1)[1], flags=re.M)
    bench.run("qsweep", body, kit_cells=True, supplies=False)
    folder = bench.folder / "qsweep"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text((bench.folder / "qsweep.log").read_text(errors="replace"))
    done = subprocess.run([sys.executable, str(ROOT / "benches/qsweep_post.py")], cwd=ROOT, text=True,
                          capture_output=True, env={**os.environ, "SIGNOFF_DIR": str(folder)}, check=False)
    if done.returncode != 0:
        raise BenchError(f"the q sweep's post script failed: {done.stderr.strip()}")
    print(done.stdout, end="")
    path = folder / "qsweep_curve.txt"
    if not path.is_file():
        raise BenchError("the q sweep wrote no qsweep_curve.txt")
    data = np.loadtxt(path, ndmin=2, comments="#")
    if data.shape[1] != 2 or data.shape[0] < 17 or not np.all(np.isfinite(data)):
        raise BenchError("qsweep_curve.txt is not 17 or more rows of q and charge")
    return [tuple(row) for row in data]


def pump_samples(bench):
    header = bench.sample_header(SAMPLE_SEED)
    curves, _ = pump_curves(bench, "pump_samples", SAMPLES, header, ramp=True)
    return [(copy + 1, *row) for copy, *row in curves]


# noise

def kick_schedule(period, start):
    times = [start + (index * KICK_SPACING + index / KICKS) * period for index in range(KICKS)]
    points = ["0 0"]
    width = 20e-12
    peak = 2 * KICK_CHARGE / width
    for at in times:
        points += [f"{at * 1e12:.2f}p 0", f"{(at + width / 2) * 1e12:.2f}p {peak:.5e}", f"{(at + width) * 1e12:.2f}p 0"]
    return times, points


def ring_sensitivity(bench, band, vlock, fvco, fbare):
    """ISF of a ring node from charge kicks, bias points of one cycle, and the feed's FM gain.

    The divider is left out here for its cost; it adds a few percent to the ring node's load.
    The kicks are spaced by the period of this unloaded ring (fbare), so that each lands a
    24th of a cycle later than the one before.
    """
    period = 1 / fbare
    warm = 12 * period
    times, points = kick_schedule(period, warm)
    step_at = times[-1] + KICK_SPACING * period
    stop = step_at + 30 * period
    feed_step = 5e-6
    lines = oscillator_lines(bench, band, divider=False)
    lines[-2] = f"vctl vctl_src 0 dc {vlock:.4f}"
    names = [f"v({node})" for node in RING_NODES + ["xvco.ring"]]
    lines += [
        f"ikick 0 outp pwl({' '.join(points)})",
        f"ifeed 0 xvco.ring pwl(0 0 {step_at * 1e12:.1f}p 0 {(step_at + 50e-12) * 1e12:.1f}p {feed_step:.3e})",
        ".ic v(outp)=0 v(outn)=1",
        ".option klu",
        ".control", "set num_threads=1", "option method=trap",
        f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.4e} 0 {period / STEPS_PER_CYCLE:.4e}",
        f"wrdata isf.data {' '.join(names)}",
        ".endc",
    ]
    bench.run(f"isf_{fvco / 1e6:.0f}", "\n".join(lines))
    wave = waves.read_wrdata(bench.folder / "isf.data", RING_NODES + ["ring"])
    edges = waves.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0)
    phases, shifts = isfmeas.kick_shifts(edges, times, step_at)
    before = edges[(edges > step_at - 20 * period) & (edges < step_at - period)]
    after = edges[(edges > step_at + 10 * period)]
    gain = (isfmeas.frequency(after) - isfmeas.frequency(before)) / feed_step
    reference = edges[(edges > warm - 6 * period) & (edges < warm - period)]
    bias_times = reference[0] + (np.arange(BIAS_POINTS) / BIAS_POINTS) * (reference[1] - reference[0])
    bias = {node: np.interp(bias_times, wave["time"], wave[node]) for node in RING_NODES + ["ring"]}
    isf_rows = [(fvco, phase, shift / KICK_CHARGE) for phase, shift in zip(phases, shifts)]
    return isf_rows, gain, (np.arange(BIAS_POINTS) / BIAS_POINTS, bias)


def ring_noise(bench, band, vlock, fvco, bias_points):
    """Node noise current at each bias point of the cycle, and the feed's noise current."""
    phases, bias = bias_points
    lines = oscillator_lines(bench, band, divider=False)
    lines[-2] = f"vctl vctl_src 0 dc {vlock:.4f}"
    for index, node in enumerate(RING_NODES + ["xvco.ring"]):
        lines.append(f"vforce{index} {node} 0 dc {bias[RING_NODES[index] if index < 8 else 'ring'][0]:.5f}")
    lines += ["hnode sense_node 0 vforce0 1", "hfeed sense_feed 0 vforce8 1", NOISE_INPUT,
              ".control", "set num_threads=1"]
    plot = 0
    for point in range(len(phases)):
        for index, node in enumerate(RING_NODES + ["xvco.ring"]):
            key = RING_NODES[index] if index < 8 else "ring"
            lines.append(f"alter vforce{index} dc = {bias[key][point]:.5f}")
        plot += 1
        lines += [f"noise v(sense_node) vnoise {NOISE_SWEEP}", f"setplot noise{2 * plot - 1}",
                  f"wrdata ring_noise{point}.data onoise_spectrum"]
    plot += 1
    lines += [f"noise v(sense_feed) vnoise {NOISE_SWEEP}", f"setplot noise{2 * plot - 1}",
              "wrdata feed_noise.data onoise_spectrum"]
    lines.append(".endc")
    bench.run(f"ring_noise_{fvco / 1e6:.0f}", "\n".join(lines))
    node_rows = []
    for point, phase in enumerate(phases):
        for freq, density in isfmeas.read_spectrum(bench.folder / f"ring_noise{point}.data"):
            node_rows.append((fvco, phase, freq, density**2))
    feed_rows = [(fvco, freq, density**2) for freq, density in isfmeas.read_spectrum(bench.folder / "feed_noise.data")]
    return node_rows, feed_rows


def source_noise(bench, name, lines, sense):
    """Short-circuit noise current into the pump node from one block in a static state."""
    body = "\n".join(lines + [f"hsense sense 0 {sense} 1", NOISE_INPUT, ".control", "set num_threads=1",
                              f"noise v(sense) vnoise {NOISE_SWEEP}", "setplot noise1",
                              f"wrdata {name}.data onoise_spectrum", ".endc"])
    bench.run(name, body, kit_cells=True)
    return [(freq, density**2) for freq, density in isfmeas.read_spectrum(bench.folder / f"{name}.data")]


def pump_noise(bench, vlock):
    lines = [line for line in pump_lines(bench, 1)
             if not line.startswith(("vbit_up ", "vbit_upb ", "vbit_dn ", "vbit_dnb ", "vpump "))]
    lines += [f"vbit_up up_src 0 dc {bench.vdd:.4f}", "vbit_upb upb_src 0 dc 0",
              f"vbit_dn dn_src 0 dc {bench.vdd:.4f}", "vbit_dnb dnb_src 0 dc 0",
              f"vpump pump 0 dc {vlock:.4f}"]
    return source_noise(bench, "pump_noise", lines, "vmeas0")


def dad_noise(bench, vlock):
    lines = dad_lines(bench, vlock, 1)
    # q = 0 with every code 32: the inverted arrays 1 and 4 hold 31
    for array, code in ((1, 31), (2, 32), (3, 32), (4, 31)):
        lines = [line for line in lines if not any(line.startswith(f"vbit_{bit} ") for bit in array_bits(array))]
        for index, bit in enumerate(array_bits(array)):
            lines.append(f"vbit_{bit} {bit}_src 0 dc {bench.vdd * ((code >> (5 - index)) & 1):.4f}")
    return source_noise(bench, "dad_noise", lines, "vpump")


def pulse_width(bench, vlock):
    """Time the pump's up and dn are both on when ref and div rise together."""
    period = 1 / FREF
    edge = "pulse(0 {vdd} 5n 100p 100p 9.9n 20n)"
    lines = [
        bench.place("pfd", "pfd", ref="ref", div="div", en="en", force="force", up="up", upb="upb", dn="dn", dnb="dnb"),
        bench.place("bias", "bias", iref_cp="iref_cp", iref_dad="iref_dad", iref_vco="iref_vco", vmid="vmid"),
        "rload_dad vdd iref_dad 80k", "rload_vco vdd iref_vco 80k",
        bench.place("cp", "cp", up="up", upb="upb", dn="dn", dnb="dnb", pump="pump", iref="iref_cp",
                    **{name: name for name in UPDN_BITS}),
        *static_bits(NOMINAL_CODE, UPDN_BITS, bench.vdd),
        *static_bits(1, ["en"], bench.vdd), *static_bits(0, ["force"], bench.vdd),
        f"vpump pump 0 dc {vlock:.4f}",
        f"vref ref_src 0 {edge}", "rref ref_src ref 50",
        f"vdiv div_src 0 {edge}", "rdiv div_src div 50",
        ".control", "set num_threads=1", "option method=trap",
        f"tran 5p {2 * period:.4e} 0 20p",
        "meas tran upwidth trig v(up) val={vdd/2} rise=2 targ v(up) val={vdd/2} fall=2",
        "print upwidth",
        ".endc",
    ]
    text = bench.run("pulse", "\n".join(lines).replace("{vdd/2}", f"{bench.vdd / 2:.4f}"), kit_cells=True)
    return values(text, "upwidth")[0]


def reference_jitter(bench):
    """rms edge noise of the reference's kit buffer, from its noise at the crossing and its slew."""
    lines = [
        "xrefbuf ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
        "cref ref vss 10f",
        "vcrystal xtal 0 dc 0",
        "rcrystal xtal ref_in 50",
        "xedgebuf edge_in vss vss vdd vdd edge sky130_fd_sc_hd__buf_2",
        "cedge edge vss 10f",
        f"vedge edge_src 0 pulse(0 {bench.vdd:.4f} 1n 100p 100p 9.9n 20n)",
        "redge edge_src edge_in 50",
        NOISE_INPUT,
        ".control", "set num_threads=1",
        f"dc vcrystal 0 {bench.vdd:.4f} 0.002",
        f"meas dc vmid find v(xtal) when v(ref)={bench.vdd / 2:.4f}",
        "print vmid",
        "alter vcrystal dc = $&vmid",
        f"noise v(ref) vnoise {NOISE_SWEEP}", "setplot noise1",
        "wrdata refbuf_noise.data onoise_spectrum",
        "tran 1p 3n 0 2p",
        f"meas tran tlow when v(edge)={0.4 * bench.vdd:.4f} rise=1",
        f"meas tran thigh when v(edge)={0.6 * bench.vdd:.4f} rise=1",
        f"let slew = {0.2 * bench.vdd:.4f} / (thigh - tlow)",
        "print slew",
        ".endc",
    ]
    text = bench.run("refbuf", "\n".join(lines), kit_cells=True)
    noise = isfmeas.read_spectrum(bench.folder / "refbuf_noise.data")
    return isfmeas.rms(noise) / abs(values(text, "slew")[0])


def write_params(bench, path, record):
    lines = [f"corner {bench.corner}", paramfile.line("vdd", bench.vdd), paramfile.line("temp", bench.temp),
             paramfile.line("fref", FREF)]
    for key, rows in record.items():
        for row in rows:
            lines.append(paramfile.line(key, *row))
    path.write_text("\n".join(lines) + "\n")
    paramfile.read(path)


def main(full=True):
    """Every measurement for the model bench. full=False leaves out the pump's mismatch samples,
    the q sweep and the noise runs, so that the loop bench's phase step runs with nominal devices
    like the transistor loop it is compared with."""
    bench = Bench()
    record = {}

    rows, ratios, levels = tuning_curves(bench)
    record["osc"] = rows
    record["feed_ac"] = feed_response(bench, levels)
    for band, ratio in enumerate(ratios):
        print(f"divider_load_pct = {(ratio - 1) * 100:.2f}")
    for band in range(BANDS):
        chosen = [row for row in rows if row[0] == band]
        print(f"osc_band{band}_mhz_low = {chosen[0][2] / 1e6:.2f}")
        print(f"osc_band{band}_mhz_high = {chosen[-1][2] / 1e6:.2f}")
    _, vlock = lock_point(rows, 617.28e6)
    print(f"vctrl_617_v = {vlock:.4f}")

    curves, superposition = pump_curves(bench, "pump", 1)
    record["pump"] = [tuple(row) for _, *row in curves]
    print(f"pump_superposition_pct = {superposition * 100:.3f}")
    if full:
        record["pump_sample"] = pump_samples(bench)
    dad, offset, gains, superposition = dad_currents(bench, vlock)
    print(f"dad_superposition_pct = {superposition * 100:.3f}")
    record["dad"] = dad
    record["dad_offset"] = [(offset,)]
    record["dad_gain"] = gains
    cap, at_opening, at_closing = swing.measure(bench, vlock)
    record["window_cap"] = [(cap,)]
    record["window_charge"] = [(at_opening, at_closing)]
    print(f"window_cap_pf = {cap * 1e12:.4f}")
    print(f"window_charge_open_fc = {at_opening * 1e15:.3f}")
    print(f"window_charge_close_fc = {at_closing * 1e15:.3f}")
    offset_v, step_v = comparator(bench, vlock)
    record["cmp_offset"] = [(offset_v,)]
    record["cmp_step"] = [(step_v,)]
    for name, value in filter_values(bench, vlock).items():
        record[name] = [(value,)]
        print(f"filter_{name} = {value:.4g}")
    for name, value in hold_resistances(bench).items():
        record["hold_ron"] = record.get("hold_ron", []) + [(name, value)]
        print(f"hold_ron_{name}_ohm = {value:.1f}")
    record["share_delay"] = [(share_delay(bench, vlock),)]
    record["divider_delay"] = [(divider_delay(bench, lock_point(rows, 617.28e6)[0], vlock),)]
    print(f"share_delay_ps = {record['share_delay'][0][0] * 1e12:.1f}")
    print(f"divider_delay_ps = {record['divider_delay'][0][0] * 1e12:.1f}")
    record["pump_on"] = [(pulse_width(bench, vlock),)]
    record["pfd_reset_delay"] = record["pump_on"]
    if not full:
        path = bench.folder / "model_params.txt"
        write_params(bench, path, record)
        return path
    record["qres"] = residual_curve(bench)
    print(f"qsweep_points = {len(record['qres'])}")

    for key in ("isf", "ring_noise", "feed_gain", "feed_noise"):
        record[key] = []
    for fvco in NOISE_CHANNELS:
        band, vchannel = lock_point(rows, fvco)
        isf_rows, gain, bias_points = ring_sensitivity(bench, band, vchannel, fvco, fvco / ratios[band])
        node_rows, feed_rows = ring_noise(bench, band, vchannel, fvco, bias_points)
        record["isf"] += isf_rows
        record["ring_noise"] += node_rows
        record["feed_gain"].append((fvco, gain))
        record["feed_noise"] += feed_rows
        print(f"feed_gain_mhz_per_ua = {gain / 1e12:.4f}")
    record["pump_noise"] = pump_noise(bench, vlock)
    record["dad_noise"] = dad_noise(bench, vlock)
    reference = reference_jitter(bench)
    record["ref_jitter"] = [(reference,)]
    # The divider's clock receiver and the detector's two flops are each counted as one more edge
    # like the reference buffer's: frozen at its crossing, the divider needs over a minute to solve.
    record["divider_jitter"] = [(float(np.sqrt(3) * reference),)]

    path = bench.folder / "model_params.txt"
    write_params(bench, path, record)
    print(f"pump_on_ps = {record['pump_on'][0][0] * 1e12:.1f}")
    print(f"reference_edge_ps = {reference * 1e12:.3f}")
    print(f"divider_edge_ps = {record['divider_jitter'][0][0] * 1e12:.3f}")

    # the linear loop and the device noise at this corner; the model bench adds the quantization
    sys.path.insert(0, str(ROOT / "model"))
    import noise
    noise.main([str(path)])
    print(f"characterize_cpu_s = {child_cpu():.1f}")
    return path


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.MeasureError) as error:
        print(f"characterization failed: {error}", file=sys.stderr)
        sys.exit(1)
