# DAWIF

DAWIF is a quadrature pair of continuous-time sigma-delta modulators for the second IF of a car-radio receiver, in SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C).
It takes a 10.7 MHz IF and mixes it inside the loop to a 165 kHz near-zero IF.
A passive nMOS mixer sits at the first integrator's virtual ground, where the switches see almost no swing, so their on-resistance barely modulates.
Each path is a second-order loop with feedback to both integrators and a 1-bit NRZ DAC, clocked at 21.07 MHz.
The two bitstreams carry the wanted channel at +165 kHz of I+jQ, and a 5-bit ladder on the Q input resistor trims the I/Q gain in production.

```
 inp,inn ─┬─ ladder(16) ─ Rin_I ─ switches (lo2,lo4) ─┐ vgI   ┌──────┐ v1I ┌──────┐ v2I ┌──────┐
          │                                          ├──────┤ OTA  ├─────┤ gm-C ├─────┤ comp ├─┬─ outi
          │                      Rdac_I ─ DAC sw ────┘       └──────┘     └──┬───┘     └──┬───┘ │
          │                                                 DAC2 current ───┘   clk ──────┘     │
          └─ ladder(trim) ─ Rin_Q ─ switches (lo1,lo3) ─ ... same path ... ─────────────────────── outq
 lo1..lo4 ─ LO drivers        vrefp,vrefn ─ DAC        bias ─ every path
```

## Results

Every analog block is simulated as transistors. The input network is drawn (layout/network.tcl), and every bench that holds it (pair, trim, ota_loop, model) simulates its C-only extraction; the other blocks are schematics with estimated wire loads.
A real-number model of the pair (model/) runs in Verilator on parameters that the model bench simulates at each corner and seed, with the cocotb production trim (trim/) choosing each die's code on it. The sinc3 decimator (rtl/) has a self-checking bench, an Icarus reset test and a stock OpenROAD flow (flow/).
The figures below come from `signoff run signoff/dawif.toml` on this code, run by `.ci/run` in a fresh clone, with 20 seeds for the trim and 10 for the model bench at each corner, and from `signoff run signoff/network.toml`.
Corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, 85 C, high R and C), slow_cold (ss, 1.7 V, -40 C, low R and C), fast (ff, 1.9 V, -40 C, low R and C).

| Row | Limit | Figure | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| gain_mismatch, 20 seeds | at most 0.2 % | 0.155 % | slow_cold | extracted network | trim |
| untrimmed_mismatch, 20 seeds | printed | 0.37 % | | extracted network | trim |
| image_rejection, 10 seeds | at least 54 dB | 55.4 dB | slow | model | model |
| sndr | at least 56 dB | 61.5 dB | slow | model | model |
| im3 (stretch) | at least 70 dBc | 53.5 dBc, missed | slow_cold | model | model |
| model_agreement | at most 0.5 dB | 0.059 dB | slow_cold | model against extracted network | pair |
| quadrature_typical | at most 2 deg | 0.008 deg | typical | extracted network | pair |
| amplitude_typical | at most 1 dB | 0.009 dB | typical | extracted network | pair |
| quadrature | at most 3 deg | 0.11 deg | fast | extracted network | pair |
| amplitude | at most 1.5 dB | 0.35 dB | slow_cold | extracted network | pair |
| pair_power | at most 4 mW | 1.14 mW | typical | extracted network | pair |
| ota_phase_margin | at least 55 deg | 70.4 deg | slow_cold | extracted network | ota_loop |
| ota_margin_all | at least 45 deg | 70.4 deg | slow_cold | extracted network | ota_loop |
| ota_gbw | at least 30 MHz | 132 MHz | slow | extracted network | ota_loop |
| ota_cmfb_margin | at least 45 deg | 91.3 deg | fast | schematic | ota_cmfb |
| gmc_cmfb_margin | at least 45 deg | 76.6 deg | slow_cold | schematic | gmc_cmfb |
| comparator_delay | at most 4 ns | 0.62 ns | slow | schematic | comparator |
| startup_time, 1 us and 1 ms ramps | at most 20 us | 0.97 us | typical, 1 us ramp | schematic | startup |
| startup_bias | at least 1 uA | 9.5 uA | slow | schematic | startup |
| logic_failures, logic_words, logic_reset | 0, at least 64, 0 | 0, 296, 0 | | RTL in Icarus | logic |
| flow_violations | 0 | 0 | | routed decimator | flow |
| flow setup and hold slack, slow and fast, 5% derate | at least 0 ns | 12.84 and 0.740 ns slow, 13.81 and 0.163 ns fast | | routed decimator | flow |
| front_end_gain (project), 10 seeds | at most 0.2 % | 0.182 % | fast | extracted network | model |
| front_end_phase (project), 10 seeds | at most 0.03 deg | 0.084 deg, unmet | slow | extracted network | model |
| switch_node_match (project) | at most 0.1 fF | 0.0070 fF | every corner | layout | network.toml |
| lo_hand_over_match (project) | at most 0.05 fF | 0.037 fF | every corner | layout | network.toml |
| lo_opposite_match (project) | at most 0.05 fF | 0.001 fF | every corner | layout | network.toml |
| lo_total_match (project) | at most 0.2 fF | 0.074 fF | every corner | layout | network.toml |
| input_phase_match (project) | at most 0.01 deg | 0.0017 deg | slow | layout | network.toml |
| input_phase_code (project) | at most 0.02 deg | 0.0047 deg | fast | layout | network.toml |

