#!/usr/bin/env python3
import argparse
import inspect
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import measure  # noqa: E402
from model.deck import DeckError, fill_deck  # noqa: E402
from model.waves import WaveformError, read_waves  # noqa: E402
import vco  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
RATIO = 16
ICP_CODE = 4

# 800 MHz sits in band 1 to 4 at every corner, so the fastest six will do here.
SEARCH_BANDS = list(range(6))
CONTROL_POINTS = [0.6, 0.9, 1.2]
CONTROL_MID = 0.9

# The lines load ph0 and draw their power in these runs, and sit at static
# codes near their lock at 1.25 ns with the threshold out. The codes are the
# lock of the line deck's lock case at each corner, which has threshold code 2
# in and so sits some 4% long.
LINE_LOCK = {"tt": (1, 100), "ss_1v71_125c": (0, 128), "ff_1v89_m40c": (2, 74)}
LINE_THRESHOLD = 2

DECK_TOP = ROOT / "benches" / "loop_top.sp"
DECK_SETTLING = ROOT / "benches" / "loop_settling.sp"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "wale_lock_cosim.so"
VCO_MODEL = ROOT / "build" / "va" / "wale_vco_behav.osdi"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Charge per cycle is read off the filter capacitors, so these follow wale_lpf.
C1 = 40e-12
C2 = 0.8e-12

# RUNS
RELEASE = 5e-9
TOP_RELEASE = 5e-9
STEPS = 50                         # a ring cycle, open-loop and in-lock runs
SETTLING_MAX_STEP = 100e-12        # the behavioural ring bounds its step to its own edges
SETTLING_PHASE_ERROR = 2e-9
SETTLING_TIME = 2.2e-6             # the row's 2 us and the final cycles
SETTLED_TOLERANCE = 50e-12
FINAL_CYCLES = 10
OPEN_LOOP_TIME = 45e-9             # from release
OPEN_LOOP_WINDOW = 10e-9
SIGN_START_ERROR = -300e-12        # reference 300 ps late
SIGN_STEP = 400e-12
SIGN_CYCLES = 12
SIGN_MIN_CYCLES = 5
QUIET_LEAD = 3
QUIET_CYCLES = 8
QUIET_MAX_DRIFT = 0.5e-12          # a cycle, beyond which the quiet run is not in lock
FULL_TIME = 1.5e-6

# The loop removes half the error or more each cycle, so one step gives no
# more than three or four judged cycles. The reference steps back and forth
# every three cycles to give six of each sign.
SIGN_STEPS = [(3, -SIGN_STEP), (6, SIGN_STEP), (9, -SIGN_STEP)]

# A cycle is judged only when its phase error is clearly away from the settled
# offset, because pump mismatch parks the loop some picoseconds off zero where
# the net charge is zero.
SIGN_MIN_ERROR = 20e-12
STEP_NAMES = ("first", "second", "third")

# The top's outputs and the tile load are seeded with the inner nodes. Left
# out, they started at zero and the operating point at ff_1v89_m40c took some
# 1150 gmin-stepping iterations against 7 with them. Nets driven by a source
# stay out, as KLU takes no .nodeset on them.
DEVICE_NETS = {"ref_clk", "fb_clk", "clk_tile", "tile_clock", "wide", "seen_a", "seen_b", "stretch"}

