#!/usr/bin/env python3
# Closed-loop bench, run by signoff as `loop` (and later as `model`).
#
# The whole transistor deck runs at about 3.4 s of CPU a nanosecond at 50 steps
# a cycle and 13.5 s at 200, so the 1.5 us run of the plan takes close to three
# hours a corner. The bench therefore uses the specification's two-run fallback
# by default: a settling run with the oscillator and divider behavioural,
# fitted at this corner, and ten reference cycles of the whole transistor deck
# started in lock. `--full` runs the whole transistor deck instead.

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import measure  # noqa: E402
import vco  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
RATIO = 16

# 800 MHz sits in band 1 to 4 at every corner, so the fastest six will do here.
SEARCH_BANDS = list(range(6))
CONTROL_POINTS = [0.6, 0.9, 1.2]

COSIM_LIBRARY = ROOT / "build" / "cosim" / "wale_lock_cosim.so"
VCO_MODEL = ROOT / "build" / "va" / "wale_vco_behav.osdi"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Charge per cycle is read off the filter capacitors, so these follow wale_lpf.
C1 = 40e-12
C2 = 0.8e-12

# A sine of 0.15 over the wanted step, on 1 pF, holds the step near 0.93 of it
# with ngspice's default tolerances and trtol 7.
STEP_SINE_SCALE = 0.15

# A cycle's phase error is judged against the settled static offset, and only
# when it is clearly away from it, because pump mismatch parks the loop some
# picoseconds off zero where the net charge is zero.
SIGN_MIN_ERROR = 20e-12
OFFSET_CYCLES = 10

# RUNS
SETTLING_PHASE_ERROR = 2e-9
SETTLING_TIME = 2.5e-6
FULL_SETTLE = 1.0e-6
FULL_CYCLES = 25
FULL_FINE_LEAD = 5                 # cycles at the fine step ahead of the measured ones
IN_LOCK_PHASE_ERROR = 0.2e-9
IN_LOCK_CYCLES = 10
IN_LOCK_MEASURED = 4
IN_LOCK_STEPS = 100
OPEN_LOOP_TIME = 40e-9
OPEN_LOOP_WINDOW = 10e-9
RELEASE = 5e-9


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


def kit_cell(name, target):
    """Copy one standard cell's subcircuit out of the kit's netlist."""
    text = KIT_CELLS.read_text()
    match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(name), text, re.M | re.S)
    if not match:
        raise BenchError("%s not found in %s" % (name, KIT_CELLS))
    target.write_text(match.group(0) + "\n")
    return target


def bits(value, width, name):
    return {"%s%d" % (name, k): (value >> k) & 1 for k in range(width)}


def pin_list(codes):
    """Nets for the wale_top control pins, tied to a rail like tie cells."""
    order = (["n%d" % k for k in range(5)] + ["band%d" % k for k in range(4)]
             + ["icp%d" % k for k in range(3)] + ["hold", "preset", "vpreset0", "vpreset1", "rst_n",
                                                 "stretch_en", "clk_en"]
             + ["len%d" % k for k in range(3)] + ["fine%d" % k for k in range(5)]
             + ["thr%d" % k for k in range(3)] + ["trim%d" % k for k in range(4)])
    driven = ("rst_n", "hold")
    return " ".join(pin if pin in driven else ("vdda" if codes.get(pin, 0) else "0") for pin in order)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(Error|ERROR)|simulation aborted|Timestep too small", text, re.M):
        raise BenchError("ngspice failed on %s, see %s" % (deck, log))


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError("garbled waveform file %s" % path)
    return {name: data[:, k] for k, name in enumerate(names)}


def lock_detector(vdd):
    """The RTL lock detector in Verilator through d_cosim, with its bridges."""
    return f"""* LOCK DETECTOR
* The first node of the input vector is the wrapper's top bit (wide, rst_n, ref_clk).
aadc [wide rst_n ref_clk] [d_wide d_lock_rst_n d_ref] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
acosim [d_wide d_lock_rst_n d_ref] [d_lock] lock_detector
.model lock_detector d_cosim(simulation="{COSIM_LIBRARY}" delay=10p)
adac [d_lock] [lock] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)
"""


# TRANSISTOR DECK

