#!/usr/bin/env python3
"""Tuning curves, band margin, gain and power of wale_vco, run by signoff as `vco`."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.measure import band_margin, choose_band, frequency_in  # noqa: E402

REF_MHZ = 50.0
RATIOS = range(8, 17)
BANDS = range(16)
CONTROL_POINTS = [0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4]
CONTROL_LOW = 0.4
CONTROL_HIGH = 1.4
CONTROL_MID = 0.9
# The band margin reads every band at the ends of the control range only, and
# the middle points run only in the bands that could hold 800 MHz nearest to
# mid control. 1.2 V comes ahead of 1.4 V so that 1.4 V settles from the same
# step as in the whole curve, since a 1 V step read 0.06% lower. Read off the
# edge points, the control voltage for 800 MHz came within 0.025 V of the whole
# curve's at tt, so a band more than twice that behind the nearest is left out.
EDGE_POINTS = [0.4, 1.2, 1.4]
MIDDLE_POINTS = [0.4, 0.6, 0.8, 0.9, 1.0]
MIDDLE_MARGIN = 0.05
KVCO_SPAN = 0.1             # either side of mid
POWER_TARGET_MHZ = 800.0

START_NS = 6.0              # oscillation builds up
STEP_NS = 16.0
LOW_STEP_NS = 22.0          # slowest bands need two periods in the window
SETTLE_NS = 6.0             # bias mirrors after a control step
STEPS_PER_CYCLE = 50
FIRST_MAX_STEP_PS = 12.0
SOURCE_OHMS = 1e3
IB_CP_LOAD = "XMPCP ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
# The clock inputs of the divider, both delay lines and both sense amplifiers
# on ph0 in wale_top, with their route, which the dummies on ph1 to ph9 inside
# wale_vco match. They draw from vddl so that the ring's power stays its own.
PH0_FAN_OUT = [
    "XMDIVP div_clock ph0 vddl vddl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
    "XMDIVN div_clock ph0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84",
    "XMLINEP line_clock ph0 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
    "XMLINEN line_clock ph0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
    "CDIV_CLOCK div_clock vssa 6f",
    "CLINE_CLOCK line_clock vssa 16f",
    "CPH0_ROUTE ph0 vssa 20f",
]

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    pass


def supply_voltage(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    text = pathlib.Path(header).read_text()
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*\{?\s*([0-9.]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError("no vdd in %s" % header)
    return float(found[-1])


def common_netlist(title, header, netlist, vdd):
    phases = " ".join("ph%d" % k for k in range(10))
    lines = [
        title,
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % KIT_CELLS,
        "",
        "* SUPPLIES",
        "VDDA vdda 0 {vdd}",
        "VDDL vddl 0 {vdd}",
        "VSSA vssa 0 0",
        "",
        "* BIAS",
        "XBIAS ib_cp ib vdda vssa wale_bias",
        IB_CP_LOAD,
        "",
        "* BAND CODE",
    ]
    for bit in range(4):
        lines.append("VBAND%d bandsource%d 0 0" % (bit, bit))
        lines.append("RBAND%d bandsource%d band%d %g" % (bit, bit, bit, SOURCE_OHMS))
    lines += [
        "",
        "* RING",
        "RCTRL control vctrl %g" % SOURCE_OHMS,
        "XVCO vctrl ib %s band0 band1 band2 band3 vdda vssa wale_vco" % phases,
        "",
        "* PICKER INPUTS",
    ]
    for k in range(10):
        lines.append("XPICK%d ph%d vssa vssa vddl vddl pick%d sky130_fd_sc_hd__inv_2" % (k, k, k))
    lines.append("")
    lines.append("* DIVIDER AND DELAY LINE INPUTS ON PH0")
    for k in range(3):
        lines.append("XEXTRA%d ph0 vssa vssa vddl vddl extra%d sky130_fd_sc_hd__inv_4" % (k, k))
    lines += [
        "",
        "* Start near the trip point so that the floating band plates charge alike on",
        "* both sides of the ring, otherwise the two halves settle a few ps apart.",
        ".ic v(xvco.tap0)=%.3f v(xvco.tap5)=%.3f" % (vdd / 2 - 0.1, vdd / 2 + 0.1),
        ".options method=trap klu",
    ]
    return lines


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def step_lengths(vctrls):
    lengths = [LOW_STEP_NS if value <= CONTROL_LOW else STEP_NS for value in vctrls]
    lengths[0] += START_NS
    return lengths


def control_waveform(vctrls):
    points = []
    time = 0.0
    for value, duration in zip(vctrls, step_lengths(vctrls)):
        points.append("%gn %g" % (time, value))
        points.append("%gn %g" % (time + duration - 0.05, value))
        time += duration
    return "VCTRL control 0 PWL(%s)" % " ".join(points), time


def windows(vctrls):
    ends = np.cumsum(step_lengths(vctrls))
    return [(end - length + SETTLE_NS + (START_NS if index == 0 else 0.0), end)
            for index, (end, length) in enumerate(zip(ends, step_lengths(vctrls)))]


def run_ngspice(deck, log):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("ngspice failed on %s, see %s" % (deck, log))
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"^\s*(error|fatal)", line, re.IGNORECASE) or "timestep too small" in line:
            raise BenchError("ngspice reported '%s' on %s" % (line.strip(), deck))


def rising_edges(time, wave, level):
    below = wave < level
    index = np.where(below[:-1] & ~below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tuning(bands, vctrls, workdir, header, netlist, name="tuning", steps_ps=None):
    """Frequency table of the bands at the control voltages, in MHz.

    Without steps_ps the first band runs at FIRST_MAX_STEP_PS and each later
    band at a step taken from the band before it. steps_ps gives each band's
    largest step instead.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = supply_voltage(header)
    order = np.argsort(vctrls)
    ascending = [float(vctrls[k]) for k in order]
    source, stop = control_waveform(ascending)
    lines = common_netlist("wale_vco tuning curves", header, netlist, vdd)
    lines += [source, "", ".control", "set num_threads=1"]
    if steps_ps is None:
        lines.append("let maxstep = %gp" % FIRST_MAX_STEP_PS)

    # The next band is slower than this one, so a step size taken from this
    # band's last (fastest) window keeps at least 50 steps a cycle.
    last_start = windows(ascending)[-1][0] * 1e-9
    prefix = "" if name == "tuning" else name + "_"
    for band in bands:
        for bit, value in enumerate(band_bits(band)):
            lines.append("alter vband%d dc=%g" % (bit, value * vdd))
        if steps_ps is not None:
            lines.append("let maxstep = %.6gp" % steps_ps[band])
        lines.append("tran 1p %gn 0 $&maxstep" % stop)
        lines.append("wrdata %sband%02d.txt v(ph0)" % (prefix, band))
        if steps_ps is None:
            lines.append("meas tran edge_first when v(ph0)=%g rise=1 td=%g" % (vdd / 2, last_start))
            lines.append("meas tran edge_second when v(ph0)=%g rise=2 td=%g" % (vdd / 2, last_start))
            lines.append("let maxstep = (edge_second - edge_first) / %d" % STEPS_PER_CYCLE)
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    deck = workdir / ("%s.sp" % name)
    deck.write_text("\n".join(lines))
    run_ngspice(deck, workdir / ("%s.log" % name))

    table = np.full((len(bands), len(vctrls)), np.nan)
    spans = windows(ascending)
    for row, band in enumerate(bands):
        data = np.loadtxt(workdir / ("%sband%02d.txt" % (prefix, band)))
        edges = rising_edges(data[:, 0], data[:, 1], vdd / 2)
        for position, column in enumerate(order):
            start, end = spans[position]
            table[row, column] = frequency_in(edges, start * 1e-9, end * 1e-9) / 1e6
    return table


