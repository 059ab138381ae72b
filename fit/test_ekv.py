# ==================================================================================================
# test_ekv.py: the EKV helper against hand calculations and the gate's edges
# ==================================================================================================

import json
import math
import os
import sys

import numpy as np
import pytest
from scipy.integrate import cumulative_trapezoid

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ekv  # noqa: E402

T25 = 25.0


def device_a():
    return ekv.Device(2e-4, 0.08, 1.5, 0.45, T25, 0.65e-6, 0.15e-6)


def device_b():
    return ekv.Device(1e-4, 0.05, 2.0, 0.60, T25, 0.79e-6, 0.15e-6)


# ---- current model -------------------------------------------------------------------------------

@pytest.mark.parametrize("sigma, vt, temperature", [(0.08, 0.45, 25.0), (0.05, 0.7, -40.0), (0.12, 0.3, 125.0)])
def test_n_from_the_solver_equals_the_closed_form(sigma, vt, temperature):
    phit = ekv.thermal_voltage(temperature)
    assert ekv.solve_n(sigma, vt, phit) == pytest.approx(ekv.closed_form_n(sigma, vt, phit), rel=1e-10)


@pytest.mark.parametrize("sigma, vt", [(0.08, 0.45), (0.05, 0.7)])
def test_ic_is_one_at_vt(sigma, vt):
    phit = ekv.thermal_voltage(T25)
    n = ekv.solve_n(sigma, vt, phit)
    assert float(ekv.inversion_coefficient(vt, vt, sigma, n, phit)) == pytest.approx(1.0, rel=1e-10)


@pytest.mark.parametrize("vdd", [0.0, 0.3, 0.45, 0.9, 1.8, 40.0])
def test_the_scalar_inversion_coefficient_equals_the_vector_one(vdd):
    phit = ekv.thermal_voltage(T25)
    assert ekv.scalar_inversion_coefficient(vdd, 0.45, 0.08, 1.29, phit) == pytest.approx(
        float(ekv.inversion_coefficient(vdd, 0.45, 0.08, 1.29, phit)), rel=1e-12)


def test_n_needs_positive_sigma_and_vt():
    with pytest.raises(ValueError):
        ekv.solve_n(0.0, 0.45, 0.0257)


def test_is_ic_and_currents_against_a_hand_calculation():
    # phit = 8.617333e-5 V/K x 298.15 K = 0.0256926 V
    # n = 0.08 x 0.45 / (2 x 0.0256926 x ln(e - 1) = 0.541325) = 1.29422
    # IS = 2 x 1.29422 x 2e-4 A/V2 x (0.65 / 0.15) x 0.0256926^2 = 1.48083e-6 A
    # at VDD = 0.9 V: (1.08 x 0.9 - 0.45) / (2 x 1.29422 x 0.0256926) = 7.84921, IC = ln(e^7.84921 + 1)^2 = 61.6162
    # IDS = 1.48083e-6 x 61.6162 / 1.5 = 6.08286e-5 A
    # Ileak = 1.48083e-6 x exp((0.08 x 0.9 - 0.45) / (1.29422 x 0.0256926) = -11.3678) = 1.71207e-11 A
    d = device_a()
    assert d.phit == pytest.approx(0.0256926, rel=1e-5)
    assert d.n == pytest.approx(1.29422, rel=1e-5)
    assert d.i_s() == pytest.approx(1.48083e-6, rel=1e-5)
    assert float(d.ic(0.9)) == pytest.approx(61.6162, rel=1e-5)
    assert float(d.current(0.9)) == pytest.approx(6.08286e-5, rel=1e-5)
    assert float(d.leakage(0.9)) == pytest.approx(1.71207e-11, rel=1e-5)


BIAS = [round(0.1 + 0.025 * k, 4) for k in range(69)]


def curve_of(device, v=BIAS, junction=1e-14):
    return {"on": {"v": v, "is": list(device.current(v)), "ib": [junction] * len(v)},
            "off": {"v": v, "is": list(device.leakage(v)), "ib": [junction] * len(v)}}


def test_device_fit_recovers_known_parameters():
    # two flavours made from one set of shared parameters and a VT each
    truth = [ekv.Device(3e-4, 0.07, 1.2, vt, T25, 0.65e-6, 0.15e-6) for vt in (0.55, 0.42)]
    curves = [(d.w, d.l, curve_of(d)) for d in truth]
    fitted = ekv.fit_flavours(curves, T25)
    for f, t in zip(fitted, truth):
        assert f.vt == pytest.approx(t.vt, rel=1e-4)
        assert f.sigma == pytest.approx(t.sigma, rel=1e-4)
        assert f.mu_cox == pytest.approx(t.mu_cox, rel=1e-3)
        assert f.kfit == pytest.approx(t.kfit, rel=1e-3)


