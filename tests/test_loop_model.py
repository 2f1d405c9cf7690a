import dataclasses
import json
import math
import pathlib
import re

import numpy as np
import pytest
from scipy import linalg, signal

from model import blocks, loop_model as lm
from model.waves import WaveformError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def locked_loop(params=None, n=16, icp=4, offset=0.0):
    params = params or lm.plan_params()
    state = lm.settled_state(params, n, icp)
    loop = lm.Loop(params, n, state["band"], icp, state["v_c2"], v_c1=state["v_c1"],
                   fb_offset_s=state["phase_error_s"] + offset)
    return loop, state


def codes_for(state, n=16, icp=4, **more):
    codes = dict(n=n, band=state["band"], icp=icp, hold=0, preset=0, vpreset=5, len_a=3, fine_a=128, len_b=3,
                 fine_b=128, thr=2, thr_on_a=0, thr_on_b=0)
    codes.update(more)
    return codes


# FILTER

def test_filter_constant_current_by_hand():
    # 10 uA into vctrl of 12 kohm + 40 pF with 0.8 pF shunt, both at 0 V.
    # By hand: vctrl = I t / C + I R (C1/C)^2 (1 - exp(-t/tau)) with C = 40.8 pF and
    # tau = R C1 C2 / C = 9.4118 ns, so it starts at I/C2 = 12.5 mV/ns, reaches
    # 11.871 mV at 1 ns and 139.85 mV at 100 ns, where C1 has 22.203 mV.
    params = lm.plan_params()
    segment = lm.FilterSegment(params, 0.0, 0.0, 10e-6)
    v1, v2 = segment.state(100e-9)
    assert v2 == pytest.approx(0.139847, rel=1e-4)
    assert v1 == pytest.approx(0.022203, rel=1e-4)
    assert segment.state(1e-9)[1] == pytest.approx(0.011871, rel=1e-4)
    assert segment.state(1e-12)[1] == pytest.approx(12.5e-6, rel=2e-3)
    assert segment.integral_v2(100e-9) == pytest.approx(
        10e-6 * (100e-9) ** 2 / 2 / 40.8e-12 + 0.115340 * (100e-9 - 9.4118e-9 * (1 - math.exp(-100 / 9.4118))),
        rel=1e-4)


def test_filter_matches_matrix_exponential_with_preset():
    params = lm.plan_params()
    c1, c2, r = params.c1, params.c2, params.r
    gs, gt = 1 / params.preset_r_switch, 1 / params.preset_r_tap
    tap = 0.9
    # Star node of the tap carries no capacitance, so it is eliminated by hand here.
    vt = lambda v1, v2: (gt * tap + gs * (v1 + v2)) / (gt + 2 * gs)
    a = np.zeros((3, 3))
    for column, (v1, v2) in enumerate([(1, 0), (0, 1)]):
        t_node = vt(v1, v2) - gt * tap / (gt + 2 * gs)
        a[0, column] = ((v2 - v1) / r + gs * (t_node - v1)) / c1
        a[1, column] = ((v1 - v2) / r + gs * (t_node - v2)) / c2
    a[0, 2] = gs * gt * tap / (gt + 2 * gs) / c1
    a[1, 2] = (5e-6 + gs * gt * tap / (gt + 2 * gs)) / c2
    start = np.array([0.4, 0.5, 1.0])
    for t in (0.3e-9, 7e-9, 400e-9):
        expected = linalg.expm(a * t) @ start
        got = lm.FilterSegment(params, 0.4, 0.5, 5e-6, preset_tap=tap).state(t)
        assert got == pytest.approx(expected[:2], abs=1e-9)


# LOOP STEP

def test_step_reports_edges_count_and_sense():
    loop, state = locked_loop()
    cycle = loop.step(codes_for(state))
    assert cycle.count == 1
    assert abs(cycle.phase_error_s) < 30e-12
    assert not cycle.wide
    assert cycle.freq_hz == pytest.approx(800e6, rel=1e-3)
    assert loop.time == pytest.approx(20e-9)

    # Ring period 1.25 ns: line A at length 1 takes 0.92 ns and reads early, line B at
    # length 3 and fine 60 takes 1.40 x 1.108 = 1.55 ns and reads late, each from its own codes.
    params = loop.params
    cycle = loop.step(codes_for(state, len_a=1, fine_a=0, len_b=3, fine_b=60))
    assert lm.line_delay(params, 1, 0, 2, 1, params.vtile_nominal, 0) < 1.25e-9
    assert 1.25e-9 < lm.line_delay(params, 3, 60, 0, 0, params.vtile_nominal, 1) < 2.5e-9
    assert cycle.late_a is False and cycle.late_b is True
    swapped = loop.step(codes_for(state, len_a=3, fine_a=60, len_b=1, fine_b=0))
    assert swapped.late_a is True and swapped.late_b is False

    # Line A at length 2 and fine 55 takes 1.247 ns, and 1.309 ns with threshold code 4 switched in.
    assert loop.step(codes_for(state, len_a=2, fine_a=55, thr=4)).late_a is False
    assert loop.step(codes_for(state, len_a=2, fine_a=55, thr=4, thr_on_a=1)).late_a is True


def test_late_feedback_pumps_up_and_early_pumps_down():
    for offset, sign in ((+400e-12, +1), (-400e-12, -1)):
        loop, state = locked_loop(offset=offset)
        cycle = loop.step(codes_for(state))
        assert np.sign(cycle.charge_c) == sign
        assert np.sign(cycle.vctrl - state["v_c2"]) == sign
        assert cycle.phase_error_s == pytest.approx(state["phase_error_s"] + offset, abs=1e-15)


def test_wide_flag_follows_the_window():
    for offset, expected in ((0.6e-9, False), (1.4e-9, True), (-1.4e-9, True), (-0.6e-9, False)):
        loop, state = locked_loop(offset=offset)
        assert loop.step(codes_for(state)).wide is expected, offset


def test_ratio_change_waits_for_the_fb_edge_after_the_offset():
    loop, state = locked_loop(offset=0.3e-9)
    first = loop.step(codes_for(state, n=15, fb_change_after_s=5e-9))
    assert loop.n == 16 and first.count == 1
    second = loop.step(codes_for(state, n=15))
    assert loop.n == 15
    # Fifteen ring cycles come 1.25 ns early, less what the late start has sped up the ring.
    assert second.count == 2
    assert second.fb_edges[1] - second.fb_edges[0] == pytest.approx(18.75e-9, abs=0.15e-9)


def test_hold_keeps_vctrl_and_missing_reference_pulls_it_down():
    loop, state = locked_loop(offset=3e-9)
    held = loop.step(codes_for(state, hold=1))
    assert held.vctrl == pytest.approx(state["v_c2"], abs=1e-6)
    loop, state = locked_loop()
    for _ in range(3):
        cycle = loop.step(codes_for(state), ref_present=False)
    assert cycle.wide and cycle.vctrl < state["v_c2"] - 0.05


