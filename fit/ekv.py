# ==================================================================================================
# ekv.py: EKV current and delay fits of the level shifters
# ==================================================================================================

import argparse
import json
import math
import os
import sys

import lmfit
import numpy as np
from scipy.optimize import brentq, nnls

BOLTZMANN_OVER_Q = 8.617333262e-5
LN_E_MINUS_1 = math.log(math.e - 1.0)
HISTOGRAM_BINS = (0.005, 0.01, 0.02, 0.03, 0.04, 0.05, 0.10)


class InputError(Exception):
    pass


# ---- current model -------------------------------------------------------------------------------

def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


def inversion_coefficient(vdd, vt, sigma, n, phit):
    x = ((1.0 + sigma) * np.asarray(vdd, float) - vt) / (2.0 * n * phit)
    return np.logaddexp(0.0, x) ** 2


def solve_n(sigma, vt, phit):
    """n from IC(VDD = VT) = 1, found on the IC-VDD relation itself."""
    if sigma <= 0 or vt <= 0:
        raise ValueError(f"n needs sigma > 0 and VT > 0 (sigma {sigma}, VT {vt})")
    return brentq(lambda n: float(inversion_coefficient(vt, vt, sigma, n, phit)) - 1.0,
                  1e-6, 1e6, xtol=1e-14, rtol=1e-13, maxiter=500)


def closed_form_n(sigma, vt, phit):
    return sigma * vt / (2.0 * phit * LN_E_MINUS_1)


def specific_current(n, mu_cox, w, l, phit):
    return 2.0 * n * mu_cox * (w / l) * phit ** 2


class Device:
    """One fitted flavour at one process and temperature; w and l are the sweep's."""

    def __init__(self, mu_cox, sigma, kfit, vt, temperature, w, l):
        self.mu_cox, self.sigma, self.kfit, self.vt = mu_cox, sigma, kfit, vt
        self.temperature, self.w, self.l = temperature, w, l
        self.phit = thermal_voltage(temperature)
        self.n = solve_n(sigma, vt, self.phit)

    def i_s(self, w=None, l=None):
        return specific_current(self.n, self.mu_cox, self.w if w is None else w, self.l if l is None else l, self.phit)

    def ic(self, vdd):
        return inversion_coefficient(vdd, self.vt, self.sigma, self.n, self.phit)

    def current(self, vdd, w=None, l=None):
        return self.i_s(w, l) * self.ic(vdd) / self.kfit

    def leakage(self, vdd, w=None, l=None):
        return self.i_s(w, l) * np.exp((self.sigma * np.asarray(vdd, float) - self.vt) / (self.n * self.phit))

    def as_dict(self):
        return {"mu_cox": self.mu_cox, "sigma": self.sigma, "kfit": self.kfit, "vt": self.vt, "n": self.n,
                "phit": self.phit, "temperature": self.temperature, "w": self.w, "l": self.l, "i_s": self.i_s()}

    @classmethod
    def from_dict(cls, d):
        return cls(d["mu_cox"], d["sigma"], d["kfit"], d["vt"], d["temperature"], d["w"], d["l"])


# ---- device fits ---------------------------------------------------------------------------------

def relative_errors(device, curve):
    v = np.asarray(curve["on"]["v"], float)
    on = device.current(v) / np.asarray(curve["on"]["id"], float) - 1.0
    off = device.leakage(np.asarray(curve["off"]["v"], float)) / np.asarray(curve["off"]["id"], float) - 1.0
    return on, off


def fit_flavours(curves, temperature):
    """Joint fit of one or more flavours: mu_cox, sigma and kfit shared, one VT each. curves is a
    list of (w, l, curve); residuals are log ratios of on and off currents, so every decade counts."""
    phit = thermal_voltage(temperature)

    def residual(p):
        mu_cox, sigma, kfit = math.exp(p["log_mu_cox"].value), p["sigma"].value, math.exp(p["log_kfit"].value)
        out = []
        for k, (w, l, c) in enumerate(curves):
            vt = p[f"vt{k}"].value
            n = solve_n(sigma, vt, phit)
            i_s = specific_current(n, mu_cox, w, l, phit)
            v = np.asarray(c["on"]["v"], float)
            on = i_s * inversion_coefficient(v, vt, sigma, n, phit) / kfit
            off = i_s * np.exp((sigma * np.asarray(c["off"]["v"], float) - vt) / (n * phit))
            out.append(np.log(on / np.asarray(c["on"]["id"], float)))
            out.append(np.log(off / np.asarray(c["off"]["id"], float)))
        return np.concatenate(out)

    best = None
    for vt0 in (0.3, 0.5, 0.7, 0.9):
        for sigma0 in (0.05, 0.1):
            p = lmfit.Parameters()
            p.add("log_mu_cox", value=math.log(3e-4), min=math.log(1e-9), max=math.log(1.0))
            p.add("sigma", value=sigma0, min=1e-3, max=1.0)
            p.add("log_kfit", value=0.0, min=math.log(1e-4), max=math.log(1e4))
            for k in range(len(curves)):
                p.add(f"vt{k}", value=vt0, min=0.05, max=1.5)
            r = lmfit.minimize(residual, p, method="least_squares")
            cost = float(np.sum(residual(r.params) ** 2))
            if best is None or cost < best[0]:
                best = (cost, r.params)
    p = best[1]
    return [Device(math.exp(p["log_mu_cox"].value), p["sigma"].value, math.exp(p["log_kfit"].value),
                   p[f"vt{k}"].value, temperature, w, l) for k, (w, l, c) in enumerate(curves)]


