#!/usr/bin/env python3

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import picker  # noqa: E402
from model.deck import fill_deck  # noqa: E402
from model.measure import MeasurementError, crossings  # noqa: E402
from model.waves import WaveformError, read_waves, wave  # noqa: E402

TARGETS_MHZ = (800.0, 400.0)
CAPTURE_PHASE = "v(ph7)"
SEARCH_DECK = ROOT / "benches" / "picker_search.sp"
RUN_DECK = ROOT / "benches" / "picker_run.sp"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ("sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2_1")

# SEARCH
PROBE_BANDS = (0, 8)
PROBE_VCTRL = 0.9
BRACKET = (0.75, 1.05)
CONTROL_LOW = 0.6           # a setting outside this moves to the next band
CONTROL_HIGH = 1.2
SETTLE_NS = 3.0
WINDOW_PERIODS = 4
SEARCH_TRIES = 4

# RUN
# Time points a cycle. The picker's and output buffer's edges do not slow down
# with the ring, so 400 MHz keeps a finer share of its cycle. At 75 points its
# periods scattered by 0.2 points, against 0.1 at 100 and 0.03 at 300.
STEPS_PER_CYCLE = {800.0: 75, 400.0: 100}
RING_START_NS = 6.0
EDGE = 100e-12
# Events of the run deck in nominal periods after the ring start. At 800 MHz the
# request comes on line A and is held over two back-to-back turns, ten short
# requests 0.7 periods apart (a step that visits every tenth of the ph0 cycle)
# fall in the second turn, and the gate closes before that turn ends. At 400 MHz
# the request comes on line B for one turn with the short requests in it, while
# line A reads late two cycles in every four with detect_a low. Its first late
# reading falls between the gate opening and the request, so a turn that it
# starts through the mask has no request before it.
RUNS = {
    800.0: {
        "line": "a",
        "events": {
            "reset_cycles": 1,
            "open_cycles": 3,
            "masked_cycles": 2.5,
            "request_cycles": 5,
            "release_cycles": 19,
            "pulse_cycles": 19.7,
            "close_cycles": 26.5,
            "stop_cycles": 32,
        },
    },
    400.0: {
        "line": "b",
        "events": {
            "reset_cycles": 1,
            "open_cycles": 2,
            "masked_cycles": 2.5,
            "request_cycles": 5,
            "release_cycles": 6,
            "pulse_cycles": 6.7,
            "close_cycles": 14.5,
            "stop_cycles": 20,
        },
    },
}
GATE_EXIT_CYCLES = 4       # first output edge after the gate opens
GATE_ENTRY_CYCLES = 12     # last output edge after the gate closes, a turn included


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# DECKS

def prepare(env):
    work = env["dir"]
    work.mkdir(parents=True, exist_ok=True)
    for name, source in (("signoff_header.spice", env["header"]), ("signoff_netlist.spice", env["netlist"])):
        if not source.is_file():
            raise BenchError("%s not found" % source)
        link = work / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(source.resolve())
    text = KIT_CELLS.read_text()
    cells = []
    for name in CELLS:
        match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(name), text, re.M | re.S)
        if not match:
            raise BenchError("%s not found in %s" % (name, KIT_CELLS))
        cells.append(match.group(0))
    (work / "kit_cells.spice").write_text("\n\n".join(cells) + "\n")
    return work


def band_values(band):
    return {"band%d" % bit: "%d" % ((band >> bit) & 1) for bit in range(4)}


def run_ngspice(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)|simulation aborted|timestep too small", text,
                                           re.M | re.I):
        raise BenchError("ngspice failed on %s, see %s" % (deck, log))


# RING SEARCH

