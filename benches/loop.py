#!/usr/bin/env python3
"""Closed-loop bench: oscillator and pump at the corner, then the loop from a preset phase error."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllmeas import loop, waves  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
CHANNEL = 0                  # preset 0 of the co-simulation tops: N = 12.3456
N_DIV = 12 + 362388 / 2**20
F_TARGET = N_DIV * FREF
DIVIDER_LATENCY = 2          # p read at div edge j sets the period from edge j+1 to j+2
INITIAL_ERROR = -2e-9        # the divider edge starts 2 ns ahead of the reference
SETTLE_CYCLES = 160          # 3.2 us: settling, then two lock windows of 32 cycles
SHORT_CYCLES = 10
CORRECTION_CYCLES = 4
FILTER_CAPACITORS = {"c1": 298e-12, "pump": 5.4e-12, "vctrl": 1.1e-12}
WINDOW = (0.55, 1.25)
CURVE_POINTS = 7
MAX_STEP = "20p"

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|undefined parameter|could not find|unknown subckt", re.I | re.M)
CODES = [f"d{array}_{bit}" for array in range(1, 5) for bit in range(5, -1, -1)]
MODULUS = ["p4", "p3", "p2", "p1", "p0"]
VECTORS = ["ref", "div", "outp", "outn", "pump", "vctrl", *MODULUS, "win", *CODES, "c1"]
SETTLE_VECTORS = ["ref", "div", "pump", "vctrl", "c1"]


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    if not KIT_CELLS.is_file():
        raise BenchError(f"{KIT_CELLS} is missing")
    return {name: os.environ[name] for name in names}


def run_deck(folder, name, body, env):
    """Write and run one deck in the run folder; return its log text."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([
        f"{name} deck of the closed-loop bench",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{KIT_CELLS}"',
        body,
        ".end",
        "",
    ]))
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    found = ERROR_LINE.search(text)
    if done.returncode != 0 or found:
        why = found.group(0).strip() if found else f"exit {done.returncode}"
        raise BenchError(f"{deck.name} failed ({why}); see {log}")
    return text


def values(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"no value printed for {name}")
    numbers = [float(value) for value in found]
    if not all(np.isfinite(numbers)):
        raise BenchError(f"{name} is not finite")
    return numbers


def bits(value, names):
    width = len(names)
    return {name: (value >> (width - 1 - index)) & 1 for index, name in enumerate(names)}


def tie(node, level):
    """A constant bit from a kit tie cell."""
    high, low = (node, f"float_{node}") if level else (f"float_{node}", node)
    return f"xtie_{node} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1"


def ties(value, names):
    return [tie(name, level) for name, level in bits(value, names).items()]


SUPPLY = "vsupply vdd 0 {vdd}\nvground vss 0 0"


# oscillator with the divider and output buffer as its loads
def oscillator_deck(band, points):
    lines = [
        SUPPLY,
        "rctrl vset vctrl 10k",
        "vctrl vset 0 {vc}",
        "xbias iref_cp iref_dad iref_vco vmid vdd vss bias",
        "xvco vctrl b2 b1 b0 outp outn iref_vco vdd vss vco",
        "xmmd outp outn p4 p3 p2 p1 p0 div win vdd vss mmd",
        "xbuf outp outn clk_out vdd vss outbuf",
        "cload clk_out vss 50f",
        *ties(band, ["b2", "b1", "b0"]),
        *ties(12, MODULUS),
        ".param vc=0.9",
        "* start the ring off its balanced point",
        ".ic v(outp)=0 v(outn)=1",
        ".control",
        "set num_threads=1",
    ]
    for index, vctrl in enumerate(points):
        lines += [f"alterparam vc={vctrl:.4f}", "reset", f"tran 10p 50n 0 {MAX_STEP}",
                  "meas tran ta when v(outp)=v(outn) rise=4",
                  "meas tran tb when v(outp)=v(outn) rise=14",
                  f"let f{index} = 10 / (tb - ta)", f"print f{index}"]
    lines.append(".endc")
    return "\n".join(lines)