def error_summary(device, curve, reference_top=0.6):
    on, off = relative_errors(device, curve)
    v = np.asarray(curve["on"]["v"], float)
    low = v <= reference_top + 1e-9
    return {"mse_on": float(np.mean(on ** 2)), "mse_on_reference_range": float(np.mean(on[low] ** 2)),
            "mse_off": float(np.mean(off ** 2)), "worst_on": float(np.max(np.abs(on))),
            "worst_off": float(np.max(np.abs(off)))}


def fit_devices(data):
    """Per process and temperature: the joint flavours fitted together and each alone, and every
    other device alone. Returns {key: {"device": Device, "alone": Device, errors...}}."""
    joint = data["joint"]
    by = {}
    for d in data["devices"]:
        for c in d["curves"]:
            by[(d["process"], float(c["temperature"]), d["device"])] = (float(d["w"]), float(d["l"]), c, d["run"])
    out = {}
    for (process, temperature) in sorted({(p, t) for (p, t, _) in by}):
        present = [name for (p, t, name) in by if (p, t) == (process, temperature)]
        missing = [name for name in joint if name not in present]
        if missing:
            raise InputError(f"no device sweep of {', '.join(missing)} at {process}, {temperature:g} C for the joint fit")
        together = fit_flavours([by[(process, temperature, name)][:3] for name in joint], temperature)
        for name in sorted(present):
            w, l, c, run = by[(process, temperature, name)]
            alone = fit_flavours([(w, l, c)], temperature)[0]
            device = together[joint.index(name)] if name in joint else alone
            out[(process, temperature, name)] = {
                "device": device, "alone": alone, "joint": name in joint, "run": run,
                "errors": error_summary(device, c), "errors_alone": error_summary(alone, c)}
    return out


# ---- delay model ---------------------------------------------------------------------------------

def stage_current(stage, devices, vddl, vpwr, share):
    """The current that moves a stage's node: its drive device at its bias, less the contention
    device's current times share (the latch of the extension; share 0 gives the reference form)."""
    def one(side):
        d = devices[side["device"]]
        bias = vddl if side["bias"] == "vddl" else np.full_like(vddl, vpwr)
        return d.current(bias, side["w"], side["l"])
    current = one(stage["drive"])
    if stage.get("against") and share:
        current = current - share * one(stage["against"])
    return current


def stage_terms(stages, devices, vddl, load, vpwr, share):
    """Columns of the delay sum, each multiplied by ktp x (its capacitance): C V / I of every stage
    but the output's, then VPWR / I_out for the output's own capacitance and load x VPWR / I_out."""
    vddl = np.asarray(vddl, float)
    load = np.asarray(load, float)
    columns, names = [], []
    output = None
    for s in stages:
        if s["kind"] == "output":
            output = s
            continue
        swing = vddl if s["swing"] == "vddl" else vpwr
        columns.append(swing / stage_current(s, devices, vddl, vpwr, share))
        names.append(f"c_{s['kind']}")
    if output is None:
        raise InputError("an edge has no output stage")
    i_out = stage_current(output, devices, vddl, vpwr, 0.0)
    columns.append(vpwr / i_out)
    names.append("c_fixed")
    return np.vstack(columns).T, load * vpwr / i_out, names


def predict(params, stages, devices, vddl, load, vpwr):
    """Delay (s) of the model; nan where a stage's net current is not positive (no switching)."""
    share = params.get("contention_share", 0.0)
    terms, load_term, names = stage_terms(stages, devices, vddl, load, vpwr, share)
    ktp = params["ktp"]
    t = ktp * (terms @ np.array([params[n] for n in names]) + load_term)
    bad = ~np.all(np.isfinite(terms) & (terms > 0), axis=1)
    return np.where(bad, np.nan, t)


