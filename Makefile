# Fabric clock PLL

PYTHON ?= python3
SETUP := build/setup.stamp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test unit signoff loop behavioural clean

all: test

# Install what the benches and tests import
$(SETUP): requirements.txt scripts/setup.sh
	bash scripts/setup.sh
	mkdir -p build && touch $@

setup: $(SETUP)

test: $(SETUP) unit signoff

unit: $(SETUP)
	$(PYTHON) -m pytest -q

# Whole sign-off on every configuration, then the open items
signoff: $(SETUP)
	@set -e; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "make: open items in signoff/pending"; cat signoff/pending

# Typical transistor loop and its lock transient
loop: $(SETUP)
	signoff sim signoff/pll.toml loop --corner typ
	$(PYTHON) doc/plot_lock.py build/signoff/pll.sim.loop/spec/loop/typ/loop_result.json doc/lock_transient.png

behavioural: $(SETUP)
	$(PYTHON) benches/behavioural/settle.py

clean:
	rm -rf build