def frequencies(folder, name, band, points, env):
    text = run_deck(folder, name, oscillator_deck(band, points), env)
    return [values(text, f"f{index}")[0] for index in range(len(points))]


def measure_oscillator(folder, env):
    """Band for the channel, its tuning curve, the lock voltage and Kvco there."""
    mids = {}

    def mid(band):
        if band not in mids:
            mids[band] = frequencies(folder, f"band{band}", band, [0.9], env)[0]
        return mids[band]

    # bands rise with their code: bisect for the pair around the target
    low, high = 0, 7
    while high - low > 1:
        middle = (low + high) // 2
        if mid(middle) > F_TARGET:
            high = middle
        else:
            low = middle
    band = min((low, high), key=lambda code: abs(np.log(mid(code) / F_TARGET)))

    points = np.linspace(*WINDOW, CURVE_POINTS)
    curve = np.array(frequencies(folder, "curve", band, points, env))
    if not curve[0] < F_TARGET < curve[-1] or np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {band} tunes {curve[0]/1e6:.1f} to {curve[-1]/1e6:.1f} MHz, not across the channel")
    vctrl = float(np.interp(np.log(F_TARGET), np.log(curve), points))
    f_minus, f_plus = frequencies(folder, "slope", band, [vctrl - 0.02, vctrl + 0.02], env)
    kvco = (f_plus - f_minus) / 0.04
    vctrl += (F_TARGET - (f_plus + f_minus) / 2) / kvco
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "points": points, "curve": curve}


def measure_pump(folder, vctrl, env):
    """Up and down currents with the filter's node held at the lock voltage."""
    body = "\n".join([
        SUPPLY,
        "xbias iref_cp iref_dad iref_vco vmid vdd vss bias",
        "rvco vdd iref_vco 20k",
        "xcp up upb dn dnb pump iref_cp vdd vss cp",
        f"vpump pump 0 {vctrl:.4f}",
        ".param upv=0 dnv=0",
        "rup upsrc up 1k", "vup upsrc 0 {upv*vdd}",
        "rupb upbsrc upb 1k", "vupb upbsrc 0 {(1-upv)*vdd}",
        "rdn dnsrc dn 1k", "vdn dnsrc 0 {dnv*vdd}",
        "rdnb dnbsrc dnb 1k", "vdnb dnbsrc 0 {(1-dnv)*vdd}",
        ".control", "set num_threads=1",
        "alterparam upv=1", "alterparam dnv=0", "reset", "op", "let iup = i(vpump)", "print iup",
        "alterparam upv=0", "alterparam dnv=1", "reset", "op", "let idn = -i(vpump)", "print idn",
        ".endc",
    ])
    text = run_deck(folder, "pump", body, env)
    return values(text, "iup")[0], values(text, "idn")[0]


def logic_lines(library, outputs, clock, reset_until):
    """The div-domain logic through d_cosim; its analog-bound outputs drive kit buffers.

    clock is the analog node that clocks the logic, or None where the clock is already the
    digital node lclk.
    """
    analog = "chan2 chan1 chan0 dad_on reset_in" + (f" {clock}" if clock else "")
    digital = "lch2 lch1 lch0 ldad lrst" + (" lclk" if clock else "")
    names = " ".join(f"l{name}" for name in outputs)
    return [
        f"vreset reset_src 0 pwl(0 {{vdd}} {reset_until * 1e12:.1f}p {{vdd}} {reset_until * 1e12 + 100:.1f}p 0)",
        "rreset reset_src reset_in 1k",
        *ties(CHANNEL, ["chan2", "chan1", "chan0"]),
        tie("dad_on", 1),
        f"aadc [{analog}] [{digital}] to_logic",
        ".model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p",
        f"alogic [lch2 lch1 lch0 ldad lrst lclk] [{names}] divider_logic",
        f'.model divider_logic d_cosim simulation="./{library}" delay={{logic_delay}}',
    ]


def buffered(names):
    """dac_bridge to the kit buffers that the logic's output cells stand for."""
    return [
        "adac [" + " ".join(f"l{name}" for name in names) + "] [" + " ".join(f"a{name}" for name in names) + "] to_volts",
        ".model to_volts dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p",
        *[f"xbuf_{name} a{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1" for name in names],
    ]


