PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dawif.toml

.PHONY: deps test pair bench signoff layout picture clean

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# one bench at one corner, for example: make bench BENCH=ota_loop CORNER=slow_cold
CORNER ?= typical
bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pair: deps
	SIGNOFF=$(SIGNOFF) tclsh benches/pair_run.tcl typical build/pair

# not in CI: 8192 measured clocks, about 100 CPU minutes
long: deps
	PAIR_CLOCKS=8192 SIGNOFF=$(SIGNOFF) tclsh benches/pair_run.tcl typical build/long benches/pair_long.toml pair_long

# not in CI: -2 dBFS for 256 clocks, then -6 dBFS, measured after 64 clocks of settling
overload: deps
	PAIR_OVERLOAD_DBFS=-2 PAIR_OVERLOAD_CLOCKS=256 PAIR_LEVEL_DBFS=-6 SIGNOFF=$(SIGNOFF) tclsh benches/pair_run.tcl slow_cold build/overload benches/pair_long.toml pair_long

signoff: deps
	$(SIGNOFF) run $(CONFIG)

# Magic exits 0 after a script error, so the GDS is removed first and must exist after.
layout:
	rm -f build/layout/network.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/network.tcl </dev/null
	test -s build/layout/network.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/network.gds doc/network_layout.png

clean:
	rm -rf build