def test_the_on_current_fit_recovers_known_parameters_over_its_range_only():
    # above 0.6 V the curves are scaled by 3, which a fit over 0.1 to 0.6 V must not see
    truth = [ekv.Device(3e-4, 0.07, 1.2, vt, T25, 0.65e-6, 0.15e-6) for vt in (0.55, 0.42)]
    curves = []
    for d in truth:
        c = curve_of(d)
        c["on"]["is"] = [i * (3.0 if v > 0.6 else 1.0) for v, i in zip(BIAS, c["on"]["is"])]
        curves.append((d.w, d.l, c))
    fitted = ekv.fit_on_current(curves, T25, ekv.REFERENCE_RANGE)
    for f, t in zip(fitted, truth):
        assert f.lumped
        assert f.vt == pytest.approx(t.vt, rel=1e-4)
        assert f.sigma == pytest.approx(t.sigma, rel=1e-4)
        assert f.ratio == pytest.approx(t.mu_cox / t.kfit, rel=1e-3)
        assert ekv.on_errors(f, curves[fitted.index(f)][2], ekv.REFERENCE_RANGE)["mse"] < 1e-8


@pytest.mark.parametrize("shared, same_sigma, same_ratio", [
    ((), False, False), (("sigma",), True, False), (("ratio",), False, True), (("sigma", "ratio"), True, True)])
def test_each_sharing_shares_exactly_its_parameters(shared, same_sigma, same_ratio):
    # two flavours of unlike sigma and mu_cox/kfit: a shared parameter comes out equal, a free one
    # comes out as each flavour's own
    truth = [ekv.Device(3e-4, 0.07, 1.2, 0.55, T25, 0.65e-6, 0.15e-6),
             ekv.Device(6e-4, 0.10, 1.2, 0.42, T25, 0.65e-6, 0.15e-6)]
    curves = [(d.w, d.l, curve_of(d)) for d in truth]
    a, b = ekv.fit_on_current(curves, T25, ekv.REFERENCE_RANGE, shared)
    assert (a.sigma == b.sigma) is same_sigma
    assert (a.ratio == b.ratio) is same_ratio
    if not shared:
        assert a.sigma == pytest.approx(0.07, rel=1e-3) and b.sigma == pytest.approx(0.10, rel=1e-3)
        assert b.ratio / a.ratio == pytest.approx(2.0, rel=1e-3)


def test_a_lumped_device_has_no_leakage_and_keeps_its_form_in_the_model():
    d = ekv.Device(2e-4 / 1.5, 0.08, 1.0, 0.45, T25, 0.65e-6, 0.15e-6, lumped=True)
    with pytest.raises(ValueError):
        d.leakage(0.5)
    back = ekv.Device.from_dict(d.as_dict())
    assert back.lumped and "mu_cox" not in d.as_dict()
    assert float(back.current(0.9)) == pytest.approx(6.08286e-5, rel=1e-5)


def test_mean_squared_error_against_a_hand_calculation():
    # the simulated on current is the model's / 1.1 and the off current the model's / 0.8, so the
    # relative errors are 0.1 and -0.2 and the mean squared errors 0.01 and 0.04; over 0.1 to 0.6 V
    # the point at 1.0 V, whose current is the model's / 2 (error 1.0), is left out
    d = device_a()
    v = [0.2, 0.4, 0.6, 1.0]
    on = list(d.current(v) / np.array([1.1, 1.1, 1.1, 2.0]))
    curve = {"on": {"v": v, "is": on, "ib": [1e-14] * 4}, "off": {"v": v, "is": list(d.leakage(v) / 0.8), "ib": [1e-14] * 4}}
    e = ekv.full_errors(d, curve)
    assert e["mse_on"] == pytest.approx((3 * 0.01 + 1.0) / 4, rel=1e-9)
    assert e["mse_off"] == pytest.approx(0.04, rel=1e-9)
    r = ekv.on_errors(d, curve, ekv.REFERENCE_RANGE)
    assert r["mse"] == pytest.approx(0.01, rel=1e-9) and r["worst"] == pytest.approx(0.1, rel=1e-9)


def test_a_range_with_too_few_bias_points_fails():
    with pytest.raises(ekv.InputError, match="2 points from 0.1 to 0.6 V"):
        ekv.on_errors(device_a(), curve_of(device_a(), v=[0.2, 0.4, 0.8, 1.0]), ekv.REFERENCE_RANGE)


def device_input(devices, joint):
    """A fit input of synthetic device sweeps at tt, 25 C: devices is {name: Device}."""
    data = minimal_input()
    data["joint"] = joint
    data["devices"] = [{"device": name, "process": "tt", "w": d.w, "l": d.l, "run": "k",
                        "curves": [dict(curve_of(d), temperature=T25)]} for name, d in devices.items()]
    return data