def ring_power(band, vctrl, workdir, header, netlist):
    workdir = pathlib.Path(workdir)
    vdd = supply_voltage(header)
    lines = common_netlist("wale_vco power and phases", header, netlist, vdd)
    first = lines.index("* DIVIDER AND DELAY LINE INPUTS ON PH0")
    lines[first:first + 4] = ["* PH0 FAN-OUT IN WALE_TOP"] + PH0_FAN_OUT
    lines.append("VCTRL control 0 %g" % vctrl)
    for bit, value in enumerate(band_bits(band)):
        lines[lines.index("VBAND%d bandsource%d 0 0" % (bit, bit))] = "VBAND%d bandsource%d 0 %g" % (bit, bit, value * vdd)
    period_ns = 1e3 / POWER_TARGET_MHZ
    stop = START_NS + SETTLE_NS + 12 * period_ns
    phases = " ".join("v(ph%d)" % k for k in range(10))
    lines += [
        ".control",
        "set num_threads=1",
        "tran 1p %gn 0 %gp" % (stop, 1e3 * period_ns / STEPS_PER_CYCLE),
        "wrdata phases.txt i(vdda) %s" % phases,
        ".endc",
        ".end",
        "",
    ]
    deck = workdir / "power.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(deck, workdir / "power.log")

    data = np.loadtxt(workdir / "phases.txt")
    time = data[:, 0]
    current = -data[:, 1]
    waves = [data[:, 3 + 2 * k] for k in range(10)]
    edges = [rising_edges(time, wave, vdd / 2) for wave in waves]
    start = (START_NS + SETTLE_NS) * 1e-9
    zero = edges[0][edges[0] >= start]
    if len(zero) < 6:
        raise BenchError("ph0 has too few edges in the power run")
    period = (zero[-1] - zero[0]) / (len(zero) - 1)
    window = (time >= zero[0]) & (time <= zero[-1])
    power = vdd * np.trapezoid(current[window], time[window]) / (zero[-1] - zero[0])
    reference = zero[1]
    offsets = []
    for phase in edges:
        later = phase[phase >= reference - 0.05 * period]
        offsets.append((later[0] - reference) / period)
    steps = np.diff(np.r_[offsets, 1 + offsets[0]])
    return power * 1e3, 1e-6 / period, 100 * np.max(np.abs(steps - 0.1)), steps


