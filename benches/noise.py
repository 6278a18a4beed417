#!/usr/bin/env python3
"""Korro noise bench: the resolution of one conversion from the ring's noise (design review U3).

A command bench (signoff/korro.toml, rows resolution, resolution_stretch,
resolution_27; ff_hot at 70 C by make noise-ff). The set-up of benches/ring.sp (N_leak: EN
and NLEAK high) on the core the run is given, two ngspice processes:

1. The counted period (benches/counted.ctl through tempco.py's counted_run):
   start-up, then one steady period, no noise. It gives the period T that
   sets the noise's hold time T_S = T / 1050, and the start of the counted
   periods, from which pass 2 runs 30 windows and 0.7 of a period more.
   Beside it, a DC sweep of the stacks' top device (the table below).
2. One free-running run from power-up with a seeded noise source across each
   N-leak stack (Y -> top lvt NMOS -> nm -> bottom lvt NMOS -> nb, gates at
   VSS): i = n(t) sqrt(s q |I_stack| / T_S), n a unit-variance Gaussian
   trrandom held for T_S, s the density's multiple (1: the stack's 2qI, one
   sided; SIGNOFF_NSCALE sets it, 0 leaves the sources in at zero amplitude).
   Step bound T_S. It runs on to the start of the counted periods plus 30
   two-period windows, back to back. Its reltol is 3e-4, three times the
   project's: 39 % less CPU at tt, 27 C (the same deck by hand, 590 against
   964 s; the 70 C run ends CI's spec phase) for a sigma within about 1 % of
   the project's reltol (0.988 of it at tt, 27 C, 1.005 at tt, 70 C: the
   same seeded deck run both ways; the design notes, "The solver's share of
   sigma"), against the 13 % to which 30 windows know it.

I_stack is the channel current of the stack's top device, quasi-static,
from a table: a DC sweep of the kit's device with the netlist's own sizes,
at the run's corner and temperature, gate and body at VSS, its drain over
V(Y) = -0.05 V to VDD + 0.1 V in 10 mV and its source over V(nm) = -0.2 to
0.6 V in 5 mV, written as ln(|I| + 1e-21 A) for XSPICE's table2d (linear
between points: ln I is near linear in V(nm) in weak inversion). In pass 2
each stack's table reads V(Y) and V(nm) and the source takes
sqrt(|I|) = exp(ln/2). A table carries no charge: a copy of the device with
forced terminals (the bench's first cut) read its source side's displacement
current (its capacitance times dV(nm)/dt) with the channel current, 3 to 7 %
of the charge an edge, and a twin taking it off put that displacement inside
the sources' loop and stopped on 1e-19 s steps (design notes, "Resolution
from the ring's noise"). A whole-stack copy would read the drain's junction
and overlap displacement (about two thirds of the drain current during an
edge at tt, 27 C), or, at its foot, the bottom device. The noise of the
whole stack is that of one device carrying the same current: 2qI at low
frequency for a weak-inversion stack whose V_DS is well above kT/q. Pass 2
checks the table of cell 1 against its top device's own channel current
(the device's BSIM4 id, saved by the deck) over the first window:
tab_charge_pct is the difference of the two currents' integrals of |I|
while Y1 is over VDD/2 (its leak edges: the noise's variance), and
tab_mid_pct the difference halfway down cell 1's first leak edge; and every
stack's V(Y) and V(nm) stay inside the table over the whole run.

Counts: OUT's rises through VDD/2, interpolated, from the first rise of
the counted period (VDDS within 10% of VDD, OUT high, OUT low, then a rise,
as counted.ctl); window j from rise 2j to rise 2j+2; count = f_ref times the
window's time (= 2 f_ref / F, the controller's code), f_ref = 4 MHz.
sigma_T = (sigma(count) / mean(count)) / (|a_T| / T^2), T the run's
temperature in K, a_T the corner's law from the tempco bench of the
clean-clone CI run of commit 9d95ce6. Quantization stated apart:
q_sigma_t_k = sqrt(1/6) / count_mean / (|a_T| / T^2), the 1/6 count^2 of a
start phase that the jitter before the count randomises, never added into
sigma_t_k.

Prints sigma_t_k, sigma_count, count_mean, windows, ts_ns, period_us, reltol_pass2,
q_sigma_t_k; sigma_ppm (sigma / mean), nscale, max_step_ns, tab_charge_pct,
tab_mid_pct, tab_mid_pa, cpu_s (every ngspice process: the table's sweep and
both passes), cpu_table_s, cpu_pass1_s, cpu_pass2_s. The counts are written to
$SIGNOFF_DIR/noise_counts.txt.

Checks, each a non-zero exit with its reason: ngspice failing; a stopped
ring (pass 1's time-out, or fewer than 30 windows in pass 2); a window
without two falls of each leak node; T_S over 1/1000 of the period or a step
over T_S; the table off the device by more than 5% in its charge, or a
node outside it; a mismatch header (the table's device would draw its own
mismatch, not its stack's); a corner without
a typed a_T; a netlist without the five stacks; an unparsed figure line.

Inputs from signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, and SIGNOFF_NSCALE (optional,
default 1: `signoff sim ... --at nscale=4`).
"""
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tempco import LAW_F27, LAW_K, LEAK_NODES, ZERO_C, counted_run, ring_circuit  # noqa: E402
from tempco import checks as tempco_checks  # noqa: E402