def fit_edge(stages, devices, vddl, load, delay, vpwr, form):
    """ktp, the stage capacitances and, for the extension, the contention share, on relative error.
    For a given share the delay is linear in ktp x C, so each share gets its non-negative least
    squares answer and lmfit refines the best one."""
    delay = np.asarray(delay, float)

    def linear(share):
        terms, load_term, names = stage_terms(stages, devices, vddl, load, vpwr, share)
        if not np.all(np.isfinite(terms) & (terms > 0)):
            return None
        a = np.column_stack([terms, load_term]) / delay[:, None]
        x, _ = nnls(a, np.ones_like(delay))
        if x[-1] <= 0:
            return None
        cost = float(np.sum((a @ x - 1.0) ** 2))
        ktp = x[-1]
        return cost, dict(zip(names, x[:-1] / ktp), ktp=ktp)

    if form == "reference":
        shares = [0.0]
    elif form == "extension":
        shares = [1.0]
    else:
        shares = list(np.linspace(0.0, 8.0, 161))
    starts = [(share, linear(share)) for share in shares]
    starts = [(share, r) for share, r in starts if r is not None]
    if not starts:
        return None
    share0, (cost0, p0) = min(starts, key=lambda s: s[1][0])

    # Each parameter is fitted as a multiple of its starting value, so that capacitances of 1e-15 F
    # and ktp near 1 take steps of one size.
    start = dict(p0)
    if form == "fitted_share":
        top = share_limit(stages, devices, vddl, vpwr)
        start["contention_share"] = min(max(share0, 1e-3), top)
    scale = {k: (abs(v) if v > 0 else 1e-3 * max(abs(x) for x in start.values())) for k, v in start.items()}

    def values(p):
        v = {k: p[k].value * scale[k] for k in start}
        if form == "extension":
            v["contention_share"] = 1.0
        return v

    def residual(p):
        return predict(values(p), stages, devices, vddl, load, vpwr) / delay - 1.0

    p = lmfit.Parameters()
    for k, v in start.items():
        p.add(k, value=v / scale[k], min=0.0)
    if form == "fitted_share":
        p["contention_share"].set(max=top / scale["contention_share"])
    fitted = dict(p0)
    if form != "reference":
        fitted["contention_share"] = share0
    try:
        r = lmfit.minimize(residual, p, method="least_squares", nan_policy="raise")
        if float(np.sum(residual(r.params) ** 2)) < cost0:
            fitted = values(r.params)
    except ValueError:
        pass
    return fitted


def share_limit(stages, devices, vddl, vpwr):
    """The greatest contention share that leaves every fitted point's latch current positive."""
    top = math.inf
    for s in stages:
        if s.get("against"):
            drive = stage_current({"drive": s["drive"]}, devices, np.asarray(vddl, float), vpwr, 0.0)
            against = stage_current({"drive": s["against"]}, devices, np.asarray(vddl, float), vpwr, 0.0)
            top = min(top, float(np.min(drive / against)))
    return 8.0 if math.isinf(top) else top * (1.0 - 1e-9)


# ---- gate ----------------------------------------------------------------------------------------

def allowed(delay, share, floor):
    """The gate's bound at one point: share of the direct delay or the floor, whichever is larger."""
    return max(share * abs(delay), floor)


def score(points, share, floor):
    """points: dicts with vddl, load, sim (delay or None) and model (delay or nan). Returns the list
    of scored points with error, bound and miss, and the worst: the point of greatest error over
    its bound; a point where either side did not switch is a miss of its own kind."""
    scored = []
    for p in points:
        q = dict(p)
        if q["sim"] is None:
            q.update(error=None, ratio=math.inf, miss=True, reason="ngspice shows no switching inside the range")
        elif q["model"] is None or not math.isfinite(q["model"]):
            q.update(error=None, ratio=math.inf, miss=True, reason="the model predicts no switching")
        else:
            err = abs(q["model"] - q["sim"])
            bound = allowed(q["sim"], share, floor)
            q.update(error=err, relative=err / q["sim"], bound=bound, ratio=err / bound, miss=err > bound,
                     reason="")
        scored.append(q)
    worst = None
    for q in scored:
        if worst is None or q["ratio"] > worst["ratio"]:
            worst = q
    return scored, worst