FAILED_RUN = re.compile(r"^(Error|ERROR)|simulation aborted|Timestep too small", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VTILE", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vtile": float(os.environ["SIGNOFF_VTILE"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# DECKS AND RUNS

def deck_in(template, folder, values, env):
    tokens = {"$SIGNOFF_HEADER": env["header"], "$SIGNOFF_NETLIST": env["netlist"],
              "$COSIM_LIBRARY": env["dir"] / COSIM_LIBRARY.name, "$ROOT": ROOT}
    return fill_deck(template, folder / template.name, values, tokens)


def kit_cell(name, target):
    """Copy one standard cell's subcircuit out of the kit's netlist."""
    match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(name), KIT_CELLS.read_text(), re.M | re.S)
    if not match:
        raise BenchError("%s not found in %s" % (name, KIT_CELLS))
    target.write_text(match.group(0) + "\n")


def start(deck):
    log = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    return deck, process, log


def finish(run, stop):
    """Waits for a run and returns its waveforms and CPU seconds."""
    deck, process, log = run
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    text = deck.with_suffix(".log").read_text(errors="replace")
    if process.returncode != 0 or FAILED_RUN.search(text):
        raise BenchError("ngspice failed on %s, see %s" % (deck, deck.with_suffix(".log")))
    try:
        waves = read_waves(deck.parent / "waves.dat")
    except WaveformError as error:
        raise BenchError(str(error)) from None
    measure.record_complete(waves["time"], stop)
    return waves, usage.ru_utime + usage.ru_stime


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# OPEN LOOP AND FIT

def open_loop_figures(waves, vdd, ref_delay):
    """Ring frequency in the top, the divider's delay from ph0, its first edge, the receiver delay."""
    osc = edges(waves, "v(xtop.ph0)", vdd)
    fb = edges(waves, "v(fb_clk)", vdd)
    ref = edges(waves, "v(ref_clk)", vdd)
    if len(osc) < 3 * OPEN_LOOP_WINDOW * RATIO * F_REF or len(fb) < 1 or len(ref) < 1:
        raise BenchError("open-loop run shows no steady ring, no fb_clk or no ref_clk edge")

    # The ring still speeds up by a few tenths of a percent after its start
    # (a time constant near 15 ns in the bias and V-to-I), so its frequency is
    # carried to the settled value.
    frequency, last = measure.settled_frequency(osc, OPEN_LOOP_WINDOW)
    before = osc[osc < fb[0]]
    return {"frequency": frequency, "frequency_last": last, "divider_delay": float(fb[0] - before[-1]),
            "first_fb": float(fb[0]), "refbuf_delay": float(ref[0] - ref_delay)}


def fit_vco(table, band, vpreset, frequency_top):
    """Fit of the chosen band around the preset, moved to the ring's frequency in the top."""
    slope = np.polyfit(CONTROL_POINTS, np.asarray(table[band]) * 1e6, 2)
    gain = np.polyval(np.polyder(slope), vpreset)

    # The top loads the ring a little differently from the vco bench, so the
    # preset moves by the frequency error over the local gain.
    vmid = vpreset + (RATIO * F_REF - frequency_top) / gain
    return {"f0": RATIO * F_REF, "kvco_rel": gain / (RATIO * F_REF), "vmid": vmid}


def ladder_taps(vdd):
    """Preset tap voltages of wale_lpf by code, 4/18 to 14/18 of vdda."""
    return [(4 + min(code, 10)) / 18 * vdd for code in range(16)]


# SETTLING RUN

def settling_values(env, fit, code, tap, folder):
    f_start = fit["f0"] * (1 + fit["kvco_rel"] * (tap - fit["vmid"]))

    # The behavioural ring rises at (k + 1/4) / f, and the divider's first edge
    # comes on the 16th ring edge after reset, plus its delay and half its
    # bridge edge. The reference is placed so that ref_clk leads by the error.
    first_ring = (np.ceil((RELEASE + 70e-12) * f_start - 0.25) + 0.25) / f_start
    first_fb = first_ring + (RATIO - 1) / f_start + fit["divider_delay"] + 30e-12

    # States 0 to 15 divide by 16 with fb_clk high for the first eight. Reset
    # enters a first pass (16 to 31) with fb_clk low, so the first rising edge
    # comes on the 16th ring edge after rst_n rises, as in wale_div, and the
    # PFD sees no feedback edge at the start.
    lines = ["* divide by %d" % RATIO]
    for state in range(2 * RATIO):
        following = (state + 1) % RATIO if state < RATIO else (state + 1 if state < 2 * RATIO - 1 else 0)
        lines.append("%d %s 0 -> %d" % (state, "1s" if state < RATIO // 2 else "0s", following))
        lines.append("1 -> %d" % following)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "divider.states").write_text("\n".join(lines) + "\n")

    return {"ratio": RATIO, "icp": ICP_CODE, "vpreset": code,
            "ref_delay": first_fb - SETTLING_PHASE_ERROR - fit["refbuf_delay"], "release": RELEASE,
            "f0": fit["f0"], "kvco_rel": fit["kvco_rel"], "vmid": fit["vmid"],
            "divider_delay": fit["divider_delay"], "max_step": SETTLING_MAX_STEP, "stop": SETTLING_TIME}


def settling_figures(waves, vdd):
    ref = edges(waves, "v(ref_clk)", vdd)
    errors = measure.phase_errors(ref, edges(waves, "v(fb_clk)", vdd))
    locked, final = measure.settled_lock_time_us(waves["time"], waves["v(lock)"], vdd, ref, errors,
                                                 SETTLED_TOLERANCE, FINAL_CYCLES, SETTLING_TIME)
    return {"lock_time_us": locked, "settling_start_error_ns": errors[0] * 1e9,
            "settling_final_error_ps": final * 1e12, "settling_vctrl": float(waves["v(vctrl)"][-1]),
            "settling_lol_at_end": int(waves["v(lol)"][-1] > vdd / 2)}


# IN-LOCK RUNS

def line_values(corner):
    if corner not in LINE_LOCK:
        raise BenchError("no line codes for corner %s" % corner)
    length, fine = LINE_LOCK[corner]
    return {"len_a": length, "fine_a": fine, "len_b": length, "fine_b": fine, "thr": LINE_THRESHOLD}


def top_values(band, ref_delay, stop, vctrl_start, c1_start, lines, steps=(), held=0):
    """Deck values of the whole transistor deck, with up to three reference steps given as (cycle, seconds)."""
    if len(steps) > len(STEP_NAMES):
        raise BenchError("the deck takes at most %d reference steps" % len(STEP_NAMES))
    values = {"ratio": RATIO, "band": band, "icp": ICP_CODE, "vpreset": 0, "preset": 0,
              "ref_delay": ref_delay, "release": TOP_RELEASE,
              "held": held, "vctrl_start": vctrl_start, "c1_start": c1_start,
              "max_step": 1 / (RATIO * F_REF) / STEPS, "stop": stop}
    values.update(lines)

    # Unused steps are zero, one cycle apart, so every source has pulses.
    cycle = 0
    for k, name in enumerate(STEP_NAMES):
        following, size = steps[k] if k < len(steps) else (cycle + 1, 0.0)
        if int(following) != following or following <= cycle:
            raise BenchError("reference steps must come at rising whole cycles, not %r" % (list(steps),))
        cycle = int(following)
        values.update({name + "_cycle": cycle, name + "_step": size})
    return values


def operating_point(log, target, held):
    """Writes the whole deck's first solution, less the nodes held by .ic, as .nodeset lines."""
    text = log.read_text(errors="replace")
    if "Initial Transient Solution" not in text:
        raise BenchError("%s has no initial transient solution" % log)
    table = text.split("Initial Transient Solution", 1)[1].split("No. of Data Rows", 1)[0]
    lines = [".nodeset v(%s)=%s" % (name, value)
             for name, value in re.findall(r"^([^\s#]+)\s+(\S+)$", table, re.M)
             if (name.startswith(("xtop.", "xload.")) or name in DEVICE_NETS) and name not in held]
    if len(lines) < 100:
        raise BenchError("%s gives only %d node voltages" % (log, len(lines)))
    target.write_text("* operating point of the open-loop run\n" + "\n".join(lines) + "\n")


def cycle_edges(waves, vdd, first, cycles):
    ref = edges(waves, "v(ref_clk)", vdd)[first:first + cycles + 1]
    if len(ref) < cycles + 1:
        raise BenchError("%d reference edges from edge %d, %d needed" % (len(ref), first, cycles + 1))
    return ref


def quiet_figures(env, waves, divider_delay):
    """Spur, period deviation, power, drift and charge over the measured cycles of the quiet run.

    The spur, period deviation and power come apart from the rest, under
    "in_lock", as they stand only for a run shown in lock.
    """
    vdd = env["vdd"]
    t = waves["time"]
    ref = cycle_edges(waves, vdd, QUIET_LEAD, QUIET_CYCLES)
    t0, t1 = ref[0], ref[-1]

    # Every tile clock edge of exactly the measured reference cycles
    out = edges(waves, "v(clk_tile)", vdd)
    first = int(np.searchsorted(out, t0))
    tile = out[first:first + RATIO * QUIET_CYCLES + 1]
    if len(tile) < RATIO * QUIET_CYCLES + 1:
        raise BenchError("%d clk_tile edges in the measured cycles, %d needed" % (len(tile), RATIO * QUIET_CYCLES + 1))

    errors = measure.phase_errors(ref, edges(waves, "v(fb_clk)", vdd))
    charge = measure.cycle_charge(t, waves["v(xtop.xlpf.c1top)"], waves["v(xtop.vctrl)"], ref[:-1], C1, C2)
    half_rate, rest = measure.half_rate_split(tile)

    # The spur is quoted to 1 dB, since the simulator's numerical floor moves
    # it by a few dB at this level.
    return {
        "in_lock": {
            "spur_dbc": round(measure.spur_dbc(tile, F_REF)),
            "period_pp_ps": measure.period_pp_ps(tile),
            "power_mw": (measure.power_mw(t, waves["i(vdda)"], vdd, t0, t1)
                         + measure.power_mw(t, waves["i(vtile)"], env["vtile"], t0, t1)),
        },
        "period_half_rate_pp_ps": half_rate,
        "period_pp_without_half_rate_ps": rest,
        "period_ns": float(np.mean(measure.periods(tile)) * 1e9),
        "quiet_drift_ps_per_cycle": measure.phase_drift(errors) * 1e12,
        "quiet_charge_fc": float(np.mean(charge)) * 1e15,
        "quiet_count_errors": measure.count_errors(ref, edges(waves, "v(xtop.ph0)", vdd), RATIO, lead=divider_delay),
        "errors": errors,
    }


def sign_figures(waves, vdd, offset, divider_delay):
    """Count and sign of the correction over every cycle of the sign run."""
    ref = cycle_edges(waves, vdd, 0, SIGN_CYCLES)
    errors = measure.phase_errors(ref[:-1], edges(waves, "v(fb_clk)", vdd))
    charge = measure.cycle_charge(waves["time"], waves["v(xtop.xlpf.c1top)"], waves["v(xtop.vctrl)"], ref[:-1], C1, C2)
    wrong, late, early = measure.sign_check(errors - offset, charge, SIGN_MIN_ERROR)
    return {
        "sign_errors": wrong,
        "sign_cycles_up": late,
        "sign_cycles_down": early,
        "sign_count_errors": measure.count_errors(ref, edges(waves, "v(xtop.ph0)", vdd), RATIO, lead=divider_delay),
        "sign_start_error_ps": errors[0] * 1e12,
        "errors": errors,
    }


# LOOP MODEL
# The event-driven model, fitted to the block decks at this corner, gives the
# quiet run's start and the phase step to compare with. Without it the quiet
# run starts from the open-loop preset and model_agreement has no figure.

def fitted_model(failures, table):
    try:
        from model import blocks, loop_model
    except ImportError as error:
        failures.append("no loop model (%s), so model_agreement has no figure" % error)
        print(failures[-1], file=sys.stderr)
        return None

    # The vco bench's curves of this run serve the model, as the loop keeps to its band.
    curves = {band: (list(CONTROL_POINTS), [float(f) * 1e6 for f in row])
              for band, row in zip(SEARCH_BANDS, table) if np.all(np.isfinite(row))}
    try:
        params = blocks.measure_params(line=False, curves=curves)
    except Exception as error:  # noqa: BLE001, any failure of the fit is reported and the runs go on
        failures.append("loop model fit failed (%r), so model_agreement has no figure" % error)
        print(failures[-1], file=sys.stderr)
        return None
    return {"params": params, "model": loop_model}


def takes_steps(loop_model):
    return "steps" in inspect.signature(loop_model.phase_step).parameters


def settled_model(fitted, band, failures):
    try:
        state = fitted["model"].settled_state(fitted["params"], RATIO, ICP_CODE, band)
        lock_voltage = fitted["model"].lock_voltage(fitted["params"], RATIO, band)
    except Exception as error:  # noqa: BLE001
        failures.append("loop model gave no settled state (%r), so model_agreement has no figure" % error)
        return None
    return dict(fitted, state=state, lock_voltage=lock_voltage)


# MAIN

def report(figures):
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, (int, np.integer)) else "%.6g" % value))
    sys.stdout.flush()


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["loop", "model"])
    parser.add_argument("--full", action="store_true", help="the whole transistor deck from a 2 ns error")
    options = parser.parse_args(argv)
    if options.mode == "model":
        from model import bench as model_bench
        return model_bench.main()

    env = environment()
    work = env["dir"]
    work.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    fosc = RATIO * F_REF
    lines = line_values(env["corner"])
    failures = []
    for needed in (COSIM_LIBRARY, VCO_MODEL, DECK_TOP, DECK_SETTLING):
        if not needed.exists():
            raise BenchError("%s is missing, run make build" % needed)

    # Every run loads the same copy of the lock detector, so a rebuild in the
    # tree during the bench can't mix two versions.
    shutil.copy(COSIM_LIBRARY, work / COSIM_LIBRARY.name)

    # VCO AT THIS CORNER
    cpu = child_cpu_seconds()
    table = vco.tuning(SEARCH_BANDS, CONTROL_POINTS, work / "vco", env["header"], env["netlist"])
    band, vpreset = measure.choose_band(fosc / 1e6, table, CONTROL_POINTS, CONTROL_MID)
    vco_cpu = child_cpu_seconds() - cpu
    report({"band": band, "vctrl_bench": vpreset, "vco_cpu_minutes": vco_cpu / 60})

    # LOOP MODEL, BESIDE THE TRANSISTOR RUNS
    # The fit runs its block decks one at a time, so with at most two
    # transistor runs beside it the bench keeps to three ngspice processes. Its
    # CPU time is what the children took beyond the runs reaped here.
    fitted = []
    fitting = threading.Thread(target=lambda: fitted.append(fitted_model(failures, table)), daemon=True)
    fitting.start()

    start_point = work / "operating_point.spice"
    start_point.write_text("* no operating point yet\n")

    def top_deck(name, values):
        deck = deck_in(DECK_TOP, work / name, values, env)
        kit_cell("sky130_fd_sc_hd__clkbuf_16", deck.parent / "clkbuf_16.spice")
        shutil.copy(start_point, deck.parent / start_point.name)
        return deck

    # OPEN LOOP IN THE TOP
    # Run at the in-lock step, because the simulated ring frequency moves with
    # the step (about 0.4% from 50 to 100 steps a cycle).
    open_ref = TOP_RELEASE + 25e-9
    stop = TOP_RELEASE + OPEN_LOOP_TIME
    deck = top_deck("open_loop", top_values(band, open_ref, stop, vpreset, vpreset, lines, held=1))
    waves, open_loop_cpu = finish(start(deck), stop)
    opened = open_loop_figures(waves, vdd, open_ref)

    # The deck's operating point takes over 900 gmin-stepping iterations, some
    # 70 s of CPU. The closed runs start from the same one, so they are seeded
    # with this run's solution and reach it in about 50 iterations.
    held = {"xtop.vctrl", "xtop.xlpf.c1top", "xtop.xvco.tap0", "xtop.xvco.tap5",
            "xtop.xline_a.launch_int", "xtop.xline_b.launch_int"}
    operating_point(deck.with_suffix(".log"), start_point, held)
    fit = fit_vco(table, band, vpreset, opened["frequency"])
    fit["divider_delay"] = opened["divider_delay"]
    fit["refbuf_delay"] = opened["refbuf_delay"]
    report({"ring_top_mhz": opened["frequency"] / 1e6, "ring_top_last_window_mhz": opened["frequency_last"] / 1e6,
            "divider_delay_ps": opened["divider_delay"] * 1e12, "refbuf_delay_ps": opened["refbuf_delay"] * 1e12,
            "vctrl_preset": fit["vmid"], "kvco_rel_per_v": fit["kvco_rel"], "open_loop_cpu_minutes": open_loop_cpu / 60})

    # The open-loop run starts the ring and divider exactly as the closed ones,
    # so its first fb_clk edge places the reference for a given phase error.
    # A closed run starts at another control voltage, and its ring runs
    # proportionally faster or slower up to that edge.
    def reference_for(phase_error, vctrl_start):
        speed = 1 + fit["kvco_rel"] * (vctrl_start - vpreset)
        return opened["first_fb"] / speed - phase_error - opened["refbuf_delay"]

    if options.full:
        return full_run(env, band, fit, reference_for, top_deck)

    # SETTLING AND SIGN RUNS, SIDE BY SIDE
    # The sign run starts from the open-loop preset on both capacitors, which
    # is the model's settled state to within its ripple, so it needs neither
    # the settling run nor the fit.
    taps = ladder_taps(vdd)
    code = int(np.argmin(np.abs(np.asarray(taps) - fit["vmid"])))
    deck = deck_in(DECK_SETTLING, work / "settling", settling_values(env, fit, code, taps[code], work / "settling"), env)
    report({"settling_preset_code": code, "settling_preset_v": taps[code]})
    settling = start(deck)
    sign_ref = reference_for(SIGN_START_ERROR, fit["vmid"])
    sign_stop = sign_ref + SIGN_CYCLES * T_REF + 1.5e-9
    deck = top_deck("sign", top_values(band, sign_ref, sign_stop, fit["vmid"], fit["vmid"], lines, steps=SIGN_STEPS))
    runs = [("sign", start(deck), sign_stop)]

    waves, settling_cpu = finish(settling, SETTLING_TIME)
    report({"settling_cpu_minutes": settling_cpu / 60})
    settled_error = None
    try:
        settling = settling_figures(waves, vdd)
        report(settling)
        settled_error = settling["settling_final_error_ps"] * 1e-12
    except measure.MeasurementError as error:
        failures.append("settling run: %s" % error)

    # QUIET RUN
    # It takes the model's filter state about its lock voltage, placed at the
    # open-loop preset, because the ring in the top at this step runs some
    # tenths of a percent off the vco bench that the model is fitted to. It
    # starts at the phase offset that the settling run ends on, where the
    # transistor PFD and pump settle. The model's offset from the pump's charge
    # per event was 5.8 ps short of the quiet run's at tt, and the loop took
    # longer than the lead to work off the difference (0.47 ps a cycle of drift).
    fitting.join()
    model = fitted[0] and settled_model(fitted[0], band, failures)
    start_state = {"v_c1": fit["vmid"], "v_c2": fit["vmid"], "phase_error_s": 0.0}
    if model:
        for name in ("v_c1", "v_c2"):
            start_state[name] = fit["vmid"] + model["state"][name] - model["lock_voltage"]
        start_state["phase_error_s"] = model["state"]["phase_error_s"]
        params = model["params"]
        report({"model_offset_ps": start_state["phase_error_s"] * 1e12,
                "model_event_charge_fc": np.interp(model["lock_voltage"], params.event_vctrl,
                                                   params.event_charge_c) * 1e15,
                "model_c1_to_c2_mv": (start_state["v_c1"] - start_state["v_c2"]) * 1e3})
    if settled_error is not None:
        start_state["phase_error_s"] = settled_error
    report({"quiet_start_error_ps": start_state["phase_error_s"] * 1e12})
    quiet_ref = reference_for(start_state["phase_error_s"], start_state["v_c2"])
    quiet_stop = quiet_ref + (QUIET_LEAD + QUIET_CYCLES) * T_REF + 2e-9
    deck = top_deck("quiet", top_values(band, quiet_ref, quiet_stop, start_state["v_c2"], start_state["v_c1"], lines))
    runs.append(("quiet", start(deck), quiet_stop))
    results = {name: finish(run, stop) for name, run, stop in runs}
    report({"sign_cpu_minutes": results["sign"][1] / 60, "quiet_cpu_minutes": results["quiet"][1] / 60})

    quiet = quiet_figures(env, results["quiet"][0], opened["divider_delay"])
    quiet_errors = quiet.pop("errors")
    in_lock = quiet.pop("in_lock")
    report(quiet)
    if abs(quiet["quiet_drift_ps_per_cycle"]) > QUIET_MAX_DRIFT * 1e12:
        failures.append("quiet run drifts %.2f ps a cycle, more than %.1f, so spur, period deviation and power "
                        "are withheld" % (quiet["quiet_drift_ps_per_cycle"], QUIET_MAX_DRIFT * 1e12))
    else:
        report(in_lock)
    # An offset that is not shown locked leaves lock_sign and model_agreement
    # without a figure, so both rows fail, while the quiet run's own figures
    # still stand.
    locked_offset = True
    try:
        offset = measure.settled_offset(quiet_errors, SETTLED_TOLERANCE)
    except measure.NotSettled as error:
        failures.append("quiet run is not locked, so the sign check has no offset: %s" % error)
        locked_offset = False
        offset = float(np.mean(quiet_errors))
    report({"offset_ps": offset * 1e12, "offset_spread_ps": np.max(np.abs(quiet_errors - offset)) * 1e12})

    sign = sign_figures(results["sign"][0], vdd, offset, opened["divider_delay"])
    sign_errors = sign.pop("errors")
    wrong = sign.pop("sign_errors")
    report(sign)
    report({"count_errors": sign["sign_count_errors"] + quiet["quiet_count_errors"],
            "count_cycles": SIGN_CYCLES + QUIET_CYCLES})
    if min(sign["sign_cycles_up"], sign["sign_cycles_down"]) < SIGN_MIN_CYCLES:
        failures.append("sign run judged %d cycles up and %d down, at least %d of each needed"
                        % (sign["sign_cycles_up"], sign["sign_cycles_down"], SIGN_MIN_CYCLES))
    elif locked_offset:
        report({"sign_errors": wrong})

    # MODEL AGREEMENT
    # Both phase errors are taken about their own settled offsets, over every
    # cycle from the same start and the same steps.
    if model and locked_offset and not takes_steps(model["model"]):
        failures.append("the model's phase_step takes no list of reference steps, so model_agreement has no figure")
    elif model and locked_offset:
        model_offset = model["state"]["phase_error_s"]
        start_error = sign_errors[0] - offset + model_offset
        predicted = model["model"].phase_step(model["params"], RATIO, ICP_CODE, start_error, SIGN_STEPS[0][1],
                                              SIGN_STEPS[0][0], SIGN_CYCLES, band=band, steps=SIGN_STEPS)
        predicted = predicted - model_offset
        measured = sign_errors - offset
        report({"step_error_pct": measure.step_error_pct(measured, predicted, SIGN_STEP)})
        with open(work / "step_comparison.csv", "w") as handle:
            handle.write("cycle,transistor_ps,model_ps\n")
            for cycle, (first, second) in enumerate(zip(measured, predicted)):
                handle.write("%d,%.2f,%.2f\n" % (cycle, first * 1e12, second * 1e12))

    runs_cpu = vco_cpu + open_loop_cpu + settling_cpu + results["sign"][1] + results["quiet"][1]
    report({"model_cpu_minutes": (child_cpu_seconds() - runs_cpu) / 60,
            "bench_cpu_minutes": (time.process_time() + child_cpu_seconds()) / 60})
    # A judgement that could not be made withholds its figure, and signoff
    # fails that row. The exit status is kept for runs that fail outright, so
    # the figures that were measured still reach their rows.
    for failure in failures:
        print("loop bench: no figure, %s" % failure, file=sys.stderr)
    return 0


def full_run(env, band, fit, reference_for, top_deck):
    """The whole transistor deck from a 2 ns error at one step, for the record."""
    vdd = env["vdd"]
    ref_delay = reference_for(SETTLING_PHASE_ERROR, fit["vmid"])
    stop = FULL_TIME
    deck = top_deck("full", top_values(band, ref_delay, stop, fit["vmid"], fit["vmid"], line_values(env["corner"])))
    waves, seconds = finish(start(deck), stop)
    ref = edges(waves, "v(ref_clk)", vdd)
    errors = measure.phase_errors(ref, edges(waves, "v(fb_clk)", vdd))
    locked, final = measure.settled_lock_time_us(waves["time"], waves["v(lock)"], vdd, ref, errors,
                                                 SETTLED_TOLERANCE, FINAL_CYCLES, stop)
    report({"lock_time_us": locked, "final_error_ps": final * 1e12, "full_cpu_minutes": seconds / 60})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, DeckError, measure.MeasurementError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
