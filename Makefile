# Korro: build, tests and sign-off.
#
#   make setup      install the Python package (product code) and pytest
#   make rtl        build the controller's Icarus image for ngspice d_cosim
#   make test       the product code's tests and the controller's smoke bench
#   make demo       the whole circuit converting once at 27 C, typical corner
#   make signoff    signoff run on every configuration in signoff/
#   make check      test, then signoff (what .ci/run calls)
#   make cell       the one-cell leak-edge bench at the typical corner
#   make corners    every bench at every corner (signoff run, whole)
#   make crossings  each block's shortest bench at the crossing corners
#                   (benches/crossings/crossings.toml; JOBS=2 runs two at once)
#   make gmin-guard ring at fs, 0 C with gmin 1e-18 and 1e-17 (design review R5)
#   make leakage    the leakage breakdown on Y at tt and fs (design review R6)
#
# signoff is the project's sign-off command (installed on this machine);
# only its last line SIGNOFF PASS is signed off.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/korro*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup rtl test demo signoff check cell clean crossings gmin-guard leakage

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -e ".[test]"

rtl:
	$(MAKE) -C rtl

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl smoke

demo: rtl
	$(SIGNOFF) sim signoff/korro.toml system --corner tt --at temp=27

cell:
	$(SIGNOFF) sim signoff/korro.toml cell --corner tt

JOBS ?= 1
XCFG := benches/crossings/crossings.toml
XOUT := build/crossings
X14 := ss_0c_1v5,ss_70c_1v5,ff_0c_1v95,ff_70c_1v5,sf_0c_1v5,sf_0c_1v95,sf_70c_1v5,sf_70c_1v95,fs_0c_1v5,fs_0c_1v95,fs_70c_1v5,fs_70c_1v95,ff_70c_1v5_rchigh,ss_0c_1v5_rclow
# The cell bench sets 1.5 and 1.95 V itself: one run for each process and temperature.
X8 := ss_0c_1v5,ss_70c_1v5,ff_0c_1v95,ff_70c_1v5,sf_0c_1v5,sf_70c_1v5,fs_0c_1v5,fs_70c_1v5

crossings:
	$(PYTHON) benches/crossings/run.py $(XCFG) $(XOUT) $(JOBS) cell:$(X8) ring:$(X14) startup:$(X14) vdds:$(X14)

GOUT := build/gmin
gmin-guard:
	@for g in 1e-18 1e-17; do \
	  $(SIGNOFF) sim benches/guards/gmin.toml ring --corner fs_0c -D gmin=$$g --out $(GOUT)/gmin_$$g > $(GOUT)_$$g.log 2>&1 || { cat $(GOUT)_$$g.log; exit 1; }; \
	  grep -q "^f_hz = [0-9]" $(GOUT)/gmin_$$g/spec/ring/fs_0c/run.log || { echo "gmin $$g: no frequency"; exit 1; }; \
	done
	@awk '/^f_hz = /{f[FILENAME ~ /1e-17/ ? 17 : 18] = $$3} END {printf "gmin 1e-18: f = %.6g Hz\ngmin 1e-17: f = %.6g Hz\nchange = %+.4f %%\n", f[18], f[17], 100 * (f[17] - f[18]) / f[18]}' \
	  $(GOUT)/gmin_1e-18/spec/ring/fs_0c/run.log $(GOUT)/gmin_1e-17/spec/ring/fs_0c/run.log

signoff: rtl
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test signoff

clean:
	rm -rf build spec
