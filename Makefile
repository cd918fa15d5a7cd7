PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/pll.toml
BENCHES = vco fll loop

.PHONY: all cells tt test signoff lock-full clean

all: cells

cells:
	$(PYTHON) cells/netlist.py --out build/cells

tt: cells
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

test: cells
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	cat signoff/pending

lock-full: cells
	$(PYTHON) benches/lock_full.py --corner tt

clean:
	rm -rf build