def split(points, fit_range, step):
    """Points inside the fit range: fitted (every other VDDL from the range's low end, at the
    outermost loads) and unseen (the rest). The range must be swept whole, in steps of step."""
    lo, hi = fit_range
    inside = [p for p in points if lo - 1e-9 <= p["vddl"] <= hi + 1e-9]
    if not inside:
        raise InputError(f"no point inside the fit range {lo} to {hi} V")
    loads = sorted({p["load"] for p in inside})
    if len(loads) < 3:
        raise InputError(f"the sweep has {len(loads)} loads; the fit takes the outer two and scores the rest")
    want = int(round((hi - lo) / step)) + 1
    for load in loads:
        got = sorted({int(round((p["vddl"] - lo) / step)) for p in inside if p["load"] == load})
        if got != list(range(want)):
            raise InputError(f"the sweep does not cover {lo} to {hi} V in {step} V steps at load {load:g} F")
    fitted, unseen = [], []
    for p in inside:
        k = int(round((p["vddl"] - lo) / step))
        (fitted if k % 2 == 0 and p["load"] in (loads[0], loads[-1]) else unseen).append(p)
    return fitted, unseen


# ---- reading the input ---------------------------------------------------------------------------

def load_input(path):
    try:
        with open(path, encoding="utf-8") as f:
            data = json.load(f)
    except FileNotFoundError:
        raise InputError(f"no input file {path}")
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise InputError(f"{path} cannot be read: {e}")
    try:
        for k in ("run", "units", "limits", "joint", "devices", "sweeps"):
            if k not in data:
                raise InputError(f"{path} lacks {k}")
        for d in data["devices"]:
            for c in d["curves"]:
                for side in ("on", "off"):
                    v, i = c[side]["v"], c[side]["id"]
                    if not v or len(v) != len(i):
                        raise InputError(f"{path}: {d['device']} {d['process']} {side} curve is empty or ragged")
                    if any(not (math.isfinite(float(x)) and float(x) > 0) for x in list(v) + list(i)):
                        raise InputError(f"{path}: {d['device']} {d['process']} {side} curve holds a value that is not a positive number")
        for s in data["sweeps"]:
            for k in ("corner", "process", "temperature", "vpwr", "fit_range", "stages", "points"):
                if k not in s:
                    raise InputError(f"{path}: a sweep lacks {k}")
            for p in s["points"]:
                for edge in ("rise", "fall"):
                    e = p["edges"][edge]
                    if int(e["switched"]) == 1 and "delay" not in e:
                        raise InputError(f"{path}: {s['corner']} {edge} switched at {p['vddl']} V and has no delay")
                    if int(e["switched"]) == 0 and "delay" in e:
                        raise InputError(f"{path}: {s['corner']} {edge} did not switch at {p['vddl']} V and has a delay")
    except (KeyError, TypeError, ValueError) as e:
        raise InputError(f"{path} is not a PILS fit input: {e!r}")
    return data


def edge_points(sweep, edge):
    out = []
    for p in sweep["points"]:
        e = p["edges"][edge]
        out.append({"vddl": float(p["vddl"]), "load": float(p["total_output_net_capacitance"]),
                    "sim": float(e["delay"]) if int(e["switched"]) == 1 else None})
    return out


def devices_at(fits, process, temperature):
    return {name: f["device"] for (p, t, name), f in fits.items() if p == process and t == float(temperature)}


def evaluate(params, stages, devices, sweep, points):
    if not points:
        return []
    pred = predict(params, stages, devices, [p["vddl"] for p in points], [p["load"] for p in points],
                   float(sweep["vpwr"]))
    return [dict(p, model=float(m)) for p, m in zip(points, pred)]


# ---- fit -----------------------------------------------------------------------------------------

# The delay forms: the reference's equation 5 stage by stage (no contention), the specification's
# extension with the contention device at the netlist's widths (m = 1), which is the one published,
# and the extension with m fitted, which is reported beside it and not published.
FORMS = ("reference", "extension", "fitted_share")
PUBLISHED_FORM = "extension"


def judge_edge(stages, devices, points, fit_range, vpwr, form, share, floor, step):
    """Fit one form on the fitted points of one arc, edge and corner and score it on the unseen ones.
    A point inside the range that did not switch in ngspice makes the whole edge a miss: the range
    is the specification's and is never narrowed."""
    fitted, unseen = split(points, fit_range, step)
    result = {"params": None, "worst": None, "misses": len(unseen), "reason": "", "scored": [], "seen": []}
    dead = [p for p in fitted + unseen if p["sim"] is None]
    if dead:
        result["reason"] = f"ngspice shows no switching at {min(p['vddl'] for p in dead):.3f} V inside the range"
        result["scored"] = [dict(p, model=None, error=None, ratio=math.inf, miss=True, reason="ngspice shows no switching inside the range")
                            for p in dead]
        return result
    params = fit_edge(stages, devices, [p["vddl"] for p in fitted], [p["load"] for p in fitted],
                      [p["sim"] for p in fitted], vpwr, form)
    if params is None:
        result["reason"] = "no fit leaves every fitted point's stage currents positive"
        return result
    sweep = {"vpwr": vpwr}
    scored, worst = score(evaluate(params, stages, devices, sweep, unseen), share, floor)
    seen, _ = score(evaluate(params, stages, devices, sweep, fitted), share, floor)
    result.update(params=params, scored=scored, seen=seen, worst=worst, misses=sum(1 for q in scored if q["miss"]))
    if result["misses"]:
        result["reason"] = worst["reason"] or "worst unseen error past the bound"
    return result


