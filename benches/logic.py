"""Korro logic bench: korro_ctrl's and korro_conv's Icarus benches (the reset
tests; the converter against tests/cases/conv_table.txt), then korro_digital
(korro_ctrl and korro_conv) in ngspice d_cosim around the phase-domain model
of the core (benches/logic.sp) at three temperatures, run side by side.

Prints each check, then "checks = N", "failures = M" and
"unknown_outputs = K" once for the whole bench, and the converter's figures
conv_err_c (worst error against the product code over the case table, C),
conv_latency_cycles (go to done, reference cycles) and degrees_err_c (the
chip's degrees in d_cosim against the product code's, C). A check that can't
run is a failure; exits non-zero when a build or a simulation fails.
"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from korro.fit import FitError, code_to_degrees, trim_from_code_one_point, trim_from_codes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
DECK = "benches/logic.sp"
F_REF = 4e6
# (die temperature in C, full): the whole sequence at 70 C, where the ring
# is fastest; the N_leak and P_leak conversions again at 65 and 60 C.
RUNS = ((70, 1), (65, 0), (60, 0))
EN, NLEAK, PLEAK, BUSY, DONE, ERR = 1, 2, 4, 8, 16, 32
RUN_N = EN | NLEAK | BUSY
RUN_P = EN | PLEAK | BUSY
TBUSY, TDONE, TERR = 1, 2, 4
LAW_TOL = 1e-3          # the model's measured F against its own law
CONV_TOL_C = 0.02       # the chip's degrees against the product code's (the conversion budget)
# The chip's degrees against the model's own temperature: through the typical
# trim the model's N_leak law reads within 0.31 C (two-point) and 0.23 C
# (one-point at 40 C) from 20 to 70 C with the code's LSB (benches/logic.sp).
LAW_DEG_TOL_C = 0.5
Q88_MIN, Q88_MAX = -32768, 32767   # temp's range, degrees x 256
T1_RESET = 0x2800                  # korro_conv's T1_DEFAULT, 40.0 C
LAT_CYCLES = (76, 78)              # korro_ctrl's done to tdone, reference cycles (go is one flop later)
SIM_TIMEOUT_S = 1200
# The 4 MHz reference of benches/logic.sp, as XSPICE d_source events: the
# file the deck reads (from the project's root), 20 ms of edges
CLK_FILE = ROOT / "build" / "logic" / "clk_4mhz.src"
CLK_CYCLES = 80000

checks = 0
failures = 0
unknowns = 0
sim_failed = False
deg_err = []            # |chip - product code| of every converted code, C
conv_figs = {}          # the converter's Icarus bench: conv_err_c, conv_latency_cycles


def check(ok, what):
    global checks, failures
    checks += 1
    if not ok:
        failures += 1
    print(f"{'ok  ' if ok else 'FAIL'} {what}")


def run(cmd, log):
    """Run cmd from the root, its output to log; (exit status, text)."""
    try:
        p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=SIM_TIMEOUT_S)
        status, text = p.returncode, p.stdout
    except subprocess.TimeoutExpired as e:
        status, text = -1, (e.stdout or b"").decode(errors="replace") + "\ntime-out\n"
    except OSError as e:
        status, text = -1, f"{e}\n"
    log.write_text(text)
    return status, text


def start(cmd, log):
    """Start cmd from the root, its output to log; the process."""
    return subprocess.Popen(cmd, cwd=ROOT, stdout=open(log, "w"), stderr=subprocess.STDOUT, text=True)


def finish(proc, log):
    """Wait for a process of start(); (exit status, text)."""
    try:
        status = proc.wait(timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.wait()
        status = -1
    text = log.read_text(errors="replace")
    if status == -1:
        text += "\ntime-out\n"
    return status, text


def sim_failure(what):
    global sim_failed
    sim_failed = True
    check(False, what)


def flags_name(v):
    names = ("en", "nleak", "pleak", "busy", "done", "err")
    return "+".join(n for i, n in enumerate(names) if v >> i & 1) or "none"


class Values:
    """ngspice's "name = value" lines; a missing or unknown value fails its check."""

    def __init__(self, text):
        self.v = {}
        for m in re.finditer(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", text, re.M):
            try:
                self.v[m.group(1)] = float(m.group(2))
            except ValueError:
                pass

    def num(self, name):
        return self.v.get(name)

    def word(self, name):
        """An integer read-out (count, trim, flags); None if missing or not whole."""
        x = self.v.get(name)
        if x is None or abs(x - round(x)) > 0.05:
            return None
        return int(round(x))


def check_flags(val, name, want, what):
    f = val.word(name)
    got = "missing or unknown" if f is None else flags_name(f)
    check(f == want, f"{what}: {got} (expected {flags_name(want)})")


def check_code(val, code, fmeas, flaw, what):
    c, f, fl = val.word(code), val.num(fmeas), val.num(flaw)
    if c is None or f is None or not f > 0:
        check(False, f"{what}: code or the model's F missing")
        return
    want = 2 * F_REF / f
    check(abs(c - want) <= 1.0, f"{what}: code {c} against 2 f_ref / F = {want:.2f} (F {f:.6g} Hz from OUT), within 1 LSB")
    if fl is None or not fl > 0:
        check(False, f"{what}: the model's law missing")
    else:
        check(abs(f / fl - 1) <= LAW_TOL,
              f"{what}: F from OUT {f:.6g} Hz against the parameter set's law {fl:.6g} Hz, within {LAW_TOL:.1%}")


def q88_of(c):
    """The product code's degrees of c as the converter's Q8.8 word would hold
    them; None when outside the format."""
    q = round(c * 256)
    return q if Q88_MIN <= q <= Q88_MAX else None


def check_conv(val, pre, code, trim, what, law_c=None):
    """The converter's result after a good count: tdone, no terr, and temp
    within CONV_TOL_C of the product code's double-precision conversion of
    the same code through the same trim (trim: ("two", trim20, trim60) or
    ("one", c1, t1_q88)); the product code's degrees outside Q8.8 want terr.
    law_c: the model's own temperature, checked within LAW_DEG_TOL_C."""
    tf, tq = val.word(f"{pre}_tflags"), val.word(f"{pre}_temp")
    if code is None or tf is None or tq is None or None in trim:
        check(False, f"{what}: the converter's flags, temp, the code or the trims missing")
        return
    try:
        if trim[0] == "two":
            a_t, b_t = trim_from_codes(trim[1], trim[2])
        else:
            a_t, b_t = trim_from_code_one_point(trim[1], trim[2] / 256)
        want = code_to_degrees(code, a_t, b_t)
    except FitError as e:
        check(False, f"{what}: the product code can't convert code {code}: {e}")
        return
    if q88_of(want) is None:
        check(tf == TDONE | TERR, f"{what}: tflags {tflags_name(tf)}, the product code's {want:.3f} C is outside Q8.8 "
                                  f"(expected tdone+terr)")
        return
    got = tq / 256
    d = abs(got - want)
    deg_err.append(d)
    check(tf == TDONE and d <= CONV_TOL_C,
          f"{what}: chip {got:.4f} C ({tflags_name(tf)}) against the product code's {want:.4f} C "
          f"from code {code}: {d:.4f} C (within {CONV_TOL_C} C, tdone alone)")
    if law_c is not None:
        check(abs(got - law_c) <= LAW_DEG_TOL_C,
              f"{what}: chip {got:.3f} C against the model's {law_c:g} C: {got - law_c:+.3f} C (within {LAW_DEG_TOL_C} C)")


def check_latency(val, pre, what):
    lat = val.num(f"{pre}_lat")
    ok = lat is not None and LAT_CYCLES[0] <= lat <= LAT_CYCLES[1]
    check(ok, f"{what}: done to tdone {lat if lat is None else f'{lat:.2f}'} reference cycles "
              f"(expected {LAT_CYCLES[0]} to {LAT_CYCLES[1]})")


def tflags_name(v):
    if v is None:
        return "missing or unknown"
    names = ("tbusy", "tdone", "terr")
    return "+".join(n for i, n in enumerate(names) if v >> i & 1) or "none"


def converter():
    """The converter's Icarus bench (rtl/tb_conv.sv) against the case table:
    its checks, failures and unknown outputs join the bench's counts."""
    global unknowns, checks, failures
    status, text = run(["make", "-s", "-C", "rtl", "conv"], OUT / "tb_conv.log")
    got = {}
    for k in ("conv_checks", "conv_failures", "conv_unknown_outputs", "conv_err_c", "conv_latency_cycles"):
        m = re.search(rf"^{k} = (-?[0-9.]+)$", text, re.M)
        got[k] = float(m.group(1)) if m else None
    if None in got.values():
        sim_failure(f"Icarus: tb_conv did not run to its end (status {status}; {OUT / 'tb_conv.log'})")
        return
    n, m, k = (int(got[x]) for x in ("conv_checks", "conv_failures", "conv_unknown_outputs"))
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"FAIL Icarus: {line[4:].strip()}")
    checks += n
    failures += m
    unknowns += k
    if status != 0 and m == 0 and k == 0:
        sim_failure(f"Icarus: tb_conv exited with status {status} and no failed check")
    conv_figs["conv_err_c"] = got["conv_err_c"]
    conv_figs["conv_latency_cycles"] = int(got["conv_latency_cycles"])
    print(f"Icarus tb_conv (case table, edge cases, reset mid-conversion): {n} checks, {m} failed, "
          f"{k} unknown outputs; worst error {got['conv_err_c']:.5f} C, latency {int(got['conv_latency_cycles'])} cycles")


