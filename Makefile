# clear-hold Makefile
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all setup gp layout extract test check signoff sfdr crossings clean

all: gp layout extract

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

# th_core's C-only extraction by signoff, with each transistor's fingers joined
extract: layout
	signoff extract signoff/th_core.toml th_core > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merge.py build/extracted/th_core.spice build/extracted/th_core_merged.spice

test: all
	$(PYTHON) -m pytest -q tests/cases

# The main job: the sfdr bench at tt, printing its figures.
sfdr: all
	signoff sim signoff/clear-hold.toml sfdr --corner tt

# Every configuration in signoff/, whole; the last line of each is its verdict.
signoff: all
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

# Block benches at the crossings of the ranges, outside CI: doc/crossings.md
crossings: all
	$(PYTHON) -m clearhold.crossings

check: test signoff

clean:
	rm -rf build
