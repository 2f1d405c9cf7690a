PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps build loop loop-full vco block detector test signoff clean
all: loop

include rtl/cosim.mk
include model/va/va.mk
include benches/detector.mk

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

build: cosim va detector-cosim

# CLOSED LOOP
loop: deps build
	signoff sim signoff/wale.toml loop --corner $(CORNER)
	$(PYTHON) doc/plots/make_plots.py lock build/signoff/wale.sim.loop/spec/loop/$(CORNER) doc/plots/lock_transient_$(CORNER).png
	$(PYTHON) doc/plots/make_plots.py step build/signoff/wale.sim.loop/spec/loop/$(CORNER) doc/plots/phase_step_$(CORNER).png

# Detector bench, nominal, at one corner and both clock periods
detector: deps detector-cosim
	signoff sim signoff/wale.toml detector_deck --corner $(CORNER) --at tclk_ns=1.25,2.5 --samples 0 -j 2 --out build/detector_$(CORNER)

# The whole transistor deck from a 2 ns error. It takes close to three hours a
# corner, past the loop bench's time-out, so it runs outside signoff on the
# corner header that the vco bench's run leaves behind.
FULL_DIR = build/loop-full/$(CORNER)
VCO_RUN = build/signoff/wale.sim.vco/spec/vco/$(CORNER)
loop-full: deps build
	signoff sim signoff/wale.toml vco --corner $(CORNER)
	mkdir -p $(FULL_DIR)
	cat $(filter-out blocks/wale_top.spice,$(wildcard blocks/wale_*.spice)) > $(FULL_DIR)/cells.spice
	SIGNOFF_HEADER=$(abspath $(VCO_RUN)/header.spice) SIGNOFF_NETLIST=$(abspath $(FULL_DIR)/cells.spice) \
	SIGNOFF_DIR=$(abspath $(FULL_DIR)) SIGNOFF_CORNER=$(CORNER) \
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(VCO_RUN)/header.spice) \
	SIGNOFF_VTILE=$$(sed -n 's/^\.param vtile=//p' $(VCO_RUN)/header.spice) \
	$(PYTHON) benches/loop.py loop --full > $(FULL_DIR)/figures.txt; status=$$?; cat $(FULL_DIR)/figures.txt; exit $$status

vco: deps
	signoff sim signoff/wale.toml vco --corner $(CORNER)
	$(PYTHON) doc/plots/make_plots.py tuning build/signoff/wale.sim.vco/spec/vco/$(CORNER) doc/plots/tuning_$(CORNER).png

# One block's own deck, for example make block BENCH=pfd_deck CORNER=ss_1v71_125c
block: deps build
	signoff sim signoff/wale.toml $(BENCH) --corner $(CORNER)

# TESTS
test: deps build
	$(PYTHON) -m pytest -q tests

signoff: deps build
	signoff run signoff/wale.toml

clean:
	rm -rf build spec
