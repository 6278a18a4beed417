# Korro: build, tests and sign-off.
#
#   make setup      install the Python package (product code) and pytest
#   make rtl        build the controller's Icarus image for ngspice d_cosim
#   make model      compile the phase-domain model (model/korro_osc.va, OpenVAF)
#   make test       the product code's tests and the controller's smoke bench
#   make demo       the whole circuit converting once at 70 C, typical corner (about 4 min):
#                   prints the code, the reference count, the chip's degrees
#                   (korro_conv) and the product code's degrees from the same trim codes
#   make demo27     the same at 27 C (about 4 ms of reference: the longer run)
#   make signoff    signoff run on every configuration in signoff/ (korro_core's
#                   beside the others, on 2 cores)
#   make check      test, lef-route, then signoff (what .ci/run calls)
#   make cell       the one-cell leak-edge bench at the typical corner
#   make corners    every bench at every corner (signoff run, whole)
#   make crossings  each block's shortest bench at the crossing corners
#                   (benches/crossings/crossings.toml; JOBS=2 runs two at once)
#   make linearity  the model fitted at each corner, swept 0 to 70 C and trimmed
#                   at 20 and 60 C: doc/linearity.md (JOBS=2 runs two at once)
#   make gmin-guard ring at fs, 0 C with gmin 1e-18 and 1e-17 (design review R5)
#   make leakage    the leakage breakdown on Y at tt and fs (design review R6)
#   make layout     build/gds/korro_core.gds from layout/korro_core.py (klayout.db)
#   make extract    build/extracted/korro_core_nf.spice: Magic's extraction, fingers merged
#   make lef        build/lef/korro_core.lef from that GDS (layout/lef.py): the macro's
#                   abstract, obstructed on li1 and met1 to met5 except its pins
#   make lef-route  OpenROAD routes to that LEF's pins and past the block (layout/lef_route.tcl)
#   make picture    doc/korro_core.png from that GDS (layout/picture.py)
#   make plots      the datasheet's curves and results table from a signoff run
#                   (RUN=build/signoff/korro/spec NAME='the run's name'; doc/plots.py)
#   make flow       the controller through the stock ORFS flow to a routed
#                   layout in build/flow, and its figures (flow/run.sh)
#
# signoff is the project's sign-off command (installed on this machine);
# only its last line SIGNOFF PASS is signed off.

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/korro*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: noise-ff setup rtl model test demo demo27 demo-tools signoff check cell clean crossings linearity gmin-guard leakage layout extract lef lef-route picture plots flow

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -e ".[test]"

rtl:
	$(MAKE) -C rtl

OPENVAF ?= openvaf
OSDI := build/model/korro_osc.osdi
model: $(OSDI)
$(OSDI): model/korro_osc.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl smoke

# The system bench (extracted core on transistors, korro_digital in d_cosim)
# converting once at tt; `korro system` prints the code, the reference count,
# the chip's degrees (korro_conv, Q8.8) and the product code's degrees of the
# same code through the same trim codes (korro/readout.py). A missing tool, a
# failed simulation, a garbled read-out or a chip that differs from the
# product code by more than the conversion budget ends it with a message and
# a non-zero exit.
DEMO_TOOLS := $(SIGNOFF) ngspice iverilog vvp magic
demo-tools:
	@for t in $(DEMO_TOOLS); do command -v $$t >/dev/null 2>&1 || { echo "demo: $$t not found on PATH"; exit 1; }; done
	@$(PYTHON) -c "import korro" 2>/dev/null || { echo "demo: the Python package korro is not installed (make setup)"; exit 1; }