def test_preset_pulls_vctrl_to_the_tap():
    params = lm.plan_params()
    loop = lm.Loop(params, 16, 3, 4, 0.2, fb_offset_s=0.0)
    for _ in range(400):
        cycle = loop.step(dict(n=16, band=3, icp=4, hold=1, preset=1, vpreset=7))
    assert cycle.vctrl == pytest.approx(1.1, abs=2e-3)
    assert cycle.v_c1 == pytest.approx(1.1, abs=2e-3)


def test_preset_step_solved_whole_matches_short_segments():
    # A curved ring from 0.2 V preset to the 1.1 V tap, stepped a reference
    # period at a time and again in 0.5 ns steps as the filter was cut before.
    params = lm.plan_params()
    curved = {band: (v, [f[2] * (1 + 0.6 * (x - 0.9) + 0.4 * (x - 0.9) ** 2) for x in v])
              for band, (v, f) in params.band_curves.items()}
    params = dataclasses.replace(params, band_curves=curved)
    codes = dict(n=16, band=3, icp=4, hold=1, preset=1, vpreset=7)
    runs = []
    for steps, period, reference in ((40, 20e-9, True), (1600, 0.5e-9, False)):
        loop = lm.Loop(params, 16, 3, 4, 0.2)
        edges = []
        for _ in range(steps):
            cycle = loop.step(codes, ref_present=reference, period_s=period)
            edges += [cycle.time_s + x for x in cycle.fb_edges]
        runs.append((np.array(edges), loop.v1, loop.v2))
    (whole, v1, v2), (cut, v1_cut, v2_cut) = runs
    assert len(whole) == len(cut) == 35
    assert whole == pytest.approx(cut, abs=0.2e-12)
    assert (v1, v2) == pytest.approx((v1_cut, v2_cut), abs=1e-9)
    assert 0.6 < v2 < 1.1


# DELAY LINE

def known_line(**changes):
    rising = {
        "tap_s": [1e-9, 1.25e-9], "fine_gain": [0.002, 0.002], "thr_share": [0.0, 0.05, 0.1], "thr_fine_change": 0.2,
        "supply_factor": [1.2, 1.0, 0.9], "fine_supply_factor": [1.1, 1.0, 0.95], "thr_supply_factor": [1.05, 1.0, 0.98],
        "sense_lag_s": 80e-12,
    }
    falling = dict(rising, tap_s=[1.02e-9, 1.27e-9], sense_lag_s=120e-12)
    line = {"launches": [rising, falling], "vtile": [1.6, 1.8, 2.0], "fine_max": 255}
    line.update(changes)
    return dataclasses.replace(lm.plan_params(), line=line)


def test_threshold_is_a_share_of_the_line_delay():
    params = known_line()
    # By hand at 1.8 V, length 0, fine 100: 1 ns x (1 + 0.002 x 100) = 1.2 ns, and threshold code 2
    # adds 0.1 x (1 + 0.2 x 100 / 255) = 10.784% of it, 1.32941 ns, only with thr_on.
    assert lm.line_delay(params, 0, 100, 2, 0, 1.8, 0) == pytest.approx(1.2e-9, rel=1e-9)
    assert lm.line_delay(params, 0, 100, 2, 1, 1.8, 0) == pytest.approx(1.329412e-9, rel=1e-6)
    assert lm.line_delay(params, 0, 100, 2, 1, 1.8, 1) == pytest.approx(1.02 * 1.329412e-9, rel=1e-6)
    assert lm.line_delay(params, 1, 0, 1, 1, 1.8, 0) == pytest.approx(1.25e-9 * 1.05, rel=1e-9)

    # The share runs from 10% at fine 0 to 12% at fine 255, whatever the length.
    for length in (0, 1):
        for fine, share in ((0, 0.10), (255, 0.12)):
            on, off = (lm.line_delay(params, length, fine, 2, enable, 1.8, 0) for enable in (1, 0))
            assert on / off - 1 == pytest.approx(share, rel=1e-9)

    # At 1.6 V: (1.2 + 0.2 x 1.1) x (1 + 0.107843 x 1.05) = 1.580794 ns.
    assert lm.line_delay(params, 0, 100, 2, 1, 1.6, 0) == pytest.approx(1.580794e-9, rel=1e-6)
    with pytest.raises(lm.ModelError):
        lm.line_delay(params, 0, 256, 2, 1, 1.8, 0)
    with pytest.raises(lm.ModelError):
        lm.line_delay(params, 2, 0, 0, 0, 1.8, 0)


def test_supply_factor_runs_as_a_power_between_and_beyond_points():
    points = [1.6, 1.8, 2.0]
    factors = [(1.8 / 1.6) ** 1.5, 1.0, (1.8 / 2.0) ** 1.2]
    assert lm.supply_interp(1.7, points, factors) == pytest.approx((1.8 / 1.7) ** 1.5, rel=1e-9)
    assert lm.supply_interp(1.9, points, factors) == pytest.approx((1.8 / 1.9) ** 1.2, rel=1e-9)
    assert lm.supply_interp(1.5, points, factors) == pytest.approx((1.8 / 1.5) ** 1.5, rel=1e-9)
    assert lm.supply_interp(2.2, points, factors) == pytest.approx((1.8 / 2.2) ** 1.2, rel=1e-9)


def test_divide_by_four_launch_reads_late_up_to_four_periods():
    # Period 1.25 ns with a 90 ps decision: the first reading is late from 1.34 ns to 5.09 ns,
    # the second from 2.59 ns, so the 2.6 to 2.9 ns of a 30% droop at ss reads late in both.
    assert not lm.sense_late(1.30e-9, 1.25e-9, 90e-12) and lm.sense_late(1.30e-9, 1.25e-9)
    assert lm.sense_late(1.36e-9, 1.25e-9, 90e-12)
    assert lm.sense_late(2.9e-9, 1.25e-9, 90e-12) and lm.sense_late(2.9e-9, 1.25e-9, 90e-12, 2)
    assert lm.sense_late(5.05e-9, 1.25e-9, 90e-12) and not lm.sense_late(5.05e-9, 1.25e-9)
    assert not lm.sense_late(5.12e-9, 1.25e-9, 90e-12)
    assert not lm.sense_late(2.55e-9, 1.25e-9, 90e-12, 2) and lm.sense_late(2.62e-9, 1.25e-9, 90e-12, 2)
    assert not lm.sense_late(1.36e-9, 1.25e-9, 90e-12, 2)
    with pytest.raises(lm.ModelError):
        lm.sense_late(1.36e-9, 1.25e-9, 90e-12, 3)


