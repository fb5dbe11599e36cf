# RAPT build, checks and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/opamp_ab.toml
SETUP = build/.setup

.PHONY: all setup views update-views check-rings check-rules signoff test lock clean

all: setup signoff

# Install the packages that rapt imports, and pytest
$(SETUP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

setup: $(SETUP)

views:
	$(PYTHON) -m rapt.cli build --out build

# Copy the rebuilt SPICE and LEF over the committed views, after a change that moves them
update-views: views
	rm -rf views/spice views/lef
	mkdir -p views
	cp -r build/spice build/lef views/
	cp build/blocks/opamp_ab.spice views/opamp_ab.spice

check-rings: views
	$(PYTHON) -m rapt.cli check-rings build/gds

check-rules: views
	$(PYTHON) -m rapt.cli check-rules build/gds

signoff: views check-rings check-rules
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Build the views first, because the op-amp tests read its netlist
test: $(SETUP) views
	$(PYTHON) -m pytest -q

# Refresh the locked specification copy from the shared lock (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