BENCH = "noise bench"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
Q = 1.602176634e-19
F_REF = 4e6
WINDOWS = 30
# hold time of the noise: T_S = period / TS_DIV, under the 1/1000 of U3
TS_DIV = 1050.0
# pass 2's reltol (the project's is 1e-4): see the docstring
PASS2_RELTOL = 3e-4
# a_T (K) of ln F = a_T/T + b_T at each corner: the tempco bench of the
# clean-clone CI run of commit 9d95ce6
A_T_K = {"tt": -5984.3403, "ss_cold": -6364.5528, "ff_hot": -5590.5395,
         "sf": -5510.9226, "fs": -6477.3928}
# the table's current against the device's: largest difference of charge
TAB_MAX_PCT = 5.0
# floor under |I| in the table's logarithm (A): finite where V(Y) = V(nm);
# against the edges' tens of pA and more
I_FLOOR = 1e-21
# the table's grid (V): V(Y) from TAB_Y0 to VDD + TAB_Y_OVER, V(nm) over TAB_NM
TAB_Y0, TAB_Y_OVER, TAB_Y_STEP = -0.05, 0.1, 0.01
TAB_NM0, TAB_NM1, TAB_NM_STEP = -0.2, 0.6, 0.005
DEV = "sky130_fd_pr__nfet_01v8_lvt"
LEAK = range(1, 6)


