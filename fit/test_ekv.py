# ==================================================================================================
# test_ekv.py: the EKV helper against hand calculations and the gate's edges
# ==================================================================================================

import json
import math
import os
import sys

import numpy as np
import pytest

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


def test_device_fit_recovers_known_parameters():
    # two flavours made from one set of shared parameters and a VT each
    truth = [ekv.Device(3e-4, 0.07, 1.2, vt, T25, 0.65e-6, 0.15e-6) for vt in (0.55, 0.42)]
    v = [round(0.1 + 0.025 * k, 4) for k in range(69)]
    curves = [(d.w, d.l, {"on": {"v": v, "id": list(d.current(v))}, "off": {"v": v, "id": list(d.leakage(v))}})
              for d in truth]
    fitted = ekv.fit_flavours(curves, T25)
    for f, t in zip(fitted, truth):
        assert f.vt == pytest.approx(t.vt, rel=1e-4)
        assert f.sigma == pytest.approx(t.sigma, rel=1e-4)
        assert f.mu_cox == pytest.approx(t.mu_cox, rel=1e-3)
        assert f.kfit == pytest.approx(t.kfit, rel=1e-3)


def test_mean_squared_error_against_a_hand_calculation():
    # the simulated on current is the model's / 1.1 and the off current the model's / 0.8, so the
    # relative errors are 0.1 and -0.2 and the mean squared errors 0.01 and 0.04
    d = device_a()
    v = [0.2, 0.4, 0.6, 1.0]
    curve = {"on": {"v": v, "id": list(d.current(v) / 1.1)}, "off": {"v": v, "id": list(d.leakage(v) / 0.8)}}
    e = ekv.error_summary(d, curve)
    assert e["mse_on"] == pytest.approx(0.01, rel=1e-9)
    assert e["mse_on_reference_range"] == pytest.approx(0.01, rel=1e-9)
    assert e["mse_off"] == pytest.approx(0.04, rel=1e-9)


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


def synthetic_points(lo=1.0, hi=1.8, step=0.025, loads=(5e-16, 5e-15, 5e-14)):
    devices = {"n": device_a(), "p": device_b()}
    params = {"ktp": 0.6, "c_latch": 12e-15, "c_fixed": 50e-15, "contention_share": 1.0}
    vddl = [round(lo + step * k, 4) for k in range(int(round((hi - lo) / step)) + 1)]
    points = []
    for load in loads:
        t = ekv.predict(params, shifter_stages(), devices, vddl, [load] * len(vddl), 1.8)
        points.extend({"vddl": v, "load": load, "sim": float(x)} for v, x in zip(vddl, t))
    return devices, points


def test_an_arc_of_the_model_itself_passes_the_gate():
    devices, points = synthetic_points()
    r = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], 1.8, "extension", SHARE, FLOOR, 0.025)
    assert r["misses"] == 0 and r["worst"]["relative"] < 1e-3


def test_an_arc_that_stops_switching_inside_the_range_fails_instead_of_narrowing_it():
    devices, points = synthetic_points()
    for p in points:
        if p["vddl"] <= 1.05:
            p["sim"] = None
    r = ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], 1.8, "extension", SHARE, FLOOR, 0.025)
    assert r["misses"] > 0
    assert r["params"] is None
    assert "no switching at 1.000 V inside the range" in r["reason"]


def test_a_sweep_that_leaves_out_the_bottom_of_the_range_fails():
    devices, points = synthetic_points()
    points = [p for p in points if p["vddl"] > 1.0]
    with pytest.raises(ekv.InputError, match="does not cover 1.0 to 1.8 V"):
        ekv.judge_edge(shifter_stages(), devices, points, [1.0, 1.8], 1.8, "extension", SHARE, FLOOR, 0.025)