def ring_frequencies(work, settings, target, slowest, vdd, steps, template=SEARCH_DECK, settle_ns=SETTLE_NS):
    """Frequency of phase 0 after the ring has settled, at two (band, vctrl) settings.

    Both settings run in one ngspice process to save a start-up. The time step
    is the run's, because the simulated ring frequency moves with it.
    """
    (band, vctrl), (second_band, second_vctrl) = settings
    stop = settle_ns * 1e-9 + WINDOW_PERIODS / slowest
    name = "search_band%02d_%.0fmv_band%02d_%.0fmv.sp" % (band, vctrl * 1e3, second_band, second_vctrl * 1e3)
    deck = fill_deck(template, work / name, {
        **band_values(band),
        **{"second_" + key: value for key, value in band_values(second_band).items()},
        "vctrl": "%.5f" % vctrl,
        "second_vctrl": "%.5f" % second_vctrl,
        "stop": "%.4gn" % (stop * 1e9),
        "tstep": "%.4gp" % (1e12 / target / steps),
    })
    for table in ("ring_first.txt", "ring_second.txt"):
        (deck.parent / table).unlink(missing_ok=True)
    run_ngspice(deck, deck.with_suffix(".log"))
    frequencies = []
    for (setting_band, setting_vctrl), table in zip(settings, ("ring_first.txt", "ring_second.txt")):
        waves = read_waves(deck.parent / table)
        edges = crossings(waves["time"], waves["v(ph0)"], vdd / 2, "rise")
        edges = edges[edges >= settle_ns * 1e-9]
        if edges.size < 3:
            raise BenchError("ring in band %d gives %d edges at %.3f V" % (setting_band, edges.size, setting_vctrl))
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return frequencies


def search(work, target, vdd, probes, steps, template=SEARCH_DECK):
    """Band and control voltage that put the ring on target.

    The band comes from 1/f, which is close to linear in the band code, at two
    probe bands. Two points in that band then give vctrl by interpolation.
    """
    if not all(band in probes for band in PROBE_BANDS):
        settings = [(band, PROBE_VCTRL) for band in PROBE_BANDS]
        probes.update(zip(PROBE_BANDS, ring_frequencies(work, settings, target, 0.5 * target, vdd, steps,
                                                        template)))
    (first, fast), (second, slow) = sorted(probes.items())
    slope = (1 / slow - 1 / fast) / (second - first)
    band = int(np.clip(round(first + (1 / target - 1 / fast) / slope), 0, 15))
    tried = set()
    for _ in range(SEARCH_TRIES):
        tried.add(band)
        low, high = ring_frequencies(work, [(band, vctrl) for vctrl in BRACKET], target, 0.7 * target, vdd,
                                     steps, template)
        if high <= low:
            raise BenchError("ring frequency in band %d does not rise with vctrl" % band)
        vctrl = BRACKET[0] + (target - low) / (high - low) * (BRACKET[1] - BRACKET[0])
        if vctrl > CONTROL_HIGH and band > 0 and band - 1 not in tried:
            band -= 1
        elif vctrl < CONTROL_LOW and band < 15 and band + 1 not in tried:
            band += 1
        else:
            return band, float(vctrl)
    raise BenchError("no band found for %.0f MHz" % (target / 1e6))


# ONE FREQUENCY

def run_frequency(work, target, band, vctrl, vdd, tag, line, events, steps):
    period = 1 / target
    deck = fill_deck(RUN_DECK, work / ("run_%s.sp" % tag), {
        **band_values(band),
        "vctrl": "%.5f" % vctrl,
        "tclk": "%.6gp" % (period * 1e12),
        "swap": "%d" % (line == "b"),
        "steps": "%d" % steps,
        "ring_start": "%gn" % RING_START_NS,
        **{name: "%g" % value for name, value in events.items()},
    })
    run_ngspice(deck, deck.with_suffix(".log"))
    waves = read_waves(work / "waves.txt")
    (work / "waves.txt").rename(work / ("waves_%s.txt" % tag))
    return analyze(waves, period, vdd, "v(late_%s)" % line, events)


