# clear-hold Makefile
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all setup gp layout extract flow test check signoff sfdr crossings convergence plots clean

all: gp layout extract flow

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# OTA sizing by geometric programming: device sweeps, fits, solve, report.
gp:
	$(PYTHON) -m clearhold.gp

# th_core's layout, drawn by a Magic script into build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/th_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -30 build/layout/magic.log; exit 1; }
	@test -s build/layout/th_core.gds || { echo "layout: build/layout/th_core.gds was not written"; tail -30 build/layout/magic.log; exit 1; }

# th_core's C-only extraction by signoff, with each transistor's fingers joined.
# signoff extract checks a configured extracted netlist first, so it runs on a
# copy of the configuration without that key.
extract: layout
	sed '/^extracted = /d' signoff/th_core.toml > build/layout/th_core_extract.toml
	signoff extract build/layout/th_core_extract.toml th_core > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merge.py build/extracted/th_core.spice build/extracted/th_core_merged.spice

# The clock generator through the stock OpenROAD flow into build/flow, with
# its timing at the flow's slow and fast corners and its SDF at tt
flow:
	sh flow/run.sh

test: all
	$(PYTHON) -m pytest -q tests/cases

# The main job: the sfdr bench at tt, printing its figures.
sfdr: all
	signoff sim signoff/clear-hold.toml sfdr --corner tt

# Every configuration in signoff/, whole and side by side; each log ends in its
# verdict, and each configuration's wall time and core time (user + sys of the
# signoff run, from the shell's times) are printed
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@mkdir -p build/logs; status=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( s=$$(date +%s); signoff run $$c > build/logs/$$n.log 2>&1; rc=$$?; \
	    times > build/logs/$$n.times; \
	    core=$$(tr -s ' \n' ' ' < build/logs/$$n.times | awk '{ split($$3, u, "m"); split($$4, y, "m"); \
	      sub("s", "", u[2]); sub("s", "", y[2]); printf "%d", 60 * (u[1] + y[1]) + u[2] + y[2] }'); \
	    echo "$$rc $$(( $$(date +%s) - s )) $$core" > build/logs/$$n.status ) & \
	done; wait; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); read rc secs core < build/logs/$$n.status; \
	  echo "== signoff run $$c (exit $$rc, $$secs s, $$core core-s)"; cat build/logs/$$n.log; \
	  [ "$$rc" = 0 ] || status=1; done; exit $$status

# Block benches at the crossings of the ranges, outside CI: doc/crossings.md
crossings: all
	$(PYTHON) -m clearhold.crossings

# Each bench at its own tolerance and at ten times tighter, at its worst
# corner and sample: doc/convergence.md
convergence: all
	$(PYTHON) -m clearhold.convergence

# Datasheet plots into doc/plots; sfdr_corners reads the last whole signoff run
plots: all
	$(PYTHON) doc/plots/plots.py

check: test signoff

clean:
	rm -rf build
