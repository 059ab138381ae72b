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
from scipy.integrate import cumulative_trapezoid
from scipy.optimize import brentq, nnls

BOLTZMANN_OVER_Q = 8.617333262e-5
LN_E_MINUS_1 = math.log(math.e - 1.0)
HISTOGRAM_BINS = (0.005, 0.01, 0.02, 0.03, 0.04, 0.05, 0.10)

# VGS = VDS ranges (V) of the on-current fits: the reference's comparison, and the range where the
# shifter works, whose fit feeds the delay model
REFERENCE_RANGE = (0.1, 0.6)
DELAY_RANGE     = (0.85, 1.8)

# parameters that the flavours of the joint fit share, one set at a time
SHARINGS = (("alone", ()), ("sigma", ("sigma",)), ("ratio", ("ratio",)), ("joint", ("sigma", "ratio")))

# contention share of the latch stage: the pull-up's current as a share of its full drive
SHARE_BOUNDS = (0.0, 1.0)

# the output driver's gate ramp: points of its current table, and the ramps the fit tries, as
# shares of the shortest fitted delay
RAMP_POINTS = 2001
RAMP_GRID = tuple(k / 10 for k in range(31))

# the form's load terms (ktp, the output's own capacitance and the gate ramp) need this many loads
FIT_LOADS_LEAST = 3


class InputError(Exception):
    pass


# ---- current model -------------------------------------------------------------------------------

def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


def inversion_coefficient(vdd, vt, sigma, n, phit):
    x = ((1.0 + sigma) * np.asarray(vdd, float) - vt) / (2.0 * n * phit)
    return np.logaddexp(0.0, x) ** 2


def scalar_inversion_coefficient(vdd, vt, sigma, n, phit):
    """inversion_coefficient for one bias, in plain floats: the fits call it for every n they try."""
    x = ((1.0 + sigma) * vdd - vt) / (2.0 * n * phit)
    return (x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))) ** 2


def solve_n(sigma, vt, phit):
    """n from IC(VDD = VT) = 1, found on the IC-VDD relation itself."""
    if sigma <= 0 or vt <= 0:
        raise ValueError(f"n needs sigma > 0 and VT > 0 (sigma {sigma}, VT {vt})")
    return brentq(lambda n: scalar_inversion_coefficient(vt, vt, sigma, n, phit) - 1.0,
                  1e-6, 1e6, xtol=1e-14, rtol=1e-13, maxiter=500)


def closed_form_n(sigma, vt, phit):
    return sigma * vt / (2.0 * phit * LN_E_MINUS_1)


def specific_current(n, mu_cox, w, l, phit):
    return 2.0 * n * mu_cox * (w / l) * phit ** 2


class Device:
    """One fitted flavour at one process and temperature; w and l are the sweep's. A fit of the on
    current alone sees mu_cox and kfit only as their ratio: it is built with kfit 1 and lumped set,
    and has no leakage."""

    def __init__(self, mu_cox, sigma, kfit, vt, temperature, w, l, lumped=False):
        self.mu_cox, self.sigma, self.kfit, self.vt = mu_cox, sigma, kfit, vt
        self.temperature, self.w, self.l, self.lumped = temperature, w, l, lumped
        self.phit = thermal_voltage(temperature)
        self.n = solve_n(sigma, vt, self.phit)

    @property
    def ratio(self):
        return self.mu_cox / self.kfit

    def i_s(self, w=None, l=None):
        return specific_current(self.n, self.mu_cox, self.w if w is None else w, self.l if l is None else l, self.phit)

    def ic(self, vdd):
        return inversion_coefficient(vdd, self.vt, self.sigma, self.n, self.phit)

    def current_at(self, vgs, vds, w=None, l=None):
        """The current with the gate and the drain apart, sigma acting on VDS; equal to current(v)
        at VGS = VDS = v."""
        x = (np.asarray(vgs, float) + self.sigma * vds - self.vt) / (2.0 * self.n * self.phit)
        return self.i_s(w, l) * np.logaddexp(0.0, x) ** 2 / self.kfit

    def current(self, vdd, w=None, l=None):
        return self.i_s(w, l) * self.ic(vdd) / self.kfit

    def leakage(self, vdd, w=None, l=None):
        if self.lumped:
            raise ValueError("a fit of the on current alone gives no leakage")
        return self.i_s(w, l) * np.exp((self.sigma * np.asarray(vdd, float) - self.vt) / (self.n * self.phit))

    def as_dict(self):
        common = {"sigma": self.sigma, "vt": self.vt, "n": self.n, "phit": self.phit,
                  "temperature": self.temperature, "w": self.w, "l": self.l}
        if self.lumped:
            return dict(common, mu_cox_over_kfit=self.ratio, i_s_over_kfit=self.i_s() / self.kfit)
        return dict(common, mu_cox=self.mu_cox, kfit=self.kfit, i_s=self.i_s())

    @classmethod
    def from_dict(cls, d):
        if "mu_cox_over_kfit" in d:
            return cls(d["mu_cox_over_kfit"], d["sigma"], 1.0, d["vt"], d["temperature"], d["w"], d["l"], lumped=True)
        return cls(d["mu_cox"], d["sigma"], d["kfit"], d["vt"], d["temperature"], d["w"], d["l"])


# ---- device fits ---------------------------------------------------------------------------------

def in_range(curve, bounds):
    """The on curve's bias points inside bounds (V): v and the channel current."""
    v = np.asarray(curve["on"]["v"], float)
    keep = (v >= bounds[0] - 1e-9) & (v <= bounds[1] + 1e-9)
    if np.count_nonzero(keep) < 3:
        raise InputError(f"the device sweep has {np.count_nonzero(keep)} points from {bounds[0]} to {bounds[1]} V")
    return v[keep], np.asarray(curve["on"]["is"], float)[keep]


