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
from pllmeas import params as paramfile  # noqa: E402

sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import characterize  # noqa: E402
import run as model_run  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
CHANNEL = 0                  # preset 0 of the co-simulation tops: N = 12.3456
N_DIV = 12 + 362388 / 2**20
F_TARGET = N_DIV * FREF
INITIAL_ERROR = -2e-9        # the divider edge starts 2 ns ahead of the reference
SETTLE_CYCLES = 160          # 3.2 us: settling, then two lock windows of 32 cycles
SHORT_CYCLES = 10
CORRECTION_CYCLES = 4
QUIET_BEFORE = 8e-9          # before a reference edge: the last share has ended, the next window is shut
LOCK_CYCLES = 64
PRESETS = {"force": 0, "share_en": 1, "hold": 0, "holdb": 1}
SEARCH_LIMIT = 130e-9        # the divider's power-up periods are over well before this
REGULAR = 0.15               # a regular divider period lies within this fraction of the reference period
START_RUNS = (90e-9, 130e-9)
START_TOLERANCE = 50e-12
ENABLE_LEAD = 3e-9           # the detector is enabled this long before the divider edge it first sees
RESET_LAG = 1e-9
PARKED = 1.0                 # the placed sources switch at 1 s until the control script moves them
MID_CODE = 16
MAX_STEP = "32p"             # 50 steps a VCO period at 617.28 MHz
# ngspice drops trtol to 1 once XSPICE devices are present. At 3 the settling run took a third
# fewer steps and its divider edges stayed within 25 ps of trtol 1 over 30 cycles.
XSPICE_TRTOL = 3

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|undefined parameter|could not find|unknown subckt", re.I | re.M)
CODES = [f"d{array}_{bit}" for array in range(1, 5) for bit in range(5, -1, -1)]
MODULUS = ["p4", "p3", "p2", "p1", "p0"]
GAIN = ["g4", "g3", "g2", "g1", "g0"]
UPDN = ["updn4", "updn3", "updn2", "updn1", "updn0"]
OFFSET = ["ofs4", "ofs3", "ofs2", "ofs1", "ofs0"]
CURRENTS = ["up", "dn", "wing"]
VECTORS = ["ref", "div", "outp", "outn", "pump", "filt", "vctrl", *MODULUS, "win", "share", *CODES, "c1", *CURRENTS]
SETTLE_VECTORS = ["ref", "div", "share", "pump", "filt", "vctrl", "c1", *CURRENTS]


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


def presets():
    """Reference-domain codes held by tie cells: detector on, loop released, trims at mid scale."""
    return [*[tie(name, level) for name, level in PRESETS.items()],
            *ties(MID_CODE, GAIN), *ties(MID_CODE, UPDN), *ties(MID_CODE, OFFSET)]


def operating_point(path):
    """Band, lock voltage, tuning curve, Kvco and pump currents of the channel from the corner's
    characterization, read as the model reads them so that both runs start at the same point."""
    band, vctrl = model_run.step_start(path, F_TARGET)
    points, curve = model_run.oscillator_curves(path)[band].T
    params = paramfile.read(path)
    pump = np.array([row for row in params.table("pump") if row[0] == MID_CODE])
    if pump.shape[0] < 2:
        raise BenchError(f"{path}: no pump currents at code {MID_CODE}")
    order = np.argsort(pump[:, 1])
    return {
        "band": band,
        "vctrl": vctrl,
        "kvco": loop.curve_gain(points, curve, vctrl),
        "points": points,
        "curve": curve,
        "icp_up": float(np.interp(vctrl, pump[order, 1], pump[order, 2])),
        "icp_dn": float(np.interp(vctrl, pump[order, 1], pump[order, 3])),
        "capacitors": {"pump": params.value("cs"), "filt": params.value("c2"), "c1": params.value("c1"),
                       "vctrl": params.value("c3")},
    }


def logic_lines(library, outputs, clock, start):
    """The div-domain logic through d_cosim; its analog-bound outputs drive kit buffers.

    clock is the analog node that clocks the logic, or None where the clock is already the
    digital node lclk. The reset release is parked where start is None.
    """
    analog = "chan2 chan1 chan0 dad_on reset_in" + (f" {clock}" if clock else "")
    digital = "lch2 lch1 lch0 ldad lrst" + (" lclk" if clock else "")
    names = " ".join(f"l{name}" for name in outputs)
    return [
        reset_line(start),
        "rreset reset_src reset_in 1k",
        *ties(CHANNEL, ["chan2", "chan1", "chan0"]),
        tie("dad_on", 1),
        f"aadc [{analog}] [{digital}] to_logic",
        ".model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p",
        f"alogic [lch2 lch1 lch0 ldad lrst lclk] [{names}] divider_logic",
        f'.model divider_logic d_cosim simulation="./{library}" delay={{logic_delay}}',
    ]


