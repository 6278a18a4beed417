#!/usr/bin/env python3
"""Korro model bench: the phase-domain model (korro_osc) against the core.

A command bench (signoff/korro.toml, row model_fit). At the run's corner and
its own supply V1 (SIGNOFF_VDD, the model's v_nom), one ngspice process, so
a mismatch sample keeps its draw, runs the set-up of benches/ring.sp at

- 5, 35 and 65 C, the fit points: the three Chebyshev nodes of 0 to 70 C,
  which keep the largest interpolation error of a law with three terms
  smallest over the range, and none is a check temperature;
- 0, 27 and 70 C, the check points;
- 35 C at a second supply V2 (V1 + 0.15 V, or V1 - 0.15 V where that would
  leave 1.5 to 1.95 V), for the supply slope s_V,

each one counted steady period (benches/counted.ctl, through tempco.py's
counted_run), in rising
temperature, each bound from the temperatures before as tempco's. Then

    ln F = a_T / T + b_T + c_T / T^2   exactly through the three fit points,
    s_V = (F(V2) / F(V1) - 1) / (V2 - V1)   at 35 C,

written to $SIGNOFF_DIR/model_params.json. A second ngspice process runs
korro_osc (build/model/korro_osc.osdi, `make model`) with those parameters
at 0, 27 and 70 C, and counts one steady period of its OUT the same way.
Prints err_pct (model less core, % of the core's frequency) once at each
check temperature, and the fitted parameters and every frequency.

Checks, each a non-zero exit with its reason: the OSDI missing or older than
model/korro_osc.va; ngspice failing; a ring or model stopped (no edge within
the time-out); a counted period without one OUT rise (and one fall of each
leak node, core); a run at the wrong temperature or supply; an unparsed
figure line; a fit that is not finite.

Inputs from signoff: SIGNOFF_HEADER (models, corner, seed, supplies),
SIGNOFF_NETLIST (the cells), SIGNOFF_DIR (work folder), SIGNOFF_CORNER,
SIGNOFF_VDD.
"""
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tempco import LEAK_NODES, ZERO_C, counted_run, predicted, ring_circuit  # noqa: E402
from tempco import checks as tempco_checks  # noqa: E402

FIT_C = [5, 35, 65]
CHECK_C = [0, 27, 70]
SUPPLY_C = 35
V_RANGE = (1.5, 1.95)
DV = 0.15
OSDI = os.path.join(ROOT, "build", "model", "korro_osc.osdi")
VA = os.path.join(ROOT, "model", "korro_osc.va")
BENCH = "model bench"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def second_supply(v1):
    v2 = v1 + DV
    if v2 > V_RANGE[1] + 1e-9:
        v2 = v1 - DV
    return round(v2, 4)


def checks(label, temp_c, vdd):
    """Control lines: the run's temperature and supply as set, else an error."""
    return tempco_checks(label, temp_c, vdd, bench=BENCH)


def core_control(v1, v2):
    """The .control section of the core's run: every temperature at V1, then 35 C at V2."""
    temps = sorted(FIT_C + CHECK_C)
    out = ["set num_threads=1",
           "set numdgt=10",
           "save v(out) v(vdd) v(tk) v(xdut.vdds) " + " ".join(LEAK_NODES),
           "stop when time > 2n",
           "tran 1n 1 0 1n uic",
           "let vset = 0.9 * mean(v(vdd))",
           "let vhalf = 0.5 * mean(v(vdd))",
           'set vsets = "$&vset"',
           'set vhalfs = "$&vhalf"',
           "destroy all"]
    for i, tc in enumerate(temps):
        label = "%d C, %g V" % (tc, v1)
        tpw, nto = predicted(i, temps, "tper")
        out.append("* %d C" % tc)
        out.append("option temp=%d" % tc)
        # 5% under the prediction, so an extrapolation a little long needs no second run
        out += counted_run(label, tpw, "tpw / 1050", nto, bench=BENCH)
        out += checks(label, tc, v1)
        out += ["let f = 1 / tper",
                'set tper_%d = "$&tper"' % i,
                "let model_core_f_%d = f" % tc,
                "print model_core_f_%d" % tc,
                'echo "model_core_bound_%d = $tmxs"' % tc,
                'echo "model_core_passes_%d = $pass"' % tc,
                "destroy all"]
    # the second supply: alterparam and reset as the supply bench (reset returns
    # to the header's .temp, so the temperature is set after it)
    label = "%d C, %g V" % (SUPPLY_C, v2)
    out += ["* %d C at %g V" % (SUPPLY_C, v2),
            "alterparam vsup = %g" % v2,
            "reset",
            "option temp=%d" % SUPPLY_C,
            'set vsets = "%g"' % (0.9 * v2),
            'set vhalfs = "%g"' % (0.5 * v2)]
    out += counted_run(label, "$tper_%d" % temps.index(SUPPLY_C), "tpw / 1050", 20, bench=BENCH)
    out += checks(label, SUPPLY_C, v2)
    out += ["let f = 1 / tper",
            "let model_core_f2_%d = f" % SUPPLY_C,
            "print model_core_f2_%d" % SUPPLY_C,
            'echo "model_core_bound2_%d = $tmxs"' % SUPPLY_C,
            'echo "model_core_passes2_%d = $pass"' % SUPPLY_C]
    return "\n".join(out)


