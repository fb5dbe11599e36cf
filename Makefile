# RAPT build, checks and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/opamp_ab.toml
SETUP = build/.setup

.PHONY: all setup views update-views check-rings check-rules signoff crossings test lock clean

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
	cp build/blocks/opamp_ab.spice build/blocks/opamp_ab.lef views/

check-rings: views
	$(PYTHON) -m rapt.cli check-rings build/gds
	$(PYTHON) -m rapt.cli check-rings --block build/blocks

check-rules: views
	$(PYTHON) -m rapt.cli check-rules build/gds
	$(PYTHON) -m rapt.cli check-rules build/blocks

signoff: views check-rings check-rules
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Crossings study on the schematic, on the schematic with the routing estimate beside it, and on the
# extracted layout (never run by CI). signoff sim exits 1 when a row misses, which the study records;
# a run that can't finish leaves a figure out, and the table's writer refuses that.
STUDY_BENCHES = loop psrr swing load_step drive startup overload
STUDY_CORES ?= 4
crossings: views
	for config in crossings crossings_routed crossings_extracted; do \
		case $$config in crossings_extracted) netlist= ;; *) netlist=--schematic ;; esac; \
		$(SIGNOFF) sim signoff/$$config.toml $(STUDY_BENCHES) $$netlist -j $(STUDY_CORES) --out build/study/$$config; \
		status=$$?; [ $$status -le 1 ] || exit $$status; \
	done
	$(PYTHON) -m rapt.study.crossings --out doc/crossings_table.rst \
		schematic=build/study/crossings routed=build/study/crossings_routed extracted=build/study/crossings_extracted

# Build the views first, because the op-amp tests read its netlist
test: $(SETUP) views
	$(PYTHON) -m pytest -q

# Refresh the locked specification copy from the shared lock (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