def code_delay(names):
    """The logic's own clock-to-output delay on the codes.

    The settling run's cosim gives its divider outputs and the logic's codes one common delay, so
    without this the codes would reach the DAD as win falls, inside the DAD's switch delay, where
    the transistor run's logic steps them 0.6 ns later.
    """
    return [*[f"adelay_{name} l{name} m{name} logic_step" for name in names],
            ".model logic_step d_buffer rise_delay=600p fall_delay=600p input_load=1f"]


def buffered(names, delayed=()):
    """dac_bridge to the kit buffers that the logic's output cells stand for."""
    return [
        "adac [" + " ".join(f"{'m' if name in delayed else 'l'}{name}" for name in names) + "] ["
        + " ".join(f"a{name}" for name in names) + "] to_volts",
        ".model to_volts dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p",
        *[f"xbuf_{name} a{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1" for name in names],
    ]


def reset_line(start):
    if start is None:
        return f"vreset reset_src 0 pulse({{vdd}} 0 {PARKED} 100p 100p 1 2)"
    at = start["reset"] * 1e12
    return f"vreset reset_src 0 pwl(0 {{vdd}} {at:.1f}p {{vdd}} {at + 100:.1f}p 0)"


def reference_lines(start, stop):
    """The crystal reference through 50 ohm and a kit buffer, low until its first edge.

    Where start is None the source is a pulse parked at 1 s, for the control script to move.
    """
    lines = ["* crystal reference through 50 ohm and a kit buffer"]
    if start is None:
        lines.append(f"vcrystal xtal 0 pulse(0 {{vdd}} {PARKED} 100p 100p {TREF / 2 - 100e-12:.4e} {TREF:.4e})")
    else:
        points = ["0 0"]
        for edge in np.arange(start["reference"], stop + TREF, TREF):
            for at, level in ((edge - 50e-12, "0"), (edge + 50e-12, "{vdd}"),
                              (edge + TREF / 2 - 50e-12, "{vdd}"), (edge + TREF / 2 + 50e-12, "0")):
                points.append(f"{at * 1e12:.1f}p {level}")
        lines.append("vcrystal xtal 0 pwl(" + " ".join(points) + ")")
    lines += ["rcrystal xtal ref_in 50", "xrefbuf ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_2"]
    return lines


def enable_lines(start):
    """The detector enable, as the sequencer raises it: low until just before the first divider edge
    that the detector is to see, so the divider's power-up periods fire nothing into the filter."""
    if start is None:
        source = f"pulse(0 {{vdd}} {PARKED} 100p 100p 1 2)"
    else:
        at = start["enable"] * 1e12
        source = f"pwl(0 0 {at:.1f}p 0 {at + 100:.1f}p {{vdd}})"
    return [f"vpfden pfden_src 0 {source}", "xbuf_pfden pfden_src vss vss vdd vdd pfd_en sky130_fd_sc_hd__buf_1"]