def test_the_split_fits_every_other_vddl_at_the_outer_loads():
    _, points = synthetic_points()
    fitted, unseen = ekv.split(points, [1.0, 1.8], 0.025)
    key = {(p["vddl"], p["load"]) for p in fitted}
    assert (1.0, 5e-16) in key and (1.0, 5e-14) in key and (1.05, 5e-16) in key
    assert (1.0, 5e-15) not in key and (1.025, 5e-16) not in key
    assert len(fitted) == 17 * 2 and len(unseen) == 33 * 3 - 34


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
                       "stages": {}, "points": [{"vddl": 1.0, "total_output_net_capacitance": 5e-15, "edges": {
                           "rise": {"switched": 1, "delay": 3e-10, "final": 1.8},
                           "fall": {"switched": 0, "delay": 3e-10, "final": 1.8}}}]}]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ekv.InputError, match="did not switch at 1.0 V and has a delay"):
        ekv.load_input(str(path))


def test_a_negative_current_fails(tmp_path):
    data = minimal_input()
    data["devices"] = [{"device": "n", "process": "tt", "w": 6.5e-7, "l": 1.5e-7, "run": "k", "curves": [
        {"temperature": 25, "on": {"v": [0.1, 0.2], "id": [1e-12, -1e-11]}, "off": {"v": [0.1, 0.2], "id": [1e-13, 1e-13]}}]}]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ekv.InputError, match="not a positive number"):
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


def test_the_lowest_working_vddl_of_the_sweep():
    # works at 1.0 V and above, except that 0.95 V works too but 0.975 V does not: the answer is 1.0 V
    def point(v, ok):
        e = {"switched": 1, "delay": 1e-9, "final": 1.8} if ok else {"switched": 0, "final": 0.0}
        return {"vddl": v, "total_output_net_capacitance": 5e-15, "edges": {"rise": e, "fall": e}}
    sweep = {"corner": "c", "delay_limit": 1e-8,
             "points": [point(0.95, True), point(0.975, False), point(1.0, True), point(1.025, True)]}
    text = ekv.floor_section({"sweeps": [sweep], "units": minimal_input()["units"]})
    assert "| c | 1.000 V at 0.005 pf | not run | not read |" in text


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
                       "temperature": 25, "vpwr": 1.8, "fit_range": [1.0, 1.8], "points": sweep_points}]
    params = {"ktp": 0.6, "c_latch": 12e-15, "c_fixed": 50e-15, "contention_share": 1.0}
    model = {"devices": [dict(d.as_dict(), device=name, process="tt") for name, d in devices.items()],
             "arcs": [{"cell": "cell", "related_pin": "A", "pin": "X", "edge": "fall", "corner": "c",
                       "process": "tt", "temperature": 25, "fit_range": [1.0, 1.8], "params": params,
                       "stages": shifter_stages()}]}
    return data, model


def test_the_check_passes_a_published_arc_that_meets_the_bound():
    data, model = published_case(0.0)
    scored, failures = ekv.check(data, model)
    assert not failures and len(scored) == 65


def test_the_check_fails_a_published_arc_with_an_unseen_point_past_the_bound():
    data, model = published_case(-0.06)
    scored, failures = ekv.check(data, model)
    assert len(failures) == 1 and "cell/A-X/fall/c" in failures[0] and "at 1.025 V" in failures[0]


def test_a_missed_arc_is_left_out_of_the_model_and_listed_with_its_error():
    miss = {"worst": {"error": 6e-11, "relative": 0.06, "sim": 1e-9, "vddl": 1.025, "load": 5e-15,
                      "reason": ""}, "params": {"ktp": 1.0}}
    good = {"worst": {"error": 1e-11, "relative": 0.01, "sim": 1e-9, "vddl": 1.1, "load": 5e-15,
                      "reason": ""}, "params": {"ktp": 1.0}}
    base = {"cell": "cell", "related_pin": "A", "pin": "X", "corner": "c", "process": "tt", "temperature": 25,
            "vpwr": 1.8, "fit_range": [1.0, 1.8], "run": "k", "stages": []}
    arcs = [dict(base, edge="rise", forms={"extension": good}, published=True),
            dict(base, edge="fall", forms={"extension": miss}, published=False)]
    data = minimal_input()
    model = ekv.model_json(data, {}, arcs)
    lines = ekv.omitted_lines(data, arcs)
    assert [a["edge"] for a in model["arcs"]] == ["rise"]
    assert lines[1:] == ["cell/A-X/fall/c  worst unseen error 6.00% (0.0600 of 1.0000) at 1.025 V, 0.005 pf"]
