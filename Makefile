# clear-hold: build, check and sign off.
#   make          everything that CI needs before signoff (GP sizing, generated cells)
#   make test     the project's own tests (pytest on tests/cases)
#   make signoff  signoff run on every configuration in signoff/
#   make check    the README's test command: test, then signoff (what CI runs)
#   make setup    the Python packages that the project imports
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all setup gp cells test check signoff sfdr clean

all: gp cells

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# OTA sizing by geometric programming: device sweeps, fits, solve, report.
gp:
	$(PYTHON) -m clearhold.gp

# Standard cells of the clock generator, taken from the kit's transistor netlists.
cells:
	$(PYTHON) -m clearhold.sc_cells

test: all
	$(PYTHON) -m pytest -q tests/cases

# The main job: the sfdr bench at tt, printing its figures.
sfdr: all
	signoff sim signoff/clear-hold.toml sfdr --corner tt

# Every configuration in signoff/, whole; the last line of each is its verdict.
signoff: all
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: test signoff

clean:
	rm -rf build