def control_lines(vdd, cycles, max_step, data, vectors):
    """Run to the first regular divider period, place the start after it, and run on.

    The divider's first periods after power-up are irregular. The script stops at each divider
    edge and, once a period of the nominal length has passed, stops again as div falls. The next
    divider edge starts the run: the detector enable rises before it, the reference follows it by
    the initial error, and the logic leaves reset just after div falls, so no power-up period fires
    into the filter. The start edge is predicted from the last period, because the enable must rise
    before it, and the bench checks it against the recorded edge.

    ngspice gives a pulse moved by alter no breakpoints, so its edges are resolved only by the time
    step. Use this only in a deck whose maximum step is a fraction of the 100 ps edges.
    """
    half = vdd / 2
    limit = SEARCH_LIMIT + 2 * TREF + cycles * TREF
    crossing = ("time[n - 2] + (time[n - 1] - time[n - 2]) * (half - v(div)[n - 2])"
                " / (v(div)[n - 1] - v(div)[n - 2])")
    return [
        ".control",
        "set num_threads=1",
        f"set xtrtol={XSPICE_TRTOL}",
        "set numdgt=12",
        f"let half = {half:.4f}",
        "let previous = -1",
        "let period = 0",
        "let start_found = 0",
        f"stop when v(div) > {half:.4f}",
        f"tran 10p {limit:.5e} 0 {max_step}",
        "",
        "* divider edges until a regular period",
        "while start_found eq 0",
        "  let n = length(time)",
        f"  if time[n - 1] gt {SEARCH_LIMIT:.4e}",
        "    break",
        "  end",
        "  let rise = -1",
        "  if n gt 1",
        "    if v(div)[n - 2] lt half",
        f"      let rise = {crossing}",
        "    end",
        "  end",
        "  if previous gt 0",
        "    let period = rise - previous",
        f"    if abs(period - {TREF:.4e}) le {REGULAR * TREF:.4e}",
        "      let start_found = 1",
        "    end",
        "  end",
        "  let previous = rise",
        "  delete all",
        f"  stop when v(div) < {half:.4f}",
        "  resume",
        "  if start_found eq 0",
        "    delete all",
        f"    stop when v(div) > {half:.4f}",
        "    resume",
        "  end",
        "end",
        "",
        "* reference, enable and reset after the next edge",
        "if start_found eq 1",
        "  let n = length(time)",
        f"  let fall = {crossing}",
        "  let start_edge = previous + period",
        f"  let start_reference = start_edge + {-INITIAL_ERROR:.4e}",
        f"  let start_enable = start_edge - {ENABLE_LEAD:.4e}",
        f"  let start_reset = fall + period + {RESET_LAG:.4e}",
        f"  let start_finish = start_reference + {cycles * TREF:.6e}",
        "  let crystal_delay = start_reference - 50p",
        f"  alter @vcrystal[pulse] = [ 0 {vdd} $&crystal_delay 100p 100p {TREF / 2 - 100e-12:.4e} {TREF:.4e} ]",
        f"  alter @vpfden[pulse] = [ 0 {vdd} $&start_enable 100p 100p 1 2 ]",
        f"  alter @vreset[pulse] = [ {vdd} 0 $&start_reset 100p 100p 1 2 ]",
        "  print start_edge start_enable start_reference start_reset start_finish",
        "  delete all",
        "  stop when time > $&start_finish",
        "  resume",
        "end",
        "print start_found",
        "let loop_steps = length(time)",
        "print loop_steps",
        f"wrdata {data} {vectors}",
        ".endc",
    ]


def initial(vctrl, nodes):
    return ".ic " + " ".join(f"v({node})={vctrl:.4f}" for node in nodes)


def saved(prefix, names, inner):
    """Node names for .save and wrdata: the block-internal ones carry the instance path."""
    paths = {"c1": f"{prefix}xlpf.zero", "up": f"{prefix}up", "dn": f"{prefix}dn", "wing": f"{prefix}wing"}
    return " ".join(f"v({paths[name] if name in inner else name})" for name in names)


def transistor_deck(osc, cycles, vdd):
    codes = " ".join(CODES)
    prefix = "xcore.xfront."
    vectors = saved(prefix, VECTORS, ("c1", "up", "dn", "wing"))
    lines = [
        SUPPLY,
        *reference_lines(None, None),
        *enable_lines(None),
        "* logic: div and reset in, modulus and DAD codes out",
        ".param logic_delay=600p",
        *logic_lines("cosim_div.so", MODULUS + CODES, "div", None),
        *buffered(MODULUS + CODES),
        *ties(osc["band"], ["b2", "b1", "b0"]),
        *presets(),
        f"xcore ref {' '.join(MODULUS)} {codes} {' '.join(GAIN)} b2 b1 b0 pfd_en force {' '.join(UPDN)}"
        f" {' '.join(OFFSET)} share_en hold holdb div win share clk_out cmpq pump filt vctrl outp outn vdd vss pll_core",
        "cload clk_out vss 50f",
        "ccmpq cmpq vss 2f",
        f'.include "{ROOT}/circuits/pll_core.spice"',
        initial(osc["vctrl"], ["pump", "filt", "vctrl", f"{prefix}xlpf.zero"]) + " v(outp)=0 v(outn)=1",
        f".save {vectors}",
        ".option klu",
        *control_lines(vdd, cycles, MAX_STEP, "loop.data", vectors),
    ]
    return "\n".join(lines)