def test_the_device_fits_of_one_corner():
    # two joint flavours of one shared sigma and mu_cox/kfit and a third device alone; the measured
    # ratio of the flavours' currents at 0.1 and 0.6 V is that of their own models
    n1 = ekv.Device(3e-4, 0.07, 1.2, 0.55, T25, 0.65e-6, 0.15e-6)
    n2 = ekv.Device(3e-4, 0.07, 1.2, 0.42, T25, 0.65e-6, 0.15e-6)
    p = ekv.Device(1e-4, 0.05, 2.0, 0.60, T25, 0.79e-6, 0.15e-6)
    fits = ekv.fit_devices(device_input({"n1": n1, "n2": n2, "p": p}, ["n1", "n2"]))
    ref = fits["reference"][("tt", T25)]
    assert [label for label, _ in ekv.SHARINGS] == list(ref["sharing"])
    assert ref["ratio"]["measured"] == pytest.approx([float(n2.current(0.1) / n1.current(0.1)),
                                                      float(n2.current(0.6) / n1.current(0.6))], rel=1e-9)
    assert ref["ratio"]["joint"] == pytest.approx(ref["ratio"]["measured"], rel=1e-3)
    delay = fits["delay"]
    assert delay[("tt", T25, "n1")]["joint"] and not delay[("tt", T25, "p")]["joint"]
    assert delay[("tt", T25, "n1")]["device"].sigma == delay[("tt", T25, "n2")]["device"].sigma
    assert delay[("tt", T25, "p")]["device"].vt == pytest.approx(0.60, rel=1e-3)
    assert all(f["device"].lumped for f in delay.values()) and not any(f["device"].lumped for f in fits["full"].values())
    assert ekv.devices_at(fits, "tt", 25)["n1"] is delay[("tt", T25, "n1")]["device"]


def test_a_joint_flavour_without_its_sweep_fails():
    with pytest.raises(ekv.InputError, match="no device sweep of n2"):
        ekv.fit_devices(device_input({"n1": device_a()}, ["n1", "n2"]))


# ---- delay model ---------------------------------------------------------------------------------

def shifter_stages():
    return [
        {"kind": "latch", "swing": "vpwr", "drive": {"device": "n", "w": 2.6e-6, "l": 0.15e-6, "bias": "vddl"},
         "against": {"device": "p", "w": 0.79e-6, "l": 0.15e-6, "bias": "vpwr"}},
        {"kind": "output", "swing": "vpwr", "drive": {"device": "n", "w": 1.3e-6, "l": 0.15e-6, "bias": "vpwr"}},
    ]


def test_delay_against_a_hand_calculation():
    # latch: IS 5.923308e-6 A x IC 161.8273 (VDDL 1.2 V) / 1.5 = 6.390354e-4 A, less 0.5 x the pull-up's
    #   7.499060e-7 A x IC 541.8173 (n 1.078514, VPWR 1.8 V) / 2.0 = 2.031560e-4 A: 5.374574e-4 A
    # output: IS 2.961654e-6 A x IC 504.6754 (VPWR 1.8 V) / 1.5 = 9.964493e-4 A
    # tp = 0.8 x (20 fF x 1.8 V / 5.374574e-4 A + (50 fF + 5 fF) x 1.8 V / 9.964493e-4 A) = 1.330679e-10 s
    # with m = 0 (the reference's form): 0.8 x (20 fF x 1.8 / 6.390354e-4 + 55 fF x 1.8 / 9.964493e-4) = 1.245501e-10 s
    devices = {"n": device_a(), "p": device_b()}
    params = {"ktp": 0.8, "c_latch": 20e-15, "c_fixed": 50e-15, "contention_share": 0.5}
    t = ekv.predict(params, shifter_stages(), devices, [1.2], [5e-15], 1.8)
    assert t[0] == pytest.approx(1.330679e-10, rel=1e-5)
    ref = dict(params, contention_share=0.0)
    assert ekv.predict(ref, shifter_stages(), devices, [1.2], [5e-15], 1.8)[0] == pytest.approx(1.245501e-10, rel=1e-5)


def linear_ramp(u):
    # a driver whose current follows its gate voltage in proportion: q(u) = u^2 / 2
    return u, cumulative_trapezoid(u, u, initial=0.0)


def test_under_no_gate_ramp_or_a_constant_current_the_output_takes_its_full_drive_time():
    u = np.linspace(0.0, 1.0, 11)
    q = cumulative_trapezoid(np.ones_like(u), u, initial=0.0)
    assert ekv.ramp_time([3e-11, 7e-10], 0.0, u, q) == pytest.approx([3e-11, 7e-10], rel=1e-12)
    assert ekv.ramp_time([3e-11, 7e-10], 2e-10, u, q) == pytest.approx([3e-11, 7e-10], rel=1e-12)


@pytest.mark.parametrize("full_drive, time", [
    # inside the ramp, off the table's points: s = sqrt(2 z), z = 12.34 ps / 100 ps, t = 49.679 ps
    (12.34e-12, 49.6790e-12),
    # in the table's last interval: z = 0.4999, s = sqrt(0.9998) = 0.99990
    (49.99e-12, 99.9900e-12),
    # past the ramp: z = 0.8, t = 100 ps x (1 + 0.8 - 0.5) = 130 ps
    (80e-12, 130e-12)])
def test_the_gate_ramp_time_against_a_hand_calculation(full_drive, time):
    u, q = linear_ramp(np.linspace(0.0, 1.0, ekv.RAMP_POINTS))
    assert float(ekv.ramp_time([full_drive], 100e-12, u, q)[0]) == pytest.approx(time, rel=2e-4)


