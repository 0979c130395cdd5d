PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dawif.toml

.PHONY: deps test pair bench signoff clean

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# one bench at one corner, for example: make bench BENCH=ota_loop CORNER=slow_cold
CORNER ?= typical
bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pair: deps
	$(SIGNOFF) sim $(CONFIG) pair --corner typical

signoff: deps
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