demo: DEMO_T = 70
demo27: DEMO_T = 27
demo demo27: demo-tools
	@mkdir -p build
	@$(MAKE) -s rtl extract > build/demo_build.log 2>&1 || { cat build/demo_build.log; echo "demo: make rtl extract failed"; exit 1; }
	@echo "demo: system bench, tt, $(DEMO_T) C, 1.8 V (extracted core, korro_digital in d_cosim)"
	@rm -rf build/demo_$(DEMO_T)
	@$(SIGNOFF) sim signoff/korro.toml system --corner tt --at temp=$(DEMO_T) --out build/demo_$(DEMO_T) > build/demo_$(DEMO_T).log 2>&1 \
	  || { tail -n 20 build/demo_$(DEMO_T).log; echo "demo: the system simulation failed (build/demo_$(DEMO_T).log)"; exit 1; }
	@$(PYTHON) -m korro.cli system build/demo_$(DEMO_T) \
	  || { echo "demo: build/demo_$(DEMO_T) gave no good reading (korro system's error above)"; exit 1; }

cell:
	$(SIGNOFF) sim signoff/korro.toml cell --corner tt

JOBS ?= 1
XCFG := benches/crossings/crossings.toml
XOUT := build/crossings
X14 := ss_0c_1v5,ss_70c_1v5,ff_0c_1v95,ff_70c_1v5,sf_0c_1v5,sf_0c_1v95,sf_70c_1v5,sf_70c_1v95,fs_0c_1v5,fs_0c_1v95,fs_70c_1v5,fs_70c_1v95,ff_70c_1v5_rchigh,ss_0c_1v5_rclow
# The cell bench sets 1.5 and 1.95 V itself: one run for each process and temperature.
X8 := ss_0c_1v5,ss_70c_1v5,ff_0c_1v95,ff_70c_1v5,sf_0c_1v5,sf_70c_1v5,fs_0c_1v5,fs_70c_1v5
# The locked startup row already spans 0 and 70 C at 1.5 and 1.95 V at every
# process: only the passives-against-transistors crossings are new to it.
XRC := ff_70c_1v5_rchigh,ss_0c_1v5_rclow
XMIM := ff_70c_1v5,$(XRC)
# The largest VDDS droop and the least filter: fast devices at 1.95 V, 0 C,
# with the least MIM.
XDROOP := ff_0c_1v95_rclow

crossings:
	$(PYTHON) benches/crossings/run.py $(XCFG) $(XOUT) $(JOBS) ring:$(X14) vdds:$(X14) cell:$(X8) startup:$(XRC) squarer:$(X14) mim:$(XMIM) vdds:$(XDROOP) header:$(XDROOP)

# The model bench at each corner into build/linearity/CORNER, then the model
# alone 0 to 70 C; fails when a corner fails (and says so in the table).
linearity: model
	$(PYTHON) benches/linearity.py build/linearity $(JOBS) doc/linearity.md

GOUT := build/gmin
# Fails when f moves by 0.2% or more, or when a run gives no frequency.
gmin-guard:
	@mkdir -p $(GOUT)
	@for g in 1e-18 1e-17; do \
	  $(SIGNOFF) sim benches/guards/gmin.toml ring --corner fs_0c -D gmin=$$g --out $(GOUT)/gmin_$$g > $(GOUT)/gmin_$$g.log 2>&1 || { cat $(GOUT)/gmin_$$g.log; exit 1; }; \
	  grep -q "gmin=$$g " $(GOUT)/gmin_$$g/spec/ring/fs_0c/run.sp || { echo "gmin $$g: not in the deck's options"; exit 1; }; \
	  grep -q "^f_hz = [0-9]" $(GOUT)/gmin_$$g/spec/ring/fs_0c/run.log || { echo "gmin $$g: no frequency"; exit 1; }; \
	done
	@awk '/^f_hz = /{f[FILENAME ~ /1e-17/ ? 17 : 18] = $$3} END {c = 100 * (f[17] - f[18]) / f[18]; \
	  printf "gmin 1e-18: f = %.6g Hz\ngmin 1e-17: f = %.6g Hz\nchange = %+.4f %% (limit 0.2 %%)\n", f[18], f[17], c; \
	  if (!(c < 0.2 && c > -0.2)) { print "gmin guard FAILED"; exit 1 } else print "gmin guard passed"}' \
	  $(GOUT)/gmin_1e-18/spec/ring/fs_0c/run.log $(GOUT)/gmin_1e-17/spec/ring/fs_0c/run.log