def test_the_output_stage_under_a_gate_ramp_against_a_second_integration():
    # the charge ktp x (C_fixed + load) x VPWR, drawn through the output nfet (device_a at w 1.3 um)
    # as its gate ramps 0 to 1.8 V in 150 ps with VDS at 1.8 V, integrated by quad and solved by
    # brentq; the latch stage as in test_delay_against_a_hand_calculation (1.330679e-10 s with no ramp)
    from scipy.integrate import quad
    from scipy.optimize import brentq
    devices = {"n": device_a(), "p": device_b()}
    params = {"ktp": 0.8, "c_latch": 20e-15, "c_fixed": 50e-15, "contention_share": 0.5, "gate_ramp": 150e-12}
    n, ramp, vpwr = devices["n"], 150e-12, 1.8

    def current(t):
        return float(n.current_at(vpwr * min(t / ramp, 1.0), vpwr, 1.3e-6, 0.15e-6))

    charge = 0.8 * 55e-15 * vpwr
    t_out = brentq(lambda t: quad(current, 0.0, t, points=[ramp] if t > ramp else None, limit=200)[0] - charge,
                   1e-15, 1e-8, xtol=1e-18)
    latch = 0.8 * 20e-15 * 1.8 / 5.374574e-4
    t = ekv.predict(params, shifter_stages(), devices, [1.2], [5e-15], 1.8)[0]
    assert t == pytest.approx(latch + t_out, rel=1e-4)
    assert t > 1.330679e-10 * 1.1


def test_the_gate_ramp_is_the_output_drivers_own():
    # the same ramp under the pfet's current gives another delay: the edge's output device is used
    devices = {"n": device_a(), "p": device_b()}
    params = {"ktp": 0.8, "c_latch": 20e-15, "c_fixed": 50e-15, "contention_share": 0.5, "gate_ramp": 150e-12}
    stages = shifter_stages()
    swapped = [dict(s) for s in stages]
    swapped[1] = dict(swapped[1], drive=dict(swapped[1]["drive"], device="p"))
    a = ekv.predict(params, stages, devices, [1.2], [5e-15], 1.8)[0]
    b = ekv.predict(params, swapped, devices, [1.2], [5e-15], 1.8)[0]
    assert abs(a - b) > 0.1 * a


def test_the_current_with_gate_and_drain_apart_equals_the_on_current_where_they_meet():
    d = device_a()
    assert float(d.current_at(0.9, 0.9)) == pytest.approx(float(d.current(0.9)), rel=1e-12)
    assert float(d.current_at(0.9, 1.8)) > float(d.current(0.9))


def test_a_latch_whose_pull_up_wins_predicts_no_switching():
    devices = {"n": device_a(), "p": device_b()}
    params = {"ktp": 0.8, "c_latch": 20e-15, "c_fixed": 50e-15, "contention_share": 10.0}
    assert math.isnan(ekv.predict(params, shifter_stages(), devices, [1.2], [5e-15], 1.8)[0])


# ---- gate ----------------------------------------------------------------------------------------

SHARE = 0.05
FLOOR = 2e-12


def one(sim, model):
    return ekv.score([{"vddl": 1.0, "load": 5e-15, "sim": sim, "model": model}], SHARE, FLOOR)[1]


@pytest.mark.parametrize("model, miss", [(1.0501e-9, True), (1.0499e-9, False), (0.9499e-9, True), (0.9501e-9, False)])
def test_an_error_just_past_five_percent_fails_and_one_just_under_passes(model, miss):
    assert one(1e-9, model)["miss"] is miss


@pytest.mark.parametrize("model, miss", [(22.01e-12, True), (21.99e-12, False), (17.99e-12, True), (18.01e-12, False)])
def test_on_a_short_delay_the_two_ps_floor_is_the_bound(model, miss):
    # 5% of 20 ps is 1 ps, so 2 ps is the larger bound
    assert one(20e-12, model)["miss"] is miss


def test_the_worst_point_is_found_in_both_orders():
    a = {"vddl": 1.0, "load": 5e-15, "sim": 1e-9, "model": 1.01e-9}
    b = {"vddl": 1.1, "load": 5e-15, "sim": 1e-9, "model": 1.03e-9}
    assert ekv.score([a, b], SHARE, FLOOR)[1]["vddl"] == 1.1
    assert ekv.score([b, a], SHARE, FLOOR)[1]["vddl"] == 1.1


def test_a_point_the_model_says_never_switches_is_the_worst_and_a_miss():
    a = {"vddl": 1.0, "load": 5e-15, "sim": 1e-9, "model": 1.2e-9}
    b = {"vddl": 1.1, "load": 5e-15, "sim": 1e-9, "model": float("nan")}
    for order in ([a, b], [b, a]):
        worst = ekv.score(order, SHARE, FLOOR)[1]
        assert worst["vddl"] == 1.1 and worst["miss"] and "no switching" in worst["reason"]


FIT_LOADS = (5e-16, 5e-15, 5e-14)


def synthetic_points(lo=1.0, hi=1.8, step=0.025, loads=(5e-16, 5e-15, 1.5e-14, 5e-14), share=1.0, ramp=0.0,
                     c_fixed=50e-15):
    devices = {"n": device_a(), "p": device_b()}
    params = {"ktp": 0.6, "c_latch": 12e-15, "c_fixed": c_fixed, "contention_share": share, "gate_ramp": ramp}
    vddl = [round(lo + step * k, 4) for k in range(int(round((hi - lo) / step)) + 1)]
    points = []
    for load in loads:
        t = ekv.predict(params, shifter_stages(), devices, vddl, [load] * len(vddl), 1.8)
        points.extend({"vddl": v, "load": load, "sim": float(x)} for v, x in zip(vddl, t))
    return devices, points