def settle_deck(osc, start, stop, logic_delay):
    """The settling run: oscillator and divider behavioural, every other block transistors."""
    codes = " ".join(CODES)
    prefix = "xfront."
    vectors = saved(prefix, SETTLE_VECTORS, ("c1", "up", "dn", "wing"))
    control = " ".join(f"{point:.4f}" for point in osc["points"])
    frequency = " ".join(f"{value:.6e}" for value in osc["curve"])
    lines = [
        SUPPLY,
        *reference_lines(start, stop),
        *enable_lines(start),
        "* oscillator fitted to its own curve at this corner",
        "aosc vctrl lclk oscillator",
        f".model oscillator d_osc cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0"
        " rise_delay=1p fall_delay=1p",
        "rvco vdd iref_vco 20k",
        "* behavioural divider and the real logic",
        f".param logic_delay={logic_delay:.4e}",
        *logic_lines("cosim_settle.so", ["div", "win", "share", *MODULUS, *CODES], None, start),
        *code_delay(CODES),
        *buffered(["div", "win", "share", *CODES], CODES),
        *presets(),
        f"xfront ref div win share {codes} {' '.join(GAIN)} pfd_en force {' '.join(UPDN)} {' '.join(OFFSET)}"
        " share_en hold holdb cmpq pump filt vctrl iref_vco vdd vss pll_front",
        "cw_vctrl vctrl vss 15f",
        "ccmpq cmpq vss 2f",
        f'.include "{ROOT}/circuits/pll_core.spice"',
        initial(osc["vctrl"], ["pump", "filt", "vctrl", f"{prefix}xlpf.zero"]),
        f".save {vectors}",
        ".option klu",
        ".control",
        "set num_threads=1",
        f"set xtrtol={XSPICE_TRTOL}",
        f"tran 10p {stop:.5e} 0 1n",
        "let loop_steps = length(time)",
        "print loop_steps",
        f"wrdata settle.data {vectors}",
        ".endc",
    ]
    return "\n".join(lines)


def start_times(folder, name, deck_for, data, vectors, vdd, env):
    """Reset release, detector enable and the reference's first edge, from a run with the
    reference held off and the logic in reset.

    The divider's first periods after power-up are irregular. The run proper therefore starts at
    the first divider edge between two periods of the nominal length: the detector is enabled just
    before it, the reference follows it by the initial error, and the logic leaves reset 1 ns after
    div falls, so that the edges up to the next one are the same as in this run. The longer run
    is made only when the power-up periods outlast the short one.
    """
    for stop in START_RUNS:
        run_deck(folder, name, deck_for(None, stop), env)
        first = waves.read_wrdata(folder / data, vectors)
        rises = waves.crossings(first["time"], first["div"], vdd / 2)
        falls = waves.crossings(first["time"], first["div"], vdd / 2, rising=False)
        try:
            edge = loop.first_regular_edge(rises, N_DIV / F_TARGET)
        except waves.MeasureError:
            continue
        if falls[falls > edge].size:
            reset = falls[falls > edge][0] + RESET_LAG
            return {"reset": reset, "enable": edge - ENABLE_LEAD, "reference": edge - INITIAL_ERROR}
    raise BenchError(f"{name}: no divider edge between two periods of the nominal length in "
                     f"{START_RUNS[-1] * 1e9:.0f} ns")


def placed_run(folder, name, deck, data, vectors, vdd, env):
    """Run a deck with its start placed by the control script; return the log text, the start
    times and the record up to the run's end."""
    text = run_deck(folder, name, deck, env)
    if loop.printed_values(text, "start_found")[-1] != 1:
        raise BenchError(f"{name}: no divider period of the nominal length in {SEARCH_LIMIT * 1e9:.0f} ns")
    start = {key: loop.printed_values(text, f"start_{key}")[-1]
             for key in ("edge", "enable", "reference", "reset", "finish")}
    run = waves.read_wrdata(folder / data, vectors)
    kept = run["time"] <= start["finish"]
    run = {key: values[kept] for key, values in run.items()}
    rises = waves.crossings(run["time"], run["div"], vdd / 2)
    start["edge"] = loop.start_edge(rises, start["edge"], TREF, START_TOLERANCE)
    return text, start, run


def clearance(run, vdd, after):
    """Share clearance in a run, from share intervals that start after the given time."""
    shares = loop.high_intervals(run["time"], run["share"], vdd / 2)
    currents = loop.current_intervals(run, vdd, CURRENTS)
    return loop.share_clearance(shares, currents, after)


def link_libraries(folder):
    for library in ("cosim_div.so", "cosim_settle.so"):
        built = ROOT / "build/cosim" / library
        if not built.is_file():
            raise BenchError(f"{built} is missing: run make cosim first")
        link = folder / library
        link.unlink(missing_ok=True)
        link.symlink_to(built)


