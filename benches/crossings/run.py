#!/usr/bin/env python3
"""Run benches at crossing corners through `signoff sim`, one bench and one corner a run.

Usage: run.py CONFIG OUTDIR JOBS BENCH:CORNER[,CORNER...] ...

Each run gets its own out folder (OUTDIR/BENCH_CORNER). Prints, for every run,
the figures that the deck echoed ("name = number" in its run.log) and the
run's CPU seconds (user plus system, signoff and ngspice together), and
writes the same as a Markdown table to OUTDIR/table.md. A run that exits
non-zero, echoes no figure or echoes one that is not a finite number is
reported as failed, and the script then exits non-zero.
"""
import math
import multiprocessing
import os
import re
import resource
import subprocess
import sys


def run(job):
    config, outdir, bench, corner = job
    out = os.path.join(outdir, "%s_%s" % (bench, corner))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", out],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(out + ".log", "w") as f:
        f.write(proc.stdout)
    found = echoed(os.path.join(out, "spec", bench, corner, "run.log"))
    ok = proc.returncode == 0 and bool(found) and all(finite(value) for _, value in found)
    figures = ", ".join("%s=%s" % pair for pair in found)
    return bench, corner, ok, figures or proc.stdout.strip()[-300:], cpu


def finite(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def echoed(log):
    """The deck's own figures: its "name = number" lines (not meas reports)."""
    try:
        text = open(log).read()
    except OSError:
        return ""
    return re.findall(r"^([A-Za-z][\w.]*) = (\S+)\s*$", text, re.M)


def main(argv):
    if len(argv) < 5:
        sys.stderr.write(__doc__)
        return 2
    config, outdir, jobs = argv[1], argv[2], int(argv[3])
    todo = []
    for spec in argv[4:]:
        bench, corners = spec.split(":", 1)
        todo += [(config, outdir, bench, c) for c in corners.split(",")]
    os.makedirs(outdir, exist_ok=True)
    rows = []
    with multiprocessing.Pool(jobs) as pool:
        for bench, corner, ok, figures, cpu in pool.imap(run, todo):
            status = "ran" if ok else "FAILED"
            print("%s %s [%s, %.0f CPU s]: %s" % (bench, corner, status, cpu, figures), flush=True)
            rows.append("| %s | %s | %s | %.0f | %s |" % (corner, bench, status, cpu, figures.replace("|", "/")))
    with open(os.path.join(outdir, "table.md"), "w") as f:
        f.write("| corner | bench | run | CPU s | figures |\n|---|---|---|---|---|\n")
        f.write("\n".join(rows) + "\n")
    failed = [r for r in rows if "| FAILED |" in r]
    print("%d runs, %d failed; table in %s" % (len(rows), len(failed), os.path.join(outdir, "table.md")))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
