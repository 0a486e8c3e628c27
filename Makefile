# clear-hold: build, check and sign off.
#   make          everything that CI needs before signoff (GP sizing, generated cells)
#   make test     the project's own tests (pytest on tests/cases)
#   make signoff  signoff run on every configuration in signoff/
#   make blocks   the block benches that no row names, five corners, held to budgets
#   make check    the README's test command: test, blocks, signoff (what CI runs)
#   make setup    the Python packages that the project imports
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all setup gp cells test check signoff blocks sfdr clean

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

# The block benches that no row names (clkgen, dac, bootsw, bias), at the five
# corners, held to the architecture's budgets by clearhold/budgets.py.
BLOCK_BENCHES = clkgen dac bootsw bias
blocks: all
	@mkdir -p build/blocks
	@for b in $(BLOCK_BENCHES); do echo "== signoff sim $$b, five corners"; \
	  signoff sim signoff/clear-hold.toml $$b --corner tt,ss_hot,ss_cold,ff_hot,ff_cold \
	    -j 5 --out build/blocks/$$b > build/blocks/$$b.log 2>&1 || { tail -20 build/blocks/$$b.log; exit 1; }; \
	done
	$(PYTHON) -m clearhold.budgets build/blocks

check: test blocks signoff

clean:
	rm -rf build
