#!/usr/bin/env python3
"""Korro tempco bench: error after two-point trim, 0 to 70 C in 10 C steps.

A command bench (signoff/korro.toml). It runs ngspice once, on one netlist:
the set-up and counted frequency measurement of benches/ring.sp, repeated
at 0, 10, ... 70 C in one process, so a mismatch sample keeps its draw at
every temperature. It then trims with the product code (korro.fit: ln F =
a_T/T + b_T through the 20 C and 60 C points) and prints the error of every
temperature as "error_c = ..." (estimated less true, in C).

Inputs from signoff: SIGNOFF_HEADER (models, corner, seed, supplies),
SIGNOFF_NETLIST (the cells), SIGNOFF_DIR (work folder). Exits non-zero when
ngspice fails or a temperature gives no frequency.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from korro.fit import errors_after_trim  # noqa: E402

TEMPS_C = [0, 10, 20, 30, 40, 50, 60, 70]


def ring_deck_parts():
    """The circuit lines and the .control body of benches/ring.sp."""
    text = open(os.path.join(ROOT, "benches", "ring.sp")).read()
    lines = text.splitlines()[1:]  # drop the title line
    body = "\n".join(lines)
    circuit, rest = body.split(".control", 1)
    control = rest.split(".endc", 1)[0]
    keep = [ln for ln in control.splitlines()
            if ln.strip() and not ln.startswith("set num_threads")
            and not ln.startswith("echo") and not ln.startswith("save")]
    return circuit, "\n".join(keep)


def write_deck(path, header, netlist):
    circuit, control = ring_deck_parts()
    temps = " ".join(str(t) for t in TEMPS_C)
    with open(path, "w") as f:
        f.write("Korro tempco: ring frequency at %s C\n" % temps)
        f.write(".include %s\n.include %s\n" % (header, netlist))
        f.write(circuit)
        f.write(".control\nset num_threads=1\nsave v(out)\n")
        f.write("foreach tc %s\n  option temp=$tc\n" % temps)
        f.write(control + "\n")
        f.write('  echo "tempco_f_$tc = $&f_hz"\n  destroy all\nend\n.endc\n.end\n')


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ.get("SIGNOFF_DIR", ".")
    deck = os.path.join(work, "tempco.sp")
    write_deck(deck, header, netlist)
    log = os.path.join(work, "tempco.log")
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck], stdout=out,
                             stderr=subprocess.STDOUT, cwd=work)
    text = open(log).read()
    freqs = {}
    for m in re.finditer(r"^tempco_f_(\d+) = (\S+)", text, re.M):
        freqs[int(m.group(1))] = float(m.group(2))
    missing = [t for t in TEMPS_C if t not in freqs]
    if rc != 0 or missing:
        sys.stderr.write("tempco: ngspice exit %d; no frequency at %s C; see %s\n"
                         % (rc, missing, log))
        return 1
    temps = sorted(freqs)
    for t in temps:
        print("f_%dc_hz = %.6g" % (t, freqs[t]))
    errors = errors_after_trim(temps, [freqs[t] for t in temps])
    for t, e in zip(temps, errors):
        print("error_c = %.4f" % e)
        print("error_%dc = %.4f" % (t, e))
    return 0


if __name__ == "__main__":
    sys.exit(main())