def test_an_arc_of_the_model_itself_passes_the_gate():
    devices, points = synthetic_points()
    for form in ("full_share", "fitted_share"):
        r = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, form, SHARE, FLOOR, 0.025)
        assert r["misses"] == 0 and r["worst"]["relative"] < 1e-3


def test_an_arc_whose_best_share_is_under_one_is_fitted_inside_the_bounds():
    devices, points = synthetic_points(share=0.4)
    r = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, "fitted_share", SHARE, FLOOR, 0.025)
    assert r["params"]["contention_share"] == pytest.approx(0.4, rel=1e-3)
    assert r["misses"] == 0 and r["worst"]["relative"] < 1e-3


def test_an_arc_whose_best_share_lies_above_one_is_fitted_at_the_bound_and_its_error_reported():
    # made with m = 1.6, which m = 1 cannot follow: the fit stops at 1 and keeps the error it has there
    devices, points = synthetic_points(share=1.6)
    r = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, "fitted_share", SHARE, FLOOR, 0.025)
    assert r["params"]["contention_share"] == pytest.approx(1.0, abs=1e-9)
    assert r["params"]["contention_share"] <= 1.0
    full = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, "full_share", SHARE, FLOOR, 0.025)
    assert r["worst"]["relative"] == pytest.approx(full["worst"]["relative"], rel=1e-3)
    assert r["worst"]["relative"] > 0.01
    text = ekv.worst_text(r, minimal_input()["units"])
    assert text.startswith(f"{100 * r['worst']['relative']:.2f}% (")


@pytest.mark.parametrize("c_latch, none", [(0.0, True), (4.9e-20, True), (5.1e-20, False), (1e-15, False)])
@pytest.mark.parametrize("c_input, c_fixed", [(1e-14, 5e-14), (5e-14, 1e-14)])
def test_a_latch_capacitance_under_a_millionth_of_the_largest_counts_as_zero(c_latch, none, c_input, c_fixed):
    p = {"ktp": 0.7, "c_input": c_input, "c_latch": c_latch, "c_fixed": c_fixed, "contention_share": 0.3}
    assert ekv.no_latch(p) is none
    assert ("latch capacitance 0" in ekv.share_text({"params": p})) is none


def test_the_reason_given_for_an_arc_left_out():
    # at VDDL 1.2 V the latch pull-down carries 6.390354e-4 A and the pull-up at full drive
    # 2.031560e-4 A (test_delay_against_a_hand_calculation): 3.1455 times, so m within [0, 1] takes
    # at most 1 / 3.1455 = 31.79% off the latch current
    devices = {"n": device_a(), "p": device_b()}
    fits = {"delay": {("tt", T25, name): {"device": d} for name, d in devices.items()}}
    _, points = synthetic_points(lo=1.2, hi=1.25)
    data, _ = published_case(0.0)
    for q, p in zip(data["sweeps"][0]["points"], points):
        q.update(vddl=p["vddl"], total_output_net_capacitance=p["load"])
    data["sweeps"][0]["fit_range"] = [1.2, 1.25]
    data["sweeps"][0]["points"] = data["sweeps"][0]["points"][:len(points)]
    arc = {"related_pin": "A", "pin": "X", "edge": "fall", "corner": "c", "process": "tt", "temperature": 25,
           "vpwr": 1.8, "stages": shifter_stages(), "published": False,
           "forms": {ekv.PUBLISHED_FORM: {"params": {"ktp": 0.6, "c_latch": 0.0, "c_fixed": 5e-14, "contention_share": 0.0}}}}
    lines = ekv.left_out_reasons(data, fits, [arc, dict(arc, published=True)])
    assert lines == ["A to X fall at c is left out. Over its fitted points the modelled pull-down current is at least "
                     "3.15 times the pull-up's full drive, so m within [0, 1] can lower the latch's net current by at "
                     "most 31.79%, and the fit sets the latch capacitance to 0, which leaves m without effect."]


def test_the_model_holds_no_share_outside_zero_to_one():
    devices, points = synthetic_points(share=1.6)
    arcs = []
    for edge in ("rise", "fall"):
        forms = {form: ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, form, SHARE, FLOOR, 0.025)
                 for form in ekv.FORMS}
        arcs.append({"cell": "cell", "related_pin": "A", "pin": "X", "edge": edge, "corner": "c", "process": "tt",
                     "temperature": 25, "vpwr": 1.8, "fit_range": [1.0, 1.8], "fit_loads": list(FIT_LOADS), "run": "k",
                     "stages": shifter_stages(), "forms": forms, "published": True})
    model = ekv.model_json(minimal_input(), {"delay": {}}, arcs)
    assert ekv.PUBLISHED_FORM == "fitted_share"
    assert [a["form"] for a in model["arcs"]] == ["fitted_share", "fitted_share"]
    assert all(0.0 <= a["params"]["contention_share"] <= 1.0 for a in model["arcs"])


