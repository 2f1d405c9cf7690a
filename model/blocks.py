import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from model import loop_model, measure, waves  # noqa: E402
from model.deck import fill_text  # noqa: E402
from model.waves import read_wave_blocks as read_waves  # noqa: E402

FREF = 50e6
RATIOS = range(8, 17)
VCTRL_MID = 0.9
CURVE_POINTS = [0.6, 0.9, 1.2]
MID_BANDS = [0, 3, 5, 6, 9, 10, 12, 15]
PUMP_POINTS = [0.2, 0.55, 0.9, 1.25, 1.6]
PRESET_TEST_CURRENT = 10e-6
LINE_CASES = 22
LINE_SUPPLIES = (0.90, 0.95, 1.0, 1.05, 1.10)
LOAD_SUPPLIES = (0.90, 1.0, 1.10)
LINE_TAPS = 9


class BlockError(RuntimeError):
    pass


# RUN ENVIRONMENT

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("missing environment: " + ", ".join(missing))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    return {
        "header": header,
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ.get("SIGNOFF_VDD") or header_param(header, "vdd")),
        "vtile": float(os.environ.get("SIGNOFF_VTILE") or header_param(header, "vtile")),
    }


def header_param(header, name):
    found = re.findall(r"^\s*\.param\s+%s\s*=\s*\{?\s*([0-9.eE+-]+)" % name, pathlib.Path(header).read_text(),
                       re.M | re.I)
    if not found:
        raise BlockError("no %s in %s" % (name, header))
    return float(found[-1])


def subckt_ports(netlist, cell):
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+%s\s+(.*?)$((?:\n\+.*$)*)" % re.escape(cell), text, re.M | re.I)
    if not match:
        raise BlockError("%s is not in %s" % (cell, netlist))
    ports = (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()
    return [port for port in ports if "=" not in port]


def instance(name, cell, ports, nets=None):
    nets = dict(nets or {})
    nets.setdefault("vssa", "0")
    return "%s %s %s\n" % (name, " ".join(nets.get(port, port) for port in ports), cell)


# DECKS

def run_deck(deck, workdir, env, values=None, includes=None):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for name, text in (includes or {}).items():
        (workdir / name).write_text(text)
    target = workdir / pathlib.Path(deck).name
    target.write_text(fill_text((ROOT / "benches" / deck).read_text(), values or {}, name=target.name))
    for stale in workdir.glob("*.txt"):
        stale.unlink()
    environ = dict(os.environ, SIGNOFF_HEADER=str(env["header"]), SIGNOFF_NETLIST=str(env["netlist"]))
    result = subprocess.run(["ngspice", "-b", target.name], cwd=workdir, capture_output=True, text=True,
                            env=environ)
    output = result.stdout + result.stderr
    (workdir / target.with_suffix(".log").name).write_text(output)
    if result.returncode != 0 or re.search(r"simulation aborted|timestep too small|no convergence|"
                                           r"can't find|could not find|unknown subckt|error on line|"
                                           r"fatal", output, re.I):
        raise BlockError("ngspice failed on %s, see %s" % (target, target.with_suffix(".log")))
    return output


def figures(output):
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", output, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def edges(waves, name, level, edge="rise"):
    return measure.crossings(waves["time"], waves[name], level, edge)


# PUMP AND FILTER

def filter_values(freq, impedance):
    """R, C1 and C2 from the impedance at vctrl with the preset switch open."""
    omega = 2 * np.pi * np.asarray(freq)
    admittance = 1 / np.asarray(impedance)

    def model(x):
        r, c1, c2 = np.exp(x)
        return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))

    def residual(x):
        error = (model(x) - admittance) / np.abs(admittance)
        return np.r_[error.real, error.imag]

    design = np.array([12e3, 40e-12, 0.8e-12])
    fit = optimize.least_squares(residual, np.log(design), bounds=(np.log(design / 3), np.log(design * 3)))
    r, c1, c2 = np.exp(fit.x)
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.05 or np.any(np.abs(fit.x - np.log(design)) > np.log(2)):
        raise BlockError("the filter impedance does not fit R + C1 with C2 near the design values "
                         "(%.3g ohm, %.3g F, %.3g F, worst error %.1f%%)" % (r, c1, c2, 100 * worst))
    return float(r), float(c1), float(c2)


