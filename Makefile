CONFIG := signoff/neuroamp.toml
PYTHON ?= python3

.PHONY: all sim test signoff build lock clean

all: build

build: build/ip/caparray.spice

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

signoff: build
	signoff run $(CONFIG)

test: signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