def reference_lines(first_edges, stop):
    """The crystal reference through 50 ohm and a kit buffer.

    The divider's first period after power-up is short, so the reference's first two edges each
    follow one of the divider's first two edges by the same time error, and the reference runs at
    50 MHz from its second edge on. Without first_edges the reference stays low.
    """
    lines = ["* crystal reference through 50 ohm and a kit buffer"]
    if first_edges is None:
        lines.append("vcrystal xtal 0 0")
    else:
        first, second = first_edges
        edges = [first] + list(np.arange(second, stop + TREF, TREF))
        widths = [min(TREF / 2, (second - first) / 2)] + [TREF / 2] * (len(edges) - 1)
        points = ["0 0"]
        for edge, width in zip(edges, widths):
            for at, level in ((edge - 50e-12, "0"), (edge + 50e-12, "{vdd}"),
                              (edge + width - 50e-12, "{vdd}"), (edge + width + 50e-12, "0")):
                points.append(f"{at * 1e12:.1f}p {level}")
        lines.append("vcrystal xtal 0 pwl(" + " ".join(points) + ")")
    lines += ["rcrystal xtal ref_in 50", "xrefbuf ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_2"]
    return lines


def initial(vctrl, node_c1):
    return f".ic v(pump)={vctrl:.4f} v(vctrl)={vctrl:.4f} v({node_c1})={vctrl:.4f}"


def transistor_deck(osc, first_edges, stop, reset_until):
    codes = " ".join(CODES)
    saved = "v(ref) v(div) v(outp) v(outn) v(pump) v(vctrl) " + " ".join(f"v({name})" for name in [*MODULUS, "win", *CODES])
    c1 = "xcore.xfront.xlpf.zero"
    lines = [
        SUPPLY,
        *reference_lines(first_edges, stop),
        "* logic: div and reset in, modulus and DAD codes out",
        ".param logic_delay=600p",
        *logic_lines("cosim_div.so", MODULUS + CODES, "div", reset_until),
        *buffered(MODULUS + CODES),
        *ties(osc["band"], ["b2", "b1", "b0"]),
        *ties(16, ["g4", "g3", "g2", "g1", "g0"]),
        tie("hold", 0), tie("holdb", 1),
        f"xcore ref {' '.join(MODULUS)} {codes} g4 g3 g2 g1 g0 b2 b1 b0 hold holdb div win clk_out cmpq pump vctrl outp outn vdd vss pll_core",
        "cload clk_out vss 50f",
        f'.include "{ROOT}/circuits/pll_core.spice"',
        initial(osc["vctrl"], c1) + " v(outp)=0 v(outn)=1",
        f".save {saved} v({c1})",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.5e} 0 {MAX_STEP}",
        "let loop_steps = length(time)",
        "print loop_steps",
        f"wrdata loop.data {saved} v({c1})",
        ".endc",
    ]
    return "\n".join(lines)


def settle_deck(osc, first_edges, stop, reset_until, logic_delay):
    """The settling run: oscillator and divider behavioural, every other block transistors."""
    codes = " ".join(CODES)
    c1 = "xfront.xlpf.zero"
    control = " ".join(f"{point:.4f}" for point in osc["points"])
    frequency = " ".join(f"{value:.6e}" for value in osc["curve"])
    lines = [
        SUPPLY,
        *reference_lines(first_edges, stop),
        "* oscillator fitted to its own curve at this corner",
        "aosc vctrl lclk oscillator",
        f".model oscillator d_osc cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0"
        " rise_delay=1p fall_delay=1p",
        "rvco vdd iref_vco 20k",
        "* behavioural divider and the real logic",
        f".param logic_delay={logic_delay:.4e}",
        *logic_lines("cosim_settle.so", ["div", "win", *MODULUS, *CODES], None, reset_until),
        *buffered(["div", "win", *CODES]),
        *ties(16, ["g4", "g3", "g2", "g1", "g0"]),
        tie("hold", 0), tie("holdb", 1),
        f"xfront ref div win {codes} g4 g3 g2 g1 g0 hold holdb cmpq pump vctrl iref_vco vdd vss pll_front",
        "cw_vctrl vctrl vss 15f",
        f'.include "{ROOT}/circuits/pll_core.spice"',
        initial(osc["vctrl"], c1),
        f".save v(ref) v(div) v(pump) v(vctrl) v({c1})",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.5e} 0 1n",
        "let loop_steps = length(time)",
        "print loop_steps",
        f"wrdata settle.data v(ref) v(div) v(pump) v(vctrl) v({c1})",
        ".endc",
    ]
    return "\n".join(lines)