def analyze(waves, period, vdd, request, events):
    t = waves["time"]
    ring_start = RING_START_NS * 1e-9
    gate_open = ring_start + events["open_cycles"] * period + EDGE / 2
    gate_close = ring_start + events["close_cycles"] * period + EDGE / 2
    closed = [(0.0, gate_open), (gate_close, t[-1])]
    clk = wave(waves, "clk_tile")
    ph0 = wave(waves, "ph0")
    result = picker.figures(t, clk, ph0, wave(waves, request), closed, vdd, gate_open, t[-1])
    nominal = result["nominal_s"]

    # GATE EXIT AND ENTRY
    rises = crossings(t, clk, vdd / 2, "rise")
    falls = crossings(t, clk, vdd / 2, "fall")
    # Before the ring runs the dynamic select state is arbitrary, so the closed
    # gate is judged only once reset has had the ring start time to act.
    early = rises[(rises > ring_start) & (rises < gate_open)]
    if early.size:
        raise BenchError("clk_tile rises at %.3f ns with the gate closed" % (early[0] * 1e9))
    opened = rises[rises > gate_open]
    if opened.size == 0 or opened[0] - gate_open > GATE_EXIT_CYCLES * nominal:
        raise BenchError("clk_tile does not start within %d cycles of the gate opening" % GATE_EXIT_CYCLES)
    stuck = 0
    if rises[-1] - gate_close > GATE_ENTRY_CYCLES * nominal or falls[-1] < rises[-1] \
            or t[-1] - falls[-1] < 2 * nominal or result["last_level"] > vdd / 2:
        stuck = 1

    # The request flops power up in any state, so they are read once reset has
    # been released on the running ring.
    live = t >= ring_start + events["reset_cycles"] * period
    settle = picker.settle_times(t[live], ph0[live], wave(waves, "xpicker.request_n2")[live], vdd)
    # The picker's own latency is taken at clk_pick, ahead of the output buffer
    captures = picker.capture_edges(t[live], wave(waves, CAPTURE_PHASE)[live],
                                    wave(waves, "xpicker.request_n1")[live], vdd)
    tile_latency = picker.worst_latency_cycles(result["rises"], result["classes"], captures, nominal)
    picks = crossings(t, wave(waves, "clk_pick"), vdd / 2, "rise")
    picks = picks[picks > gate_open]
    pick_latency = picker.worst_latency_cycles(picks, picker.classify(picks, nominal, closed), captures, nominal)
    tenths = picker.phase_tenths(result["requests"], t, ph0, vdd)
    values = {
        "frequency_mhz": 1e-6 / nominal,
        "stretch_error_pts": result["stretch_error_pts"],
        "min_pulse_pct": result["min_pulse_pct"],
        "irregular_periods": result["irregular"] + stuck,
        "sync_settle_ps": float(np.max(settle)) * 1e12,
        "sync_settle_share": float(np.max(settle)) / nominal,
        "latency_cycles": pick_latency,
        "tile_latency_cycles": tile_latency,
        "stretched_periods": result["stretched"],
        "runts": result["runts"],
        "unrequested_runs": result["unrequested"],
        "request_tenths": len(set(tenths)),
    }
    if result["latency_cycles"] is not None:
        values["request_latency_cycles"] = result["latency_cycles"]
    return values


def main():
    env = environment()
    work = prepare(env)
    vdd = env["vdd"]

    # RING SEARCH
    probes = {}
    settings = {}
    for target in TARGETS_MHZ:
        settings[target] = search(work, target * 1e6, vdd, probes, STEPS_PER_CYCLE[target])

    # RUNS
    results = {}
    for target in TARGETS_MHZ:
        band, vctrl = settings[target]
        results[target] = run_frequency(work, target * 1e6, band, vctrl, vdd, "%d" % target, RUNS[target]["line"],
                                        RUNS[target]["events"], STEPS_PER_CYCLE[target])

    # FIGURES
    for target in TARGETS_MHZ:
        band, vctrl = settings[target]
        tag = "%d" % target
        print("band_%s = %d" % (tag, band))
        print("vctrl_%s = %.4f" % (tag, vctrl))
        for name, value in results[target].items():
            print("%s_%s = %.4g" % (name, tag, value))
    worst = {
        "stretch_error_pts": max(result["stretch_error_pts"] for result in results.values()),
        "min_pulse_pct": min(result["min_pulse_pct"] for result in results.values()),
        "irregular_periods": sum(result["irregular_periods"] for result in results.values()),
        "latency_cycles": max(result["latency_cycles"] for result in results.values()),
        "tile_latency_cycles": max(result["tile_latency_cycles"] for result in results.values()),
    }
    fastest = results[max(TARGETS_MHZ)]
    worst["sync_settle_ps"] = fastest["sync_settle_ps"]
    for name, value in worst.items():
        print("%s = %.4g" % (name, value))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_minutes = %.2f" % ((usage.ru_utime + usage.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, WaveformError, OSError, ValueError, KeyError) as error:
        print("picker bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
