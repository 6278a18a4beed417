"""Korro logic bench: korro_ctrl's reset test in Icarus, then korro_ctrl in
ngspice d_cosim around the phase-domain model of the core (benches/logic.sp).

Prints each check, then "checks = N", "failures = M" and
"unknown_outputs = K" once for the whole bench. A check that can't run is a
failure; exits non-zero when a build or a simulation fails.
"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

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
LAW_TOL = 1e-3          # the model's measured F against its own law
SIM_TIMEOUT_S = 1200

checks = 0
failures = 0
unknowns = 0
sim_failed = False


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


def ngspice(tc, full):
    global unknowns
    tag = f"{tc} C"
    log = OUT / f"logic_{tc}c.log"
    status, text = run(["ngspice", "-b", "-D", f"tcv={tc}", "-D", f"fullv={full}", DECK], log)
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
    for c in ("00", "11"):
        f, n, e = val.word(f"s{c}_flags"), val.word(f"s{c}_count"), val.num(f"s{c}_enmax")
        ok = f == DONE | ERR and n == 0 and e is not None and e < 0.5
        check(ok, f"cfg {c} at {tag}: {flags_name(f) if f is not None else 'flags missing'}, count {n}, "
                  f"en's highest {e} V (expected done+err at once, count 0, en never high)")

    # N_leak and P_leak conversions
    check_flags(val, "n_run_flags", RUN_N, f"N_leak at {tag}, 20 us after start")
    check_flags(val, "n_end_flags", DONE, f"N_leak at {tag}, at the end")
    check_code(val, "n_code", "n_fmeas", "fn_law", f"N_leak at {tag}")
    n20, n60 = val.word("n_trim20"), val.word("n_trim60")
    check((n20, n60) == (w20, w60) and w20 is not None,
          f"{tag}: trims held with trim_d = FFFFFh and no trim_we: {n20}, {n60}")
    check_flags(val, "p_run_flags", RUN_P, f"P_leak at {tag}, 20 us after start")
    check_flags(val, "p_end_flags", DONE, f"P_leak at {tag}, at the end")
    check_code(val, "p_code", "p_fmeas", "fp_law", f"P_leak at {tag}")
    if not full:
        return

    # cfg 01 changed to 10 while counting: the cfg latched at start holds
    mb, mc = val.word("m_before_count"), val.word("m_code")
    check(mb is not None and mc is not None and 0 < mb < mc,
          f"cfg 01 -> 10 mid-run at {tag}: the change comes while counting (count {mb} of {mc})")
    check_flags(val, "m_after_flags", RUN_N, f"cfg 01 -> 10 mid-run at {tag}, 1 us after the change")
    check_flags(val, "m_end_flags", DONE, f"cfg 01 -> 10 mid-run at {tag}, at the end")
    check_code(val, "m_code", "m_fmeas", "fn_law", f"cfg 01 -> 10 mid-run at {tag}")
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
    check_flags(val, "r_rel_flags", 0, f"reset released at {tag}: idle")
    l20, l60 = val.word("l_trim20"), val.word("l_trim60")
    check((l20, l60) == (0xAAAAA, 0x55555), f"trims reloaded after the reset at {tag}: {l20}, {l60} (699050, 349525)")
    check_flags(val, "a_end_flags", DONE, f"N_leak after the reset at {tag}, at the end")
    check_code(val, "a_code", "a_fmeas", "fn_law", f"N_leak after the reset at {tag}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    for cmd, what in ((["make", "-s", "-C", "rtl"], "make -C rtl"), (["make", "-s", "model"], "make model")):
        status, _ = run(cmd, OUT / "build.log")
        if status != 0:
            sim_failure(f"{what} failed ({OUT / 'build.log'})")
    if not sim_failed:
        icarus()
        for tc, full in RUNS:
            ngspice(tc, full)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU: {cpu.ru_utime + cpu.ru_stime:.1f} s in the simulators, {time.time() - t0:.0f} s elapsed")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 1 if sim_failed else 0


if __name__ == "__main__":
    sys.exit(main())