def core_deck(path, header, netlist, v1, v2):
    circuit = ring_circuit(BENCH)
    with open(path, "w") as f:
        f.write("Korro model bench: the core at %s C, %g V, and %d C, %g V\n"
                % (" ".join(str(t) for t in sorted(FIT_C + CHECK_C)), v1, SUPPLY_C, v2))
        f.write(".include %s\n.include %s\n" % (header, netlist))
        f.write(circuit)
        f.write(".control\n%s\n.endc\n.end\n" % core_control(v1, v2))


def model_deck(path, params, v1, temps=CHECK_C):
    """korro_osc at each of temps (C, rising): one counted period of OUT each."""
    out = ["pre_osdi %s" % OSDI,
           "set num_threads=1",
           "set numdgt=10",
           "save v(out) v(vdd) v(en) v(tk)",
           "stop when time > 2n",
           "tran 1n 1 0 1n uic",
           "let vset = 0.9 * mean(v(vdd))",
           "let vhalf = 0.5 * mean(v(vdd))",
           'set vsets = "$&vset"',
           'set vhalfs = "$&vhalf"',
           "destroy all"]
    for i, tc in enumerate(temps):
        label = "%d C, %g V" % (tc, v1)
        tpw, nto = predicted(i, temps, "mper")
        out.append("* %d C" % tc)
        out.append("option temp=%d" % tc)
        out += counted_run(label, tpw, "tpw / 1050", nto, bench=BENCH,
                           settle="v(en)", leak=False)
        out += checks(label, tc, v1)
        out += ["let f = 1 / tper",
                'set mper_%d = "$&tper"' % i,
                "let model_osc_f_%d = f" % tc,
                "print model_osc_f_%d" % tc,
                'echo "model_osc_passes_%d = $pass"' % tc,
                "destroy all"]
    with open(path, "w") as f:
        f.write("Korro model bench: korro_osc at %s C, %g V\n" % (" ".join(str(t) for t in temps), v1))
        f.write(".options method=gear reltol=1e-4\n")
        f.write("vdd vdd 0 %g\n" % v1)
        f.write("ven en0 0 pulse(0 %g 2u 1n 1n 1 2)\n" % v1)
        f.write("ren en0 en 1k\n")
        f.write("nosc vdd 0 en out korro_osc_fit\n")
        f.write(".model korro_osc_fit korro_osc a_t=%.12g b_t=%.12g c_t=%.12g s_v=%.12g v_nom=%g\n"
                % (params["a_t_k"], params["b_t"], params["c_t_k2"], params["s_v_per_v"], v1))
        f.write("* the run's temperature\nbtk tk 0 v = temper\n")
        f.write(".control\n%s\n.endc\n.end\n" % "\n".join(out))


def run_ngspice(deck, log, work):
    """ngspice -b DECK > LOG; its "model_*" figures, or an error message."""
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT, cwd=work)
    text = open(log).read()
    errors = re.findall(r"^%s: error .*$" % BENCH, text, re.M)
    figures, bad = {}, []
    for line in re.findall(r"^model_\S.*$", text, re.M):
        m = re.fullmatch(r"model_(\w+) = (%s)\s*" % NUM, line)
        if m and math.isfinite(float(m.group(2))):
            figures[m.group(1)] = float(m.group(2))
        else:
            bad.append(line)
    if rc != 0 or errors or bad:
        return None, "ngspice exit %d; %s%s; see %s" % (
            rc, "; ".join(errors) or "no error message of the bench",
            "; unparsed: %s" % bad if bad else "", log)
    return figures, None


def fit_three(temps_c, freqs_hz):
    """(a_T, b_T, c_T): ln F = a_T/T + b_T + c_T/T^2 through three points."""
    x = 1.0 / (np.asarray(temps_c, dtype=float) + ZERO_C)
    m = np.column_stack([x, np.ones_like(x), x * x])
    a, b, c = np.linalg.solve(m, np.log(np.asarray(freqs_hz, dtype=float)))
    return float(a), float(b), float(c)