def test_line_reads_late_on_either_edge():
    params = known_line()
    # At len 0, fine 0, 1.8 V the rising output takes 1.00 ns and decides 80 ps after the
    # edge, the falling one 1.02 ns and 120 ps. A period of 0.919 ns makes the rising one
    # late, and the falling one needs a period below 0.90 ns.
    assert not lm.line_late(params, 0, 0, 0, 0, 1.8, 0.93e-9 + 1e-12)
    assert lm.line_late(params, 0, 0, 0, 0, 1.8, 0.919e-9)
    assert not lm.line_early(params, 0, 0, 0, 0, 1.8, 0.919e-9)
    assert lm.line_early(params, 0, 0, 0, 0, 1.8, 0.93e-9)
    # Swapping the two edges' decisions swaps which edge reads late first.
    swapped = known_line()
    swapped.line["launches"][0]["sense_lag_s"], swapped.line["launches"][1]["sense_lag_s"] = 120e-12, 80e-12
    assert lm.line_late(swapped, 0, 0, 0, 0, 1.8, 0.93e-9)
    assert not lm.line_late(swapped, 0, 0, 0, 0, 1.8, 0.941e-9)
    # Threshold code 2 switched in makes the rising output 1.10 ns, late below 1.02 ns.
    assert lm.line_late(params, 0, 0, 2, 1, 1.8, 1.0e-9) and not lm.line_late(params, 0, 0, 2, 0, 1.8, 1.0e-9)


def test_seen_holds_until_clear():
    assert lm.seen_next(False, False, True) is True
    assert lm.seen_next(True, False, False) is True
    assert lm.seen_next(False, False, False) is False
    assert lm.seen_next(True, True, True) is False
    assert lm.line_codes({"len_b": 3, "fine_b": 9, "thr": 2, "thr_on_b": 1, "len_a": 5}, "b") == (3, 9, 2, 1)
    assert lm.stretch_request({"a": True, "b": False}, {"a": 1, "b": 1})
    assert not lm.stretch_request({"a": True, "b": False}, {"a": 0, "b": 1})
    assert lm.stretch_request({"a": True, "b": True}, {"a": 0, "b": 1})
    assert not lm.stretch_request({"a": False, "b": False}, {"a": 1, "b": 1})


@pytest.mark.parametrize("change", [
    lambda line: line["launches"][0].pop("sense_lag_s"),
    lambda line: line["launches"][1].pop("thr_supply_factor"),
    lambda line: line["launches"].pop(),
    lambda line: line["launches"][0].update(fine_supply_factor=[1.1, 1.0]),
    lambda line: line["launches"][1].update(thr_supply_factor=[1.1, 0.0, 0.9]),
    lambda line: line["launches"][0].update(sense_lag_s="90p"),
    lambda line: line["launches"][1].update(thr_share=[0.0, 0.05]),
    lambda line: line["launches"][0].update(thr_share=[0.0, -0.05, 0.1]),
    lambda line: line["launches"][1].update(thr_fine_change=1.5),
    lambda line: line.update(vtile=[1.8, 1.6, 2.0]),
    lambda line: line.update(fine_max=255.5),
    lambda line: line.pop("launches"),
])
def test_missing_or_garbled_line_fit_fails(change):
    line = json.loads(json.dumps(known_line().line))
    change(line)
    with pytest.raises(lm.ModelError):
        lm.check_line(line)


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    params = lm.plan_params()
    path = tmp_path / "params.json"
    params.to_json(path)
    again = lm.Params.from_json(path)
    assert again == dataclasses.replace(params, band_curves={b: (list(v), list(f))
                                                             for b, (v, f) in params.band_curves.items()})


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(lm.ModelError):
        lm.Params.from_json(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(lm.ModelError):
        lm.Params.from_json(CASES / "loop_params_truncated.json")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c2"),
    lambda data: data.update(r=-12e3),
    lambda data: data.update(r="12k"),
    lambda data: data["band_curves"].update({"3": [[0.9], [8e8]]}),
    lambda data: data["icp_up"].pop(),
    lambda data: data["icp_dn"][2].append(float("nan")),
    lambda data: data.update(line={"tap_s": [1e-9]}),
    lambda data: data.update(spare=1),
    lambda data: data.update(event_vctrl=[0.6, 0.9], event_charge_c=[-1e-15]),
    lambda data: data.update(event_vctrl=[0.9, 0.6], event_charge_c=[-1e-15, -1.2e-15]),
    lambda data: data.update(event_vctrl=[0.9], event_charge_c=None),
    lambda data: data.update(event_vctrl=[0.9], event_charge_c=[-1e-15], event_code=16),
])
def test_missing_or_wrong_parameter_fails(change):
    data = json.loads(lm.plan_params().to_json())
    change(data)
    with pytest.raises(lm.ModelError):
        lm.Params.from_json(json.dumps(data))


# PHASE OFFSET

def charged_params(charge, leak=0.0):
    # Equal currents, so the offset comes from the charge per event and the leak alone
    return dataclasses.replace(lm.plan_params(), event_vctrl=[0.6, 1.2], event_charge_c=[charge, charge],
                               leak_a=leak)


@pytest.mark.parametrize("charge", [-1.2e-15, 0.8e-15])
def test_charge_in_phase_sets_the_offset(charge):
    params = charged_params(charge)
    current = params.icp_up[4][0]
    state = lm.settled_state(params, 16, 4)
    assert lm.static_offset(params, 4, state["vctrl"]) == pytest.approx(-charge / current, rel=1e-9)
    assert state["phase_error_s"] == pytest.approx(-charge / current, abs=0.3e-12)


def test_leak_and_charge_in_phase_add():
    # 50 nA over a reference period is 1 fC, pulled out of vctrl like down charge
    params = charged_params(-1.2e-15, leak=50e-9)
    current = params.icp_up[4][0]
    assert lm.static_offset(params, 4, 0.9) == pytest.approx((1.2e-15 + 1e-15) / current, rel=1e-9)


def test_switch_charge_excludes_the_current_mismatch():
    params = dataclasses.replace(lm.plan_params(), icp_up=[[x[0] * 1.1] for x in lm.plan_params().icp_up],
                                 event_vctrl=[0.9], event_charge_c=[-1e-15])
    mismatch = params.pfd_reset_s * (params.icp_up[4][0] - params.icp_dn[4][0])
    assert lm.switch_charge(params, 0.9) == pytest.approx(-1e-15 - mismatch, rel=1e-9)
    net = -1e-15
    assert lm.static_offset(params, 4, 0.9) == pytest.approx(-net / params.icp_up[4][0], rel=1e-9)


def test_loop_cycle_charge_holds_the_charge_in_phase():
    params = charged_params(-1.2e-15)
    loop, state = locked_loop(params)
    codes = codes_for(state)
    charges = [loop.step(codes).charge_c for _ in range(20)]
    assert abs(np.mean(charges[-10:])) < 0.02e-15
    held = loop.step(dict(codes, hold=1))
    assert held.charge_c == pytest.approx(0.0, abs=1e-20)


# CLOSED LOOP