def stacks(netlist):
    """The five N-leak stacks of SIGNOFF_NETLIST, as a list of dicts:
    y, nm, nb (node names as the deck sees them), terms (the top device's
    four nodes in its own order), params (its w, l, ... text), dev (the BSIM4
    instance of the top device, for @...[id])."""
    text = open(netlist).read()
    core = re.search(r"^\.subckt\s+korro_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not core:
        raise SystemExit("%s: error: no korro_core in %s" % (BENCH, netlist))
    body = core.group(1)
    out = []
    cell = re.search(r"^\.subckt\s+korro_cell\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if cell:
        # schematic: korro_core > xrng (korro_ring) > xc1..xc5 (korro_cell)
        m = re.search(r"^(xmnl1)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(%s)\s+(.*)$" % DEV,
                      cell.group(1), re.M | re.I)
        if not m or [s.lower() for s in m.group(2, 3, 4, 5)] != ["y", "vss", "nm", "vss"]:
            raise SystemExit("%s: error: korro_cell in %s has no top leak device "
                             "'xmnl1 Y VSS nm VSS %s'" % (BENCH, netlist, DEV))
        for k in LEAK:
            pre = "xdut.xrng.xc%d" % k
            out.append({"y": "xdut.y%d" % k, "nm": pre + ".nm", "nb": pre + ".nb",
                        "terms": ["y", "vss", "nm", "vss"], "params": m.group(7).strip(),
                        "dev": "m.%s.xmnl1.m%s" % (pre, DEV)})
        return out
    # extracted (flat): the top device joins y<k> and xrng_xc<k>_nm, gate and body at VSS
    for k in LEAK:
        y, nm = "y%d" % k, "xrng_xc%d_nm" % k
        found = []
        for m in re.finditer(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(%s)\s+(.*)$" % DEV,
                             body, re.M | re.I):
            d, g, s, b = [n.lower() for n in m.group(2, 3, 4, 5)]
            if g == "vss" and b == "vss" and {d, s} == {y, nm}:
                found.append(m)
        if len(found) != 1:
            raise SystemExit("%s: error: %s holds %d top leak devices between %s and %s (1 expected)"
                             % (BENCH, netlist, len(found), y, nm))
        m = found[0]
        terms = [n.lower() for n in m.group(2, 3, 4, 5)]
        terms = ["y" if n == y else "nm" if n == nm else n for n in terms]
        out.append({"y": "xdut." + y, "nm": "xdut." + nm, "nb": "xdut.xrng_xc%d_nb" % k,
                    "terms": terms, "params": m.group(7).strip(),
                    "dev": "m.xdut.%s.m%s" % (m.group(1).lower(), DEV)})
    return out


def grid(lo, hi, step):
    """lo to hi (both in) in steps, rounded to the tenth of a millivolt."""
    n = int(round((hi - lo) / step))
    return np.round(lo + step * np.arange(n + 1), 4)


def write_table_deck(path, header, st, vdd):
    """A DC sweep of one stack's top device (its own sizes), drain V(Y) inner,
    source V(nm) outer, gate and body at VSS: the current into the drain."""
    ys, nms = grid(TAB_Y0, vdd + TAB_Y_OVER, TAB_Y_STEP), grid(TAB_NM0, TAB_NM1, TAB_NM_STEP)
    node = {"y": "d", "nm": "s", "vss": "0"}
    with open(path, "w") as f:
        f.write("Korro noise bench: the top leak device's channel current against V(Y) and V(nm)\n")
        f.write(".include %s\n" % header)
        f.write("vtd d 0 0\nvts s 0 0\n")
        f.write("xtop %s %s %s\n" % (" ".join(node[t] for t in st["terms"]), DEV, st["params"]))
        f.write(".control\nset num_threads=1\nsave i(vtd)\n")
        f.write("dc vtd %g %g %g vts %g %g %g\n" % (ys[0], ys[-1], TAB_Y_STEP, nms[0], nms[-1], TAB_NM_STEP))
        f.write("set filetype=binary\nwrite table.raw i(vtd)\n")
        f.write('echo "noise_table_done = 1"\n.endc\n.end\n')
    return ys, nms


def write_table(path, raw, ys, nms):
    """table2d's file from the sweep: columns V(Y), rows V(nm), ln(|I| + I_FLOOR)."""
    d = read_raw(raw)
    i = -d.get("i(vtd)", np.array([]))
    if len(i) != len(ys) * len(nms):
        raise SystemExit("%s: error: the table's sweep gave %d points (%d expected)"
                         % (BENCH, len(i), len(ys) * len(nms)))
    ln_i = np.log(np.abs(i.reshape(len(nms), len(ys))) + I_FLOOR)
    with open(path, "w") as f:
        f.write("* Korro noise bench, written by benches/noise.py: ln(|I| + %g A) of a leak\n"
                "* stack's top device, columns V(Y), rows V(nm)\n" % I_FLOOR)
        f.write("%d\n%d\n* x row\n%s\n* y column\n%s\n* table\n"
                % (len(ys), len(nms), " ".join("%g" % v for v in ys), " ".join("%g" % v for v in nms)))
        for row in ln_i:
            f.write(" ".join("%.9g" % v for v in row) + "\n")


def source_lines(k, st, ts, amp, table):
    """Stack k's noise: unit Gaussian held for ts, times amp sqrt(|I|), from Y
    to nb, |I| from its table (model nztab<table>) at V(Y) and V(nm)."""
    return ["* stack %d: the top device's channel current from its table, the noise across the stack" % k,
            "anzt%d %%v(%s) %%v(%s) %%v(nzl%d) nztab%d" % (k, st["y"], st["nm"], k, table),
            "rnzl%d nzl%d 0 1g" % (k, k),
            "vnzn%d nzn%d 0 dc 0 trrandom(2 %.6g 0 1 0)" % (k, k, ts),
            "bnz%d %s %s i = %.8g * v(nzn%d) * exp(0.5 * v(nzl%d))"
            % (k, st["y"], st["nb"], amp, k, k)]


def predicted_period(temp_c):
    """The ring benches' first-cut law (tempco.py): the pass-1 time-out only."""
    return math.exp(LAW_K * (1.0 / (temp_c + ZERO_C) - 1.0 / 300.15)) / LAW_F27


def write_pass1(path, header, netlist, temp_c, vdd):
    out = ["set num_threads=1",
           "save v(out) v(vdd) v(tk) v(xdut.vdds) " + " ".join(LEAK_NODES),
           "stop when time > 2n",
           "tran 1n 1 0 1n uic",
           "let vset = 0.9 * mean(v(vdd))",
           "let vhalf = 0.5 * mean(v(vdd))",
           'set vsets = "$&vset"',
           'set vhalfs = "$&vhalf"',
           "destroy all"]
    # time-out of 100 predicted periods: a ring far slower than the law is measured
    out += counted_run("pass 1", "%.6g" % predicted_period(temp_c), "tpw / 1000", 100, bench=BENCH)
    out += tempco_checks("pass 1", temp_c, vdd, bench=BENCH)
    out += ['echo "noise_tper = $&tper"',
            'echo "noise_ra = $&ra"',
            'echo "noise_rb = $&rb"']
    with open(path, "w") as f:
        f.write("Korro noise bench, pass 1: the counted period\n")
        f.write(".include %s\n.include %s\n" % (header, netlist))
        f.write(ring_circuit(BENCH))
        f.write(".control\n%s\n.endc\n.end\n" % "\n".join(out))


def write_pass2(path, header, netlist, st, ts, amp, tstop, which, tables):
    """which[k - 1]: stack k's table, an index into tables (table2d files)."""
    # saved here, not through counted.ctl, whose `delete all` also drops a deck's save list
    vecs = "v(out) v(xdut.vdds) %s %s v(nzl1) @%s[id]" % (
        " ".join(LEAK_NODES), " ".join("v(%s)" % s["nm"] for s in st), st[0]["dev"])
    out = ["set num_threads=1",
           "option reltol=%g" % PASS2_RELTOL,
           "save " + vecs,
           "tran 100n %.9g 0 %.6g uic" % (tstop, ts),
           "set filetype=binary",
           "write noise.raw " + vecs,
           'echo "noise_done = 1"']
    with open(path, "w") as f:
        f.write("Korro noise bench, pass 2: free-running with a seeded source across each N-leak stack\n")
        f.write(".include %s\n.include %s\n" % (header, netlist))
        f.write(ring_circuit(BENCH))
        for k, s in zip(LEAK, st):
            f.write("\n".join(source_lines(k, s, ts, amp, which[k - 1])) + "\n")
        for j, table in enumerate(tables):
            f.write('.model nztab%d table2d (offset=0 gain=1 order=2 file="%s")\n' % (j, table))
        f.write(".control\n%s\n.endc\n.end\n" % "\n".join(out))


def run_ngspice(deck, log, work):
    """ngspice -b DECK > LOG: its "noise_*" figures and CPU seconds, or an error."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck], stdout=out, stderr=subprocess.STDOUT, cwd=work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = open(log, errors="replace").read()
    errors = re.findall(r"^%s: error .*$" % BENCH, text, re.M)
    figures, bad = {}, []
    for line in re.findall(r"^noise_\S.*$", text, re.M):
        m = re.fullmatch(r"noise_(\w+) = (%s)\s*" % NUM, line)
        if m and math.isfinite(float(m.group(2))):
            figures[m.group(1)] = float(m.group(2))
        else:
            bad.append(line)
    if rc != 0 or errors or bad:
        return None, cpu, "ngspice exit %d; %s%s; see %s" % (
            rc, "; ".join(errors) or "no error message of the bench",
            "; unparsed: %s" % bad if bad else "", log)
    return figures, cpu, None


def read_raw(path):
    """An ngspice binary raw file (real): {name: array}, time first."""
    with open(path, "rb") as f:
        data = f.read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SystemExit("%s: error: %s is not a binary raw file" % (BENCH, path))
    head = data[:mark].decode("ascii", "replace")
    nvar = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
    npts = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    if re.search(r"^Flags:.*complex", head, re.M):
        raise SystemExit("%s: error: %s holds complex data" % (BENCH, path))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:", 2)[2], re.M)[:nvar]
    vals = np.frombuffer(data, dtype="<f8", offset=mark + len(b"Binary:\n"), count=nvar * npts)
    vals = vals.reshape(npts, nvar)
    return {n.lower(): vals[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising):
    """Interpolated times where v crosses level (rising or falling)."""
    up = v > level
    idx = np.where((~up[:-1] & up[1:]) if rising else (up[:-1] & ~up[1:]))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def table_check(t, y, itab, idev, t0, t1, vdd):
    """tab_charge_pct, tab_mid_pct, the device's current (A) halfway down
    cell 1's first leak edge: the table's current against its device's,
    from t0 to t1 (the first window)."""
    w = (t >= t0) & (t <= t1)
    if w.sum() < 100:
        raise SystemExit("%s: error: %d points in the first window" % (BENCH, w.sum()))
    tw, itab, idev = t[w], np.abs(itab[w]), np.abs(idev[w])
    # while Y1 is over VDD/2: its leak edges (the keeper holds a low Y1 at
    # VSS, where the stack's small reverse current times nothing)
    high = y[w] > 0.5 * vdd
    q_tab = np.trapezoid(itab * high, tw)
    q_dev = np.trapezoid(idev * high, tw)
    if not q_dev > 0:
        raise SystemExit("%s: error: cell 1's top device carried no charge in the first window" % BENCH)
    # halfway down the leak edge: Y1 falling through 0.75 VDD (from VDDS to the trip near 0.6 VDD)
    fall = crossings(tw, y[w], 0.75 * vdd, rising=False)
    if len(fall) != 2:
        raise SystemExit("%s: error: Y1 falls through %.3g V %d times in the first window (2 expected)"
                         % (BENCH, 0.75 * vdd, len(fall)))
    i_tab = np.interp(fall[0], tw, itab)
    i_dev = np.interp(fall[0], tw, idev)
    return (q_tab / q_dev - 1) * 100, (i_tab / i_dev - 1) * 100, i_dev


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    nscale = float(os.environ.get("SIGNOFF_NSCALE", "1"))
    if corner not in A_T_K:
        sys.stderr.write("%s: error: no a_T typed in for corner %r (%s)\n" % (BENCH, corner, sorted(A_T_K)))
        return 1
    if not nscale >= 0:
        sys.stderr.write("%s: error: nscale %g: the density's multiple must be 0 or more\n" % (BENCH, nscale))
        return 1
    if not re.search(r"MC_MM_SWITCH\s*=\s*0\b", open(header).read()):
        sys.stderr.write("%s: error: the header draws mismatch: the table's device would draw its own, "
                         "not its stack's\n" % BENCH)
        return 1
    st = stacks(netlist)
    seed = os.environ.get("SIGNOFF_SEED", "?")

    # the tables: one DC sweep for each set of the top devices' sizes
    sizes = sorted({s["params"] for s in st})
    which = [sizes.index(s["params"]) for s in st]
    tables, cpu_tab = [], 0.0
    for j in range(len(sizes)):
        first = st[which.index(j)]
        deck = os.path.join(work, "noise_table%d.sp" % j)
        ys, nms = write_table_deck(deck, header, first, vdd)
        _, cpu, err = run_ngspice(deck, os.path.join(work, "noise_table%d.log" % j), work)
        cpu_tab += cpu
        if err:
            sys.stderr.write("%s: error: the table's sweep: %s\n" % (BENCH, err))
            return 1
        tables.append(os.path.join(work, "noise_table%d.table" % j))
        write_table(tables[-1], os.path.join(work, "table.raw"), ys, nms)
        os.remove(os.path.join(work, "table.raw"))

    # pass 1: the counted period, no noise
    deck = os.path.join(work, "noise_pass1.sp")
    write_pass1(deck, header, netlist, temp_c, vdd)
    p1, cpu1, err = run_ngspice(deck, os.path.join(work, "noise_pass1.log"), work)
    if err:
        sys.stderr.write("%s: error: pass 1: %s\n" % (BENCH, err))
        return 1
    for k in ("tper", "ra", "rb"):
        if k not in p1:
            sys.stderr.write("%s: error: pass 1: no figure noise_%s in noise_pass1.log\n" % (BENCH, k))
            return 1
    tper, ra = p1["tper"], p1["ra"]

    # pass 2: free-running with the sources, 30 windows after the start-up
    # as the deck writes it, so that the step check compares like with like
    ts = float("%.6g" % (tper / TS_DIV))
    amp = math.sqrt(nscale * Q / ts)
    tstop = ra + (2 * WINDOWS + 0.7) * tper
    deck = os.path.join(work, "noise_pass2.sp")
    raw = os.path.join(work, "noise.raw")
    if os.path.exists(raw):
        os.remove(raw)
    write_pass2(deck, header, netlist, st, ts, amp, tstop, which, tables)
    p2, cpu2, err = run_ngspice(deck, os.path.join(work, "noise_pass2.log"), work)
    if err:
        sys.stderr.write("%s: error: pass 2: %s\n" % (BENCH, err))
        return 1
    if not os.path.isfile(raw):
        sys.stderr.write("%s: error: pass 2 wrote no %s\n" % (BENCH, raw))
        return 1
    d = read_raw(raw)
    if os.environ.get("NOISE_KEEP_RAW") != "1":
        os.remove(raw)
    t = d["time"]
    need = ["v(out)", "v(xdut.vdds)"] + [n.lower() for n in LEAK_NODES]
    missing = [n for n in need if n not in d]
    if missing:
        sys.stderr.write("%s: error: pass 2's raw file lacks %s\n" % (BENCH, missing))
        return 1
    max_step = float(np.max(np.diff(t)))
    if max_step > ts * (1 + 1e-6):
        sys.stderr.write("%s: error: a step of %.4g s over T_S = %.4g s\n" % (BENCH, max_step, ts))
        return 1

    # the counted periods' start, as counted.ctl: VDDS settled, OUT high, OUT low, then a rise
    vh = 0.5 * vdd
    settled = np.nonzero(d["v(xdut.vdds)"] > 0.9 * vdd)[0]
    if len(settled) == 0:
        sys.stderr.write("%s: error: pass 2: VDDS never came within 10%% of VDD\n" % BENCH)
        return 1
    out = d["v(out)"]
    i0 = settled[0]
    hi = np.nonzero(out[i0:] > vh)[0]
    lo = np.nonzero(out[i0 + hi[0]:] < vh)[0] if len(hi) else []
    if len(hi) == 0 or len(lo) == 0:
        sys.stderr.write("%s: error: the ring stopped: OUT made no full period after VDDS settled\n" % BENCH)
        return 1
    t_start = t[i0 + hi[0] + lo[0]]
    rises = crossings(t, out, vh, rising=True)
    rises = rises[rises > t_start]
    nw = min(WINDOWS, (len(rises) - 1) // 2)
    if nw < WINDOWS:
        sys.stderr.write("%s: error: the ring stopped or slowed: %d OUT rises after the start, %d windows "
                         "(%d needed) by %.4g s\n" % (BENCH, len(rises), max(nw, 0), WINDOWS, t[-1]))
        return 1
    edges = rises[0:2 * nw + 1:2]
    win = np.diff(edges)
    # each window: two falls of each leak node through VDD/2 (the edges start 1 ppm early, as counted.ctl)
    bins = edges - 1e-3 * tper
    for node in LEAK_NODES:
        falls = crossings(t, d[node.lower()], vh, rising=False)
        n_in = np.histogram(falls, bins=bins)[0]
        if np.any(n_in != 2):
            j = int(np.nonzero(n_in != 2)[0][0])
            sys.stderr.write("%s: error: window %d (from %.6g s) holds %d falls of %s (2 expected)\n"
                             % (BENCH, j, edges[j], n_in[j], node))
            return 1
    counts = F_REF * win
    # ngspice names a saved device current i(@m...[id]) in the raw file
    dev = "@%s[id]" % st[0]["dev"]
    dev = dev if dev in d else "i(%s)" % dev
    tab = "v(nzl1)"
    if dev not in d or tab not in d:
        sys.stderr.write("%s: error: pass 2's raw file lacks %s or %s (it holds %s)\n"
                         % (BENCH, dev, tab, sorted(d)))
        return 1
    # every stack inside its table (outside it table2d would extrapolate)
    for s in st:
        for node, lo, hi in ((s["y"], ys[0], ys[-1]), (s["nm"], nms[0], nms[-1])):
            v = d.get("v(%s)" % node.lower())
            if v is None:
                sys.stderr.write("%s: error: pass 2's raw file lacks v(%s)\n" % (BENCH, node))
                return 1
            if v.min() < lo or v.max() > hi:
                sys.stderr.write("%s: error: V(%s) ran from %.4g to %.4g V, outside the table's %g to %g V\n"
                                 % (BENCH, node, v.min(), v.max(), lo, hi))
                return 1
    tab_q, tab_mid, i_mid = table_check(t, d["v(xdut.y1)"], np.exp(d[tab]), d[dev], edges[0], edges[1], vdd)
    if abs(tab_q) > TAB_MAX_PCT:
        sys.stderr.write("%s: error: the table's charge over the first window is %.2f%% off its "
                         "device's (%.0f%% at most)\n" % (BENCH, tab_q, TAB_MAX_PCT))
        return 1
    period = float(np.mean(win)) / 2
    if ts > period / 1000:
        sys.stderr.write("%s: error: T_S = %.4g s is over 1/1000 of the period %.6g s\n" % (BENCH, ts, period))
        return 1
    mean = float(np.mean(counts))
    sigma = float(np.std(counts, ddof=1))
    tk = temp_c + ZERO_C
    slope = abs(A_T_K[corner]) / tk ** 2
    sigma_t = sigma / mean / slope
    q_sigma_t = math.sqrt(1.0 / 6.0) / mean / slope
    with open(os.path.join(work, "noise_counts.txt"), "w") as f:
        f.write("# noise bench, %s, %g C, %g V, nscale %g, seed %s: window start (s), count\n"
                % (corner, temp_c, vdd, nscale, seed))
        for e, c in zip(edges[:-1], counts):
            f.write("%.12g %.6f\n" % (e, c))

    print("noise bench: %d back-to-back two-period windows of one free-running run at %s, %g C, %g V "
          "(seed %s), sources of %g x 2qI of each stack's top-device current held for T_S; "
          "count = f_ref x window time, f_ref = 4 MHz; a_T = %.7g K; quantization (q_sigma_t_k) apart"
          % (nw, corner, temp_c, vdd, seed, nscale, A_T_K[corner]))
    print("sigma_t_k = %.6g" % sigma_t)
    print("sigma_count = %.6g" % sigma)
    print("count_mean = %.8g" % mean)
    print("windows = %d" % nw)
    print("ts_ns = %.6g" % (ts * 1e9))
    print("period_us = %.8g" % (period * 1e6))
    print("q_sigma_t_k = %.6g" % q_sigma_t)
    print("sigma_ppm = %.6g" % (sigma / mean * 1e6))
    print("nscale = %g" % nscale)
    print("max_step_ns = %.6g" % (max_step * 1e9))
    print("reltol_pass2 = %g" % PASS2_RELTOL)
    print("tab_charge_pct = %.4f" % tab_q)
    print("tab_mid_pct = %.4f" % tab_mid)
    print("tab_mid_pa = %.6g" % (i_mid * 1e12))
    print("cpu_s = %.1f" % (cpu_tab + cpu1 + cpu2))
    print("cpu_table_s = %.1f" % cpu_tab)
    print("cpu_pass1_s = %.1f" % cpu1)
    print("cpu_pass2_s = %.1f" % cpu2)
    return 0


if __name__ == "__main__":
    sys.exit(main())