def fit_flavours(curves, temperature):
    """Current and leakage over the whole sweep: mu_cox, sigma and kfit shared, one VT each. curves
    is a list of (w, l, curve); residuals are log ratios of on and off currents, so every decade
    counts."""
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
            out.append(np.log(on / np.asarray(c["on"]["is"], float)))
            out.append(np.log(off / np.asarray(c["off"]["is"], float)))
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


def fit_on_current(curves, temperature, bounds, shared=("sigma", "ratio")):
    """The reference's terms: the on current inside bounds (V) on relative error, a VT each, n from
    the constraint, and sigma and mu_cox/kfit shared between the flavours as shared says. Returns
    lumped devices in the order of curves."""
    phit = thermal_voltage(temperature)
    points = [(w, l) + in_range(c, bounds) for (w, l, c) in curves]

    def key(name, k):
        return name if name in shared else f"{name}{k}"

    # the parameter ratio holds log(mu_cox / kfit)
    def unpack(p, k):
        return p[f"vt{k}"].value, p[key("sigma", k)].value, math.exp(p[key("ratio", k)].value)

    def residual(p):
        out = []
        for k, (w, l, v, i) in enumerate(points):
            vt, sigma, ratio = unpack(p, k)
            n = solve_n(sigma, vt, phit)
            out.append(specific_current(n, ratio, w, l, phit) * inversion_coefficient(v, vt, sigma, n, phit) / i - 1.0)
        return np.concatenate(out)

    best = None
    for vt0 in (0.3, 0.5, 0.7, 0.9):
        for sigma0 in (0.05, 0.1):
            p = lmfit.Parameters()
            for k in range(len(curves)):
                if key("sigma", k) not in p:
                    p.add(key("sigma", k), value=sigma0, min=1e-3, max=1.0)
                if key("ratio", k) not in p:
                    p.add(key("ratio", k), value=math.log(3e-4), min=math.log(1e-9), max=math.log(1.0))
                p.add(f"vt{k}", value=vt0, min=0.05, max=1.5)
            r = lmfit.minimize(residual, p, method="least_squares")
            cost = float(np.sum(residual(r.params) ** 2))
            if best is None or cost < best[0]:
                best = (cost, r.params)
    out = []
    for k, (w, l, c) in enumerate(curves):
        vt, sigma, ratio = unpack(best[1], k)
        out.append(Device(ratio, sigma, 1.0, vt, temperature, w, l, lumped=True))
    return out


def on_errors(device, curve, bounds):
    """Mean squared and worst relative error of the on current inside bounds (V)."""
    v, i = in_range(curve, bounds)
    e = device.current(v) / i - 1.0
    return {"mse": float(np.mean(e ** 2)), "worst": float(np.max(np.abs(e)))}


def full_errors(device, curve):
    """Mean squared relative error of the on and off currents over the whole sweep."""
    on = device.current(np.asarray(curve["on"]["v"], float)) / np.asarray(curve["on"]["is"], float) - 1.0
    off = device.leakage(np.asarray(curve["off"]["v"], float)) / np.asarray(curve["off"]["is"], float) - 1.0
    return {"mse_on": float(np.mean(on ** 2)), "mse_off": float(np.mean(off ** 2))}


def current_at(curve, v0):
    v = np.asarray(curve["on"]["v"], float)
    k = int(np.argmin(np.abs(v - v0)))
    if abs(v[k] - v0) > 1e-9:
        raise InputError(f"the device sweep has no point at {v0} V")
    return float(curve["on"]["is"][k])


def fit_devices(data):
    """Per process and temperature, three fits. full: current and leakage over the whole sweep.
    reference: the joint flavours in the reference's terms, once per sharing. delay: the on current
    where the shifter works, the joint flavours together and every other device alone; its devices
    are the delay model's."""
    joint = data["joint"]
    by = {}
    for d in data["devices"]:
        for c in d["curves"]:
            by[(d["process"], float(c["temperature"]), d["device"])] = (float(d["w"]), float(d["l"]), c, d["run"])
    full, reference, delay = {}, {}, {}
    for (process, temperature) in sorted({(p, t) for (p, t, _) in by}):
        present = sorted(name for (p, t, name) in by if (p, t) == (process, temperature))
        missing = [name for name in joint if name not in present]
        if missing:
            raise InputError(f"no device sweep of {', '.join(missing)} at {process}, {temperature:g} C for the joint fit")
        others = [name for name in present if name not in joint]
        groups = ([joint] if joint else []) + [[name] for name in others]
        for group in groups:
            curves = [by[(process, temperature, name)][:3] for name in group]
            for name, f, d in zip(group, fit_flavours(curves, temperature), fit_on_current(curves, temperature, DELAY_RANGE)):
                c, run = by[(process, temperature, name)][2:]
                full[(process, temperature, name)] = {"device": f, "joint": name in joint, "run": run,
                                                      "errors": full_errors(f, c)}
                delay[(process, temperature, name)] = {"device": d, "joint": name in joint, "run": run,
                                                       "errors": on_errors(d, c, DELAY_RANGE)}
        if joint:
            curves = [by[(process, temperature, name)][:3] for name in joint]
            entry = {"flavours": list(joint), "sharing": {}}
            for label, shared in SHARINGS:
                if label == "alone":
                    devices = [fit_on_current([c], temperature, REFERENCE_RANGE)[0] for c in curves]
                else:
                    devices = fit_on_current(curves, temperature, REFERENCE_RANGE, shared)
                entry["sharing"][label] = [dict(on_errors(d, c, REFERENCE_RANGE), device=d)
                                           for d, (_, _, c) in zip(devices, curves)]
            if len(joint) == 2:
                entry["ratio"] = {"measured": [current_at(curves[1][2], v) / current_at(curves[0][2], v) for v in REFERENCE_RANGE],
                                  "joint": [float(entry["sharing"]["joint"][1]["device"].current(v) /
                                                  entry["sharing"]["joint"][0]["device"].current(v)) for v in REFERENCE_RANGE]}
            reference[(process, temperature)] = entry
    return {"full": full, "reference": reference, "delay": delay}