def top_deck(env, band, vpreset, fosc, path, clkbuf, ref_delay, stop, steps=50, fine_from=None, hold=False):
    """The whole of wale_top on transistors, with the lock detector co-simulated."""
    codes = {}
    codes.update(bits(RATIO, 5, "n"))
    codes.update(bits(band, 4, "band"))
    codes.update(bits(4, 3, "icp"))
    codes.update(bits(3, 3, "len"))
    codes.update(bits(16, 5, "fine"))
    codes.update(bits(2, 3, "thr"))
    codes.update(bits(8, 4, "trim"))
    codes["clk_en"] = 1

    release = RELEASE
    hold_source = "%g" % env["vdd"] if hold else "pwl(0 %g %.6e %g %.6e 0)" % (env["vdd"], release, env["vdd"], release + 100e-12)
    step_coarse = 1 / fosc / steps
    step_fine = 1 / fosc / 200
    vdd = env["vdd"]
    fine = ""
    if fine_from is not None:
        fine = f"""
* STEP CONTROL
* ngspice can't change its maximum step inside a run, and breakpoints cut the
* step far below it, so the measured cycles get their 200 steps a cycle from
* the truncation error of this detached RC, driven by a sine from {fine_from * 1e9:.1f} ns on.
vstep step 0 sin(0 1 {STEP_SINE_SCALE / step_fine:.6e} {fine_from:.6e})
rstep step step_rc 1
cstep step_rc 0 1p
"""

    deck = f"""* WALE closed loop on transistors, corner {env['corner']}, N = {RATIO}, band {band}
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'blocks' / 'wale_top.spice'}
.include {clkbuf}

* SUPPLIES
vdda vdda 0 {vdd}
vtile vtile 0 {env['vtile']}
vbuf vbuf 0 {env['vtile']}

* REFERENCE
vref refsource 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
rref refsource ref 50

* RESET RELEASE
vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})

* PUMP HOLD
* The operating point can leave the PFD with up asserted, so the pump is held
* until the divider is released, as the start-up sequencer will do.
vhold hold 0 {hold_source}

* DEVICE
xtop ref clk_tile ref_clk fb_clk wide late_ref late_det stretch {pin_list(codes)} vdda 0 vtile wale_top

* TILE LOAD
xload clk_tile 0 0 vbuf vbuf tile_clock sky130_fd_sc_hd__clkbuf_16
cwire clk_tile 0 100f
ctree tile_clock 0 50f

{lock_detector(vdd)}{fine}
.ic v(xtop.vctrl)={vpreset:.4f} v(xtop.xlpf.c1top)={vpreset:.4f}
* The ring starts from a split pair of taps near its trip point, as in the vco
* bench, because a start far from it leaves uneven phase steps for many cycles.
.ic v(xtop.xvco.tap0)={vdd / 2 - 0.1:.3f} v(xtop.xvco.tap5)={vdd / 2 + 0.1:.3f}

* The XSPICE bridges pull trtol down to 1 unless xtrtol says otherwise, which
* doubles the time points for no gain in the analog accuracy.
.options method=trap klu xtrtol=7 vntol=1e-4 abstol=1e-10
.tran {step_coarse:.6e} {stop:.6e} 0 {step_coarse:.6e}

.control
set num_threads=1
save v(ref_clk) v(fb_clk) v(xtop.ph0) v(clk_tile) v(xtop.vctrl) v(xtop.xlpf.c1top) v(lock) v(wide) v(xtop.up) v(xtop.dn) i(vdda) i(vtile)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {path.with_suffix(".dat")} v(ref_clk) v(fb_clk) v(xtop.ph0) v(clk_tile) v(xtop.vctrl) v(xtop.xlpf.c1top) v(lock) v(wide) v(xtop.up) v(xtop.dn) i(vdda) i(vtile)
.endc
.end
"""
    path.write_text(deck)


# SETTLING DECK