def fit_all(data):
    fits = fit_devices(data)
    share = float(data["limits"]["fit_error_share"])
    floor = float(data["limits"]["fit_error_floor"]) * float(data["units"]["time"])
    step = float(data["limits"]["vddl_step"])
    arcs = []
    for s in data["sweeps"]:
        devices = devices_at(fits, s["process"], s["temperature"])
        for edge in ("rise", "fall"):
            stages = s["stages"][edge]
            for st in stages:
                for side in ("drive", "against"):
                    if st.get(side) and st[side]["device"] not in devices:
                        raise InputError(f"no fitted {st[side]['device']} at {s['process']}, {s['temperature']} C")
            points = edge_points(s, edge)
            entry = {"cell": s["cell"], "related_pin": s["related_pin"], "pin": s["pin"], "edge": edge,
                     "corner": s["corner"], "process": s["process"], "temperature": s["temperature"],
                     "vpwr": s["vpwr"], "fit_range": s["fit_range"], "run": s["run"], "stages": stages,
                     "forms": {form: judge_edge(stages, devices, points, s["fit_range"], float(s["vpwr"]), form,
                                                share, floor, step) for form in FORMS}}
            entry["published"] = entry["forms"][PUBLISHED_FORM]["misses"] == 0
            arcs.append(entry)
    return fits, arcs


def arc_key(a):
    return f"{a['cell']}/{a['related_pin']}-{a['pin']}/{a['edge']}/{a['corner']}"


def worst_text(result, units):
    """The worst unseen point of a form, in the Liberty header's time and capacitive load units."""
    tu, cu = float(units["time"]), float(units["capacitive_load"])
    cname = unit_name(units["capacitive_load_text"])
    w = result.get("worst")
    if result["params"] is None:
        return result["reason"]
    if w["error"] is None:
        return f"{w['reason']} at {w['vddl']:.3f} V, {w['load'] / cu:g} {cname}"
    return (f"{100 * w['relative']:.2f}% ({w['error'] / tu:.4f} of {w['sim'] / tu:.4f}) at "
            f"{w['vddl']:.3f} V, {w['load'] / cu:g} {cname}")


def histogram(scored):
    """Counts of unseen points by relative error in fixed bins, and of points that did not switch."""
    edges = (0.0,) + HISTOGRAM_BINS
    counts = [0] * (len(HISTOGRAM_BINS) + 1)
    no_switch = 0
    for q in scored:
        if q["error"] is None:
            no_switch += 1
            continue
        k = sum(1 for b in HISTOGRAM_BINS if q["relative"] >= b)
        counts[k] += 1
    lines = []
    total = max(1, sum(counts) + no_switch)
    labels = [f"{100 * a:g} to {100 * b:g}%" for a, b in zip(edges, HISTOGRAM_BINS)] + [f"{100 * HISTOGRAM_BINS[-1]:g}% and over"]
    for label, n in zip(labels, counts):
        lines.append(f"  {label:>14s} {n:5d} {'#' * int(round(50 * n / total))}")
    lines.append(f"  {'no switching':>14s} {no_switch:5d} {'#' * int(round(50 * no_switch / total))}")
    return lines


def omitted_lines(data, arcs):
    """build/fit/omitted.txt: one line per arc, edge and corner left out, with its worst unseen error."""
    lines = [f"# Generated by {data['run']['command']} (fit/ekv.py): arcs, edges and corners left out of model.json"]
    for a in arcs:
        if not a["published"]:
            lines.append(f"{arc_key(a)}  worst unseen error {worst_text(a['forms'][PUBLISHED_FORM], data['units'])}")
    return lines


def model_json(data, fits, arcs):
    devices = []
    for (process, temperature, name), f in sorted(fits.items()):
        devices.append(dict(f["device"].as_dict(), device=name, process=process, joint=f["joint"], run=f["run"]))
    published = []
    for a in arcs:
        if not a["published"]:
            continue
        ext = a["forms"][PUBLISHED_FORM]
        published.append({k: a[k] for k in ("cell", "related_pin", "pin", "edge", "corner", "process", "temperature",
                                             "vpwr", "fit_range", "run", "stages")}
                         | {"form": PUBLISHED_FORM, "params": ext["params"],
                            "worst_unseen_relative_error": ext["worst"]["relative"]})
    return {"generated_by": "pils fit (fit/ekv.py); do not edit", "run": data["run"], "units": data["units"],
            "limits": data["limits"], "devices": devices, "arcs": published}