# ---- delay model ---------------------------------------------------------------------------------

def stage_current(stage, devices, vddl, vpwr, share):
    """The current that moves a stage's node: its drive device at its bias, less the contention
    device's current times share (the latch's contention; share 0 gives the reference form)."""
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


def ramp_table(stages, devices, vpwr):
    """The output driver's charge while its gate drive |VGS| ramps from 0 to VPWR in unit time, as a
    share of its full-drive current over that time: (u, q) with u = 0 .. 1 of the ramp. |VDS| stays
    at VPWR, as in the full-drive current."""
    output = [s for s in stages if s["kind"] == "output"]
    if len(output) != 1:
        raise InputError(f"an edge has {len(output)} output stages")
    side = output[0]["drive"]
    d = devices[side["device"]]
    u = np.linspace(0.0, 1.0, RAMP_POINTS)
    current = d.current_at(u * vpwr, vpwr, side["w"], side["l"])
    return u, cumulative_trapezoid(current / current[-1], u, initial=0.0)


def ramp_time(full_drive, ramp, u, q):
    """Time (s) from the start of the gate ramp until the output driver has moved the charge that
    takes it full_drive seconds at full drive; ramp 0 gives full_drive, equation 5's constant current."""
    full_drive = np.asarray(full_drive, float)
    if ramp <= 0.0:
        return full_drive
    z = full_drive / ramp
    inside = np.interp(z, q, u)
    return ramp * np.where(z <= q[-1], inside, 1.0 + z - q[-1])


def predict(params, stages, devices, vddl, load, vpwr):
    """Delay (s) of the model; nan where a stage's net current is not positive (no switching). The
    output stage's charge ktp x (C_fixed + load) x VPWR is drawn while the driver's gate drive ramps
    from 0 to VPWR over gate_ramp seconds, then at full drive."""
    share = params.get("contention_share", 0.0)
    terms, load_term, names = stage_terms(stages, devices, vddl, load, vpwr, share)
    ktp = params["ktp"]
    inner = terms[:, :-1] @ np.array([params[n] for n in names[:-1]])
    output = ktp * (terms[:, -1] * params[names[-1]] + load_term)
    ramp = params.get("gate_ramp", 0.0)
    t = ktp * inner + (ramp_time(output, ramp, *ramp_table(stages, devices, vpwr)) if ramp > 0.0 else output)
    bad = ~np.all(np.isfinite(terms) & (terms > 0), axis=1)
    return np.where(bad, np.nan, t)


def fit_edge(stages, devices, vddl, load, delay, vpwr, form):
    """ktp, the stage capacitances, the output driver's gate ramp (every form but the reference's)
    and, for the fitted share, the contention share within SHARE_BOUNDS, on relative error. For a
    given share and no gate ramp the delay is linear in ktp x C, so each share gets its non-negative
    least squares answer, and lmfit refines the best one at each gate ramp of RAMP_GRID."""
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
    elif form == "full_share":
        shares = [1.0]
    else:
        shares = list(np.linspace(SHARE_BOUNDS[0], SHARE_BOUNDS[1], 41))
    starts = [(share, linear(share)) for share in shares]
    starts = [(share, r) for share, r in starts if r is not None]
    if not starts:
        return None
    share0, (cost0, p0) = min(starts, key=lambda s: s[1][0])

    # Each parameter is fitted as a multiple of its starting value, so that capacitances of 1e-15 F
    # and ktp near 1 take steps of one size. A capacitance that starts at 0 steps by a thousandth of
    # the largest, and the gate ramp by the shortest fitted delay.
    start = dict(p0)
    if form == "fitted_share":
        top = share_limit(stages, devices, vddl, vpwr)
        start["contention_share"] = min(max(share0, 1e-3), top)
    largest = max([v for k, v in start.items() if k.startswith("c_")] + [0.0])
    scale = {k: (v if v > 0 else 1e-3 * (largest if k.startswith("c_") and largest > 0 else 1.0))
             for k, v in start.items()}
    if form != "reference":
        start["gate_ramp"] = 0.0
        scale["gate_ramp"] = float(np.min(delay))

    def values(p):
        v = {k: p[k].value * scale[k] for k in start}
        if form == "full_share":
            v["contention_share"] = 1.0
        return v

    def residual(p):
        return predict(values(p), stages, devices, vddl, load, vpwr) / delay - 1.0

    def refine(origin, ramp_free):
        p = lmfit.Parameters()
        for k in start:
            p.add(k, value=origin[k] / scale[k], min=0.0)
        if form == "fitted_share":
            p["contention_share"].set(max=top / scale["contention_share"])
        if form != "reference":
            p["gate_ramp"].set(vary=ramp_free)
        try:
            r = lmfit.minimize(residual, p, method="least_squares", nan_policy="raise")
        except ValueError:
            return None
        return float(np.sum(residual(r.params) ** 2)), values(r.params)

    fitted = dict(p0)
    if form != "reference":
        fitted.update(contention_share=share0, gate_ramp=0.0)
    best = (cost0, fitted)
    if form == "reference":
        found = refine(start, False)
        return found[1] if found and found[0] < cost0 else fitted

    # Where every fitted output moves after its gate has ramped, the gate ramp and C_fixed each add
    # only a constant and the cost is flat between them, so each ramp of RAMP_GRID is fitted held
    # before the best is refined with the ramp free.
    for ramp in RAMP_GRID:
        found = refine(dict(start, gate_ramp=ramp * scale["gate_ramp"]), False)
        if found and found[0] < best[0]:
            best = found
    found = refine(best[1], True)
    if found and found[0] < best[0]:
        best = found
    return best[1]