def test_an_arc_that_stops_switching_inside_the_range_fails_instead_of_narrowing_it():
    devices, points = synthetic_points()
    for p in points:
        if p["vddl"] <= 1.05:
            p["sim"] = None
    r = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, "fitted_share", SHARE, FLOOR, 0.025)
    assert r["misses"] > 0
    assert r["params"] is None
    assert "no switching at 1.000 V inside the range" in r["reason"]


def test_a_sweep_that_leaves_out_the_bottom_of_the_range_fails():
    devices, points = synthetic_points()
    points = [p for p in points if p["vddl"] > 1.0]
    with pytest.raises(ekv.InputError, match="does not cover 1.0 to 1.8 V"):
        ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, "fitted_share", SHARE, FLOOR, 0.025)


@pytest.mark.parametrize("order", [1, -1])
def test_the_split_fits_every_other_vddl_at_the_fit_loads(order):
    _, points = synthetic_points()
    fitted, unseen = ekv.split(points, [1.0, 1.8], 0.025, FIT_LOADS[::order])
    key = {(p["vddl"], p["load"]) for p in fitted}
    assert (1.0, 5e-16) in key and (1.0, 5e-15) in key and (1.0, 5e-14) in key and (1.05, 5e-16) in key
    assert (1.0, 1.5e-14) not in key and (1.025, 5e-16) not in key
    assert len(fitted) == 17 * 3 and len(unseen) == 33 * 4 - 51
    assert {p["load"] for p in unseen if p["vddl"] == 1.0} == {1.5e-14}


@pytest.mark.parametrize("fit_loads, message", [
    ((5e-16, 5e-14), "the fit takes 2 loads; the form's load terms need 3"),
    ((5e-16, 5e-15, 2e-14), "the sweep has no fit load 2e-14 F"),
    ((5e-16, 5e-15, 1.5e-14), "no load between the fit loads 5e-16 and 1.5e-14 F"),
    ((5e-16, 5e-15, 1.5e-14, 5e-14), "no load between the fit loads 5e-16 and 5e-14 F")])
def test_a_split_without_three_fit_loads_or_a_scored_load_between_them_fails(fit_loads, message):
    _, points = synthetic_points()
    with pytest.raises(ekv.InputError, match=message):
        ekv.split(points, [1.0, 1.8], 0.025, fit_loads)


def test_a_load_curve_bent_by_the_gate_ramp_misses_in_a_straight_form_and_passes_in_the_published_one():
    # made with a 300 ps gate ramp, 3 fF on the output and no contention; the reference's form (no
    # ramp, m = 0) is straight in the load and misses at the loads between the fitted ones
    loads = (5e-16, 5e-15, 1e-14, 1.5e-14, 2e-14, 5e-14)
    devices, points = synthetic_points(loads=loads, share=0.0, ramp=300e-12, c_fixed=3e-15)
    straight = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, "reference",
                              SHARE, FLOOR, 0.025)
    bent = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], FIT_LOADS, 1.8, "fitted_share",
                          SHARE, FLOOR, 0.025)
    assert straight["misses"] > 0 and straight["worst"]["load"] in (1e-14, 1.5e-14, 2e-14)
    assert bent["misses"] == 0 and bent["worst"]["relative"] < 1e-3
    assert bent["params"]["gate_ramp"] == pytest.approx(300e-12, rel=1e-2)


def test_histogram_bins_are_fixed():
    scored = [{"error": 1, "relative": r} for r in (0.002, 0.007, 0.0499, 0.07, 0.12)] + [{"error": None}]
    lines = ekv.histogram(scored)
    counts = [int(line.split()[-2]) if line.split()[-1].startswith("#") else int(line.split()[-1]) for line in lines]
    assert counts == [1, 1, 0, 0, 0, 1, 1, 1, 1]


# ---- input and check -----------------------------------------------------------------------------

def test_a_missing_input_fails(tmp_path):
    with pytest.raises(ekv.InputError, match="no input file"):
        ekv.load_input(str(tmp_path / "none.json"))
    assert ekv.main(["check", str(tmp_path / "none.json"), str(tmp_path / "model.json")]) == 2


def test_a_garbled_input_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"run": {"command": "pils fit"}, "units": ')
    with pytest.raises(ekv.InputError, match="cannot be read"):
        ekv.load_input(str(path))
    assert ekv.main(["fit", str(path), str(tmp_path / "out"), str(tmp_path / "report.md")]) == 2


def minimal_input():
    return {"run": {"command": "t", "commit": "t", "ngspice": "t"},
            "units": {"time": 1e-9, "time_text": "1ns", "capacitive_load": 1e-12, "capacitive_load_text": "pf"},
            "limits": {"fit_error_share": 0.05, "fit_error_floor": 0.002, "vddl_step": 0.025},
            "joint": [], "devices": [], "sweeps": []}


def test_an_input_lacking_a_part_fails(tmp_path):
    data = minimal_input()
    del data["sweeps"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ekv.InputError, match="lacks sweeps"):
        ekv.load_input(str(path))