def icarus():
    """The reset test and the controller's Icarus bench (rtl/tb_smoke.sv)."""
    global unknowns
    status, text = run(["make", "-s", "-C", "rtl", "smoke"], OUT / "tb_smoke.log")
    got = {}
    for k in ("checks", "failures", "unknown_outputs"):
        m = re.search(rf"^{k} = (\d+)$", text, re.M)
        got[k] = int(m.group(1)) if m else None
    if None in got.values():
        sim_failure(f"Icarus: tb_smoke did not run to its end (status {status}; {OUT / 'tb_smoke.log'})")
        return
    n, m, k = got["checks"], got["failures"], got["unknown_outputs"]
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"FAIL Icarus: {line[4:].strip()}")
    global checks, failures
    checks += n
    failures += m
    unknowns += k
    if status != 0 and m == 0 and k == 0:
        sim_failure(f"Icarus: tb_smoke exited with status {status} and no failed check")
    print(f"Icarus tb_smoke (reset test, time-out, overflow, short count): {n} checks, "
          f"{m} failed, {k} unknown outputs after reset")


def ngspice_start(tc, full):
    log = OUT / f"logic_{tc}c.log"
    return start(["ngspice", "-b", "-D", f"tcv={tc}", "-D", f"fullv={full}",
                  "-D", f"clkendv={CLK_CYCLES * 250e-9:.6g}", DECK], log), log