def continuous_bandwidth(params, n, icp, band):
    """-3 dB point of the continuous type-II loop with the filter's third pole, on a fine grid."""
    state = lm.settled_state(params, n, icp, band)
    ring = lm.Ring(params)
    kvco = ring.frequency_and_gain(band, state["vctrl"])[1]
    current = params.icp_up[icp][0]
    freq = np.geomspace(1e4, 20e6, 200000)
    s = 2j * np.pi * freq
    total = params.c1 + params.c2
    impedance = (1 + s * params.r * params.c1) / (s * total * (1 + s * params.r * params.c1 * params.c2 / total))
    gain = kvco * current * impedance / (n * s)
    closed = np.abs(gain / (1 + gain))
    return freq[np.flatnonzero(closed < 2 ** -0.5)[0]], 20 * np.log10(closed.max())


def slow_params():
    # A tenth of the pump current puts the loop near 0.5 MHz, where sampling at 50 MHz
    # moves the response by well under a percent.
    params = lm.plan_params()
    return dataclasses.replace(params, icp_up=[[x[0] / 10] for x in params.icp_up],
                               icp_dn=[[x[0] / 10] for x in params.icp_dn])


def test_closed_loop_matches_the_continuous_loop_when_slow():
    params = slow_params()
    expected, expected_peak = continuous_bandwidth(params, 16, 4, 3)
    bandwidth, peaking = lm.closed_loop(params, 16, 4, band=3, cycles=1500)
    assert 0.3e6 < expected < 0.7e6
    assert bandwidth == pytest.approx(expected, rel=0.03)
    assert peaking == pytest.approx(expected_peak, abs=0.3)


def test_phase_step_follows_the_continuous_error_response():
    # Phase error after a -400 ps reference step is 400 ps times the step response
    # of 1 / (1 + G), sampled at the reference edges.
    params = slow_params()
    band, icp, n = 3, 4, 16
    state = lm.settled_state(params, n, icp, band)
    kvco = lm.Ring(params).frequency_and_gain(band, state["vctrl"])[1]
    current = params.icp_up[icp][0]
    total = params.c1 + params.c2
    tau = params.r * params.c1 * params.c2 / total
    forward = np.polymul([n * total, 0, 0], [tau, 1])
    system = signal.lti(forward, np.polyadd(forward, [kvco * current * params.r * params.c1, kvco * current]))
    times = np.arange(150) / params.fref
    _, expected = signal.step(system, T=times)

    errors = lm.phase_step(params, n, icp, state["phase_error_s"], -400e-12, 6, 156, band=band)
    response = (errors[6:] - errors[5]) / 400e-12
    assert response == pytest.approx(expected, abs=0.03)
    assert response.min() < -0.2


def test_start_error_is_corrected_from_the_first_cycle():
    # The start pulse of width |e0| carries Q = Icp e0, centred half its width
    # from the early edge. By hand the ring loses K Q (t / C + R (C1 / C)^2
    # (1 - exp(-t / tau))) cycles by the next fb edge, t after the pulse, which
    # moves that edge by 53.9 ps against the error for a 200 ps start.
    params = lm.plan_params()
    n, icp = 16, 4
    state = lm.settled_state(params, n, icp)
    f, k = lm.Ring(params).frequency_and_gain(state["band"], state["vctrl"])
    total = params.c1 + params.c2
    tau = params.r * params.c1 * params.c2 / total
    for start in (-200e-12, 200e-12):
        charge = math.copysign(params.icp_up[icp][0] * abs(start), start)
        spread = 1 / params.fref + start / 2
        area = charge * (spread / total + params.r * (params.c1 / total) ** 2 * (1 - math.exp(-spread / tau)))
        errors = lm.phase_step(params, n, icp, start, 0.0, 1, 3, band=state["band"], steps=[])
        assert errors[0] == pytest.approx(start, abs=1e-15)
        assert errors[1] == pytest.approx(start - k * area / f, abs=1e-12)
        assert abs(errors[1] - start) > 50e-12
        assert abs(errors[2]) < abs(errors[1])


def test_phase_step_takes_a_list_of_steps():
    params = lm.plan_params()
    single = lm.phase_step(params, 16, 4, -200e-12, -400e-12, 6, 12)
    assert lm.phase_step(params, 16, 4, -200e-12, 0.0, 1, 12, steps=[(6, -400e-12)]) == pytest.approx(single, abs=1e-15)
    assert single[6] - single[5] == pytest.approx(400e-12, abs=60e-12)

    # Filter, pump and ring are linear here, so two steps add.
    base = lm.phase_step(params, 16, 4, -200e-12, 0.0, 1, 12, steps=[])
    late = lm.phase_step(params, 16, 4, -200e-12, 0.0, 1, 12, steps=[(9, 300e-12)])
    both = lm.phase_step(params, 16, 4, -200e-12, 0.0, 1, 12, steps=[(6, -400e-12), (9, 300e-12)])
    assert both - base == pytest.approx((single - base) + (late - base), abs=0.5e-12)
    assert both[9] - both[8] < -200e-12
    with pytest.raises(lm.ModelError):
        lm.phase_step(params, 16, 4, -200e-12, 0.0, 1, 12, steps=[(13, 300e-12)])
    with pytest.raises(lm.ModelError):
        lm.phase_step(params, 16, 4, -200e-12, 0.0, 1, 12, steps=[(4, float("nan"))])


def test_design_loop_is_near_the_planned_bandwidth():
    bandwidth, peaking = lm.closed_loop(lm.plan_params(), 16, 4)
    assert 2.8e6 < bandwidth < 4.2e6
    assert peaking < 1.0


def test_wrong_sign_is_caught():
    params = lm.plan_params()
    falling = {band: (v, list(reversed(f))) for band, (v, f) in params.band_curves.items()}
    wrong = dataclasses.replace(params, band_curves=falling)
    with pytest.raises(lm.ModelError):
        lm.closed_loop(wrong, 16, 3, band=3)
    loop = lm.Loop(wrong, 16, 3, 3, 0.9, fb_offset_s=100e-12)
    errors = [abs(loop.step(dict(n=16, band=3, icp=3)).phase_error_s) for _ in range(30)]
    assert errors[-1] > 4 * errors[0]


# GAIN CALIBRATION

def test_gain_code_follows_the_logic_boundaries():
    # Codes 0, 1, 2, 3, 8, 9, 10, 11, 4, 5, 6, 7, 12, 13, 14, 15 by rising
    # units put the boundaries at 2 x 126 x 390 / (sum of neighbours), rounded
    # down.
    units = [210, 231, 252, 273, 390, 429, 468, 507, 294, 315, 336, 357, 546, 585, 624, 663]
    assert [lm.pump_units(code) for code in range(16)] == units
    rising = [0, 1, 2, 3, 8, 9, 10, 11, 4, 5, 6, 7, 12, 13, 14, 15]
    assert lm.RISING_CODES == rising
    boundaries = [222, 203, 187, 173, 161, 150, 141, 131, 120, 109, 100, 93, 86, 81, 76]
    for boundary, below, above in zip(boundaries, rising, rising[1:]):
        assert lm.gain_code(boundary) == below
        assert lm.gain_code(boundary - 1) == above
    assert lm.gain_code(0) == 15 and lm.gain_code(4095) == 0
    assert lm.gain_code(126) == 4


