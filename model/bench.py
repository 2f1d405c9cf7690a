import resource
import sys
import time

import numpy as np

from model import blocks, loop_model

RATIOS = list(range(8, 17))
PROGRAMMED_RATIO = 16


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.process_time() + usage.ru_utime + usage.ru_stime) / 60


def show(name, value, digits=4):
    if isinstance(value, (int, np.integer)):
        print("%s = %d" % (name, value))
    else:
        print("%s = %.*g" % (name, digits, value))


def run(env):
    work = env["dir"]
    # The rows need no delay line, so the line is measured only where the logic runs around the model.
    params, extra = blocks.measure_all(env, line=False)
    params.to_json(work / "model_params.json")

    # FITTED PARAMETERS
    show("r_kohm", params.r / 1e3)
    show("c1_pf", params.c1 * 1e12)
    show("c2_pf", params.c2 * 1e12)
    show("preset_tap_kohm", params.preset_r_tap / 1e3)
    show("preset_switch_kohm", params.preset_r_switch / 1e3)
    mid = params.icp_vctrl.index(0.9)
    for code in range(len(params.icp_up)):
        show("icp_up_ua_code%d" % code, params.icp_up[code][mid] * 1e6)
        show("icp_dn_ua_code%d" % code, params.icp_dn[code][mid] * 1e6)
    mismatch = [200 * abs(up - dn) / (up + dn) for code in range(len(params.icp_up))
                for up, dn, v in zip(params.icp_up[code], params.icp_dn[code], params.icp_vctrl) if 0.4 <= v <= 1.4]
    show("pump_mismatch_pct", max(mismatch))
    show("pfd_reset_ps", params.pfd_reset_s * 1e12)
    show("wide_window_ps", params.wide_window_s * 1e12)
    show("wide_lag_ps", extra["wide_lag_s"] * 1e12)
    show("wide_lead_ps", extra["wide_lead_s"] * 1e12)
    show("div_delay_ps", params.div_delay_s * 1e12)
    for band, freq in sorted(extra["mid_mhz"].items()):
        show("band%d_mid_mhz" % band, freq, 5)
    for band in extra["curve_bands"]:
        for vctrl, freq in zip(*params.band_curves[band]):
            show("band%d_%dmv_mhz" % (band, round(vctrl * 1e3)), freq / 1e6, 5)

    # CALIBRATION AT EACH RATIO
    ring = loop_model.Ring(params)
    calibration = {}
    states = {}
    for n in RATIOS:
        chosen = loop_model.gain_calibration(params, n, ring)
        band, icp = chosen["band"], chosen["icp"]
        _, kvco = loop_model.choose_icp(params, n, band, ring)
        settled_icp, settled_kvco = loop_model.choose_icp(params, n, band, ring, wait_cycles=None)
        calibration[n] = (band, icp)
        states[n] = loop_model.settled_state(params, n, icp, band)
        show("band_n%d" % n, band)
        show("icp_n%d" % n, icp)
        show("icp_settled_taps_n%d" % n, settled_icp)
        show("gain_second_band_n%d" % n, int(chosen["retried"]))
        show("vctrl_n%d" % n, states[n]["vctrl"])
        show("kvco_rel_per_v_n%d" % n, kvco / (n * params.fref))
        if settled_kvco > 0:
            show("kvco_count_error_pct_n%d" % n, 100 * (kvco / settled_kvco - 1))
        show("static_error_ps_n%d" % n, states[n]["phase_error_s"] * 1e12)
    show("unmeasured_band_choices", sum(band not in extra["curve_bands"] for band, _ in calibration.values()))

    # PRESET FROM THE FAR END OF THE LADDER
    # As the filter deck closes the switch on each tap from 1.4 V or 0.4 V, to within 1 mV on both nodes.
    preset = [loop_model.preset_time(params, start, start, code, tolerance=1e-3)[0]
              for code, start in ((code, 1.4 if code <= 4 else 0.4) for code in range(11))]
    show("preset_settle_worst_us", max(preset) * 1e6)

    # BANDWIDTH AND PEAKING
    # A ratio whose step response does not settle leaves both rows without a figure, so they fail.
    bandwidths, peaks = {}, {}
    for n in RATIOS:
        band, icp = calibration[n]
        try:
            bandwidths[n], peaks[n] = loop_model.closed_loop(params, n, icp, band)
        except loop_model.NotSettled as error:
            print("model bench: no bandwidth or peaking, %s" % error)
            continue
        show("bandwidth_mhz_n%d" % n, bandwidths[n] / 1e6)
        show("peaking_db_n%d" % n, peaks[n])
    if len(bandwidths) == len(RATIOS):
        # Both ends of the bandwidth row are printed under the row's name, so each is judged.
        show("bandwidth_mhz", min(bandwidths.values()) / 1e6)
        show("bandwidth_mhz", max(bandwidths.values()) / 1e6)
        show("peaking_db", max(peaks.values()))

    # SETTLING AFTER EVERY WRITE
    # A write that is still outside the band at the end of its window is given the window's end, so
    # settle_us fails with a figure.
    worst = (-1.0, None)
    unsettled = []
    for n_from in RATIOS:
        for n_to in RATIOS:
            if n_from == n_to:
                continue
            try:
                settle = loop_model.settle_after_write(params, n_from, n_to, calibration=calibration,
                                                       state=states[n_from], stop_s=loop_model.SETTLE_STOP_S)
            except loop_model.NotSettled:
                settle = loop_model.SETTLE_STOP_S
                unsettled.append("%d to %d" % (n_from, n_to))
            worst = max(worst, (settle, (n_from, n_to)))
    if unsettled:
        print("model bench: %d writes did not settle within %.1f us (%s), and settle_us is the window's end"
              % (len(unsettled), loop_model.SETTLE_STOP_S * 1e6, ", ".join(unsettled)))
    show("settle_unsettled_writes", len(unsettled))
    show("settle_from", worst[1][0])
    show("settle_to", worst[1][1])
    show("settle_us", worst[0] * 1e6)

    # COLD START AND CALIBRATION ESTIMATES
    # The logic calibrates all nine ratios after every reset, so a cold start is the bias wait, the
    # calibration and the move to the programmed ratio.
    try:
        steps, total = loop_model.start_up(params, RATIOS, PROGRAMMED_RATIO)
    except loop_model.NotSettled as error:
        print("model bench: no start-up estimate, %s" % error)
        return
    show("cold_start_us", total * 1e6)
    show("calibration_us", sum(sum(v for k, v in step.items() if k.endswith("_s")) for step in steps) * 1e6)
    show("calibration_lock_worst_us", max(step["lock_s"] for step in steps) * 1e6)
    show("calibration_line_worst_us", max(step["line_s"] for step in steps) * 1e6)


def main():
    try:
        env = blocks.environment()
        run(env)
    except (blocks.BlockError, blocks.vco.BenchError, loop_model.ModelError, blocks.measure.MeasurementError,
            OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        return 1
    finally:
        show("bench_cpu_minutes", cpu_minutes(), 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