def ngspice(tc, full, proc, log):
    global unknowns
    tag = f"{tc} C"
    status, text = finish(proc, log)
    if status != 0 or "logic deck done" not in text:
        sim_failure(f"ngspice at {tag}: the simulation failed (status {status}; {log})")
        return
    val = Values(text)
    if val.num("tc") != tc:
        check(False, f"{tag}: the deck ran at {val.num('tc')} C")
    u = val.word("unk_max")
    if u is None:
        check(False, f"{tag}: unknown outputs not measured")
    else:
        unknowns += u
        check(u == 0, f"{tag}: {u} output bits unknown after the first reset")

    # trims, cfg 00 and 11
    w20, w60 = val.word("w_trim20"), val.word("w_trim60")
    check((w20, w60) == (0x55555, 0xAAAAA), f"{tag}: trim20, trim60 written and read back: {w20}, {w60} (349525, 699050)")
    wc1, wt1 = val.word("w_c1"), val.word("w_t1")
    check((wc1, wt1) == (0x55555, 0xAAAA), f"{tag}: c1, t1 written and read back: {wc1}, {wt1} (349525, 43690)")
    for c in ("00", "11"):
        f, n, e = val.word(f"s{c}_flags"), val.word(f"s{c}_count"), val.num(f"s{c}_enmax")
        ok = f == DONE | ERR and n == 0 and e is not None and e < 0.5
        check(ok, f"cfg {c} at {tag}: {flags_name(f) if f is not None else 'flags missing'}, count {n}, "
                  f"en's highest {e} V (expected done+err at once, count 0, en never high)")
        tf = val.word(f"s{c}_tflags")
        check(tf == TDONE | TERR, f"cfg {c} at {tag}: the converter {tflags_name(tf)} (expected tdone+terr for the flagged count)")
    check_latency(val, "s00", f"cfg 00 at {tag}")
    trim = ("two", val.word("k_trim20"), val.word("k_trim60"))

    # N_leak and P_leak conversions
    check_flags(val, "n_run_flags", RUN_N, f"N_leak at {tag}, 20 us after start")
    check_flags(val, "n_end_flags", DONE, f"N_leak at {tag}, at the end")
    check_code(val, "n_code", "n_fmeas", "fn_law", f"N_leak at {tag}")
    n20, n60 = val.word("n_trim20"), val.word("n_trim60")
    check((n20, n60) == trim[1:] and n20 is not None,
          f"{tag}: the typical trims written, then held with trim_d = FFFFFh and no trim_we: {n20}, {n60} "
          f"({trim[1]}, {trim[2]})")
    check_conv(val, "n", val.word("n_code"), trim, f"N_leak degrees at {tag}", law_c=tc)
    check_latency(val, "n", f"N_leak at {tag}")
    check_flags(val, "p_run_flags", RUN_P, f"P_leak at {tag}, 20 us after start")
    check_flags(val, "p_end_flags", DONE, f"P_leak at {tag}, at the end")
    check_code(val, "p_code", "p_fmeas", "fp_law", f"P_leak at {tag}")
    # a P_leak code through the N_leak trim: a number the product code gives too
    check_conv(val, "p", val.word("p_code"), trim, f"P_leak code through the N_leak trim at {tag}")
    if not full:
        return

    # cfg 01 changed to 10 while counting: the cfg latched at start holds
    mb, mc = val.word("m_before_count"), val.word("m_code")
    check(mb is not None and mc is not None and 0 < mb < mc,
          f"cfg 01 -> 10 mid-run at {tag}: the change comes while counting (count {mb} of {mc})")
    check_flags(val, "m_after_flags", RUN_N, f"cfg 01 -> 10 mid-run at {tag}, 1 us after the change")
    check_flags(val, "m_end_flags", DONE, f"cfg 01 -> 10 mid-run at {tag}, at the end")
    check_code(val, "m_code", "m_fmeas", "fn_law", f"cfg 01 -> 10 mid-run at {tag}")
    check_conv(val, "m", val.word("m_code"), trim, f"cfg 01 -> 10 mid-run, degrees at {tag}", law_c=tc)
    pm = val.num("m_pmax")
    check(pm is not None and pm < 0.9, f"cfg 01 -> 10 mid-run at {tag}: the P_leak ring never ran (OUT's highest {pm} V)")
    # the next start takes cfg 10; the ring stops; reset in the middle
    check_flags(val, "x_run_flags", RUN_P, f"next start at {tag} takes the new cfg 10")
    om = val.num("x_stall_outmax")
    check(om is not None and om < 0.9, f"stopped ring at {tag}: no OUT edge (OUT's highest {om} V)")
    check_flags(val, "x_stall_flags", RUN_P, f"stopped ring at {tag}: still waiting for an edge")
    rf, rc, r20, r60 = (val.word(k) for k in ("r_flags", "r_count", "r_trim20", "r_trim60"))
    check((rf, rc, r20, r60) == (0, 0, 0, 0),
          f"reset mid-run at {tag}: flags {rf}, count {rc}, trims {r20}, {r60} (all 0)")
    rtf, rtq, rc1, rt1 = (val.word(k) for k in ("r_tflags", "r_temp", "r_c1", "r_t1"))
    check((rtf, rtq, rc1, rt1) == (0, 0, 0, T1_RESET),
          f"reset mid-run at {tag}: the converter's flags {rtf}, temp {rtq}, c1 {rc1}, t1 {rt1} "
          f"(0, 0, 0, {T1_RESET}: 40.0 C)")
    check_flags(val, "r_rel_flags", 0, f"reset released at {tag}: idle")
    l20, l60 = val.word("l_trim20"), val.word("l_trim60")
    check((l20, l60) == (0xAAAAA, 0x55555), f"trims reloaded after the reset at {tag}: {l20}, {l60} (699050, 349525)")
    lc1, lt1 = val.word("l_c1"), val.word("l_t1")
    kc1, kt1 = val.word("k_c1"), val.word("k_t1")
    check((lc1, lt1) == (kc1, kt1) and kc1 is not None, f"c1, t1 written after the reset at {tag}: {lc1}, {lt1} ({kc1}, {kt1})")
    check_flags(val, "a_end_flags", DONE, f"N_leak after the reset at {tag}, at the end")
    check_code(val, "a_code", "a_fmeas", "fn_law", f"N_leak after the reset at {tag}")
    check_conv(val, "a", val.word("a_code"), ("one", kc1, kt1), f"one-point degrees after the reset at {tag}", law_c=tc)
    check_latency(val, "a", f"one-point conversion at {tag}")
    # cfg 11 after a good conversion: the flagged count clears the last result
    check_flags(val, "b_flags", DONE | ERR, f"cfg 11 after a good conversion at {tag}")
    bf, bq = val.word("b_tflags"), val.word("b_temp")
    check(bf == TDONE | TERR, f"cfg 11 after a good conversion at {tag}: the converter {tflags_name(bf)}, temp {bq} "
                              f"(expected tdone+terr)")