def test_sequencer_counts_match_the_logic():
    source = (pathlib.Path(__file__).resolve().parents[1] / "rtl" / "wale_calibration.sv").read_text()
    pattern = r"localparam logic \[\d+:0\] (\w+_LAST)\s*= \d+'d(\d+);"
    last = {name: int(value) for name, value in re.findall(pattern, source)}
    assert int(re.search(r"localparam int GAIN_SPREAD = (\d+);", source).group(1)) == lm.GAIN_SPREAD
    assert last["BIAS_LAST"] + 1 == lm.BIAS_CYCLES
    assert last["BAND_LAST"] + 1 == lm.BAND_CYCLES
    assert last["GAIN_LAST"] + 1 == lm.KVCO_CYCLES
    assert last["PRESET_LAST"] + 1 == lm.PRESET_WAIT_CYCLES
    assert last["SETTLE_LAST"] + 1 == lm.BAND_WAIT_CYCLES
    assert int(re.search(r"localparam logic \[11:0\] BAND_MARGIN\s*= 12'd(\d+);", source).group(1)) == lm.BAND_MARGIN


def test_gain_calibration_counts_kvco_and_not_the_pump():
    # Band 3 runs at 804.36 MHz at 0.9 V, so the counts at 0.8 and 1.0 V over
    # 1024 cycles at N = 16 are 968 and 1092 at 0.6/V (code 4) and 980 and
    # 1078 at 0.48/V (code 7, 507 x 98 against 126 x 390).
    params = lm.plan_params()
    assert lm.choose_icp(params, 16, 3)[0] == 4
    slow = {band: (v, [f[2] * (1 + 0.48 * (x - 0.9)) for x in v]) for band, (v, f) in params.band_curves.items()}
    code, kvco = lm.choose_icp(dataclasses.replace(params, band_curves=slow), 16, 3, wait_cycles=None)
    assert code == 7
    assert kvco == pytest.approx(98 * 800e6 / 1024 / 0.2)

    # The logic holds the pump and counts the ring alone, so a pump at half
    # current in every code keeps its code.
    half = dataclasses.replace(params, icp_up=[[x[0] / 2] for x in params.icp_up],
                               icp_dn=[[x[0] / 2] for x in params.icp_dn])
    assert lm.choose_icp(half, 16, 3)[0] == 4


def test_second_band_where_the_code_runs_out():
    # At 0.3/V and N = 16 the trials find band 2 (count 138) and keep band 3
    # (count 128). Band 3 spreads 1060 - 998 = 62 counts, so code 15 gives
    # 663 x 62 = 41106 units against 126 x 390 = 49140, short of the target.
    # Band 2 (864.9 MHz) spreads 1140 - 1073 = 67, which lands nearer, so the
    # logic keeps band 2 with code 15.
    params = lm.plan_params()
    low_gain = {band: (v, [f[2] * (1 + 0.3 * (x - 0.9)) for x in v]) for band, (v, f) in params.band_curves.items()}
    params = dataclasses.replace(params, band_curves=low_gain)
    assert lm.band_trials(params, 16) == (3, 2, 10, 0)
    assert lm.gain_spread(params, 16, 3, wait_cycles=None)[0] == 62
    assert lm.gain_spread(params, 16, 2, wait_cycles=None)[0] == 67
    assert lm.gain_short(15, 62) and not lm.gain_short(14, 62) and not lm.gain_short(15, 75)
    assert lm.gain_short(0, 235) and not lm.gain_short(0, 234) and not lm.gain_short(1, 235)
    result = lm.gain_calibration(params, 16)
    assert result == {"band": 2, "icp": 15, "spread": 67, "retried": True}
    assert lm.calibrate(params, 16) == (2, 15)

    # At the design gain the code does not run out and no second band is counted.
    assert lm.gain_calibration(lm.plan_params(), 16) == {"band": 3, "icp": 4, "spread": 124, "retried": False}


def test_gain_count_shows_the_preset_still_settling():
    # The ladder (20 k) and a switch pair (2 k || 14 k) charge 40.8 pF with
    # tau = 0.887 us by hand. After 32 cycles a tenth of a volt up leaves
    # 804.36 MHz x 0.6 x 0.1 V x tau x exp(-0.64 / 0.887) / 16 = 1.30 counts
    # missing at 1.0 V, and the fifth of a volt down to 0.8 V 2.60 counts too
    # many, so the spread of 124 falls by about 3.9.
    params = lm.plan_params()
    settled = lm.choose_icp(params, 16, 3, wait_cycles=None)[1]
    short = lm.choose_icp(params, 16, 3, wait_cycles=32)[1]
    long = lm.choose_icp(params, 16, 3)[1]
    per_count = 800e6 / 1024 / 0.2
    assert settled / per_count == pytest.approx(124)
    assert (settled - short) / per_count == pytest.approx(3.9, abs=1.01)
    assert long == settled

    # The same count from the event model stepped through the wait and the window
    ring = lm.Ring(params)
    mid = params.preset_taps[lm.LADDER_MID_CODE]
    count, state = lm.preset_count(params, ring, 3, 16, (mid, mid), 6, 32, 1024)
    loop = lm.Loop(params, 16, 3, 4, mid)
    codes = dict(n=16, band=3, icp=4, hold=1, preset=1, vpreset=6)
    for _ in range(32):
        loop.step(codes)
    stepped = sum(loop.step(codes).count for _ in range(1024))
    assert abs(stepped - count) <= 1
    assert state == pytest.approx((loop.v1, loop.v2), abs=1e-9)


# SETTLING

def test_settling_reads_the_last_period_outside_the_band():
    params = lm.plan_params()
    calibration = {n: lm.calibrate(params, n) for n in (8, 16)}
    settle = lm.settle_after_write(params, 8, 16, calibration=calibration)
    assert 0.3e-6 < settle < 2e-6
    # A band of 1% is entered sooner than one of 0.1%.
    assert lm.settle_after_write(params, 8, 16, calibration=calibration, tolerance=1e-2) < settle


def test_settling_carries_the_write_latency():
    params = lm.plan_params()
    calibration = {n: lm.calibrate(params, n) for n in (8, 16)}
    period = 1 / params.fref
    early = lm.settle_after_write(params, 8, 16, calibration=calibration, latency_s=2 * period)
    late = lm.settle_after_write(params, 8, 16, calibration=calibration, latency_s=10 * period)
    assert late - early == pytest.approx(8 * period, abs=1.5 * period)