def share_limit(stages, devices, vddl, vpwr):
    """The greatest contention share within SHARE_BOUNDS that leaves every fitted point's latch
    current positive."""
    top = SHARE_BOUNDS[1]
    for s in stages:
        if s.get("against"):
            drive = stage_current({"drive": s["drive"]}, devices, np.asarray(vddl, float), vpwr, 0.0)
            against = stage_current({"drive": s["against"]}, devices, np.asarray(vddl, float), vpwr, 0.0)
            top = min(top, float(np.min(drive / against)) * (1.0 - 1e-9))
    return top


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


def same_load(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def split(points, fit_range, step, fit_loads):
    """Points inside the fit range: fitted (every other VDDL from the range's low end, at the fit
    loads) and unseen (the rest). The range must be swept whole, in steps of step, at every load; the
    fit loads must be swept, at least FIT_LOADS_LEAST of them, with a load that is only scored
    between the least and the greatest."""
    lo, hi = fit_range
    inside = [p for p in points if lo - 1e-9 <= p["vddl"] <= hi + 1e-9]
    if not inside:
        raise InputError(f"no point inside the fit range {lo} to {hi} V")
    loads = sorted({p["load"] for p in inside})
    fit_loads = sorted(float(x) for x in fit_loads)
    if len(fit_loads) < FIT_LOADS_LEAST:
        raise InputError(f"the fit takes {len(fit_loads)} loads; the form's load terms need {FIT_LOADS_LEAST}")
    for x in fit_loads:
        if not any(same_load(x, load) for load in loads):
            raise InputError(f"the sweep has no fit load {x:g} F")
    between = [load for load in loads if fit_loads[0] < load < fit_loads[-1]
               and not any(same_load(load, x) for x in fit_loads)]
    if not between:
        raise InputError(f"the sweep has no load between the fit loads {fit_loads[0]:g} and {fit_loads[-1]:g} F "
                         f"that is only scored")
    want = int(round((hi - lo) / step)) + 1
    for load in loads:
        got = sorted({int(round((p["vddl"] - lo) / step)) for p in inside if p["load"] == load})
        if got != list(range(want)):
            raise InputError(f"the sweep does not cover {lo} to {hi} V in {step} V steps at load {load:g} F")
    fitted, unseen = [], []
    for p in inside:
        k = int(round((p["vddl"] - lo) / step))
        seen = k % 2 == 0 and any(same_load(p["load"], x) for x in fit_loads)
        (fitted if seen else unseen).append(p)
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
                    v, i, j = c[side]["v"], c[side]["is"], c[side]["ib"]
                    if not v or len(v) != len(i) or len(v) != len(j):
                        raise InputError(f"{path}: {d['device']} {d['process']} {side} curve is empty or ragged")
                    if any(not (math.isfinite(float(x)) and float(x) > 0) for x in list(v) + list(i) + list(j)):
                        raise InputError(f"{path}: {d['device']} {d['process']} {side} curve holds a value that is not a positive number")
        for s in data["sweeps"]:
            for k in ("corner", "process", "temperature", "vpwr", "fit_range", "fit_loads", "stages", "points"):
                if k not in s:
                    raise InputError(f"{path}: a sweep lacks {k}")
            if any(not (math.isfinite(float(x)) and float(x) > 0) for x in s["fit_loads"]):
                raise InputError(f"{path}: {s['corner']} fit_loads holds a value that is not a positive number")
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
    return {name: f["device"] for (p, t, name), f in fits["delay"].items() if p == process and t == float(temperature)}


def evaluate(params, stages, devices, sweep, points):
    if not points:
        return []
    pred = predict(params, stages, devices, [p["vddl"] for p in points], [p["load"] for p in points],
                   float(sweep["vpwr"]))
    return [dict(p, model=float(m)) for p, m in zip(points, pred)]


# ---- fit -----------------------------------------------------------------------------------------

# The delay forms: the reference's equation 5 stage by stage (m = 0, no gate ramp), the pull-up at
# full drive through the whole edge (m = 1), and m fitted within SHARE_BOUNDS, which is the one
# published; the last two fit the output driver's gate ramp.
FORMS = ("reference", "full_share", "fitted_share")
PUBLISHED_FORM = "fitted_share"


def judge_edge(stages, devices, points, fit_range, fit_loads, vpwr, form, share, floor, step):
    """Fit one form on the fitted points of one arc, edge and corner and score it on the unseen ones.
    A point inside the range that did not switch in ngspice makes the whole edge a miss: the range
    is the specification's and is never narrowed."""
    fitted, unseen = split(points, fit_range, step, fit_loads)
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
        lo, hi = float(s["fit_range"][0]), max(float(s["fit_range"][1]), float(s["vpwr"]))
        if lo < DELAY_RANGE[0] - 1e-9 or hi > DELAY_RANGE[1] + 1e-9:
            raise InputError(f"{s['corner']}: the delay model would be used from {lo} to {hi} V, outside its device "
                             f"fit from {DELAY_RANGE[0]} to {DELAY_RANGE[1]} V")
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
                     "vpwr": s["vpwr"], "fit_range": s["fit_range"], "fit_loads": s["fit_loads"], "run": s["run"],
                     "stages": stages,
                     "forms": {form: judge_edge(stages, devices, points, s["fit_range"], s["fit_loads"], float(s["vpwr"]), form,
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


def no_latch(params):
    """Whether the fit left the latch capacitance at 0: under a millionth of the largest stage
    capacitance, which the bounded least squares reaches in place of 0 itself."""
    caps = [v for k, v in params.items() if k.startswith("c_")]
    return params["c_latch"] <= 1e-6 * max(caps)


def share_text(result):
    """The fitted m; where the latch capacitance is fitted at 0, m has no effect and says so."""
    p = result["params"]
    if not p:
        return "none"
    if "c_latch" in p and no_latch(p):
        return f"{p['contention_share']:.3f} (latch capacitance 0)"
    return f"{p['contention_share']:.3f}"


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
    for (process, temperature, name), f in sorted(fits["delay"].items()):
        devices.append(dict(f["device"].as_dict(), device=name, process=process, joint=f["joint"], run=f["run"],
                            fit=f"on current, VGS = VDS from {DELAY_RANGE[0]:g} to {DELAY_RANGE[1]:g} V"))
    published = []
    for a in arcs:
        if not a["published"]:
            continue
        form = a["forms"][PUBLISHED_FORM]
        published.append({k: a[k] for k in ("cell", "related_pin", "pin", "edge", "corner", "process", "temperature",
                                             "vpwr", "fit_range", "fit_loads", "run", "stages")}
                         | {"form": PUBLISHED_FORM, "params": form["params"],
                            "worst_unseen_relative_error": form["worst"]["relative"]})
    return {"generated_by": "pils fit (fit/ekv.py); do not edit", "run": data["run"], "units": data["units"],
            "limits": data["limits"], "devices": devices, "arcs": published}


# ---- report --------------------------------------------------------------------------------------

def unit_name(text):
    """The unit of a Liberty unit text such as 1ns."""
    return text[1:] if text.startswith("1") and not text[1:2].isdigit() else text


def short(name):
    return name.split("__")[-1]


def percent(x):
    return f"{100 * x:.2f}%"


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
             "The shifter's latch stage is ratioed: its pull-down, driven at VDDL, fights a pull-up on VPWR whose "
             "gate is the other latch node. The project's extension of equation 5 gives that stage the net current "
             "IS·IC(VDDL)/kfit − m·Ip(VPWR), both currents from the fitted devices at the netlist's widths, where m "
             "is the share of the pull-up's full-drive current that the pull-down meets on average during the edge. "
             "The pull-up's gate moves during the edge, so m lies between 0 and 1. The output driver's gate is "
             "driven by the stages on VPWR, and at light loads the output moves while that gate is still ramping, "
             "short of full drive. The output stage therefore draws its charge ktp·(C_fixed + CL)·VPWR through the "
             "driver's current IS·IC/kfit at its gate drive, |VGS| ramping linearly from 0 to VPWR in a time τ "
             "with |VDS| held at VPWR, and then at full drive. With τ = 0 this is equation 5's constant current. "
             "The published form fits m within its bounds and τ per arc, edge and corner. The reference's form "
             "(m = 0, τ = 0) and the pull-up at full drive for the whole edge (m = 1) are reported beside it.")
    r.append("")
    r.extend(device_section(data, fits))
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
    fit_loads = sorted(float(x) for x in sweep["fit_loads"]) if sweep else []
    scored_loads = [x for x in loads if not any(same_load(x, y) for y in fit_loads)] if sweep else []
    r.append(f"Each edge's delay is the sum over its stages of ktp·C·V/I: the stages driven at VDDL (the input "
             f"inverter and the latch half that the edge pulls down) with their own capacitance and swing, and the "
             f"output stage, whose capacitance C_fixed and the load are drawn under the gate ramp τ. The stages on "
             f"VPWR before the output driver, whose currents do not change with VDDL, are held in τ and C_fixed. "
             f"The currents are those of section 1.3. ktp, the stage capacitances, m and τ are fitted on every other "
             f"VDDL point of the fit range (from its low end) at the loads "
             f"{', '.join(f'{x / cu:g}' for x in fit_loads)} {cname}, since the form's load terms (ktp, C_fixed "
             f"and τ) need three. They are scored at the other VDDL points at those loads and at every point at the "
             f"loads between ({', '.join(f'{x / cu:g}' for x in scored_loads)} {cname}), against the direct ngspice "
             f"delay of decks/vddl_sweep.sp. The bound is {share:g}% or {floor:g} {unit}, whichever is larger. The "
             f"fit ranges are fixed in spec/limits.tcl. An arc, edge and corner whose published form misses is left "
             f"out of build/fit/model.json and stands on signoff/pending with its worst error.")
    r.append("")
    r.append(f"The table below gives the worst unseen error of each form, with the error and the direct delay in "
             f"{unit} in parentheses.")
    r.append("")
    r.append("| arc | edge | corner | fit range (V) | m = 0, τ = 0 (reference's form) | m = 1 | m fitted within [0, 1] | fitted m | published |")
    r.append("|---|---|---|---|---|---|---|---|---|")
    for a in arcs:
        ref, full, fitted = (a["forms"][f] for f in FORMS)
        r.append(f"| {a['related_pin']} to {a['pin']} | {a['edge']} | {a['corner']} | "
                 f"{a['fit_range'][0]:.2f} to {a['fit_range'][1]:.2f} | {worst_text(ref, data['units'])} | "
                 f"{worst_text(full, data['units'])} | {worst_text(fitted, data['units'])} | {share_text(fitted)} | "
                 f"{'yes' if a['published'] else 'no'} |")
    r.append("")
    for line in left_out_reasons(data, fits, arcs):
        r.append(line)
        r.append("")
    r.append(f"The fitted parameters of the published form follow for every arc, edge and corner, including those "
             f"left out of build/fit/model.json (ktp dimensionless, capacitances in {cname}, τ in {unit}).")
    r.append("")
    r.append(f"| arc | edge | corner | ktp | stage capacitances ({cname}) | m | τ ({unit}) |")
    r.append("|---|---|---|---|---|---|---|")
    for a in arcs:
        p = a["forms"][PUBLISHED_FORM]["params"]
        if not p:
            continue
        caps = ", ".join(f"{k[2:]} {v / cu:.6f}" for k, v in p.items() if k.startswith("c_"))
        r.append(f"| {a['related_pin']} to {a['pin']} | {a['edge']} | {a['corner']} | {p['ktp']:.4f} | {caps} | "
                 f"{p['contention_share']:.4f} | {p['gate_ramp'] / tu:.4f} |")
    r.append("")
    r.append("## 3. Lowest working VDDL")
    r.append("")
    r.append(floor_section(data))
    r.append("")
    r.append("## 4. Error histogram")
    r.append("")
    left = sum(1 for a in arcs if not a["published"])
    r.append(f"The unseen points of the published form over every arc, edge and corner, including those left out "
             f"({left}), are counted below by relative error.")
    r.append("")
    r.append("```")
    r.extend(histogram([q for a in arcs for q in a["forms"][PUBLISHED_FORM].get("scored", [])]))
    r.append("```")
    r.append("")
    with open(path, "w", encoding="utf-8") as f:
        f.write("\n".join(r))


def left_out_reasons(data, fits, arcs):
    """For each arc left out with a fit: how far m within its bounds can lower the latch's current."""
    step = float(data["limits"]["vddl_step"])
    sweeps = {(s["related_pin"], s["pin"], s["corner"]): s for s in data["sweeps"]}
    out = []
    for a in arcs:
        p = a["forms"][PUBLISHED_FORM]["params"]
        s = sweeps.get((a["related_pin"], a["pin"], a["corner"]))
        if a["published"] or not p or s is None:
            continue
        devices = devices_at(fits, a["process"], a["temperature"])
        fitted, _ = split(edge_points(s, a["edge"]), s["fit_range"], step, s["fit_loads"])
        vddl = np.array([q["vddl"] for q in fitted])
        ratios = [float(np.min(stage_current({"drive": st["drive"]}, devices, vddl, float(a["vpwr"]), 0.0) /
                               stage_current({"drive": st["against"]}, devices, vddl, float(a["vpwr"]), 0.0)))
                  for st in a["stages"] if st.get("against")]
        if not ratios:
            continue
        low = min(ratios)
        text = (f"{a['related_pin']} to {a['pin']} {a['edge']} at {a['corner']} is left out. Over its fitted points "
                f"the modelled pull-down current is at least {low:.2f} times the pull-up's full drive, so m within "
                f"[0, 1] can lower the latch's net current by at most {percent(1.0 / low)}")
        if "c_latch" in p and no_latch(p):
            text += ", and the fit sets the latch capacitance to 0, which leaves m without effect"
        out.append(text + ".")
    return out


def device_section(data, fits):
    by = {(d["process"], float(c["temperature"]), d["device"]): c for d in data["devices"] for c in d["curves"]}
    keys = sorted(by)
    r = []
    r.append("## 1. Device currents")
    r.append("")
    r.append("Each device is swept in its own ngspice session per process (decks/device_iv.sp) at -40, 25 and "
             "125 °C: the on curve with the gate on the drain, VGS = VDS from 0.1 to 1.8 V in 25 mV steps, and the "
             "off curve with VGS = 0 over the same VDS. The channel current is read at the source, with the body "
             "on a source of its own, so the current that leaves through the body (the drain-to-body junction "
             "current and, at high VDS, the substrate current) is not in it. Every fit below solves n from "
             "IC(VDD = VT) = 1 for each flavour.")
    r.append("")

    # body current
    r.append("### 1.1 Body current")
    r.append("")
    worst = max(keys, key=lambda k: by[k]["on"]["ib"][0] / by[k]["on"]["is"][0])
    c = by[worst]
    times = float(f"{c['on']['ib'][0] / c['on']['is'][0]:.3g}")
    r.append(f"The body current is reported and not fitted. Read at the drain, it would have added up to "
             f"{times:.0f} times the channel current at VGS = VDS = "
             f"{c['on']['v'][0]:g} V ({short(worst[2])}, {worst[0]}, {worst[1]:g} °C). The table below gives both "
             f"currents in A at the lowest bias of each curve and the body current at the highest.")
    r.append("")
    lo, hi = by[keys[0]]["on"]["v"][0], by[keys[0]]["on"]["v"][-1]
    r.append(f"| process | temp (°C) | device | channel, VGS = 0, VDS = {lo:g} V | body, VGS = 0, VDS = {lo:g} V | "
             f"channel, VGS = VDS = {lo:g} V | body, VGS = VDS = {lo:g} V | body, VGS = VDS = {hi:g} V |")
    r.append("|---|---|---|---|---|---|---|---|")
    for k in keys:
        c = by[k]
        r.append(f"| {k[0]} | {k[1]:g} | {short(k[2])} | {c['off']['is'][0]:.3g} | {c['off']['ib'][0]:.3g} | "
                 f"{c['on']['is'][0]:.3g} | {c['on']['ib'][0]:.3g} | {c['on']['ib'][-1]:.3g} |")
    r.append("")

    # reference's terms
    reference = fits["reference"]
    if reference:
        names = next(iter(reference.values()))["flavours"]
        lo, hi = REFERENCE_RANGE
        r.append("### 1.2 Comparison in the reference's terms")
        r.append("")
        r.append(f"The reference gives the mean squared relative error of the on current over VGS = VDS from {lo:g} "
                 f"to {hi:g} V: 0.5% for a flavour fitted alone and about 1.5% for flavours fitted jointly. The same "
                 f"figure is given below for {' and '.join(short(n) for n in names)}, each fit made on it: each "
                 f"flavour alone, σ alone shared, μ·Cox/kfit alone shared, and jointly with both shared, always with "
                 f"a VT each and n from the constraint. The last two columns give the ratio of the two flavours' "
                 f"on currents ({short(names[-1])} over {short(names[0])}) at {lo:g} and {hi:g} V, measured and from "
                 f"the joint fit.")
        r.append("")
        heads = {"alone": "alone", "sigma": "σ shared", "ratio": "μ·Cox/kfit shared", "joint": "joint"}
        cols = [f"{heads[label]}, {short(n)}" for label, _ in SHARINGS for n in names]
        r.append(f"| process | temp (°C) | {' | '.join(cols)} | ratio, measured | ratio, joint fit |")
        r.append("|---|---|" + "---|" * (len(cols) + 2))
        for (process, temperature), e in sorted(reference.items()):
            cells = [percent(x["mse"]) for label, _ in SHARINGS for x in e["sharing"][label]]
            ratio = e.get("ratio")
            measured = " to ".join(f"{x:.1f}" for x in ratio["measured"]) if ratio else "n/a"
            model = " to ".join(f"{x:.1f}" for x in ratio["joint"]) if ratio else "n/a"
            r.append(f"| {process} | {temperature:g} | {' | '.join(cells)} | {measured} | {model} |")
        r.append("")
        r.extend(reference_finding(reference, names))
        r.append("")

    # delay model's devices
    delay = fits["delay"]
    lo, hi = DELAY_RANGE
    r.append("### 1.3 Device currents of the delay model")
    r.append("")
    joint = [short(n) for n in data["joint"]]
    alone = sorted({short(name) for (_, _, name), f in delay.items() if not f["joint"]})
    r.append(f"The delay model takes its device currents from a fit of the on current over VGS = VDS from {lo:g} to "
             f"{hi:g} V on relative error, with the same model and constraint: {' with '.join(joint)} jointly (σ and "
             f"μ·Cox/kfit shared, a VT each){', ' + ' and '.join(alone) + ' alone' if alone else ''}. "
             f"{delay_range_reason(data)} The table below gives the parameters and the mean squared and worst "
             f"relative error of the on current over that range.")
    r.append("")
    r.append("| process | temp (°C) | device | W/L (µm) | VT (V) | n | σ | μ·Cox/kfit (A/V²) | IS/kfit (A) | MSE on | worst on |")
    r.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for (process, temperature, name), f in sorted(delay.items()):
        d = f["device"]
        r.append(f"| {process} | {temperature:g} | {short(name)}{' (joint)' if f['joint'] else ''} | "
                 f"{d.w * 1e6:g}/{d.l * 1e6:g} | {d.vt:.4f} | {d.n:.3f} | {d.sigma:.4f} | {d.ratio:.4g} | "
                 f"{d.i_s() / d.kfit:.4g} | {percent(f['errors']['mse'])} | {percent(f['errors']['worst'])} |")
    r.append("")

    # current and leakage
    full = fits["full"]
    r.append("### 1.4 Current and leakage over the whole sweep")
    r.append("")
    r.append("Equations 1 to 4 are also fitted over the whole sweep, on and off curves alike, on the log ratio of "
             "model to simulated current, with μ·Cox, σ and kfit shared by the joint flavours. The off current "
             "separates μ·Cox from kfit and gives the leakage of equation 4. The delay model does not use this fit. "
             "The table below gives its parameters and mean squared relative errors.")
    r.append("")
    r.append("| process | temp (°C) | device | VT (V) | n | σ | μ·Cox (A/V²) | kfit | IS (A) | MSE on | MSE off |")
    r.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for (process, temperature, name), f in sorted(full.items()):
        d = f["device"]
        r.append(f"| {process} | {temperature:g} | {short(name)}{' (joint)' if f['joint'] else ''} | {d.vt:.4f} | "
                 f"{d.n:.3f} | {d.sigma:.4f} | {d.mu_cox:.4g} | {d.kfit:.4g} | {d.i_s():.4g} | "
                 f"{percent(f['errors']['mse_on'])} | {percent(f['errors']['mse_off'])} |")
    r.append("")
    return r


def reference_finding(reference, names):
    """The finding of section 1.2, in figures of the run."""
    alone = max(x["mse"] for e in reference.values() for x in e["sharing"]["alone"])
    single = max(x["mse"] for e in reference.values() for label in ("sigma", "ratio") for x in e["sharing"][label])
    joint = [[e["sharing"]["joint"][k]["mse"] for e in reference.values()] for k in range(len(names))]
    text = (f"Each flavour alone reaches {percent(alone)} or less, and sharing σ alone or μ·Cox/kfit alone keeps "
            f"both flavours at {percent(single)} or less. Jointly the error is "
            + " and ".join(f"{percent(min(j))} to {percent(max(j))} ({short(n)})" for n, j in zip(names, joint))
            + ". The joint error is above the reference's 1.5% for "
            + " and ".join(f"{short(n)} at {sum(x > 0.015 for x in j)} of {len(j)}" for n, j in zip(names, joint))
            + " processes and temperatures.")
    key = ("tt", 25.0) if ("tt", 25.0) in reference else sorted(reference)[0]
    ratio = reference[key].get("ratio")
    if ratio:
        m, j = ratio["measured"], ratio["joint"]
        text += (f" The error comes from sharing both: with σ and μ·Cox/kfit shared and n tied to σ·VT by the "
                 f"constraint, a VT each is all that is left to the flavours, and the model cannot follow their "
                 f"current ratio. At {key[0]}/{key[1]:g} °C the measured ratio falls from {m[0]:.1f} at "
                 f"{REFERENCE_RANGE[0]:g} V to {m[1]:.1f} at {REFERENCE_RANGE[1]:g} V, and the joint fit gives "
                 f"{j[0]:.1f} and {j[1]:.1f}. This is reported as a finding of the model on these devices and is "
                 f"not tuned away.")
    return [text]


def lowest_rail(points, works):
    """Per load, the lowest VDDL from which every point up to the top of the sweep works, and whether
    that is the sweep's lowest point. points are sweep points; works(point) says whether one works."""
    by_load = {}
    for p in points:
        by_load.setdefault(float(p["total_output_net_capacitance"]), []).append((float(p["vddl"]), works(p)))
    out = {}
    for load, pts in sorted(by_load.items()):
        pts.sort()
        low = None
        for v, ok in reversed(pts):
            if not ok:
                break
            low = v
        out[load] = (low, low is not None and low == pts[0][0])
    return out


def switches(p):
    return all(int(p["edges"][e]["switched"]) == 1 for e in ("rise", "fall"))


def within_limit(limit):
    return lambda p: switches(p) and all(float(p["edges"][e]["delay"]) <= limit for e in ("rise", "fall"))


def delay_range_reason(data):
    """Why the delay model's device fit starts where it does, in figures of the sweeps. The range
    must hold every fit range, where the model is evaluated."""
    lo = DELAY_RANGE[0]
    fit_low = min((float(s["fit_range"][0]) for s in data["sweeps"]), default=None)
    if fit_low is None:
        return f"The lower end is {lo:g} V."
    if fit_low < lo - 1e-9:
        raise InputError(f"a fit range begins at {fit_low} V, below the delay model's device range from {lo} V")
    found = [(v, s["corner"]) for s in data["sweeps"]
             for v, _ in lowest_rail(s["points"], switches).values() if v is not None]
    if not found:
        return f"The lower end is {lo:g} V, below every fit range (the lowest begins at {fit_low:g} V)."
    v, corner = min(found)
    if v >= lo - 1e-9:
        return (f"The lower end, {lo:g} V, lies {1000 * (v - lo):.0f} mV below the lowest VDDL at which the output "
                f"still switched within the window in these sweeps ({v:.3f} V at {corner}), so the fit covers every "
                f"gate drive at which the shifter works and every fit range (the lowest begins at {fit_low:g} V).")
    return (f"The lower end is {lo:g} V, below every fit range (the lowest begins at {fit_low:g} V); the output "
            f"still switched within the window at {v:.3f} V ({corner}), below this range.")


def floor_section(data):
    cu = float(data["units"]["capacitive_load"])
    cname = unit_name(data["units"]["capacitive_load_text"])

    def text(rails):
        out = []
        for load, (low, bottom) in rails.items():
            at = f"{load / cu:g} {cname}"
            if low is None:
                out.append(f"none at {at}")
            else:
                out.append(f"{low:.3f} V at {at}{' (the lowest point swept)' if bottom else ''}")
        return "; ".join(out)

    rows = []
    for s in data["sweeps"]:
        limited = lowest_rail(s["points"], within_limit(float(s["delay_limit"])))
        switching = lowest_rail(s["points"], switches)
        bisected = s.get("floor")
        if bisected:
            low, high = bisected["bracket"]
            bisection = f"{bisected['floor']:.3f} V (bracket {low:.3f} to {high:.3f} V)"
        else:
            bisection = "not run"
        kit = s.get("kit_input_voltage_range")
        declared = f"{kit[0]:g} V ({s.get('kit_file', '')})" if kit else "not read"
        rows.append(f"| {s['corner']} | {text(limited)} | {text(switching)} | {bisection} | {declared} |")
    lines = []
    lines.append("The lowest working VDDL is the lowest input rail at which both edges switch within the study "
                 "corner's delay limit, with every point above it working as well. The same 25 mV sweep also gives, "
                 "at each load, the lowest rail at which the output still switches within the window (the input "
                 "ramp plus 1.5 times the delay limit), which shows how much of the margin the delay limit takes. "
                 "The table below gives both, the bisection to 10 mV at floor_slew and floor_load, and the kit's "
                 "declared input_voltage_range.")
    lines.append("")
    lines.append("| corner | lowest working VDDL (both edges within the delay limit) | lowest VDDL that still switches within the window | bisection | kit input_voltage_range, low end |")
    lines.append("|---|---|---|---|---|")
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
        fit_loads = sorted(float(x) for x in a.get("fit_loads", []))
        if len(fit_loads) != len(s["fit_loads"]) or not all(
                same_load(x, y) for x, y in zip(fit_loads, sorted(float(z) for z in s["fit_loads"]))):
            failures.append(f"{key}: fitted at loads {a.get('fit_loads')} F, the sweep's fit loads are {s['fit_loads']} F")
            continue
        m = a["params"].get("contention_share")
        if m is None or not SHARE_BOUNDS[0] <= m <= SHARE_BOUNDS[1]:
            failures.append(f"{key}: contention share {m} is outside [{SHARE_BOUNDS[0]:g}, {SHARE_BOUNDS[1]:g}]")
            continue
        ramp = a["params"].get("gate_ramp")
        if ramp is None or not (math.isfinite(ramp) and ramp >= 0.0):
            failures.append(f"{key}: the output driver's gate ramp {ramp} is not a time of 0 s or more")
            continue
        devs = devices.get((a["process"], float(a["temperature"])), {})
        _, unseen = split(edge_points(s, a["edge"]), s["fit_range"], step, s["fit_loads"])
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
                print(f"{arc_key(a)}: m = 0 {worst_text(a['forms']['reference'], data['units'])}; "
                      f"m = 1 {worst_text(a['forms']['full_share'], data['units'])}; "
                      f"m fitted {worst_text(a['forms']['fitted_share'], data['units'])}; "
                      f"m {share_text(a['forms']['fitted_share'])}; {'published' if a['published'] else 'left out'}")
            print("unseen points of the published form, every arc, edge and corner:")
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
