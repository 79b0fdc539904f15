# Fabric clock PLL

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SETUP := build/setup.stamp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test unit signoff loop ring model noise whole_loop crossings divchain kit ringstart stress behavioural swaps layout clean

all: test

# Install what the benches and tests import
$(SETUP): requirements.txt scripts/setup.sh
	bash scripts/setup.sh
	mkdir -p build && touch $@

setup: $(SETUP)

test: $(SETUP) unit signoff

unit: $(SETUP)
	$(PYTHON) -m pytest -q

# Whole sign-off on every configuration, then the open items; the running decks are printed
# every two minutes
signoff: $(SETUP)
	@set -e; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(PYTHON) scripts/progress.py --root build/signoff -- signoff run $$config; \
	done
	@echo "make: open items in signoff/pending"; cat signoff/pending

# Typical transistor loop and its lock transient
loop: $(SETUP)
	$(PYTHON) scripts/progress.py --every 60 --root build/signoff -- signoff sim signoff/pll.toml loop --corner typ
	$(PYTHON) doc/plot_lock.py build/signoff/pll.sim.loop/spec/loop/typ/loop_result.json doc/lock_transient.png

# Ring tuning curves at typical
ring: $(SETUP)
	signoff sim signoff/pll.toml ring --corner typ
	$(PYTHON) doc/plot_tuning.py build/signoff/pll.sim.ring/spec/ring/typ/tuning.json doc/tuning_curves.png

# Model bench at typical and N = 32
model: $(SETUP)
	signoff sim signoff/pll.toml model --corner typ --at ratio=32

# Jitter estimate at typical and N = 32, and its phase noise by source.  signoff exits non-zero
# while the jitter row is missed, so the plot goes on; a bench that fails writes no result and
# stops it.
NOISE_RESULT := build/signoff/pll.sim.noise/spec/noise/typ_ratio_32.0/noise_result.json
noise: $(SETUP)
	rm -f $(NOISE_RESULT)
	-signoff sim signoff/pll.toml noise --corner typ --at ratio=32
	$(PYTHON) doc/plot_noise.py $(NOISE_RESULT) doc/phase_noise.png

# Whole transistor settling run at typical, about 35 CPU-minutes
whole_loop: $(SETUP)
	signoff sim benches/whole_loop.toml loop --corner typ

# Short block benches at every crossing, one after another
CROSSINGS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives typ_cold typ_hot
CROSSING_BENCHES := pfd_window div4 ring powerup pumpbias
crossings: $(SETUP)
	@set -e; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "make: $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner; \
	done; done

# One bench of benches/crossings.toml at every corner and crossing, each in a folder of its own;
# every corner runs, and the target fails after them if any failed
define every_corner
	@failed=""; for corner in typ slow fast $(CROSSINGS); do \
	  echo "make: $(1) at $$corner"; \
	  signoff sim benches/crossings.toml $(1) --corner $$corner --out build/signoff/$(1)_$$corner \
	    || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "make: $(1) failed at$$failed"; exit 1; fi
endef

# Divider chain behind the running ring, every period counted, at every corner and crossing
divchain: $(SETUP)
	$(call every_corner,divchain)

# Lone kit devices at every corner and crossing
KIT_CORNERS := typ slow fast $(CROSSINGS)
KIT_BENCHES := kit_hbt_ramp kit_hbt_selfheat kit_hbt_diode_op kit_rppd_op kit_dfrbp_reset
kit: $(SETUP)
	@set -e; for corner in $(KIT_CORNERS); do for bench in $(KIT_BENCHES); do \
	  echo "make: $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/signoff/kit; \
	done; done

# Combined ring deck powered up under trap to 2 us at every corner and crossing, 20 to 40 CPU-minutes each
ringstart: $(SETUP)
	$(call every_corner,ringstart)

# MOS terminal stress of the whole IP from 0 V at typical, slow and fast, about two CPU-hours each
stress: $(SETUP)
	@set -e; for corner in typ slow fast; do \
	  echo "make: stress at $$corner"; \
	  signoff sim benches/stress.toml stress --corner $$corner --out build/signoff/stress_$$corner; \
	done

# Behavioural loop, then with the phase detector and the pumps on transistors
behavioural: $(SETUP)
	$(PYTHON) benches/behavioural/settle.py

swaps: $(SETUP)
	signoff sim benches/behavioural/swaps.toml swap_pfd --corner typ
	signoff sim benches/behavioural/swaps.toml swap_pump --corner typ

# Ring core placement from the schematic's devices, and its wire estimate
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r layout/ring_placement.py

clean:
	rm -rf build
