PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dawif.toml

.PHONY: deps test model trim pair long overload bench signoff layout picture clean sweep-level sweep-k2 record-comparator record-phase plots crossed linearity record-dynamic front-end-check image

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps model
	$(PYTHON) -m pytest -q tests

# The pair model as a stand-alone Verilator binary, and its cocotb simulator for the trim.
MODEL_SOURCES := model/dawif_model.sv model/dawif_run.sv
model: deps build/model/dawif_run build/model/trim/.built

build/model/dawif_run: $(MODEL_SOURCES)
	rm -rf build/model/obj
	mkdir -p build/model
	verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Mdir build/model/obj --top-module dawif_run -o dawif_run $(MODEL_SOURCES) >build/model.log 2>&1 || (cat build/model.log; exit 1)
	cp build/model/obj/dawif_run $@

build/model/trim/.built: model/dawif_model.sv trim/trim_harness.sv
	$(PYTHON) -m trim.build build/model/trim
	touch $@

trim: model
	$(PYTHON) -m trim.run --build build/model/trim --params model/nominal.params

# one bench at one corner, for example: make bench BENCH=ota_loop CORNER=slow_cold
CORNER ?= typical
bench: deps layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pair: deps model layout
	SIGNOFF=$(SIGNOFF) tclsh benches/pair_run.tcl typical build/pair

# not in CI: 8192 measured clocks, about 160 CPU minutes
long: deps model layout
	PAIR_CLOCKS=8192 SIGNOFF=$(SIGNOFF) tclsh benches/pair_run.tcl typical build/long benches/pair_long.toml pair_long

# not in CI: -2 dBFS for 256 clocks, then -6 dBFS, measured after 64 clocks of settling
overload: deps model layout
	PAIR_OVERLOAD_DBFS=-2 PAIR_OVERLOAD_CLOCKS=256 PAIR_LEVEL_DBFS=-6 SIGNOFF=$(SIGNOFF) tclsh benches/pair_run.tcl slow_cold build/overload benches/pair_long.toml pair_long

# not in CI: each block's shortest bench once at the crossings of the corners' ranges
CROSSINGS := slow_cold_rc_high,slow_hot_rc_low,fast_hot_low_supply,fast_hot_rc_high,fast_cold_rc_high
crossed: deps model layout
	$(SIGNOFF) sim benches/crossed.toml ota_loop ota_cmfb gmc_cmfb gmc comparator startup model --corner $(CROSSINGS) --samples 0 --out build/crossed/blocks
	$(SIGNOFF) sim benches/crossed.toml trim --corner $(CROSSINGS) --samples 4 --out build/crossed/trim
	$(SIGNOFF) sim benches/crossed_network.toml network_phase --corner $(CROSSINGS) --out build/crossed/network

signoff: deps layout
	$(SIGNOFF) run $(CONFIG)

# Magic exits 0 after a script error, so the GDS is removed first and must exist after.
layout:
	rm -f build/layout/network.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/network.tcl </dev/null
	test -s build/layout/network.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/network.gds doc/network_layout.png

# not in CI: the input network's cubic term at code 16 at each corner, drawn and with its switches made linear or twice as wide
linearity: deps layout
	$(SIGNOFF) sim benches/network_linearity.toml network_linearity --corner typical,slow,slow_cold,fast -j 1 --out build/linearity

