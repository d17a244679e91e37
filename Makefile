CONFIG := signoff/neuroamp.toml
# the channel, then each drawn block alone with its DRC and LVS
CONFIGS := $(CONFIG) signoff/ota.toml signoff/pseudores.toml signoff/caparray.toml
PYTHON ?= python3

.PHONY: all sim test signoff crossings curves build gds rules check lock clean records linearity spectra tuning duty

all: build

KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

build: build/ip/caparray.spice

# drawn blocks: make gds builds every layout script that exists
gds: $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(KLAYOUT_ENV) klayout -zz -r $< -rd output=$@

build/gds/caparray.gds: scripts/caparray.py

# LU.b and the wide-metal spacings, measured by our own script on every drawn block
rules: gds
	set -e; for file in build/gds/*.gds; do $(PYTHON) scripts/layout_rules.py $$file; done

check:
	$(PYTHON) -m pytest -q tests

build/ip/caparray.spice: scripts/caparray.py
	mkdir -p $(dir $@)
	$(PYTHON) $< > $@

ip/caparray.spice: scripts/caparray.py
	$(PYTHON) $< > $@

# one bench at one corner while designing: make bench BENCH=wake CORNER=slow
BENCH ?= function
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

sim:
	signoff sim $(CONFIG) function --corner tt

lock:
	signoff lock

signoff: build gds
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# CORNER CROSSINGS
# signoff run needs a binding row, and the bias block has none, so its deck runs through
# signoff sim.
CROSSINGS := ota pseudores caparray wake leakcomp
CROSSING_CORNERS := tt,ss_cold,ff_hot_low,ss_passives_bcs,ff_passives_wcs

crossings: build gds
	status=0; for name in $(CROSSINGS); do \
		signoff run crossings/$$name.toml -j 2 --out build/crossings/$$name || status=1; \
	done; \
	signoff sim crossings/bias.toml bias_mirror --corner $(CROSSING_CORNERS) -j 2 --out build/crossings/bias || status=1; \
	exit $$status

# DATASHEET CURVES
# The gain curve is taken at tt alone. scripts/curves.py draws doc/*.png from the runs and
# fails if one is missing.
CURVE_CORNERS := tt,slow,fast

curves: build gds
	status=0; \
	signoff sim curves/channel.toml gain --corner tt -j 2 --out build/curves/gain || status=1; \
	for bench in noise wake tuning; do \
		signoff sim curves/channel.toml $$bench --corner $(CURVE_CORNERS) -j 2 --out build/curves/$$bench || status=1; \
	done; \
	$(PYTHON) scripts/curves.py --runs build/curves --doc doc || status=1; \
	exit $$status

# RECORDS
# Longer than CI, from the model. One run of the model bench at the three corners feeds them
# all; each record names that run and lists its failures in doc/records/.
RECORD_RUNS := build/records
RECORD_INPUTS := model/bench.py model/blocks.py $(wildcard benches/model/*.sp) benches/pr_release.sp benches/wake_pulse.sp $(wildcard ip/*.spice layout/*.py)

$(RECORD_RUNS)/model.done: $(RECORD_INPUTS) | build gds
	rm -rf $(RECORD_RUNS)
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 3 --out $(RECORD_RUNS) || echo "model bench failed, see $(RECORD_RUNS)"
	touch $@

records: linearity spectra tuning duty

linearity spectra tuning duty: $(RECORD_RUNS)/model.done
	$(PYTHON) -m model.records $@ $(RECORD_RUNS)

test: check rules signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