def cpu_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    full = os.environ.get("LOOP_FULL") == "1"
    latency = loop.read_latency(ROOT / "rtl/pll_pkg.sv")
    link_libraries(folder)

    # blocks at this corner, once for the preset, the settling run's oscillator and the model
    used = cpu_minutes()
    params = characterize.main(full=False)
    osc = operating_point(params)
    print(f"characterization_cpu_minutes = {cpu_minutes() - used:.2f}")
    print(f"band = {osc['band']}")
    print(f"vctrl_lock = {osc['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {osc['kvco'] / 1e6:.2f}")
    print(f"kvco_per_v = {osc['kvco'] / F_TARGET:.4f}")
    print(f"icp_up_ua = {osc['icp_up'] * 1e6:.3f}")
    print(f"icp_dn_ua = {osc['icp_dn'] * 1e6:.3f}")

    # transistors: ten reference cycles from near lock, or the whole run
    cycles = SETTLE_CYCLES if full else SHORT_CYCLES
    started, used = time.time(), cpu_minutes()
    text, start, run = placed_run(folder, "loop", transistor_deck(osc, cycles, vdd), "loop.data", VECTORS, vdd, env)
    minutes = (time.time() - started) / 60
    print(f"transistor_cpu_minutes = {cpu_minutes() - used:.2f}")
    figures = loop.transistor_figures(run, vdd, TREF, start["reset"], latency, osc["capacitors"], CODES, MODULUS,
                                      CORRECTION_CYCLES, QUIET_BEFORE)
    print(f"transistor_cycles = {cycles}")
    print(f"transistor_steps = {int(loop.printed_values(text, 'loop_steps')[-1])}")
    print(f"transistor_minutes = {minutes:.2f}")
    print(f"transistor_start_ns = {start['edge'] * 1e9:.3f}")
    print(f"initial_error_ns = {figures['initial_error'] * 1e9:.3f}")
    print(f"correction_charge_fc = {figures['correction_charge'] * 1e15:.1f}")
    print(f"correction_sign = {figures['correction_sign']}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"periods_counted = {figures['periods_counted']}")
    print(f"divider_delay_ps = {figures['divider_delay'] * 1e12:.1f}")
    print(f"code_changes = {figures['code_changes']}")
    print(f"code_changes_in_window = {figures['code_changes_in_window']}")
    print(f"transistor_share_clearance_ns = {clearance(run, vdd, start['enable'] + ENABLE_LEAD) * 1e9:.3f}")

    if full:
        ref_edges, div_edges, settled = figures["ref_edges"], figures["div_edges"], run
        print("locked_from_transistors = 1")
    else:
        def settle(start, stop):
            return settle_deck(osc, start, stop, figures["divider_delay"])

        used = cpu_minutes()
        start = start_times(folder, "settle_start", settle, "settle.data", SETTLE_VECTORS, vdd, env)
        started = time.time()
        text = run_deck(folder, "settle", settle(start, start["reference"] + SETTLE_CYCLES * TREF), env)
        print(f"settle_minutes = {(time.time() - started) / 60:.2f}")
        print(f"settle_cpu_minutes = {cpu_minutes() - used:.2f}")
        print(f"settle_steps = {int(loop.printed_values(text, 'loop_steps')[-1])}")
        settled = waves.read_wrdata(folder / "settle.data", SETTLE_VECTORS)
        ref_edges = waves.crossings(settled["time"], settled["ref"], vdd / 2)
        div_edges = waves.crossings(settled["time"], settled["div"], vdd / 2)
        print("locked_from_transistors = 0")

    state = loop.lock_state(ref_edges, div_edges, TREF)
    print(f"lock_mean_ps = {state['mean_last'] * 1e12:.1f}")
    print(f"lock_drift_ps = {(state['mean_last'] - state['mean_before']) * 1e12:.1f}")
    print(f"slips = {state['slips']}")
    print(f"locked = {state['locked']}")
    if ref_edges.size < LOCK_CYCLES:
        raise BenchError("the run is shorter than the lock windows")
    print(f"share_clearance_ns = {clearance(settled, vdd, ref_edges[-LOCK_CYCLES]) * 1e9:.3f}")

    # the loop model on the same phase step from the same preset
    model = model_run.phase_step(params, folder / "model", osc["band"], osc["vctrl"])
    transistors = loop.step_response(ref_edges, div_edges, TREF)
    for (at, model_mean), (_, loop_mean) in zip(loop.step_means(*model), loop.step_means(*transistors)):
        print(f"model_step_{at * 1e9:.0f}ns_ns = {model_mean * 1e9:.3f}")
        print(f"loop_step_{at * 1e9:.0f}ns_ns = {loop_mean * 1e9:.3f}")
    print(f"model_error_pct = {loop.model_error_pct(model, transistors, INITIAL_ERROR):.2f}")
    print(f"loop_cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.MeasureError, characterize.BenchError, model_run.RunError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