# not in CI: known answers of the front end's LO-running reading at typical without mismatch,
# Q's input resistor 0.1% longer, Q's LO 10 ps late and all four LO phases 10 ps late, each read
# again one period later and over two periods, with Q's LO 0.3 degree late as in make image,
# with feedback gains of 2 and 8, and at twice the IF offset, on the extracted network and on
# the schematic. About 40 CPU minutes a netlist on 8 cores. The figures are recorded whatever
# the known answers read, and a miss then fails the target.
front-end-check: deps layout
	rm -rf build/front_end_check
	status=0; \
	for netlist in extracted schematic; do \
		flag=$$([ $$netlist = schematic ] && echo --schematic); \
		$(SIGNOFF) sim benches/front_end_check.toml front_end_check --corner typical -j 1 $$flag \
			--out build/front_end_check/$$netlist >build/front_end_check.$$netlist.log 2>&1 || status=1; \
		test -s build/front_end_check/$$netlist/spec/front_end_check/typical/front_end_check.csv \
			|| { cat build/front_end_check.$$netlist.log; exit 1; }; \
	done; \
	commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- || commit="$$commit with local changes"; \
	{ echo "# make front-end-check at commit $$commit: typical, no mismatch, extracted and schematic network"; \
		echo "netlist,$$(head -1 build/front_end_check/extracted/spec/front_end_check/typical/front_end_check.csv)"; \
		for netlist in extracted schematic; do \
			tail -n +2 build/front_end_check/$$netlist/spec/front_end_check/typical/front_end_check.csv | sed "s/^/$$netlist,/"; \
		done; } >doc/results/front_end_check.csv; \
	grep -h "^MISS" build/front_end_check/*/spec/front_end_check/typical/command.log || true; \
	exit $$status

# not in CI: the drawn network's I/Q gain and phase against trim code with the LO running,
# codes 12 to 20 (NETWORK_DYNAMIC_CODES=all for every code), four codes at a time
record-dynamic: deps layout
	rm -rf build/sweeps/network_dynamic
	mkdir -p build/sweeps/network_dynamic
	for corner in typical slow slow_cold fast; do \
		$(SIGNOFF) sim benches/network_dynamic.toml network_dynamic --corner $$corner -j 1 \
			--out build/sweeps/network_dynamic/$$corner \
			>build/sweeps/network_dynamic/$$corner.log 2>&1 || { cat build/sweeps/network_dynamic/$$corner.log; exit 1; }; \
	done

# not in CI: the transistor pair with Q's LO 0.3 degree late at codes 16 and 20, against the
# model on its own bench's parameters, four ngspice runs of about 33 CPU minutes at once.
# signoff's status also counts the configuration's rows, so the recorded figures decide.
image: deps model layout
	rm -rf build/image
	mkdir -p build/image
	$(SIGNOFF) sim benches/image.toml image --corner typical -j 1 --out build/image/run >build/image/run.log 2>&1; \
	commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- || commit="$$commit with local changes"; \
	$(PYTHON) -m measure.image record build/image/run/spec/image/typical/command.log \
		--output doc/results/image_rejection.csv --run "commit $$commit" || { cat build/image/run.log; exit 1; }

# not in CI: model sweeps and the datasheet's plots. MODEL_PARAMS=FOLDER reuses its
# CORNER.params files, where sweep-level would otherwise run the model bench at each corner.
SWEEP_CORNERS ?= typical slow slow_cold fast
SWEEP_PARAMS = $(or $(MODEL_PARAMS),build/sweeps/params)

sweep-level: deps model layout
	SIGNOFF=$(SIGNOFF) SWEEP_CORNERS="$(SWEEP_CORNERS)" tclsh benches/sweep_level.tcl

sweep-k2: deps model
	tclsh benches/sweep_k2.tcl

record-comparator: deps
	rm -rf build/sweeps/comparator
	mkdir -p build/sweeps/comparator
	for corner in typical slow slow_cold fast; do \
		$(SIGNOFF) sim $(CONFIG) comparator --corner $$corner -j 1 --out build/sweeps/comparator/$$corner \
			>build/sweeps/comparator/$$corner.log 2>&1 || { cat build/sweeps/comparator/$$corner.log; exit 1; }; \
	done
	$(PYTHON) doc/plots.py record-comparator build/sweeps/comparator --output doc/results/comparator_delay.csv

# not in CI: the drawn network's input phase at each trim code. signoff exits 1 whenever a row
# misses, and the curve is recorded all the same, so the figures that plots.py reads decide the status.
record-phase: deps layout
	rm -rf build/sweeps/network_phase
	mkdir -p build/sweeps/network_phase
	for corner in typical slow slow_cold fast; do \
		$(SIGNOFF) sim signoff/network.toml network_phase --corner $$corner -j 1 --out build/sweeps/network_phase/$$corner \
			>build/sweeps/network_phase/$$corner.log 2>&1; \
	done; \
	commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- || commit="$$commit with local changes"; \
	$(PYTHON) doc/plots.py record-phase build/sweeps/network_phase --output doc/results/network_phase.csv \
		--run "commit $$commit" || { cat build/sweeps/network_phase/*.log; exit 1; }

plots: deps model
	mkdir -p build/sweeps
	build/model/dawif_run +params=$(SWEEP_PARAMS)/slow.params +trim=16 +clocks=32768 +settle=1024 \
		+bits=build/sweeps/spectrum.bits +tone_hz=10.7e6 +level_dbfs=-6 >build/sweeps/spectrum.log
	$(PYTHON) doc/plots.py draw --bits build/sweeps/spectrum.bits

clean:
	rm -rf build