def test_a_delay_on_a_point_that_did_not_switch_fails(tmp_path):
    data = minimal_input()
    data["sweeps"] = [{"corner": "c", "process": "tt", "temperature": 25, "vpwr": 1.8, "fit_range": [1.0, 1.8],
                       "fit_loads": list(FIT_LOADS), "stages": {}, "points": [{"vddl": 1.0, "total_output_net_capacitance": 5e-15, "edges": {
                           "rise": {"switched": 1, "delay": 3e-10, "final": 1.8},
                           "fall": {"switched": 0, "delay": 3e-10, "final": 1.8}}}]}]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ekv.InputError, match="did not switch at 1.0 V and has a delay"):
        ekv.load_input(str(path))


def test_a_negative_current_fails(tmp_path):
    data = minimal_input()
    data["devices"] = [{"device": "n", "process": "tt", "w": 6.5e-7, "l": 1.5e-7, "run": "k", "curves": [
        {"temperature": 25, "on": {"v": [0.1, 0.2], "is": [1e-12, -1e-11], "ib": [1e-14, 1e-14]},
         "off": {"v": [0.1, 0.2], "is": [1e-13, 1e-13], "ib": [1e-14, 1e-14]}}]}]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ekv.InputError, match="not a positive number"):
        ekv.load_input(str(path))


def test_a_curve_without_its_junction_current_fails(tmp_path):
    data = minimal_input()
    data["devices"] = [{"device": "n", "process": "tt", "w": 6.5e-7, "l": 1.5e-7, "run": "k", "curves": [
        {"temperature": 25, "on": {"v": [0.1, 0.2], "is": [1e-12, 1e-11], "ib": [1e-14]},
         "off": {"v": [0.1, 0.2], "is": [1e-13, 1e-13], "ib": [1e-14, 1e-14]}}]}]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ekv.InputError, match="on curve is empty or ragged"):
        ekv.load_input(str(path))


def test_the_check_fails_when_nothing_is_published():
    scored, failures = ekv.check(minimal_input(), {"arcs": [], "devices": []})
    assert failures and "nothing to pass" in failures[0]


def test_the_check_refuses_a_model_published_over_a_narrowed_range():
    data = minimal_input()
    data["sweeps"] = [{"cell": "cell", "related_pin": "A", "pin": "X", "corner": "c", "fit_range": [1.0, 1.8]}]
    model = {"devices": [], "arcs": [{"cell": "cell", "related_pin": "A", "pin": "X", "edge": "fall", "corner": "c",
                                      "fit_range": [1.2, 1.8], "process": "tt", "temperature": 25, "params": {},
                                      "stages": []}]}
    _, failures = ekv.check(data, model)
    assert failures and "specification's range is [1.0, 1.8]" in failures[0]