def write_clock():
    """The reference's edges: rises at k x 250 ns + 0.501 ns (where the deck's
    former analog pulse crossed vddd/2, through the bridge's 1 ps), falls
    125 ns after each."""
    CLK_FILE.parent.mkdir(parents=True, exist_ok=True)
    lines = ["* Korro logic bench: 4 MHz reference, written by benches/logic.py", "0 0s"]
    for k in range(CLK_CYCLES):
        t = k * 250e-9 + 0.501e-9
        lines.append(f"{t:.12e} 1s")
        lines.append(f"{t + 125e-9:.12e} 0s")
    CLK_FILE.write_text("\n".join(lines) + "\n")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    write_clock()
    t0 = time.time()
    for cmd, what in ((["make", "-s", "-C", "rtl"], "make -C rtl"), (["make", "-s", "model"], "make model")):
        status, _ = run(cmd, OUT / "build.log")
        if status != 0:
            sim_failure(f"{what} failed ({OUT / 'build.log'})")
    if not sim_failed:
        # the three ngspice runs side by side (one thread each), the Icarus
        # benches meanwhile
        procs = [(tc, full) + ngspice_start(tc, full) for tc, full in RUNS]
        icarus()
        converter()
        for tc, full, proc, log in procs:
            ngspice(tc, full, proc, log)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU: {cpu.ru_utime + cpu.ru_stime:.1f} s in the simulators, {time.time() - t0:.0f} s elapsed")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    # the converter's figures; a missing one is not printed, so its row fails
    if "conv_err_c" in conv_figs:
        print(f"conv_err_c = {conv_figs['conv_err_c']:.5f}")
        print(f"conv_latency_cycles = {conv_figs['conv_latency_cycles']}")
    if deg_err:
        print(f"degrees_err_c = {max(deg_err):.5f}")
    return 1 if sim_failed else 0


if __name__ == "__main__":
    sys.exit(main())