def start_times(folder, name, deck_for, data, vectors, vdd, env):
    """The divider's first two edges with the reference held off and the logic in reset.

    The run proper releases reset 1 ns after div first falls, and its reference edges follow the
    divider's first two edges by the initial error.
    """
    run_deck(folder, name, deck_for(None, 60e-9, 1.0), env)
    first = waves.read_wrdata(folder / data, vectors)
    rises = waves.crossings(first["time"], first["div"], vdd / 2)
    falls = waves.crossings(first["time"], first["div"], vdd / 2, rising=False)
    if rises.size < 2 or falls[falls > rises[0]].size == 0:
        raise BenchError(f"{name}: the divider gave fewer than two edges in 60 ns")
    return (rises[0] - INITIAL_ERROR, rises[1] - INITIAL_ERROR), falls[falls > rises[0]][0] + 1e-9


def moduli_at(run, edges, vdd):
    """The modulus on p[4:0] just before each divider edge."""
    result = []
    for edge in edges:
        index = max(np.searchsorted(run["time"], edge) - 1, 0)
        word = 0
        for name in MODULUS:
            level = run[name][index] / vdd
            if 0.2 < level < 0.8:
                raise BenchError(f"{name} at {level * vdd:.2f} V at a divider edge")
            word = 2 * word + int(level > 0.5)
        result.append(word)
    return np.array(result)