def test_settling_fails_when_the_loop_never_settles():
    params = lm.plan_params()
    with pytest.raises(lm.NotSettled):
        lm.settle_after_write(params, 12, 13, tolerance=1e-7, stop_s=1e-6)


def test_start_up_counts_every_step():
    params = lm.plan_params()
    steps, total = lm.start_up(params, [12, 16], 16)
    assert [step["n"] for step in steps] == [12, 16]
    assert total == pytest.approx((128 + 33) * 20e-9 + sum(sum(v for k, v in step.items() if k.endswith("_s"))
                                                            for step in steps))
    # Six band counts of 128 cycles and two gain counts of 1024 cycles at 20 ns.
    # The first band count and both gain counts wait 2 + 6 + 320 cycles, the
    # other five band counts and the release 2 + 6 + 32, with the ratio and
    # release cycles.
    assert steps[0]["search_s"] == pytest.approx(15.36e-6)
    assert steps[0]["count_s"] == pytest.approx(40.96e-6)
    assert steps[0]["wait_s"] == pytest.approx((3 * 328 + 6 * 40 + 2) * 20e-9)
    assert 0.3e-6 < steps[1]["lock_s"] < 3e-6

    # With the fine code at mid (1.23 times the tap), the plan's line first
    # reads late at length 2 at N = 16 (1.40 ns against 1.25 ns) and at
    # length 5 at N = 8 (2.60 ns against 2.5 ns). The scan and two fine
    # searches of eight bits at five cycles a read, for each of the two
    # lines, take 2 x 5 x (3 + 16) and 2 x 5 x (6 + 16) cycles.
    assert lm.line_cycles(params, 16) == 190
    assert lm.line_cycles(params, 8) == 220
    assert lm.line_cycles(dataclasses.replace(params, line=None), 16) == 250
    # At N = 14 (1.429 ns) length 2 takes 1.396 ns and reads early, so the scan ends at length 3,
    # but threshold code 7 (8.75%) switched in makes it 1.518 ns, late at length 2.
    assert lm.line_cycles(params, 14) == 2 * 5 * (4 + 16)
    assert lm.line_cycles(params, 14, thr=7) == 2 * 5 * (3 + 16)

    # Calibration ending on another ratio adds the write to the programmed one.
    _, switched = lm.start_up(params, [12], 16)
    _, alone = lm.start_up(params, [12], 12)
    assert switched == pytest.approx(alone + lm.settle_after_write(params, 12, 16))
    assert switched > alone


# BLOCK FITS

def test_filter_values_recover_r_c1_c2():
    freq = np.geomspace(1e4, 1e9, 51)
    s = 2j * np.pi * freq
    impedance = 1 / (s * 0.9e-12 + 1 / (11e3 + 1 / (s * 38e-12)))
    assert blocks.filter_values(freq, impedance) == pytest.approx((11e3, 38e-12, 0.9e-12), rel=1e-4)
    with pytest.raises(blocks.BlockError):
        blocks.filter_values(freq, np.full(freq.size, 10e3 + 0j))