def floor_point(v, delay, load=5e-15):
    e = {"switched": 1, "delay": delay, "final": 1.8} if delay else {"switched": 0, "final": 0.0}
    return {"vddl": v, "total_output_net_capacitance": load, "edges": {"rise": dict(e), "fall": dict(e)}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_working_vddl_of_the_sweep(order):
    # within the 10 ns limit from 1.0 V up, except that 0.95 V works too but 0.975 V does not: the
    # answer is 1.0 V; the output still switches within the window (15 ns late) down to 0.975 V
    points = [floor_point(0.925, None), floor_point(0.95, 1e-9), floor_point(0.975, 1.2e-8),
              floor_point(1.0, 9.9e-9), floor_point(1.025, 1e-9)][::order]
    sweep = {"corner": "c", "delay_limit": 1e-8, "points": points}
    text = ekv.floor_section({"sweeps": [sweep], "units": minimal_input()["units"]})
    assert "| c | 1.000 V at 0.005 pf | 0.950 V at 0.005 pf | not run | not read |" in text


def test_a_sweep_that_still_switches_at_its_lowest_point_says_so():
    sweep = {"corner": "c", "delay_limit": 1e-8, "points": [floor_point(0.95, 1.2e-8), floor_point(1.0, 1e-9)]}
    text = ekv.floor_section({"sweeps": [sweep], "units": minimal_input()["units"]})
    assert "| c | 1.000 V at 0.005 pf | 0.950 V at 0.005 pf (the lowest point swept) |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_the_delay_range_reason_takes_the_lowest_switching_rail_of_every_sweep(order):
    a = {"corner": "a", "fit_range": [1.0, 1.8], "points": [floor_point(0.9, None), floor_point(0.925, 1e-9)]}
    b = {"corner": "b", "fit_range": [0.95, 1.6], "points": [floor_point(0.85, None), floor_point(0.875, 2e-9)]}
    text = ekv.delay_range_reason({"sweeps": [a, b][::order]})
    assert "25 mV below the lowest VDDL" in text and "(0.875 V at b)" in text and "begins at 0.95 V" in text


def test_a_fit_range_below_the_delay_models_device_range_fails():
    with pytest.raises(ekv.InputError, match="below the delay model's device range"):
        ekv.delay_range_reason({"sweeps": [{"corner": "a", "fit_range": [0.8, 1.6], "points": []}]})


# ---- publication ---------------------------------------------------------------------------------

def published_case(offset=0.0):
    """A fit input and a published model of one synthetic arc; offset moves one unseen delay."""
    devices, points = synthetic_points()
    data = minimal_input()
    sweep_points = []
    for p in points:
        e = {"switched": 1, "delay": p["sim"], "final": 1.8}
        sweep_points.append({"vddl": p["vddl"], "total_output_net_capacitance": p["load"],
                             "edges": {"rise": e, "fall": dict(e)}})
    moved = next(q for q in sweep_points if q["vddl"] == 1.025 and q["total_output_net_capacitance"] == 5e-15)
    moved["edges"]["fall"]["delay"] *= 1.0 + offset
    data["sweeps"] = [{"cell": "cell", "related_pin": "A", "pin": "X", "corner": "c", "process": "tt",
                       "temperature": 25, "vpwr": 1.8, "fit_range": [1.0, 1.8], "fit_loads": list(FIT_LOADS),
                       "points": sweep_points}]
    params = {"ktp": 0.6, "c_latch": 12e-15, "c_fixed": 50e-15, "contention_share": 1.0, "gate_ramp": 0.0}
    model = {"devices": [dict(d.as_dict(), device=name, process="tt") for name, d in devices.items()],
             "arcs": [{"cell": "cell", "related_pin": "A", "pin": "X", "edge": "fall", "corner": "c",
                       "process": "tt", "temperature": 25, "fit_range": [1.0, 1.8], "fit_loads": list(FIT_LOADS),
                       "params": params, "stages": shifter_stages()}]}
    return data, model


def test_the_check_passes_a_published_arc_that_meets_the_bound():
    data, model = published_case(0.0)
    scored, failures = ekv.check(data, model)
    assert not failures and len(scored) == 33 * 4 - 17 * 3


def test_the_check_fails_a_published_arc_with_an_unseen_point_past_the_bound():
    data, model = published_case(-0.06)
    scored, failures = ekv.check(data, model)
    assert len(failures) == 1 and "cell/A-X/fall/c" in failures[0] and "at 1.025 V" in failures[0]


@pytest.mark.parametrize("key, value, message", [
    ("contention_share", 1.0001, "contention share 1.0001 is outside [0, 1]"),
    ("contention_share", -0.0001, "contention share -0.0001 is outside [0, 1]"),
    ("contention_share", None, "contention share None is outside [0, 1]"),
    ("gate_ramp", -1e-12, "gate ramp -1e-12 is not a time"),
    ("gate_ramp", None, "gate ramp None is not a time"),
    ("gate_ramp", float("nan"), "gate ramp nan is not a time")])
def test_the_check_fails_a_share_outside_zero_to_one_or_a_gate_ramp_that_is_not_a_time(key, value, message):
    data, model = published_case(0.0)
    if value is None:
        del model["arcs"][0]["params"][key]
    else:
        model["arcs"][0]["params"][key] = value
    _, failures = ekv.check(data, model)
    assert len(failures) == 1 and message in failures[0]


def test_the_check_fails_a_model_fitted_at_other_loads():
    data, model = published_case(0.0)
    model["arcs"][0]["fit_loads"] = [5e-16, 5e-14]
    _, failures = ekv.check(data, model)
    assert len(failures) == 1 and "the sweep's fit loads are" in failures[0]


def test_an_input_without_fit_loads_or_with_a_garbled_one_fails(tmp_path):
    base = {"corner": "c", "process": "tt", "temperature": 25, "vpwr": 1.8, "fit_range": [1.0, 1.8],
            "stages": {}, "points": []}
    for sweep, message in ((base, "a sweep lacks fit_loads"),
                           (dict(base, fit_loads=[5e-16, -5e-15, 5e-14]), "fit_loads holds a value")):
        data = minimal_input()
        data["sweeps"] = [sweep]
        path = tmp_path / "fit.json"
        path.write_text(json.dumps(data))
        with pytest.raises(ekv.InputError, match=message):
            ekv.load_input(str(path))


def test_a_missed_arc_is_left_out_of_the_model_and_listed_with_its_error():
    miss = {"worst": {"error": 6e-11, "relative": 0.06, "sim": 1e-9, "vddl": 1.025, "load": 5e-15,
                      "reason": ""}, "params": {"ktp": 1.0}}
    good = {"worst": {"error": 1e-11, "relative": 0.01, "sim": 1e-9, "vddl": 1.1, "load": 5e-15,
                      "reason": ""}, "params": {"ktp": 1.0}}
    base = {"cell": "cell", "related_pin": "A", "pin": "X", "corner": "c", "process": "tt", "temperature": 25,
            "vpwr": 1.8, "fit_range": [1.0, 1.8], "fit_loads": list(FIT_LOADS), "run": "k", "stages": []}
    arcs = [dict(base, edge="rise", forms={ekv.PUBLISHED_FORM: good}, published=True),
            dict(base, edge="fall", forms={ekv.PUBLISHED_FORM: miss}, published=False)]
    data = minimal_input()
    model = ekv.model_json(data, {"delay": {}}, arcs)
    lines = ekv.omitted_lines(data, arcs)
    assert [a["edge"] for a in model["arcs"]] == ["rise"]
    assert lines[1:] == ["cell/A-X/fall/c  worst unseen error 6.00% (0.0600 of 1.0000) at 1.025 V, 0.005 pf"]