LOUT := build/leakage
# The leakage bench at tt and fs; fails when a run fails or a ratio (into Y,
# or against every other current on Y) is under 20.
leakage:
	@mkdir -p $(LOUT)
	@for c in tt fs; do \
	  $(SIGNOFF) sim signoff/korro.toml leakage --corner $$c --out $(LOUT)/$$c > $(LOUT)/$$c.log 2>&1 || { cat $(LOUT)/$$c.log; exit 1; }; \
	  grep "^[a-z_]*_t[0-9]* = " $(LOUT)/$$c/spec/leakage/$$c/run.log | sed "s/^/$$c: /"; \
	done
	@awk '/^ratio(_all)?_t[0-9]+ = /{n++; if (!($$3 + 0 >= 20)) bad++} END {if (n != 16 || bad) {print "leakage: " n " ratios, " bad + 0 " under 20: FAILED"; exit 1} else print "leakage: 16 ratios (opposing and all), all >= 20"}' \
	  $(LOUT)/tt/spec/leakage/tt/run.log $(LOUT)/fs/spec/leakage/fs/run.log

layout:
	$(PYTHON_EXE) layout/korro_core.py

# signoff/korro.toml simulates Magic's extraction (signoff extract, on the
# configuration that has no extracted key) with its parallel fingers merged.
extract: layout
	$(SIGNOFF) extract signoff/korro_core.toml korro_core
	$(PYTHON) layout/fingers.py build/extracted/korro_core.spice build/extracted/korro_core_nf.spice

# korro_core's LEF for an SoC (signoff/korro_core.toml's lef check judges it)
lef: layout
	$(PYTHON_EXE) layout/lef.py build/gds/korro_core.gds build/lef/korro_core.lef cells/korro_core.spice

# The LEF in a router's hands: four nets to EN, NLEAK, PLEAK and OUT, and one
# across the block that must go round it; fails on an unrouted net, a
# violation or a wire over the block (about 1 CPU second).
OPENROAD ?= openroad
lef-route: lef
	@mkdir -p build
	@$(OPENROAD) -no_init -exit layout/lef_route.tcl > build/lef_route.log 2>&1 \
	  || { tail -n 20 build/lef_route.log; echo "lef-route: failed (build/lef_route.log)"; exit 1; }
	@grep '^lef_route' build/lef_route.log

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/korro_core.gds doc/korro_core.png

flow:
	flow/run.sh

RUN ?= build/signoff/korro/spec
NAME ?= signoff run in $(CURDIR)
plots:
	$(PYTHON) doc/plots.py $(RUN) "$(NAME)"

# korro_core.toml (DRC, LVS, pex, LEF and its ring rows: about 4 CPU-minutes)
# runs beside the others on 2 cores, its report printed after theirs; the
# target fails when any run fails.
BESIDE := signoff/korro_core.toml
signoff: rtl model extract lef
	@mkdir -p build; st=0; \
	{ echo "== signoff run $(BESIDE) (beside the others, 2 cores)"; $(SIGNOFF) run -j 2 $(BESIDE); } > build/signoff_beside.log 2>&1 & beside=$$!; \
	for c in $(filter-out $(BESIDE),$(CONFIGS)); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || st=1; done; \
	wait $$beside || st=1; cat build/signoff_beside.log; exit $$st

check: test lef-route signoff

clean:
	rm -rf build spec

# The noise bench at ff_hot, 70 C (design review U3, U7): sigma_T where the
# ring is fastest. Outside CI: about 18 CPU-minutes (design notes).
noise-ff: rtl model extract
	$(SIGNOFF) sim -j 1 signoff/korro.toml noise --corner ff_hot --at temp=70 --at vdd=1.95 --out build/noise_ff