def settling_deck(env, fit, path, phase_error, stop):
    """Transistor reference path, PFD, pump and filter around the behavioural ring and divider."""
    vdd = env["vdd"]
    fosc = RATIO * F_REF
    release = RELEASE

    # The behavioural ring rises at (k + 1/4) / f0, and the divider's first edge
    # comes on the 16th ring edge after reset, plus its delay and half its
    # bridge edge. The reference is placed so that ref_clk leads by phase_error.
    first_ring = (np.ceil((release + 70e-12) * fit["f0"] - 0.25) + 0.25) / fit["f0"]
    first_fb = first_ring + (RATIO - 1) / fit["f0"] + fit["divider_delay"] + 30e-12
    ref_delay = first_fb - phase_error - fit["refbuf_delay"]
    states = path.parent / "divider.states"
    # States 0 to 15 divide by 16 with fb_clk high for the first eight. Reset
    # enters a first pass (16 to 31) with fb_clk low, so the first rising edge
    # comes on the 16th ring edge after rst_n rises, as in wale_div, and the
    # PFD sees no feedback edge at the start.
    lines = ["* divide by %d" % RATIO]
    for state in range(2 * RATIO):
        high = state < RATIO // 2
        following = (state + 1) % RATIO if state < RATIO else (state + 1 if state < 2 * RATIO - 1 else 0)
        lines.append("%d %s 0 -> %d" % (state, "1s" if high else "0s", following))
        lines.append("1 -> %d" % following)
    states.write_text("\n".join(lines) + "\n")
    step = 1 / fosc / 50

    deck = f"""* WALE settling run, corner {env['corner']}, behavioural ring and divider
.include {env['header']}
.include {env['netlist']}

* SUPPLIES
vdda vdda 0 {vdd}

* REFERENCE
vref refsource 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
rref refsource ref 50

* RESET RELEASE
vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})

* TRANSISTOR BLOCKS
xbias ib_cp ib_vco vdda 0 wale_bias
xrefbuf ref ref_clk vdda 0 wale_refbuf
xpfd ref_clk fb_clk up upb dn dnb wide vdda 0 wale_pfd
xcp up upb dn dnb ib_cp vctrl 0 0 vdda hold vdda 0 wale_cp
vhold hold 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0)
xlpf vctrl 0 0 0 vdda 0 wale_lpf
xmvi ib_vco ib_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ V-to-I diode of wale_vco
cvctrl vctrl 0 15f

* BEHAVIOURAL RING AND DIVIDER
* Fitted to the vco bench at this corner (f0 at vmid, relative gain) and to the
* divider's delay from ph0 in the open-loop transistor run.
nvco vctrl ring vco_model
.model vco_model wale_vco_behav f0={fit['f0']:.6e} kvco_rel={fit['kvco_rel']:.5f} vmid={fit['vmid']:.5f}
aring [ring] [d_ring] ring_bridge
.model ring_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
arst [rst_n] [d_rst_n] bridge_in
adiv [d_zero] d_ring d_reset [d_fb] divider
ainv d_rst_n d_reset reset_inverter
.model reset_inverter d_inverter(rise_delay=1p fall_delay=1p)
azero d_zero tie_low
.model tie_low d_pulldown
.model divider d_state(clk_delay={fit['divider_delay']:.6e} reset_delay=1p state_file="{states}" reset_state={RATIO})
afb [d_fb] [fb_clk] bridge_fb
.model bridge_fb dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)

{lock_detector(vdd)}
.ic v(vctrl)={fit['vmid']:.4f} v(xlpf.c1top)={fit['vmid']:.4f}
.options method=trap klu xtrtol=7 vntol=1e-4 abstol=1e-10
.tran {step:.6e} {stop:.6e} 0 {step:.6e}

.control
set num_threads=1
pre_osdi {VCO_MODEL}
save v(ref_clk) v(fb_clk) v(vctrl) v(xlpf.c1top) v(lock) v(wide) v(ring)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {path.with_suffix('.dat')} v(ref_clk) v(fb_clk) v(vctrl) v(xlpf.c1top) v(lock) v(wide) v(ring)
.endc
.end
"""
    path.write_text(deck)


# MEASUREMENTS

def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rise")


def lock_time(waves, vdd):
    try:
        return measure.lock_time_us(waves["time"], waves["v(lock)"], vdd)
    except measure.LockNotReached:
        return float("inf")


def open_loop(env, waves, ref_delay):
    """Ring frequency in the top, the divider's delay from ph0, its first edge, the receiver delay."""
    vdd = env["vdd"]
    osc = edges(waves, "v(xtop.ph0)", vdd)
    fb = edges(waves, "v(fb_clk)", vdd)
    ref = edges(waves, "v(ref_clk)", vdd)
    if len(osc) < 40 or len(fb) < 1 or len(ref) < 1:
        raise BenchError("open-loop run shows no steady ring, no fb_clk or no ref_clk edge")

    # The ring still speeds up by a few tenths of a percent after its start
    # (a settling time constant near 15 ns in the bias and V-to-I), so the
    # frequency of the last three windows is carried to its limit as a
    # geometric series of their steps.
    ends = osc[-1] - OPEN_LOOP_WINDOW * np.arange(3, -1, -1)
    counts = np.interp(ends, osc, np.arange(len(osc)))
    windows = np.diff(counts) / OPEN_LOOP_WINDOW
    first, second = np.diff(windows)
    # The ratio of successive steps is capped at 0.7 because window noise
    # makes a near-equal pair extrapolate far past the settled value.
    frequency = windows[-1]
    if first * second > 0 and abs(second) < abs(first):
        ratio = min(second / first, 0.7)
        frequency += second * ratio / (1 - ratio)
    before = osc[osc < fb[0]]
    return {"frequency": float(frequency), "frequency_last": float(windows[-1]),
            "divider_delay": float(fb[0] - before[-1]), "first_fb": float(fb[0]),
            "refbuf_delay": float(ref[0] - ref_delay)}