# ---- report --------------------------------------------------------------------------------------

def unit_name(text):
    """The unit of a Liberty unit text such as 1ns."""
    return text[1:] if text.startswith("1") and not text[1:2].isdigit() else text


def write_report(path, data, fits, arcs):
    run = data["run"]
    tu = float(data["units"]["time"])
    unit = unit_name(data["units"]["time_text"])
    cu = float(data["units"]["capacitive_load"])
    cname = unit_name(data["units"]["capacitive_load_text"])
    share = 100 * float(data["limits"]["fit_error_share"])
    floor = float(data["limits"]["fit_error_floor"])
    r = []
    r.append("# EKV current and delay model of the level shifters")
    r.append("")
    r.append(f"Generated by `{run['command']}` at commit {run['commit']} ({run['ngspice'].lstrip('* ')}); do not edit.")
    r.append("")
    r.append("The model follows \"Ultralow-Power Design in Near-Threshold Region\", Section II-A (equations 1 to 4) "
             "for the device currents and Section II-B (equation 5) for the delay, applied stage by stage. "
             "The shifter's latch stage is ratioed: its pull-down, driven at VDDL, fights a pull-up on VPWR. "
             "The project's extension of equation 5 gives that stage the net current "
             "IS·IC(VDDL)/kfit − Ip(VPWR), both currents from the fitted devices at the netlist's widths; it is the "
             "form published. The reference's form is the same sum without the pull-up (m = 0 below). A third form, "
             "with the pull-up's current scaled by a share m fitted per arc, edge and corner, is reported beside "
             "them as a candidate and is not published.")
    r.append("")
    r.append("## 1. Device fits")
    r.append("")
    r.append("Each device is swept in its own ngspice session per process (decks/device_iv.sp): ID at VGS = VDS "
             "from 0.1 to 1.8 V and ID at VGS = 0 over the same VDS, at -40, 25 and 125 °C. nfet_01v8 and "
             "nfet_01v8_lvt are fitted jointly (μ·Cox, σ and kfit shared, a VT each); pfet_01v8_hvt is fitted "
             "alone. n is solved from IC(VDD = VT) = 1 for each flavour. The fit minimises the log ratio of "
             "model to simulated current, on and off curves alike. The table below gives the parameters.")
    r.append("")
    r.append("| process | temp (°C) | device | W/L (µm) | VT (V) | n | σ | μ·Cox (A/V²) | kfit | IS (A) |")
    r.append("|---|---|---|---|---|---|---|---|---|---|")
    for (process, temperature, name), f in sorted(fits.items(), key=lambda kv: (kv[0][0], kv[0][1], kv[0][2])):
        d = f["device"]
        r.append(f"| {process} | {temperature:g} | {name.split('__')[-1]}{' (joint)' if f['joint'] else ''} | "
                 f"{d.w * 1e6:g}/{d.l * 1e6:g} | {d.vt:.4f} | {d.n:.3f} | {d.sigma:.4f} | {d.mu_cox:.4g} | "
                 f"{d.kfit:.4g} | {d.i_s():.4g} |")
    r.append("")
    r.append("The mean squared relative error of the on current, over the whole sweep and over the reference's "
             "0.1 to 0.6 V, and that of the off current, are given below for the joint fit and for each flavour "
             "fitted alone (the reference reports 0.5% alone and about 1.5% jointly on 0.1 to 0.6 V).")
    r.append("")
    r.append("| process | temp (°C) | device | MSE on, joint | MSE on, alone | MSE on 0.1–0.6 V, joint | MSE on 0.1–0.6 V, alone | MSE off, joint | MSE off, alone |")
    r.append("|---|---|---|---|---|---|---|---|---|")
    for (process, temperature, name), f in sorted(fits.items(), key=lambda kv: (kv[0][0], kv[0][1], kv[0][2])):
        if not f["joint"]:
            continue
        j, a = f["errors"], f["errors_alone"]
        r.append(f"| {process} | {temperature:g} | {name.split('__')[-1]} | {100 * j['mse_on']:.2f}% | "
                 f"{100 * a['mse_on']:.2f}% | {100 * j['mse_on_reference_range']:.2f}% | "
                 f"{100 * a['mse_on_reference_range']:.2f}% | {100 * j['mse_off']:.2f}% | {100 * a['mse_off']:.2f}% |")
    r.append("")
    r.append("## 2. Delay model")
    r.append("")
    sweep = data["sweeps"][0] if data["sweeps"] else None
    if sweep:
        loads = sorted({float(p["total_output_net_capacitance"]) for p in sweep["points"]})
        r.append(f"decks/vddl_sweep.sp times {sweep['related_pin']} to {sweep['pin']} of {sweep['cell']} "
                 f"({sweep['flavour']} netlist) in one session per process, VDDL in "
                 f"{1000 * float(data['limits']['vddl_step']):g} mV steps, at input_net_transition "
                 f"{float(sweep['input_net_transition']) / tu:g} {unit} and loads "
                 f"{', '.join(f'{x / cu:g}' for x in loads)} {cname}, with a window of the input ramp plus 1.5 x "
                 f"{float(sweep['delay_limit']) / tu:g} {unit} after each edge.")
        r.append("")
    r.append(f"Each edge's delay is the sum over its stages of ktp·C·V/I: the stages driven at VDDL (the input "
             f"inverter and the latch half that the edge pulls down) with their own capacitance and swing, and the "
             f"stages on VPWR, whose currents do not change with VDDL, lumped into one capacitance on the output "
             f"stage's current, to which the load is added. ktp and the stage capacitances are fitted on every "
             f"other VDDL point of the fit range (from its low end) at the outer loads, and scored at every other "
             f"point of the range against the direct ngspice delay of decks/vddl_sweep.sp. The bound is {share:g}% "
             f"or {floor:g} {unit}, whichever is larger. The fit ranges are fixed in spec/limits.tcl. An arc, edge "
             f"and corner whose extension misses is left out of build/fit/model.json and stands on signoff/pending "
             f"with its worst error. The table below gives the worst unseen error of the reference's form (m = 0), "
             f"of the extension (m = 1, published) and of the candidate with m fitted ({unit} in parentheses).")
    r.append("")
    r.append("| arc | edge | corner | fit range (V) | reference form (m = 0) | extension (m = 1) | candidate, m fitted | fitted m | published |")
    r.append("|---|---|---|---|---|---|---|---|---|")
    for a in arcs:
        ref, net, ext = (a["forms"][f] for f in FORMS)
        m = ext["params"]["contention_share"] if ext["params"] else float("nan")
        r.append(f"| {a['related_pin']} to {a['pin']} | {a['edge']} | {a['corner']} | "
                 f"{a['fit_range'][0]:.2f} to {a['fit_range'][1]:.2f} | {worst_text(ref, data['units'])} | {worst_text(net, data['units'])} | "
                 f"{worst_text(ext, data['units'])} | {m:.3f} | {'yes' if a['published'] else 'no'} |")
    r.append("")
    r.append(f"The fitted parameters of the published extension follow (ktp dimensionless, capacitances in {cname}).")
    r.append("")
    r.append(f"| arc | edge | corner | ktp | stage capacitances ({cname}) | m |")
    r.append("|---|---|---|---|---|---|")
    for a in arcs:
        p = a["forms"][PUBLISHED_FORM]["params"]
        if not p:
            continue
        caps = ", ".join(f"{k[2:]} {v / cu:.6f}" for k, v in p.items() if k.startswith("c_"))
        r.append(f"| {a['related_pin']} to {a['pin']} | {a['edge']} | {a['corner']} | {p['ktp']:.4f} | {caps} | "
                 f"{p['contention_share']:.4f} |")
    r.append("")
    r.append("## 3. Lowest working VDDL")
    r.append("")
    r.append(floor_section(data))
    r.append("")
    r.append("## 4. Error histogram")
    r.append("")
    r.append("Unseen points of the published extension over every arc, edge and corner, by relative error:")
    r.append("")
    r.append("```")
    r.extend(histogram([q for a in arcs for q in a["forms"][PUBLISHED_FORM].get("scored", [])]))
    r.append("```")
    r.append("")
    with open(path, "w", encoding="utf-8") as f:
        f.write("\n".join(r))