def test_preset_network_recovers_both_resistances():
    # By hand for R = 12 k, switch 2 k, tap 20 k: vctrl sees 2 k || 14 k + 20 k = 21.75 k,
    # and C1 takes a 1/8 share of the current through its own 2 k switch.
    current = 10e-6
    shift_vctrl = current * (2e3 * 14e3 / 16e3 + 20e3)
    shift_c1 = current * (2e3 / 16e3) * 2e3 + current * 20e3
    assert blocks.preset_network(12e3, shift_vctrl, shift_c1, current) == pytest.approx((20e3, 2e3), rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.preset_network(12e3, shift_c1, shift_vctrl, current)


def test_band_periods_from_eight_bands():
    loads = [0.13, 0.24, 0.47, 0.91]
    period = {band: 1.0 + sum(w for k, w in enumerate(loads) if band >> k & 1) + 3e-4 * band ** 2
              for band in range(16)}
    predicted = blocks.band_periods({band: period[band] for band in blocks.MID_BANDS})
    assert [predicted[band] for band in range(16)] == pytest.approx([period[band] for band in range(16)], rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.band_periods({band: period[band] for band in (0, 2, 4, 6, 8, 10)})


def test_ring_measures_a_band_that_the_measured_curves_pick(tmp_path, monkeypatch):
    # Periods of 1.2 ns + 0.09 ns a band code put 700 MHz (N = 14) between
    # band 2 (724.6 MHz, count 132) and band 3 (680.3 MHz, count 124), and the
    # tie keeps band 2. The curve runs read every band 1% fast, so band 2
    # counts 133 and the search moves to band 3, which must then be measured.
    calls = []

    def tuning(bands, vctrls, workdir, header, netlist):
        calls.append(list(bands))
        scale = 1.0 if list(vctrls) == [blocks.VCTRL_MID] else 1.01
        return np.array([[scale * (1 + 0.6 * (v - 0.9)) / (1.2e-9 + 0.09e-9 * band) / 1e6 for v in vctrls]
                         for band in bands])

    monkeypatch.setattr(blocks.vco, "tuning", tuning)
    env = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    curves, measured, _ = blocks.measure_ring(env, lm.plan_params())
    assert 2 in calls[1] and 3 not in calls[1]
    assert calls[2:] == [[3]]
    params = dataclasses.replace(lm.plan_params(), band_curves=curves)
    assert lm.search_band(params, 14) == 3
    assert {lm.search_band(params, n) for n in blocks.RATIOS} <= set(measured)


def in_phase_deck(charges, error=1e-12, settle=0.0):
    """Stand-in for the PFD deck with every error at zero: a triangular pump pulse after each edge.

    charges maps vctrl to the charge of a settled event, and the first cycles
    carry settle more, shrinking by half a cycle.
    """
    def run(deck, work, env, values=None, includes=None):
        work.mkdir(parents=True, exist_ok=True)
        t = np.arange(0.0, blocks.PFD_START + values["cycles"] * blocks.PFD_CYCLE, 2e-12)
        current = np.full(t.size, -0.5e-9)
        ref = np.zeros(t.size)
        fb = np.zeros(t.size)
        for cycle in range(values["cycles"]):
            edge = blocks.PFD_START + cycle * blocks.PFD_CYCLE
            charge = charges[values["vctrl"]] + settle * 0.5 ** cycle
            current += 2 * charge / 0.3e-9 * np.clip(1 - np.abs(t - edge - 0.25e-9) / 0.15e-9, 0, None)
            ref += np.clip((t - edge) / 0.1e-9 + 0.5, 0, 1) * np.clip((edge + 5e-9 - t) / 0.1e-9 + 0.5, 0, 1)
            fb += np.clip((t - edge - error) / 0.1e-9 + 0.5, 0, 1) * np.clip((edge + 1.25e-9 - t) / 0.1e-9 + 0.5, 0, 1)
        columns = np.column_stack([t, 1.8 * ref, 1.8 * fb, 0 * t, 0 * t, 0 * t, current])
        with open(work / "pfd_waves.txt", "w") as handle:
            handle.write("time v(ref_clk) v(fb_clk) v(up) v(dn) v(wide) i(vctrl)\n")
            np.savetxt(handle, columns)
    return run


def pump_table():
    return {"icp_vctrl": [0.2, 1.6], "icp_up": [[40e-6, 40e-6]] * 16, "icp_dn": [[50e-6, 50e-6]] * 16}


@pytest.mark.parametrize("error", [2e-12, -2e-12])
def test_charge_in_phase_from_the_pfd_deck(tmp_path, monkeypatch, error):
    # A late fb edge adds up charge (40 uA), an early one down charge (50 uA), and both are taken out
    charges = {0.6: -1.4e-15, 0.9: -1.2e-15, 1.2: -0.9e-15}
    shown = {v: q + (40e-6 * error if error > 0 else 50e-6 * error) for v, q in charges.items()}
    monkeypatch.setattr(blocks, "run_deck", in_phase_deck(shown, error))
    found = blocks.measure_event_charge({"dir": tmp_path, "vdd": 1.8}, pump_table())
    assert found["event_vctrl"] == [0.6, 0.9, 1.2]
    assert found["event_charge_c"] == pytest.approx([-1.4e-15, -1.2e-15, -0.9e-15], abs=0.01e-15)
    assert found["leak_a"] == pytest.approx(0.5e-9, rel=0.02)
    assert found["event_error_s"] == pytest.approx(error, abs=0.05e-12)


def test_charge_in_phase_still_settling_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", in_phase_deck({0.6: -1e-15, 0.9: -1e-15, 1.2: -1e-15}, settle=8e-15))
    with pytest.raises(blocks.BlockError):
        blocks.measure_event_charge({"dir": tmp_path, "vdd": 1.8}, pump_table())


def test_charge_in_phase_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda *args, **kwargs: None)
    with pytest.raises(blocks.BlockError):
        blocks.measure_event_charge({"dir": tmp_path, "vdd": 1.8}, pump_table())


def test_ports_follow_the_subckt_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt wale_lpf vctrl preset vpreset0\n+ vpreset1 vdda vssa\nR1 a b 1\n.ends\n")
    ports = blocks.subckt_ports(netlist, "wale_lpf")
    assert ports == ["vctrl", "preset", "vpreset0", "vpreset1", "vdda", "vssa"]
    line = blocks.instance("xf", "wale_lpf", ports, {"preset": "p"})
    assert line == "xf vctrl p vpreset0 vpreset1 vdda 0 wale_lpf\n"
    with pytest.raises(blocks.BlockError):
        blocks.subckt_ports(netlist, "wale_cp")


def test_waveform_files_split_by_run_and_refuse_garbage(tmp_path):
    good = tmp_path / "waves.txt"
    good.write_text(" time v(a)\n 0 1\n 1 2\n time v(a)\n 0 3\n 1 4\n")
    runs = blocks.read_waves(good)
    assert len(runs) == 2 and list(runs[1]["v(a)"]) == [3, 4]
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1 5\n")
    with pytest.raises(WaveformError):
        blocks.read_waves(bad)
    with pytest.raises(WaveformError):
        blocks.read_waves(tmp_path / "absent.txt")


def line_case_delays(shift=0.0):
    """Delays of the line deck's 22 cases for a line of 0.8 ns x 1.2^len, a fine share of 0.16% a code,
    threshold shares of 2.4%, 5% and 9% for codes 2, 4 and 7 (10% more at the full fine code), and
    supply powers of -1.5 for the bare line, -1.2 for the fine loads and -0.5 for the threshold."""
    taps = [0.8e-9 * 1.2 ** k + shift for k in range(9)]
    mid = taps[4]

    def delay(fine, share, supply):
        bare = mid * (supply ** -1.5 + 0.0016 * fine * supply ** -1.2)
        return bare * (1 + share * (1 + 0.1 * fine / 255) * supply ** -0.5)

    cases = list(taps)
    cases += [delay(0, 0, x) for x in (0.90, 0.95, 1.05, 1.10)]
    cases += [delay(255, 0, x) for x in (0.90, 1.0, 1.10)]
    cases += [delay(0, 0.09, x) for x in (0.90, 1.0, 1.10)]
    cases += [delay(0, 0.024, 1.0), delay(0, 0.05, 1.0), delay(255, 0.09, 1.0)]
    return np.array(cases)


def test_line_fit_recovers_known_shares():
    fit = blocks.launch_fit(line_case_delays(), 9, 255, 7)
    assert fit["tap_s"][4] == pytest.approx(0.8e-9 * 1.2 ** 4, rel=1e-12)
    assert fit["fine_gain"][0] == pytest.approx(0.0016, rel=1e-9)
    assert fit["thr_share"][2] == pytest.approx(0.024, rel=1e-9)
    assert fit["thr_share"][4] == pytest.approx(0.05, rel=1e-9)
    assert fit["thr_share"][7] == pytest.approx(0.09, rel=1e-9)
    assert fit["thr_share"][3] == pytest.approx(0.037, rel=1e-9)
    assert fit["thr_fine_change"] == pytest.approx(0.1, rel=1e-9)
    assert fit["supply_factor"][1] == pytest.approx(0.95 ** -1.5, rel=1e-9)
    assert fit["fine_supply_factor"][1] == pytest.approx(0.95 ** -1.2, rel=1e-9)
    assert fit["thr_supply_factor"][4] == pytest.approx(1.1 ** -0.5, rel=1e-9)

    # The model built on the fit gives back the deck's own delays.
    line = {"launches": [dict(fit, sense_lag_s=0.0)] * 2, "vtile": [1.8 * x for x in blocks.LINE_SUPPLIES],
            "fine_max": 255}
    params = dataclasses.replace(lm.plan_params(), line=line)
    delays = line_case_delays()
    assert lm.line_delay(params, 4, 255, 7, 1, 1.8, 0) == pytest.approx(delays[21], rel=1e-9)
    assert lm.line_delay(params, 4, 0, 7, 1, 1.98, 0) == pytest.approx(delays[18], rel=1e-9)
    assert lm.line_delay(params, 4, 0, 4, 1, 1.8, 1) == pytest.approx(delays[20], rel=1e-9)


def test_line_fit_refuses_a_load_that_speeds_the_line():
    delays = line_case_delays()
    delays[19] = delays[4] * 0.99
    with pytest.raises(blocks.BlockError):
        blocks.launch_fit(delays, 9, 255, 7)


def test_line_fit_refuses_threshold_codes_out_of_order():
    # Codes 2 and 4 swapped: 5% at code 2 and 2.4% at code 4.
    delays = line_case_delays()
    delays[19], delays[20] = delays[20], delays[19]
    with pytest.raises(blocks.BlockError):
        blocks.launch_fit(delays, 9, 255, 7)


def test_window_bracket_in_both_orders():
    wide = {0.55e-9: False, 0.65e-9: False, 0.75e-9: True, 0.85e-9: True,
            -0.55e-9: False, -0.65e-9: True, -0.75e-9: True, -0.85e-9: True}
    assert blocks.flip(wide, 1) == (0.65e-9, 0.75e-9)
    assert blocks.flip(wide, -1) == (-0.55e-9, -0.65e-9)
    with pytest.raises(blocks.BlockError):
        blocks.flip({0.5e-9: True, 0.7e-9: True}, 1)


def sense_waves(period, delays, readings):
    """A clock from 1 ns, a launch that toggles 30 ps after every second clock edge, a dl_out that
    follows each launch by its delay, and a late output that holds each launch's first reading from
    0.3 periods after the next edge to 0.3 periods after the one after."""
    time = np.arange(0.0, 1e-9 + (2 * len(delays) + 4) * period, 1e-12)
    edges = 1e-9 + period * np.arange(2 * len(delays) + 4)
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + period / 2)] = 1.8
    launch = np.zeros_like(time)
    out = np.zeros_like(time)
    late = np.zeros_like(time)
    for k, (delay, reading) in enumerate(zip(delays, readings)):
        start = edges[2 * k + 1]
        level = 1.8 if k % 2 == 0 else 0.0
        launch[time >= start + 30e-12] = level
        out[time >= start + delay] = level
        late[(time >= edges[2 * k + 2] + 0.3 * period) & (time < edges[2 * k + 3] + 0.3 * period)] = 1.8 * reading
    return {"time": time, "v(clk)": clock, "v(launch)": launch, "v(dl_out)": out, "v(late)": late}


