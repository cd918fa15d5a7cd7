PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/pll.toml
BENCHES = vco divider pump fll trim_bank loop model logic reset sampler monitor
VCO_DECKS = tuning divider band_current sensitivity bias_noise settling power_up
DIVIDER_DECKS = ratios speed power restart

.PHONY: all deps cells tt test lock-full pump-code pump-table plant vco-decks divider-decks fll-trim fll-transistor fll-decks crossings clean

all: cells

deps:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

cells: deps
	$(PYTHON) cells/netlist.py --out build/cells

# every bench at typical in one call, side by side on the machine's cores
tt: cells
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt

test: cells
	$(PYTHON) -m pytest -q tests
	@echo "pending (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

lock-full: cells
	$(SIGNOFF) sim benches/lock_full.toml loop --corner tt

clean:
	rm -rf build

pump-code: cells
	for corner in tt ss ff; do $(SIGNOFF) sim benches/design.toml pump_code --corner $$corner || exit 1; done

# the logic's one pump table from the committed plant files of tt, ss and ff, and its ROM
pump-table:
	$(PYTHON) model/pump_table.py model/plant/tt.toml model/plant/ss.toml model/plant/ff.toml
	$(PYTHON) model/pump_rom.py

# the model bench's plant files under model/plant: each corner, and tt at -40 C and 125 C with
# the same settings measured, so that a die picked at one temperature can run at the other
plant: cells
	$(SIGNOFF) sim benches/design.toml plant --corner tt,ss,ff
	$(SIGNOFF) sim benches/design.toml plant_temperatures --corner tt --at temp=-40,125

vco-decks: cells
	for deck in $(VCO_DECKS); do $(SIGNOFF) sim benches/vco/decks.toml $$deck --corner tt || exit 1; done

divider-decks: cells
	for corner in tt ss ff; do for deck in $(DIVIDER_DECKS); do $(SIGNOFF) sim benches/divider/decks.toml $$deck --corner $$corner || exit 1; done; done

# the corners side by side, each writing its own section of model/fll_trim.toml
fll-trim: cells
	$(SIGNOFF) sim benches/design.toml fll_trim --corner tt,ss,ff

fll-transistor: cells
	$(SIGNOFF) sim benches/design.toml fll_transistor --corner tt,ss,ff

fll-decks: cells
	for deck in lock trim latch search_read; do $(SIGNOFF) sim benches/fll/decks.toml $$deck --corner tt || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: cells
	$(PYTHON) benches/crossings.py