def floor_section(data):
    cu = float(data["units"]["capacitive_load"])
    cname = unit_name(data["units"]["capacitive_load_text"])
    lines = []
    rows = []
    for s in data["sweeps"]:
        limit = float(s["delay_limit"])
        by_load = {}
        for p in s["points"]:
            ok = all(int(p["edges"][e]["switched"]) == 1 and float(p["edges"][e]["delay"]) <= limit for e in ("rise", "fall"))
            by_load.setdefault(float(p["total_output_net_capacitance"]), []).append((float(p["vddl"]), ok))
        swept = []
        for load, pts in sorted(by_load.items()):
            pts.sort()
            low = None
            for v, ok in reversed(pts):
                if not ok:
                    break
                low = v
            at = f"{load / cu:g} {cname}"
            swept.append(f"{low:.3f} V at {at}" if low is not None else f"none at {at}")
        bisected = s.get("floor")
        if bisected:
            low, high = bisected["bracket"]
            bisection = f"{bisected['floor']:.3f} V (bracket {low:.3f} to {high:.3f} V)"
        else:
            bisection = "not run"
        kit = s.get("kit_input_voltage_range")
        declared = f"{kit[0]:g} V ({s.get('kit_file', '')})" if kit else "not read"
        rows.append(f"| {s['corner']} | {'; '.join(swept)} | {bisection} | {declared} |")
    lines.append("The lowest VDDL at which both edges switch within the study corner's delay limit, from the 25 mV "
                 "sweep at each load (every point above it works as well) and from the bisection to 10 mV at "
                 "floor_slew and floor_load, against the kit's declared input_voltage_range, is given below.")
    lines.append("")
    lines.append("| corner | lowest working VDDL of the sweep | bisection | kit input_voltage_range, low end |")
    lines.append("|---|---|---|---|")
    lines.extend(rows)
    return "\n".join(lines)