The network itself has zero DRC errors (KLayout deck and Magic's full rules) and an LVS match, on 82556 um2.
Unmet rows stand in signoff/pending with their figures and reasons, and doc/datasheet.md gives the full table and the curves.
The Q trim ladder runs from bit 0 at the input to bit 4 next to Rin, and each bit's short branch carries a compensating capacitance, MIM units in common centroid with a drawn metal plate, so that its phase over codes 12 to 20 stays within 0.0047 degree on the extraction (D5).
Image rejection is met on every die: 55.4 dB at worst over 10 seeds at each corner (slow, seed 2, code 16), where the revision before the shielded LO tracks read 50.9 dB with 9 of 40 dice below 54 dB. The dice trimmed two or more codes from 16 read a mean of 57.9 dB and those at 16 57.1 dB. The reading behind it holds a seeded die within 0.002 % and 0.0018 degree of the same runs at a reltol of 1e-5 (five dice).
The model bench reads each die's front end with the LO running from a tone at the near-zero IF over a whole period, with the integrators held by a linear feedback onto the DAC resistors (design review R25). Its tone run keeps the default reltol with a truncation-error factor of 3: at the default factor of 7 the 10 ps LO-skew check read 0.0459 degree on the extracted network against 0.0379 for a pure delay, and now reads 0.0386 (`make front-end-check`). On the schematic network, whose switch nodes carry no wiring capacitance, the same check reads 0.0452 degree against 0.0384 at a reltol of 1e-5, a listed miss; the tolerances that hold it cost more time than the CI run has. With that reading the front end's own error without mismatch was traced to the LO tracks, which coupled three of the four phase hand-overs; they now run between grounded tracks, and the front end without mismatch reads 0.016 % and 0.0075 degree at typical where it read 0.10 % and 0.03 degree (D6).
front_end_gain is met (0.182 % at worst). front_end_phase is not: with mismatch the phase reads up to 0.084 degree, against 0.004 to 0.0075 degree without. It comes from the trim ladders' own mismatch: on slow seed 10, exchanging the mismatch of Q's ladder resistors and select switches with I's dummy ladder's moved -0.084 to +0.011 degree, and no other block moved it by more than 0.017 degree (doc/failures.md, Trim ladder).
`make image` runs the whole transistor pair with Q's LO 0.3 degree late against the model with the same error: 51.47 and 51.69 dB on transistors against 51.54 and 51.45 dB in the model at codes 16 and 20, within 0.23 dB (commit 36837d3; datasheet, Image rejection on transistors).
The stretch row im3 now takes the network's cubic term at the corner's temperature and supply (53.7 dBc at slow_cold, 68.3 at typical). The trim ladder's select switches set that term (`make linearity`), and it was read at 27 C and 1.8 V before, which gave 66.7 dBc at slow_cold.
One known-answer test of the model is a listed miss: read directly, 0.1 degree of LO error alone gives 61.7 and 60.8 dB against 61.2 +- 0.3 dB, because the ideal pair's own image leak of about -88 dB adds to it (``test_lo_error_direct_reading``, expected to fail). The other known answers take that leak out and pass.

The pair bench gives these tones at each corner (amplitude over DAC full scale, phase of A cos(2 pi 165 kHz t + phase) with t = 0 at the start of the IF tone):

| Corner | I amplitude | Q amplitude | I phase | Q phase | Power | Loop ratio | Peak v2, differential | Model I, Q amplitude |
|---|---|---|---|---|---|---|---|---|
| typical | -6.009 dBFS | -6.008 dBFS | 107.84 deg | 17.83 deg | 1.14 mW | 1.803 | 300 mV | -6.028, -6.020 dBFS |
| slow | -6.114 dBFS | -6.106 dBFS | 102.70 deg | 12.75 deg | 1.03 mW | 2.381 | 204 mV | -6.112, -6.103 dBFS |
| slow_cold | -6.344 dBFS | -6.354 dBFS | 110.82 deg | 20.82 deg | 1.15 mW | 1.281 | 603 mV | -6.305, -6.301 dBFS |
| fast | -5.956 dBFS | -5.953 dBFS | 111.87 deg | 21.98 deg | 1.23 mW | 1.303 | 530 mV | -5.986, -5.987 dBFS |

The applied tone is -6 dBFS, so Q lags I by 90 degrees as it must, and the pair's gain is within 0.36 dB of its design value at every corner.
Both paths lag about 3.8 degrees more than with the first ladder, because the compensating capacitors about double the ladders' own delay, which I and Q share.
The loop ratio I2/(Gm x v1 step) follows Rdac x C1 over the corners. DAC2's reference resistor went from six units of the degeneration to five, so that the ratio sits near 1.8 at typical, inside the range that the model's k2 sweep found best (doc/datasheet.md).

## Set-up and commands

The machine must have ngspice 45, the sky130A PDK under `PDK_ROOT`, the OpenROAD flow scripts under `FLOW_HOME`, Verilator 5.036 or newer, Icarus Verilog, Magic, Netgen, KLayout, `signoff`, Tcl and Python 3. Each make target installs the Python packages that it needs (numpy, pytest, cocotb and matplotlib).

```
make layout  # draws the input network into build/layout/network.gds (a few seconds)
make model   # builds the pair model and its cocotb simulator into build/model (about 1 minute)
make test    # the known-answer tests of the measurement code, the model, the trim and the decimator
make pair    # the whole pair at the typical corner, with the model on the same stimulus (7 to 10 CPU minutes in the CI run)
make trim    # the cocotb production trim on the model's nominal parameters
```

Every target that runs a bench holding the network (the benches pair, trim, model, ota_loop and network_phase) runs `make layout` first, because those benches simulate its extraction, and `make test` builds the model first.
`make bench BENCH=ota_loop CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off of the pair.
Runs outside CI record the pair's limits and the datasheet's curves: `make overload` (slow_cold, -2 dBFS stepped to -6 dBFS, about 21 CPU minutes), `make long` (8192 measured clocks at typical, about 160 CPU minutes), `make sweep-level` (SNDR against input level at each corner), `make sweep-k2` (SNDR against k2 over the Rdac·C1 range), `make record-comparator` (comparator delay against overdrive), `make record-phase` (the network's input phase against trim code at each corner), `make linearity` (the network's cubic term at code 16 with its switches drawn, linear or twice as wide, at each corner), `make record-dynamic` (the network's I/Q gain and phase against trim code with the LO running, at each corner, about 12 minutes), `make front-end-check` (the known answers of the front end's LO-running reading on the extracted and schematic network, about 75 CPU minutes), `make crossed` (each block's shortest bench at five crossings of the corners' ranges, doc/datasheet.md), `make image` (the whole pair with Q's LO 0.3 degree late at codes 16 and 20 against the model, four runs of about 33 CPU minutes at once, doc/results/image_rejection.csv) and `make plots` (the PNGs in doc/).
`make picture` redraws doc/network_layout.png.

The project needs the `signoff` command, which runs every bench at every corner of signoff/dawif.toml and holds each figure to the specification.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of what is not met or not built yet, which CI prints.
CI (`.ci/run`) installs its Debian and Python packages, builds the layout and the model, runs `make test` beside `signoff run` on each configuration in signoff/ (dawif.toml for the pair and network.toml for the drawn network), fails if the tests fail or a configuration ends in SIGNOFF FAIL or ERROR, and prints signoff/pending.
A whole CI run took 33.5 minutes of wall time on 8 cores in a fresh clone of commit b2b5f7c with an empty HOME and a copy of the shared folder beside it, on an otherwise idle machine, over the 30-minute aim. signoff/dawif.toml ends SIGNOFF OPEN and signoff/network.toml SIGNOFF PASS, both exit 0, and 403 tests pass with 1 listed miss. Its figures are those of the run of commit b8ea714, whose decks were the same and which took 37.6 minutes. The machine ran slower than in earlier runs: the front-end deck of fast seed 7 from the 27-minute run of commit f4f0b4d, rerun alone after each of these runs, took 39 to 40 s for its rests against 24 s in that run, and in the run of b8ea714 the rests and test runs, which this revision leaves as they were, took 18 % and 27 % longer than in the run of commit e4f1a68 an hour and a half before. That run, with the tone run at a reltol of 1e-4, took 31.3 minutes; the tone run at trtol 3 took 12 % less time than at 1e-4 on the slower machine. At the speed of the f4f0b4d run this revision would take about 28 to 29 minutes (an estimate from the runs' times, not a measured run).
The sign-off of the pair took 29 minutes of spec and 3.4 of planted faults in the run of b2b5f7c. Its 80 trim runs take under a minute, and its 44 model-bench runs come next, in the order of the specification's rows. A model-bench run took 2.8 to 5.8 minutes of wall time and 2.5 to 4.2 CPU minutes of ngspice, most of it the front end's two LO-running transients of 145 clocks. The four pair runs start only after them and took 8.0 to 9.4 minutes each.
The run before the LO-running reading took 22 minutes and 131 CPU minutes.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | 10.7 MHz IF, 0.6 V common mode, 1.0 Vpp differential full scale |
| lo1, lo2, lo3, lo4 | input | 25% LO phases at 10.535 MHz in time order, each edge on a clock edge |
| clk | input | 21.07 MHz, the comparators decide on the rising edge |
| vrefp, vrefn | input | DAC references, 1.0 V and 0.2 V, decoupled inside |
| trim4..trim0 | input | static Q gain code, 16 nominal, 0.1% a step |
| outi, outq | output | 1-bit streams, high for a positive decision |

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: network, lo_driver, ota, integrator, gmc, comparator, dac, bias, path, dawif |
| layout/ | network.tcl, the Magic script that draws the network, and picture.py, which draws its PNG |
| model/ | the real-number model of the pair (dawif_model.sv), its stand-alone run (dawif_run.sv) and its nominal parameters |
| rtl/, tb/ | the sinc3 decimator, its self-checking bench and its Icarus reset test |
| flow/ | the decimator's OpenROAD configuration, constraints and timing scripts |
| trim/ | the cocotb production trim on the model, with its measurement code |
| benches/ | ngspice decks of the blocks, their shared fixtures (.inc), the command benches (pair, model, logic, flow), the sweeps, and the configurations of the runs outside CI (pair_long, crossed, crossed_network, network_linearity, network_dynamic, image) |
| measure/ | numpy measurement of the pair, front-end, loop and spectrum figures, the model's parameter files, and the extracted switch nodes |
| tests/ | pytest known-answer tests, with test inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the configurations (dawif.toml, network.toml), the locked limits and the pending list |
| doc/ | datasheet, design review, block notes, design failures, plots and their recorded results (doc/results) |