def netlist_kind(netlist):
    """'extracted' when SIGNOFF_NETLIST's korro_core is an extraction, else 'schematic'.

    signoff marks an extracted cell "* korro_core, extracted by ..." above it;
    the extraction is flat (no korro_ring, korro_header or korro_squarer in it)
    and holds the devices themselves.
    """
    text = open(netlist).read()
    m = re.search(r"^\.subckt\s+korro_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SystemExit("%s: error: no korro_core in %s" % (BENCH, netlist))
    body = m.group(1)
    marked = re.search(r"^\*\s*korro_core, extracted by ", text[:m.start()], re.M) is not None
    flat = not re.search(r"^x\S*\s.*\bkorro_(ring|header|squarer)\b", body, re.M | re.I)
    devices = re.search(r"^x\S*\s.*\bsky130_fd_pr__[np]fet_", body, re.M | re.I) is not None
    return "extracted" if marked and flat and devices else "schematic"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    v1 = float(os.environ["SIGNOFF_VDD"])
    if not os.path.isfile(OSDI):
        sys.stderr.write("%s: error: %s is missing: run `make model` (OpenVAF) first\n" % (BENCH, OSDI))
        return 1
    if os.path.getmtime(OSDI) < os.path.getmtime(VA):
        sys.stderr.write("%s: error: %s is older than %s: run `make model`\n" % (BENCH, OSDI, VA))
        return 1
    kind = netlist_kind(netlist)
    v2 = second_supply(v1)

    deck = os.path.join(work, "model_core.sp")
    core_deck(deck, header, netlist, v1, v2)
    core, err = run_ngspice(deck, os.path.join(work, "model_core.log"), work)
    if err:
        sys.stderr.write("%s: error: core: %s\n" % (BENCH, err))
        return 1
    need = ["core_f_%d" % t for t in FIT_C + CHECK_C] + ["core_f2_%d" % SUPPLY_C]
    missing = [k for k in need if k not in core]
    if missing:
        sys.stderr.write("%s: error: core: no figure %s in model_core.log\n" % (BENCH, missing))
        return 1
    a_t, b_t, c_t = fit_three(FIT_C, [core["core_f_%d" % t] for t in FIT_C])
    f1 = core["core_f_%d" % SUPPLY_C]
    f2 = core["core_f2_%d" % SUPPLY_C]
    s_v = (f2 / f1 - 1.0) / (v2 - v1)
    params = {"a_t_k": a_t, "b_t": b_t, "c_t_k2": c_t, "s_v_per_v": s_v}
    if not all(math.isfinite(v) for v in params.values()) or not -1.0 < s_v < 1.0:
        sys.stderr.write("%s: error: fit not usable: %s\n" % (BENCH, params))
        return 1
    record = dict(params, v_nom_v=v1, v2_v=v2, corner=corner, netlist=kind,
                  fit_c=FIT_C, supply_c=SUPPLY_C,
                  f_core_hz={str(t): core["core_f_%d" % t] for t in sorted(FIT_C + CHECK_C)},
                  f2_core_hz=f2)
    with open(os.path.join(work, "model_params.json"), "w") as f:
        json.dump(record, f, indent=1)
        f.write("\n")

    deck = os.path.join(work, "model_osc.sp")
    model_deck(deck, params, v1)
    osc, err = run_ngspice(deck, os.path.join(work, "model_osc.log"), work)
    if err:
        sys.stderr.write("%s: error: model: %s\n" % (BENCH, err))
        return 1
    missing = ["osc_f_%d" % t for t in CHECK_C if "osc_f_%d" % t not in osc]
    if missing:
        sys.stderr.write("%s: error: model: no figure %s in model_osc.log\n" % (BENCH, missing))
        return 1

    print("model bench: f_*c_core_hz and the fit (a_t_k, b_t, c_t_k2, s_v_per_v) from korro_core's "
          "%s netlist at %s, %g V (s_V from %d C at %g V); f_*c_model_hz from korro_osc "
          "(build/model/korro_osc.osdi) with that fit; err_pct is model less core in %% of core"
          % (kind, corner, v1, SUPPLY_C, v2))
    errs = {}
    for t in CHECK_C:
        fc, fm = core["core_f_%d" % t], osc["osc_f_%d" % t]
        errs[t] = (fm - fc) / fc * 100.0
        print("err_pct = %.4f" % errs[t])
    for t in CHECK_C:
        print("err_%dc_pct = %.4f" % (t, errs[t]))
    print("a_t_k = %.10g" % a_t)
    print("b_t = %.10g" % b_t)
    print("c_t_k2 = %.10g" % c_t)
    print("s_v_per_v = %.10g" % s_v)
    print("v_nom_v = %g" % v1)
    print("v2_v = %g" % v2)
    for t in sorted(FIT_C + CHECK_C):
        print("f_%dc_core_hz = %.8g" % (t, core["core_f_%d" % t]))
        if t in CHECK_C:
            print("f_%dc_model_hz = %.8g" % (t, osc["osc_f_%d" % t]))
    print("f_%dc_v2_core_hz = %.8g" % (SUPPLY_C, f2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