def preset_network(r, shift_vctrl, shift_c1, current):
    """Ladder source resistance and preset switch resistance from a test current into vctrl.

    Node vctrl reaches the tap through its own switch and through R and the C1 switch.
    """
    if not 0 < shift_c1 < shift_vctrl:
        raise BlockError("preset shifts %.4g and %.4g V do not fit a ladder and two switches"
                         % (shift_vctrl, shift_c1))

    def residual(x):
        switch, tap = np.exp(x)
        parallel = switch * (r + switch) / (r + 2 * switch)
        branch = current * switch / (r + 2 * switch)
        return [(current * (parallel + tap) - shift_vctrl) / shift_vctrl,
                (branch * switch + current * tap - shift_c1) / shift_c1]

    fit = optimize.least_squares(residual, np.log([2e3, 20e3]), method="lm")
    if np.max(np.abs(residual(fit.x))) > 1e-3:
        raise BlockError("preset shifts do not fit a ladder and two switches")
    switch, tap = np.exp(fit.x)
    return float(tap), float(switch)


def measure_pump(env):
    work = env["dir"] / "model_pump"
    lpf = subckt_ports(env["netlist"], "wale_lpf")
    code_bits = [port for port in lpf if re.fullmatch(r"vpreset\d", port)]
    pump_nets = {"preset": "presetpump", **{port: "0" for port in code_bits}}
    alone_nets = {"vctrl": "alonectrl", "preset": "presetalone",
                  **{port: "alonecode%s" % port[-1] for port in code_bits}}
    run_deck("model_pump.sp", work, env, includes={
        "pump_filter.spice": instance("xpump", "wale_lpf", lpf, pump_nets)})
    output = run_deck("model_filter.sp", env["dir"] / "model_filter", env, includes={
        "alone_filter.spice": instance("xalone", "wale_lpf", lpf, alone_nets)})
    found = figures(output)
    try:
        shifts = found["preset_vctrl_shift"], found["preset_c1_shift"]
        taps = [found["tap_%d" % code] for code in range(12)]
    except KeyError as error:
        raise BlockError("filter deck printed no %s" % error) from None
    taps += [taps[-1]] * (2 ** len(code_bits) - len(taps))
    sweep = np.array(PUMP_POINTS)
    tables = []
    for name, sign in (("pump_up.txt", 1), ("pump_down.txt", -1)):
        data = read_waves(work / name)[0]
        current = sign * data["i(vforce)"]
        codes = loop_model.PUMP_CODES
        if current.size != codes * sweep.size:
            raise BlockError("%s holds %d points, not %d" % (name, current.size, codes * sweep.size))
        current = current.reshape(codes, sweep.size)
        tables.append([[float(x) for x in row] for row in current])
    up, down = tables
    if np.min(up) <= 0 or np.min(down) <= 0:
        raise BlockError("a pump current is not positive")
    data = np.loadtxt(env["dir"] / "model_filter" / "filter_ac.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 3:
        raise BlockError("garbled filter impedance")
    freq, impedance = data[:, 0], data[:, 1] + 1j * data[:, 2]
    usable = freq <= 1e9
    r, c1, c2 = filter_values(freq[usable], impedance[usable])
    r_tap, r_switch = preset_network(r, *shifts, PRESET_TEST_CURRENT)
    return {"icp_vctrl": list(PUMP_POINTS), "icp_up": up, "icp_dn": down, "r": r, "c1": c1, "c2": c2,
            "preset_taps": taps, "preset_r_tap": r_tap, "preset_r_switch": r_switch}


# PFD

PFD_ERRORS = [0.4e-9, 0.65e-9, 0.9e-9, 1.15e-9]
PFD_WIDE_ERRORS = [0.2e-9, 0.8e-9, 1.4e-9, 2.0e-9]
PFD_CYCLE = 10e-9
PFD_START = 5e-9


def pfd_run(env, errors, tag):
    values = {"e%d" % (k + 1): "%.6gn" % (error * 1e9) for k, error in enumerate(errors)}
    work = env["dir"] / ("model_pfd_" + tag)
    run_deck("model_pfd.sp", work, env, values)
    waves = read_waves(work / "pfd_waves.txt")[0]
    half = env["vdd"] / 2
    wide = [float(np.interp(PFD_START + (2 * k + 2.75) * PFD_CYCLE, waves["time"], waves["v(wide)"])) > half
            for k in range(len(errors))]
    up_rise, up_fall = edges(waves, "v(up)", half), edges(waves, "v(up)", half, "fall")
    dn_rise, dn_fall = edges(waves, "v(dn)", half), edges(waves, "v(dn)", half, "fall")

    # The in-phase cycle ahead of the first error sets the reset delay.
    start = PFD_START + PFD_CYCLE - 2e-9
    stop = start + PFD_CYCLE - 4e-9
    widths = []
    for rise, fall in ((up_rise, up_fall), (dn_rise, dn_fall)):
        inside = rise[(rise > start) & (rise < stop)]
        if inside.size != 1:
            raise BlockError("%d up or dn pulses in the in-phase cycle" % inside.size)
        after = fall[fall > inside[0]]
        widths.append(after[0] - inside[0])
    return dict(zip(errors, wide)), widths


def flip(wide, sign):
    """Bracket of the error of one sign at which wide turns on."""
    errors = sorted((x for x in wide if np.sign(x) == sign), key=abs)
    states = [wide[x] for x in errors]
    turns = [k for k in range(1, len(states)) if states[k] and not states[k - 1]]
    if states[0] or not states[-1] or len(turns) != 1 or not all(states[turns[0]:]):
        raise BlockError("wide does not turn on once across %s ns" % ["%.2f" % (x * 1e9) for x in errors])
    return errors[turns[0] - 1], errors[turns[0]]


def measure_pfd(env):
    """Reset delay from an in-phase cycle, and the lock window from errors of both signs."""
    wide, widths = pfd_run(env, PFD_ERRORS + [-x for x in PFD_ERRORS], "near")
    try:
        thresholds = [abs(sum(flip(wide, sign))) / 2 for sign in (1, -1)]
    except BlockError:
        wide, widths = pfd_run(env, PFD_WIDE_ERRORS + [-x for x in PFD_WIDE_ERRORS], "wide")
        thresholds = [abs(sum(flip(wide, sign))) / 2 for sign in (1, -1)]
    reset = float(np.mean(widths))
    return {"pfd_reset_s": reset, "wide_window_s": reset + float(np.mean(thresholds)),
            "pfd_up_width_s": float(widths[0]), "pfd_dn_width_s": float(widths[1]),
            "wide_lag_s": float(thresholds[0]), "wide_lead_s": float(thresholds[1])}


# PUMP CHARGE IN PHASE
# The PFD deck with every error at zero, at three held control voltages. The
# first cycles after the operating point still settle, so the last two of six
# are taken.
EVENT_VCTRL = [0.6, 0.9, 1.2]
EVENT_CODE = 4                    # the PFD deck's pump code
EVENT_CYCLES = 6
EVENT_TAKEN = 2
EVENT_BEFORE_S = 1e-9
EVENT_AFTER_S = 3e-9
EVENT_QUIET_S = 5e-9


def measure_event_charge(env, pump):
    """Net pump charge per PFD event at zero phase error, and the pump's leakage, against vctrl.

    The small error left between the deck's two buffers is taken out with the
    pump current of the side that leads.
    """
    charges, leaks, errors = [], [], []
    half = env["vdd"] / 2
    for vctrl in EVENT_VCTRL:
        values = {"e%d" % k: 0 for k in range(1, 9)}
        values.update(cycles=EVENT_CYCLES, vctrl=vctrl)
        work = env["dir"] / ("model_pfd_charge_%g" % vctrl)
        run_deck("model_pfd.sp", work, env, values)
        try:
            table = waves.read_waves(work / "pfd_waves.txt")
            t, current = table["time"], waves.wave(table, "i(vctrl)")
        except waves.WaveformError as error:
            raise BlockError(str(error)) from None
        ref, fb = edges(table, "v(ref_clk)", half), edges(table, "v(fb_clk)", half)
        up = float(np.interp(vctrl, pump["icp_vctrl"], pump["icp_up"][EVENT_CODE]))
        dn = float(np.interp(vctrl, pump["icp_vctrl"], pump["icp_dn"][EVENT_CODE]))
        for cycle in range(EVENT_CYCLES - EVENT_TAKEN, EVENT_CYCLES):
            edge = PFD_START + cycle * PFD_CYCLE
            near = [x[np.argmin(np.abs(x - edge))] if x.size else np.nan for x in (ref, fb)]
            error = near[1] - near[0]
            if not abs(error) < 20e-12:
                raise BlockError("in-phase cycle at %.1f ns has a phase error of %.3g ps" % (edge * 1e9, error * 1e12))
            charge, steady = measure.event_charge(t, current, edge, EVENT_BEFORE_S, EVENT_AFTER_S, EVENT_QUIET_S)
            charges.append(charge - (up if error > 0 else dn) * error)
            leaks.append(-steady)
            errors.append(error)
    charges = np.reshape(charges, (len(EVENT_VCTRL), EVENT_TAKEN))
    if np.max(np.ptp(charges, axis=1)) > 0.05e-15:
        raise BlockError("pump charge in phase still moves from cycle to cycle: %s fC" % (charges * 1e15))
    return {"event_vctrl": list(EVENT_VCTRL), "event_charge_c": [float(x) for x in charges.mean(axis=1)],
            "event_code": EVENT_CODE, "leak_a": float(np.mean(leaks)), "event_error_s": float(np.mean(errors))}


# DIVIDER

def measure_divider(env):
    work = env["dir"] / "model_div"
    run_deck("model_div.sp", work, env)
    half = env["vdd"] / 2
    ratio, period = 16, 1.25e-9
    waves = read_waves(work / "div_16.txt")[0]
    ring = edges(waves, "v(ph0)", half)
    fb = edges(waves, "v(fb_clk)", half)
    if fb.size < 2:
        raise BlockError("divider gave %d fb_clk edges at N = %d" % (fb.size, ratio))
    counts = np.round(np.diff(fb) / period)
    if np.any(counts != ratio):
        raise BlockError("divider counts %s at N = %d" % (counts, ratio))
    before = [ring[ring < edge][-1] for edge in fb]
    return {"div_delay_s": float(np.mean(fb - before))}


# DELAY LINE

def line_edges(waves, half):
    """Delay of each launch after the first clock edge to its dl_out edge, with the edge's direction."""
    clock = edges(waves, "v(clk)", half)
    rising = edges(waves, "v(dl_out)", half)
    falling = edges(waves, "v(dl_out)", half, "fall")
    out = np.r_[rising, falling]
    direction = np.r_[np.zeros(rising.size, int), np.ones(falling.size, int)]
    period = clock[1] - clock[0]
    found = []
    for edge in clock[1:]:
        window = (out > edge) & (out < edge + period)
        if np.count_nonzero(window) != 1:
            raise BlockError("line output has %d edges after the clock edge at %.2f ns"
                             % (np.count_nonzero(window), edge * 1e9))
        found.append((int(direction[window][0]), float(out[window][0] - edge)))
    return clock, period, found


def sense_readings(waves, half):
    """First reading of each launch as (dl_out edge, delay past one period, late).

    The launch toggles every second clock edge. Its first reading is decided
    at the next edge and held to the one after, so it is taken just before
    that one.
    """
    clock = edges(waves, "v(clk)", half)
    if clock.size < 4:
        raise BlockError("sense case has %d clock edges" % clock.size)
    period = float(np.median(np.diff(clock)))
    launches = np.sort(np.r_[edges(waves, "v(launch)", half), edges(waves, "v(launch)", half, "fall")])
    rising = edges(waves, "v(dl_out)", half)
    falling = edges(waves, "v(dl_out)", half, "fall")
    out = np.r_[rising, falling]
    direction = np.r_[np.zeros(rising.size, int), np.ones(falling.size, int)]
    found = []
    for launch in launches:
        k = int(np.searchsorted(clock, launch)) - 1
        if k < 1 or launch - clock[k] > period / 2:
            continue
        if k + 2 >= clock.size:
            break
        window = (out > clock[k] + period / 2) & (out < clock[k] + 3 * period / 2)
        if np.count_nonzero(window) != 1:
            raise BlockError("line output has %d edges a period after the launch at %.2f ns"
                             % (np.count_nonzero(window), clock[k] * 1e9))
        late = float(np.interp(clock[k + 2] - 20e-12, waves["time"], waves["v(late)"])) > half
        found.append((int(direction[window][0]), float(out[window][0] - clock[k] - period), late))
    return found


def sense_thresholds(runs, half):
    """Delay past one period at which the first reading turns late, for the rising and the falling dl_out.

    Each edge takes the mean over the runs in which its readings go from
    early to late, and at least one run must.
    """
    readings = [sense_readings(waves, half) for waves in runs]
    thresholds = []
    for edge in (0, 1):
        found = []
        for run in readings:
            early = [past for kind, past, late in run if kind == edge and not late]
            late = [past for kind, past, late in run if kind == edge and late]
            if early and late and max(early) > min(late):
                raise BlockError("sense case read the %s edge late before early" % ("rising", "falling")[edge])
            if early and late:
                found.append((max(early) + min(late)) / 2)
        if not found:
            raise BlockError("no sense case took the %s edge from early to late" % ("rising", "falling")[edge])
        thresholds.append(float(np.mean(found)))
    return thresholds


def launch_fit(delays, taps, fine_max, thr_max):
    """Fit of one dl_out edge from the delays of the deck's cases.

    The fine code adds a share of the bare line's delay at nominal supply, the
    same at every length, and the threshold a share of the whole delay. The
    loads are measured at nominal and 10% either side, and their factors at
    the other supplies are taken as a power of the supply between those.
    """
    mid = delays[4]
    bare = np.r_[delays[9:11], mid, delays[11:13]]
    outer = bare[[0, 2, 4]]
    fine = delays[13:16] - outer
    thr7 = delays[16:19] / outer - 1
    thr = np.interp(range(thr_max + 1), [0, 2, 4, 7], [0.0, delays[19] / mid - 1, delays[20] / mid - 1, thr7[1]])
    thr_full_fine = delays[21] / delays[14] - 1
    if min(fine.min(), thr7.min(), thr[1:].min(), thr_full_fine) <= 0:
        raise BlockError("a line load does not slow the line")
    if np.any(np.diff(thr) <= 0):
        raise BlockError("threshold shares %s do not grow with the code" % ["%.4f" % x for x in thr])
    carried = lambda factors: [loop_model.supply_interp(x, LOAD_SUPPLIES, factors) for x in LINE_SUPPLIES]
    return {
        "tap_s": [float(x) for x in delays[:taps]],
        "fine_gain": [float(fine[1] / mid / fine_max)] * taps,
        "thr_share": [float(x) for x in thr],
        "thr_fine_change": float(thr_full_fine / thr7[1] - 1),
        "supply_factor": [float(x) for x in bare / mid],
        "fine_supply_factor": carried(fine / fine[1]),
        "thr_supply_factor": carried(thr7 / thr7[1]),
    }


def measure_line(env):
    ports = subckt_ports(env["netlist"], "wale_dline")
    widths = {name: len([p for p in ports if re.fullmatch(name + r"\d", p)]) for name in ("len", "fine", "thr")}
    if min(widths.values()) == 0 or "thr_on" not in ports:
        raise BlockError("wale_dline has no %s code" % ([n for n, w in widths.items() if w == 0] or ["thr_on"]))
    work = env["dir"] / "model_line"
    run_deck("model_line.sp", work, env, includes={
        "line_instance.spice": instance("xline", "wale_dline", ports)
        + instance("xpd", "wale_sapd", subckt_ports(env["netlist"], "wale_sapd")),
    })
    runs = read_waves(work / "line_waves.txt")
    if len(runs) != LINE_CASES:
        raise BlockError("line deck wrote %d of %d cases" % (len(runs), LINE_CASES))
    sense = read_waves(work / "sense_waves.txt")
    if len(sense) != 2 or any("v(late)" not in waves or "v(launch)" not in waves for waves in sense):
        raise BlockError("line deck wrote %d of 2 sense cases" % len(sense))
    half = env["vdd"] / 2

    # One delay for each dl_out edge, as the sense amplifier reads them differently
    delays = np.zeros((LINE_CASES, 2))
    for case, waves in enumerate(runs):
        found = line_edges(waves, half)[2]
        if sorted(edge for edge, _ in found) != [0, 1]:
            raise BlockError("line case %d did not give one rising and one falling output" % case)
        for edge, delay in found:
            delays[case, edge] = delay
    thresholds = sense_thresholds(sense, half)

    taps = min(2 ** widths["len"], LINE_TAPS)
    fine_max = 2 ** widths["fine"] - 1
    thr_max = 2 ** widths["thr"] - 1
    if taps < 5 or thr_max < 7:
        raise BlockError("wale_dline has %d taps and %d threshold codes, too few for the fit" % (taps, thr_max + 1))
    launches = []
    for edge in (0, 1):
        fit = launch_fit(delays[:, edge], taps, fine_max, thr_max)
        fit["sense_lag_s"] = float(thresholds[edge])
        launches.append(fit)
    return {
        "launches": launches,
        "vtile": [float(x * env["vtile"]) for x in LINE_SUPPLIES],
        "fine_max": fine_max,
    }


# RING

def band_periods(mid_periods):
    """Period at mid of every band from a few, as a constant, the four bit loads and a square term.

    The square term takes up the loads that grow with the unit count (about 0.3% at tt).
    """
    bands = sorted(mid_periods)
    bits = lambda band: [1.0] + [float((band >> k) & 1) for k in range(4)] + [float(band) ** 2]
    matrix = np.array([bits(band) for band in bands])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BlockError("bands %s do not set every bit load" % bands)
    coefficients = np.linalg.lstsq(matrix, np.array([mid_periods[band] for band in bands]), rcond=None)[0]
    return {band: float(np.dot(bits(band), coefficients)) for band in range(16)}


def scaled_curves(mid_frequency, measured):
    """Curves for every band: measured ones as they are, the rest with the shape of the nearest measured band."""
    curves = {}
    for band in range(16):
        if band in measured:
            curves[band] = measured[band]
            continue
        nearest = min(measured, key=lambda other: (abs(other - band), other))
        vctrl, freq = measured[nearest]
        at_mid = float(np.interp(VCTRL_MID, vctrl, freq))
        curves[band] = (list(vctrl), [float(f * mid_frequency[band] / at_mid) for f in freq])
    return curves


def measure_ring(env, params):
    """Eight bands at mid, then full curves of the bands that the band search picks for each ratio."""
    work = env["dir"] / "model_ring"
    header, netlist = str(env["header"]), str(env["netlist"])
    mid = vco.tuning(MID_BANDS, [VCTRL_MID], work / "mid", header, netlist)[:, 0] * 1e6
    if not np.all(np.isfinite(mid)):
        raise BlockError("no oscillation at mid in bands %s" % [b for b, f in zip(MID_BANDS, mid) if not np.isfinite(f)])
    predicted = {band: 1 / period for band, period in band_periods(dict(zip(MID_BANDS, 1 / mid))).items()}

    # The search only reads the mid point, so a plain shape serves its trial curves.
    trial = dataclasses.replace(params, band_curves={
        band: (list(CURVE_POINTS), [0.82 * f, f, 1.18 * f]) for band, f in predicted.items()})
    needed = sorted({loop_model.search_band(trial, ratio) for ratio in RATIOS})

    measured = {}
    bands, folder = needed, "curves"
    while bands:
        table = vco.tuning(bands, CURVE_POINTS, work / folder, header, netlist) * 1e6
        if not np.all(np.isfinite(table)):
            raise BlockError("no oscillation at some point of bands %s" % bands)
        measured.update({band: (list(CURVE_POINTS), [float(f) for f in table[k]]) for k, band in enumerate(bands)})
        predicted.update({band: float(np.interp(VCTRL_MID, *measured[band])) for band in bands})
        curves = scaled_curves(predicted, measured)
        if folder == "curves_added":
            break

        # A ratio near a band edge can pick another band on the measured curves than on the
        # predicted ones, because a band's frequency moves with the time step of its run.
        final = dataclasses.replace(params, band_curves=curves)
        bands = sorted({loop_model.search_band(final, ratio) for ratio in RATIOS} - set(measured))
        folder = "curves_added"
    return curves, sorted(measured), dict(zip(MID_BANDS, mid))


# PARAMETERS

def measure_params(env=None, line=True, curves=None):
    """Loop parameters from the block decks at the corner of the run."""
    return measure_all(env, line, curves)[0]


def measure_all(env=None, line=True, curves=None):
    """Loop parameters and the figures of the fits that do not enter them.

    Band curves already measured at this corner, given as curves, take the
    place of the ring's own runs.
    """
    env = env or environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    # The line deck needs nothing from the others and is the longest, so it runs beside them.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        line_job = pool.submit(measure_line, env) if line else None
        params, extra = _measure_loop_blocks(env, curves)
        if line_job is not None:
            params = dataclasses.replace(params, line=line_job.result())
    params.check()
    return params, extra


def _measure_loop_blocks(env, curves):
    pump = measure_pump(env)
    pfd = measure_pfd(env)
    charge = measure_event_charge(env, pump)
    divider = measure_divider(env)
    params = loop_model.Params(
        fref=FREF, vdd=env["vdd"], band_curves={0: ([0.0, 1.0], [1e8, 2e8])}, icp_vctrl=pump["icp_vctrl"],
        icp_up=pump["icp_up"], icp_dn=pump["icp_dn"], r=pump["r"], c1=pump["c1"], c2=pump["c2"],
        pfd_reset_s=pfd["pfd_reset_s"], wide_window_s=pfd["wide_window_s"], div_delay_s=divider["div_delay_s"],
        preset_taps=pump["preset_taps"], preset_r_tap=pump["preset_r_tap"],
        preset_r_switch=pump["preset_r_switch"], vtile_nominal=env["vtile"], leak_a=charge["leak_a"],
        event_vctrl=charge["event_vctrl"], event_charge_c=charge["event_charge_c"], event_code=charge["event_code"],
        source="block decks at %s" % env["corner"])
    if curves is None:
        curves, needed, mid = measure_ring(env, params)
    else:
        needed, mid = sorted(curves), {}
    params = dataclasses.replace(params, band_curves=curves, line=None)
    extra = dict(pfd, **divider)
    extra["curve_bands"] = needed
    extra["mid_mhz"] = {band: f / 1e6 for band, f in mid.items()}
    return params, extra
