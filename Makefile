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
#   make layout     build/gds/korro_core.gds from layout/korro_core.py (klayout.db)
#   make picture    doc/korro_core.png from that GDS (layout/picture.py)
#
# signoff is the project's sign-off command (installed on this machine);
# only its last line SIGNOFF PASS is signed off.

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/korro*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup rtl test demo signoff check cell clean layout picture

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

layout:
	$(PYTHON_EXE) layout/korro_core.py

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/korro_core.gds doc/korro_core.png

signoff: rtl layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test signoff

clean:
	rm -rf build spec