def in_lock_figures(env, waves, measured_from, cycles, offset, divider_delay):
    """Count and sign over every reference cycle, the rest over the measured ones.

    offset is the settled phase error that pump and PFD mismatch leave, taken
    from a settled run, and a cycle's correction is judged against it.
    """
    vdd = env["vdd"]
    t = waves["time"]
    ref = edges(waves, "v(ref_clk)", vdd)
    fb = edges(waves, "v(fb_clk)", vdd)
    osc = edges(waves, "v(xtop.ph0)", vdd)
    out = edges(waves, "v(clk_tile)", vdd)

    window = ref[ref >= measured_from][: cycles + 1]
    if len(window) < cycles + 1:
        raise BenchError("only %d reference edges in the measured window" % len(window))
    t0, t1 = window[0], window[-1]
    window_out = out[(out >= t0 - 1e-12) & (out <= t1 + 1e-12)]

    result = {}
    result["spur_dbc"] = measure.spur_dbc(window_out, F_REF)
    result["period_pp_ps"] = measure.period_pp_ps(window_out)
    result["period_ns"] = float(np.mean(measure.periods(window_out)) * 1e9)
    result["power_mw"] = (measure.power_mw(t, waves["i(vdda)"], vdd, t0, t1)
                          + measure.power_mw(t, waves["i(vtile)"], env["vtile"], t0, t1))
    # The ph0 edge that makes fb_clk leads ref_clk by the divider's delay in
    # lock, so the count windows move with it and that edge stays mid-window.
    counted = ref[ref <= t1 + 1e-12] - divider_delay
    result["count_errors"] = measure.count_errors(counted, osc, RATIO)

    # Charge into the filter over each reference cycle, from both capacitors
    errors = measure.phase_errors(ref, fb)
    vctrl = np.interp(ref, t, waves["v(xtop.vctrl)"])
    vc1 = np.interp(ref, t, waves["v(xtop.xlpf.c1top)"])
    charge = np.diff(C1 * vc1 + C2 * vctrl)
    result["sign_errors"] = measure.sign_errors(errors[:-1] - offset, charge, SIGN_MIN_ERROR)
    result["cycles_checked"] = len(errors) - 1
    result["end_error_ps"] = float(errors[-1] * 1e12)
    result["first_error_ns"] = float(errors[0] * 1e9)
    return result


def settled_offset(waves, vdd):
    """Mean phase error over the last reference cycles of a settled run."""
    errors = measure.phase_errors(edges(waves, "v(ref_clk)", vdd), edges(waves, "v(fb_clk)", vdd))
    if len(errors) < OFFSET_CYCLES:
        raise BenchError("only %d reference cycles for the static offset" % len(errors))
    return float(np.mean(errors[-OFFSET_CYCLES:]))