def test_sense_thresholds_by_edge():
    # Rising outputs at 60 to 110 ps past a 1.7 ns period turn late from 90 ps, falling ones at
    # 100 to 150 ps turn late from 130 ps, so the decisions lie at 85 and 125 ps.
    period = 1.7e-9
    past = [60, 100, 70, 110, 80, 120, 90, 130, 100, 140, 110, 150]
    readings = [x >= (90 if k % 2 == 0 else 130) for k, x in enumerate(past)]
    waves = sense_waves(period, [period + x * 1e-12 for x in past], readings)
    rising, falling = blocks.sense_thresholds([waves], 0.9)
    assert rising == pytest.approx(85e-12, abs=1.5e-12)
    assert falling == pytest.approx(125e-12, abs=1.5e-12)


def test_sense_thresholds_from_a_run_for_each_edge():
    # The first run takes the rising edge from 60 to 110 ps and holds the falling one late at 200 ps
    # and more, the second holds the rising one early and takes the falling one through 130 ps.
    period = 1.7e-9
    first = [60, 200, 70, 210, 80, 220, 90, 230, 100, 240, 110, 250]
    second = [-40, 100, -30, 110, -20, 120, -10, 130, 0, 140, 10, 150]
    runs = []
    for past in (first, second):
        readings = [x >= (90 if k % 2 == 0 else 130) for k, x in enumerate(past)]
        runs.append(sense_waves(period, [period + x * 1e-12 for x in past], readings))
    rising, falling = blocks.sense_thresholds(runs, 0.9)
    assert rising == pytest.approx(85e-12, abs=1.5e-12)
    assert falling == pytest.approx(125e-12, abs=1.5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sense_thresholds(runs[:1], 0.9)


@pytest.mark.parametrize("change", ["no late on the falling edge", "late before early", "lost output edge"])
def test_garbled_sense_case_fails(change):
    period = 1.7e-9
    past = [60, 100, 70, 110, 80, 120, 90, 130, 100, 140, 110, 150]
    readings = [x >= (90 if k % 2 == 0 else 130) for k, x in enumerate(past)]
    if change == "no late on the falling edge":
        readings = [reading if k % 2 == 0 else False for k, reading in enumerate(readings)]
    elif change == "late before early":
        readings[0] = True
    waves = sense_waves(period, [period + x * 1e-12 for x in past], readings)
    if change == "lost output edge":
        waves["v(dl_out)"] = np.where(waves["time"] > 12e-9, waves["v(dl_out)"][np.searchsorted(waves["time"], 12e-9)],
                                      waves["v(dl_out)"])
    with pytest.raises(blocks.BlockError):
        blocks.sense_thresholds([waves], 0.9)


# BENCH

def test_bench_prints_every_row_from_the_model(tmp_path, monkeypatch, capsys):
    from model import bench
    params = lm.plan_params()
    extra = {"wide_lag_s": 0.7e-9, "wide_lead_s": 0.7e-9, "mid_mhz": {0: 1000.0}, "curve_bands": list(range(16))}
    monkeypatch.setattr(blocks, "measure_all", lambda env, line: (params, extra))
    bench.run({"dir": tmp_path})
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    names = [name for name, _ in printed]
    values = {name: float(value) for name, value in printed}
    assert names.count("bandwidth_mhz") == 2
    for name in ("settle_us", "peaking_db", "cold_start_us", "calibration_us", "r_kohm", "pfd_reset_ps",
                 "preset_settle_worst_us", "kvco_count_error_pct_n16"):
        assert name in values
    assert 0.3 < values["settle_us"] < 2
    assert values["cold_start_us"] == pytest.approx(values["calibration_us"] + 3.22, abs=0.1)
    assert 700 < values["calibration_us"] < 900
    assert lm.Params.from_json(tmp_path / "model_params.json") is not None


def test_bench_prints_a_failing_settle_time_when_a_write_does_not_settle(tmp_path, monkeypatch, capsys):
    # A window of 0.5 us ends before any write has been quiet for 2 us.
    from model import bench
    params = lm.plan_params()
    extra = {"wide_lag_s": 0.7e-9, "wide_lead_s": 0.7e-9, "mid_mhz": {0: 1000.0}, "curve_bands": list(range(16))}
    monkeypatch.setattr(blocks, "measure_all", lambda env, line: (params, extra))
    monkeypatch.setattr(lm, "SETTLE_STOP_S", 0.5e-6)
    bench.run({"dir": tmp_path})
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(values["settle_us"]) == pytest.approx(0.5)
    assert int(values["settle_unsettled_writes"]) == 72
    assert any("did not settle within 0.5 us" in line for line in lines)


def test_closed_loop_runs_on_until_the_step_response_settles():
    params = slow_params()
    short = lm.closed_loop(params, 16, 4, band=3, cycles=100)
    assert short == pytest.approx(lm.closed_loop(params, 16, 4, band=3, cycles=1500), rel=0.01)
    with pytest.raises(lm.NotSettled):
        lm.closed_loop(params, 16, 4, band=3, cycles=50, max_cycles=100)