# ---- check ---------------------------------------------------------------------------------------

def check(data, model):
    """Rescore the published model from its own JSON at the unseen points of the fresh sweeps."""
    share = float(data["limits"]["fit_error_share"])
    floor = float(data["limits"]["fit_error_floor"]) * float(data["units"]["time"])
    step = float(data["limits"]["vddl_step"])
    if not model.get("arcs"):
        return [], ["no arc, edge and corner is published: the gate has nothing to pass"]
    devices = {}
    for d in model["devices"]:
        devices.setdefault((d["process"], float(d["temperature"])), {})[d["device"]] = Device.from_dict(d)
    sweeps = {(s["cell"], s["related_pin"], s["pin"], s["corner"]): s for s in data["sweeps"]}
    all_scored, failures = [], []
    for a in model["arcs"]:
        key = arc_key(a)
        s = sweeps.get((a["cell"], a["related_pin"], a["pin"], a["corner"]))
        if s is None:
            failures.append(f"{key}: no sweep of this arc and corner")
            continue
        if [float(x) for x in a["fit_range"]] != [float(x) for x in s["fit_range"]]:
            failures.append(f"{key}: published over {a['fit_range']} V, the specification's range is {s['fit_range']} V")
            continue
        devs = devices.get((a["process"], float(a["temperature"])), {})
        _, unseen = split(edge_points(s, a["edge"]), s["fit_range"], step)
        scored, worst = score(evaluate(a["params"], a["stages"], devs, s, unseen), share, floor)
        all_scored.extend(scored)
        if worst["miss"]:
            failures.append(f"{key}: {worst['reason'] or 'worst unseen error past the bound'}: "
                            f"{worst_text({'params': a['params'], 'worst': worst}, data['units'])}")
    return all_scored, failures


# ---- command line --------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ekv.py")
    sub = parser.add_subparsers(dest="command", required=True)
    f = sub.add_parser("fit")
    f.add_argument("input")
    f.add_argument("outdir")
    f.add_argument("report")
    c = sub.add_parser("check")
    c.add_argument("input")
    c.add_argument("model")
    args = parser.parse_args(argv)
    try:
        data = load_input(args.input)
        if args.command == "fit":
            fits, arcs = fit_all(data)
            os.makedirs(args.outdir, exist_ok=True)
            with open(os.path.join(args.outdir, "model.json"), "w", encoding="utf-8") as out:
                json.dump(model_json(data, fits, arcs), out, indent=1)
            with open(os.path.join(args.outdir, "omitted.txt"), "w", encoding="utf-8") as out:
                out.write("\n".join(omitted_lines(data, arcs)) + "\n")
            write_report(args.report, data, fits, arcs)
            for a in arcs:
                print(f"{arc_key(a)}: reference {worst_text(a['forms']['reference'], data['units'])}; "
                      f"extension (m = 1) {worst_text(a['forms']['extension'], data['units'])}; "
                      f"candidate, m fitted {worst_text(a['forms']['fitted_share'], data['units'])}; {'published' if a['published'] else 'left out'}")
            print("unseen points of the published extension, every arc, edge and corner:")
            print("\n".join(histogram([q for a in arcs for q in a["forms"][PUBLISHED_FORM].get("scored", [])])))
            return 0
        with open(args.model, encoding="utf-8") as m:
            model = json.load(m)
        scored, failures = check(data, model)
        print(f"unseen points of the published model ({len(model.get('arcs', []))} arcs, edges and corners):")
        print("\n".join(histogram(scored)))
        for line in failures:
            print(f"MISS {line}")
        print(f"fit gate: {len(scored)} unseen points, {len(failures)} misses")
        return 1 if failures else 0
    except InputError as e:
        print(f"ekv.py: {e}", file=sys.stderr)
        return 2
    except (FileNotFoundError, json.JSONDecodeError) as e:
        print(f"ekv.py: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
