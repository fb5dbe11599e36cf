# RAPT build, checks and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/opamp_ab.toml
SETUP = build/.setup

.PHONY: all setup views check-rings signoff test lock clean

all: signoff

$(SETUP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

setup: $(SETUP)

views: $(SETUP)
	$(PYTHON) -m rapt.cli build --out build

check-rings: views
	$(PYTHON) -m rapt.cli check-rings build/gds

signoff: views check-rings
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: $(SETUP)
	$(PYTHON) -m pytest -q

# Refresh the locked specification copy from the shared lock (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