def fit_vco(table, band, vpreset, frequency_top):
    """Linear fit of the chosen band around the preset, moved to the ring's frequency in the top."""
    curve = np.asarray(table[band]) * 1e6
    slope = np.polyfit(CONTROL_POINTS, curve, 2)
    gain = np.polyval(np.polyder(slope), vpreset)
    # The top loads the ring a little differently from the vco bench, so the
    # preset moves by the frequency error over the local gain.
    vmid = vpreset + (RATIO * F_REF - frequency_top) / gain
    return {"f0": RATIO * F_REF, "kvco_rel": gain / (RATIO * F_REF), "vmid": vmid}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["loop", "model"])
    parser.add_argument("--full", action="store_true", help="the whole transistor deck from a 2 ns error")
    options = parser.parse_args(argv)

    env = environment()
    work = env["dir"]
    work.mkdir(parents=True, exist_ok=True)
    fosc = RATIO * F_REF
    vdd = env["vdd"]
    for needed in (COSIM_LIBRARY, VCO_MODEL):
        if not needed.exists():
            raise BenchError("%s is missing, run make build" % needed)

    # VCO AT THIS CORNER
    table = vco.tuning(SEARCH_BANDS, CONTROL_POINTS, work / "vco", env["header"], env["netlist"])
    band, vpreset = vco.choose_band(fosc / 1e6, table, CONTROL_POINTS)
    print("band = %d" % band)
    print("vctrl_bench = %.4f" % vpreset)
    if options.mode == "model":
        return 0
    clkbuf = kit_cell("sky130_fd_sc_hd__clkbuf_16", work / "clkbuf_16.spice")

    # OPEN LOOP IN THE TOP
    deck = work / "open_loop.sp"
    open_ref = 25e-9
    # Run at the in-lock run's step, because the simulated ring frequency moves
    # with the step (about 0.4% from 50 to 100 steps a cycle).
    top_deck(env, band, vpreset, fosc, deck, clkbuf, open_ref, OPEN_LOOP_TIME + RELEASE + RATIO / fosc,
             steps=IN_LOCK_STEPS, hold=True)
    run_ngspice(deck, work / "open_loop.log")
    opened = open_loop(env, read_waves(deck.with_suffix(".dat")), open_ref)
    fit = fit_vco(table, band, vpreset, opened["frequency"])
    fit["divider_delay"] = opened["divider_delay"]
    fit["refbuf_delay"] = opened["refbuf_delay"]
    print("ring_top_mhz = %.2f" % (opened["frequency"] / 1e6))
    print("ring_top_last_window_mhz = %.2f" % (opened["frequency_last"] / 1e6))
    print("divider_delay_ps = %.1f" % (opened["divider_delay"] * 1e12))
    print("refbuf_delay_ps = %.1f" % (opened["refbuf_delay"] * 1e12))
    print("vctrl_preset = %.4f" % fit["vmid"])
    print("kvco_rel_per_v = %.4f" % fit["kvco_rel"])

    # The open-loop run starts the ring and divider exactly as the closed ones,
    # so its first fb_clk edge places the reference for a given phase error.
    def reference_for(phase_error):
        return opened["first_fb"] - phase_error - opened["refbuf_delay"]

    if options.full:
        deck = work / "full.sp"
        ref_delay = reference_for(SETTLING_PHASE_ERROR)
        measured_from = ref_delay + round(FULL_SETTLE / T_REF) * T_REF - 1e-9
        stop = measured_from + FULL_CYCLES * T_REF + 2e-9
        top_deck(env, band, fit["vmid"], fosc, deck, clkbuf, ref_delay, stop,
                 fine_from=measured_from - FULL_FINE_LEAD * T_REF)
        run_ngspice(deck, work / "full.log")
        waves = read_waves(deck.with_suffix(".dat"))
        result = in_lock_figures(env, waves, measured_from, FULL_CYCLES, settled_offset(waves, vdd),
                                 opened["divider_delay"])
        result["lock_time_us"] = lock_time(waves, vdd)
        report(result, work)
        return 0

    # SETTLING RUN AND TEN CYCLES IN LOCK, SIDE BY SIDE
    # The in-lock run keeps one step from start to end, because a change of
    # step inside a run moves the simulated ring frequency (by about 0.35%
    # from 50 to 200 steps a cycle) and the loop then re-settles through the
    # measured cycles.
    settling = work / "settling.sp"
    settling_deck(env, fit, settling, SETTLING_PHASE_ERROR, SETTLING_TIME)
    in_lock = work / "in_lock.sp"
    ref_delay = reference_for(IN_LOCK_PHASE_ERROR)
    measured_from = ref_delay + (IN_LOCK_CYCLES - IN_LOCK_MEASURED) * T_REF - 1e-9
    stop = ref_delay + IN_LOCK_CYCLES * T_REF + 1.5e-9
    top_deck(env, band, fit["vmid"], fosc, in_lock, clkbuf, ref_delay, stop, steps=IN_LOCK_STEPS)
    runs = []
    for deck in (settling, in_lock):
        log = open(deck.with_suffix(".log"), "w")
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=work, stdout=log,
                                                 stderr=subprocess.STDOUT)))
    for deck, log, process in runs:
        process.wait()
        log.close()
        text = deck.with_suffix(".log").read_text(errors="replace")
        if process.returncode != 0 or re.search(r"^(Error|ERROR)|simulation aborted|Timestep too small", text, re.M):
            raise BenchError("ngspice failed on %s" % deck)

    settled = read_waves(settling.with_suffix(".dat"))
    offset = settled_offset(settled, vdd)
    result = in_lock_figures(env, read_waves(in_lock.with_suffix(".dat")), measured_from, IN_LOCK_MEASURED, offset,
                             opened["divider_delay"])
    result["static_offset_ps"] = offset * 1e12
    result["lock_time_us"] = lock_time(settled, vdd)
    result["settling_vctrl"] = float(settled["v(vctrl)"][-1])
    report(result, work)
    return 0


def report(result, work):
    for name, value in result.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.6g" % value))
    print("bench_cpu_minutes = %.2f" % ((time.process_time() + child_cpu_seconds()) / 60))


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, measure.MeasurementError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