def transistor_figures(run, vdd, reset_until):
    t = run["time"]
    ref_edges = waves.crossings(t, run["ref"], vdd / 2)
    div_edges = waves.crossings(t, run["div"], vdd / 2)
    vco_edges = waves.crossings(t, run["outp"] - run["outn"], 0.0)

    # period j, from div edge j to j+1, runs at the modulus read at edge j - L + 1
    # only periods that the VCO edges span: the run may end just after a divider edge
    offset = DIVIDER_LATENCY - 1
    first = int(np.argmax(div_edges > reset_until)) + offset
    last = int(np.searchsorted(div_edges, vco_edges[-1], side="right"))
    moduli = moduli_at(run, div_edges, vdd)
    edges = div_edges[first:last]
    applied = moduli[first - offset:last - 1 - offset]
    count_errors, _ = loop.count_errors(vco_edges, edges, applied)

    errors, _ = loop.time_errors(ref_edges, div_edges, TREF)
    finite = np.nonzero(np.isfinite(errors))[0]
    if finite.size == 0 or ref_edges.size <= CORRECTION_CYCLES:
        raise BenchError("no paired reference and divider edges for the correction")
    # filter charge between quiet points 5 ns ahead of reference edges 0 and CORRECTION_CYCLES,
    # before each cycle's window and detector pulses
    start = np.searchsorted(t, ref_edges[0] - 5e-9)
    after = np.searchsorted(t, ref_edges[CORRECTION_CYCLES] - 5e-9)
    charge = sum(capacitance * (run[node][after] - run[node][start])
                 for node, capacitance in FILTER_CAPACITORS.items())

    # DAD codes must hold while a window is open
    after_reset = t > reset_until
    changes = np.concatenate([waves.crossings(t[after_reset], run[name][after_reset], vdd / 2, rising)
                              for name in CODES for rising in (True, False)])
    win_rises = waves.crossings(t, run["win"], vdd / 2)
    win_falls = waves.crossings(t, run["win"], vdd / 2, rising=False)
    code_changes = loop.changes_in_windows(changes, win_rises, win_falls)

    # retiming delay of the divider: from the VCO edge before each divider edge
    before = vco_edges[np.searchsorted(vco_edges, div_edges) - 1]
    return {
        "count_errors": count_errors,
        "periods_counted": applied.size,
        "initial_error": errors[finite[0]],
        "correction_sign": loop.correction_sign(errors[finite[0]], charge),
        "correction_charge": charge,
        "divider_delay": float(np.median(div_edges - before)),
        "code_changes_in_window": code_changes,
        "code_changes": changes.size,
        "ref_edges": ref_edges,
        "div_edges": div_edges,
    }


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    full = os.environ.get("LOOP_FULL") == "1"
    for library in ("cosim_div.so", "cosim_settle.so"):
        built = ROOT / "build/cosim" / library
        if not built.is_file():
            raise BenchError(f"{built} is missing: run make cosim first")
        link = folder / library
        link.unlink(missing_ok=True)
        link.symlink_to(built)

    osc = measure_oscillator(folder, env)
    icp_up, icp_dn = measure_pump(folder, osc["vctrl"], env)
    print(f"band = {osc['band']}")
    print(f"vctrl_lock = {osc['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {osc['kvco'] / 1e6:.2f}")
    print(f"kvco_per_v = {osc['kvco'] / F_TARGET:.4f}")
    print(f"icp_up_ua = {icp_up * 1e6:.3f}")
    print(f"icp_dn_ua = {icp_dn * 1e6:.3f}")

    # transistors: ten reference cycles from near lock, or the whole run
    def transistor(first_edges, stop, reset_until):
        return transistor_deck(osc, first_edges, stop, reset_until)

    first_edges, reset_until = start_times(folder, "start", transistor, "loop.data", VECTORS, vdd, env)
    cycles = SETTLE_CYCLES if full else SHORT_CYCLES
    started = time.time()
    text = run_deck(folder, "loop", transistor(first_edges, first_edges[1] + cycles * TREF, reset_until), env)
    minutes = (time.time() - started) / 60
    run = waves.read_wrdata(folder / "loop.data", VECTORS)
    figures = transistor_figures(run, vdd, reset_until)
    print(f"transistor_cycles = {cycles}")
    print(f"transistor_steps = {int(values(text, 'loop_steps')[-1])}")
    print(f"transistor_minutes = {minutes:.2f}")
    print(f"initial_error_ns = {figures['initial_error'] * 1e9:.3f}")
    print(f"correction_charge_fc = {figures['correction_charge'] * 1e15:.1f}")
    print(f"correction_sign = {figures['correction_sign']}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"periods_counted = {figures['periods_counted']}")
    print(f"divider_delay_ps = {figures['divider_delay'] * 1e12:.1f}")
    print(f"code_changes = {figures['code_changes']}")
    print(f"code_changes_in_window = {figures['code_changes_in_window']}")

    if full:
        state = loop.lock_state(figures["ref_edges"], figures["div_edges"], TREF)
        print("locked_from_transistors = 1")
    else:
        def settle(first_edges, stop, reset_until):
            return settle_deck(osc, first_edges, stop, reset_until, figures["divider_delay"])

        first_edges, reset_until = start_times(folder, "settle_start", settle, "settle.data", SETTLE_VECTORS, vdd, env)
        started = time.time()
        text = run_deck(folder, "settle", settle(first_edges, first_edges[1] + SETTLE_CYCLES * TREF, reset_until), env)
        print(f"settle_minutes = {(time.time() - started) / 60:.2f}")
        print(f"settle_steps = {int(values(text, 'loop_steps')[-1])}")
        settled = waves.read_wrdata(folder / "settle.data", SETTLE_VECTORS)
        ref_edges = waves.crossings(settled["time"], settled["ref"], vdd / 2)
        div_edges = waves.crossings(settled["time"], settled["div"], vdd / 2)
        state = loop.lock_state(ref_edges, div_edges, TREF)
        print("locked_from_transistors = 0")

    print(f"lock_mean_ps = {state['mean_last'] * 1e12:.1f}")
    print(f"lock_drift_ps = {(state['mean_last'] - state['mean_before']) * 1e12:.1f}")
    print(f"slips = {state['slips']}")
    print(f"locked = {state['locked']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