def chained_steps(bands, vctrls, workdir, vdd):
    """Largest step of each band as tuning chains it, from the band before it, in ps."""
    last_start = windows(sorted(vctrls))[-1][0] * 1e-9
    steps = {}
    previous = None
    for band in bands:
        if previous is None:
            steps[band] = FIRST_MAX_STEP_PS
        else:
            data = np.loadtxt(pathlib.Path(workdir) / ("band%02d.txt" % previous))
            edges = rising_edges(data[:, 0], data[:, 1], vdd / 2)
            edges = edges[edges >= last_start]
            if edges.size < 2:
                raise BenchError("band %d has no cycle in its last window" % previous)
            steps[band] = (edges[1] - edges[0]) / STEPS_PER_CYCLE * 1e12
        previous = band
    return steps


def middle_bands(edges, target):
    """Bands that hold target within MIDDLE_MARGIN of the nearest to mid control, read off the edge points."""
    distance = {}
    for band, curve in zip(BANDS, edges):
        if curve[0] <= target <= curve[-1]:
            distance[band] = abs(np.interp(target, curve, EDGE_POINTS) - CONTROL_MID)
    if not distance:
        return []
    nearest = min(distance.values())
    return sorted(band for band, value in distance.items() if value <= nearest + MIDDLE_MARGIN)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    vdd = supply_voltage(header)

    # TUNING CURVES
    edges = tuning(list(BANDS), EDGE_POINTS, work, header, netlist)
    if not np.all(np.isfinite(edges)):
        raise BenchError("tuning table has no frequency at some band edge")
    chosen = middle_bands(edges, POWER_TARGET_MHZ)
    if not chosen:
        raise BenchError("no band holds %.0f MHz inside the control range" % POWER_TARGET_MHZ)
    chain = chained_steps(list(BANDS), EDGE_POINTS, work, vdd)
    middle = tuning(chosen, MIDDLE_POINTS, work, header, netlist, name="middle", steps_ps=chain)
    if not np.all(np.isfinite(middle)):
        raise BenchError("tuning table has no frequency at some middle point")
    table = np.full((len(BANDS), len(CONTROL_POINTS)), np.nan)
    for column, vctrl in enumerate(CONTROL_POINTS):
        if vctrl in EDGE_POINTS:
            table[:, column] = edges[:, EDGE_POINTS.index(vctrl)]
        elif vctrl in MIDDLE_POINTS:
            for row, band in enumerate(chosen):
                table[band, column] = middle[row, MIDDLE_POINTS.index(vctrl)]
    with open(work / "tuning.csv", "w") as handle:
        handle.write("band,vctrl,mhz\n")
        for band in BANDS:
            for column, vctrl in enumerate(CONTROL_POINTS):
                if np.isfinite(table[band, column]):
                    handle.write("%d,%g,%.3f\n" % (band, vctrl, table[band, column]))

    # FIGURES
    points = np.asarray(CONTROL_POINTS)
    print("band_margin_pct = %.3f" % band_margin(edges, EDGE_POINTS, RATIOS, REF_MHZ, CONTROL_LOW, CONTROL_HIGH))
    print("band0_top_mhz = %.2f" % np.interp(CONTROL_HIGH, EDGE_POINTS, edges[0]))
    print("band15_bottom_mhz = %.2f" % np.interp(CONTROL_LOW, EDGE_POINTS, edges[15]))
    band, settled = choose_band(POWER_TARGET_MHZ, table, points, CONTROL_MID)
    curve = table[band]
    slope = (np.interp(CONTROL_MID + KVCO_SPAN, points, curve) - np.interp(CONTROL_MID - KVCO_SPAN, points, curve)) / (2 * KVCO_SPAN)
    print("band_800_mhz = %d" % band)
    print("vctrl_800_mhz = %.3f" % settled)
    print("kvco_rel_per_v = %.3f" % (slope / np.interp(CONTROL_MID, points, curve)))

    # POWER AND PHASES AT 800 MHZ
    power, freq, spacing_error, _ = ring_power(band, settled, work, header, netlist)
    print("ring_power_mw = %.3f" % power)
    print("power_run_mhz = %.2f" % freq)
    print("phase_step_error_pct = %.3f" % spacing_error)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_minutes = %.2f" % ((usage.ru_utime + usage.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, KeyError) as error:
        print("vco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
