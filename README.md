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

All figures below come from the schematic (every analog block as transistors, with estimated wire loads), run by `signoff sim signoff/dawif.toml BENCH --corner CORNER`.
No block is drawn yet, so no figure comes from an extracted layout, and the model is not built.
Corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, 85 C, high R and C), slow_cold (ss, 1.7 V, -40 C, low R and C), fast (ff, 1.9 V, -40 C, low R and C).

| Row | Limit | Figure | Worst corner | Bench |
|---|---|---|---|---|
| quadrature_typical | at most 2 deg | 0.013 deg | typical | pair |
| amplitude_typical | at most 1 dB | 0.007 dB | typical | pair |
| quadrature | at most 3 deg | 0.059 deg | slow | pair |
| amplitude | at most 1.5 dB | 0.33 dB | slow_cold | pair |
| pair_power | at most 4 mW | 0.99 mW | typical | pair |
| gain_mismatch, 20 seeds | at most 0.2 % | 0.119 % | slow_cold | trim |
| untrimmed_mismatch, 20 seeds | printed | 0.45 % | slow_cold | trim |
| ota_phase_margin | at least 55 deg | 64.0 deg | slow_cold | ota_loop |
| ota_margin_all | at least 45 deg | 64.0 deg | slow_cold | ota_loop |
| ota_gbw | at least 30 MHz | 189 MHz | slow | ota_loop |
| ota_cmfb_margin | at least 45 deg | 80.2 deg | fast | ota_cmfb |
| gmc_cmfb_margin | at least 45 deg | 63.7 deg | slow_cold | gmc_cmfb |
| comparator_delay | at most 4 ns | 0.62 ns | slow | comparator |
| startup_time, 1 us and 1 ms ramps | at most 20 us | 0.97 us | typical, 1 us ramp | startup |
| startup_bias | at least 1 uA | 9.5 uA | slow | startup |
| image_rejection, sndr, im3, model_agreement | | not built | | model |
| logic and flow rows | | not built | | decimator |

The pair bench gives these tones at each corner (amplitude over DAC full scale, phase of A cos(2 pi 165 kHz t + phase) with t = 0 at the start of the IF tone):

| Corner | I amplitude | Q amplitude | I phase | Q phase | Power |
|---|---|---|---|---|---|
| typical | -6.007 dBFS | -6.001 dBFS | 114.18 deg | 24.19 deg | 0.99 mW |
| slow | -6.078 dBFS | -6.079 dBFS | 110.43 deg | 20.49 deg | 0.90 mW |
| slow_cold | -6.330 dBFS | -6.321 dBFS | 116.54 deg | 26.59 deg | 1.00 mW |
| fast | -5.970 dBFS | -5.966 dBFS | 117.17 deg | 27.18 deg | 1.06 mW |

The applied tone is -6 dBFS, so Q lags I by 90 degrees as it must, and the pair's gain is within 0.33 dB of its design value at every corner.
Further block figures (gm-C I2/Gm ratio, linear range, comparator delay against overdrive) are listed in doc/blocks.md.

## Set-up and commands

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, the sky130A PDK under `PDK_ROOT`, `signoff`, Tcl and Python 3); each installs the Python packages that it needs:

```
make layout  # draws the input network into build/layout/network.gds (a few seconds)
make pair    # the whole pair at the typical corner, printing its figures (about 13 CPU minutes)
make test    # the known-answer tests of the measurement code
```

`make layout` comes first, because every bench that holds the network simulates its extraction.
`make bench BENCH=ota_loop CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off of the pair.
`make picture` redraws doc/network_layout.png, and two runs outside CI record the pair's limits: `make overload` (slow_cold, -2 dBFS stepped to -6 dBFS, about 21 CPU minutes) and `make long` (8192 measured clocks at typical, about 240 CPU minutes).

The project needs the `signoff` command, which runs every bench at every corner of signoff/dawif.toml and holds each figure to the specification.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of what is not met or not built yet, which CI prints.
CI (`.ci/run`) installs its Debian and Python packages, builds the layout, runs `make test`, then `signoff run` on each configuration in signoff/ (dawif.toml for the pair and network.toml for the drawn network), fails if any ends in SIGNOFF FAIL or ERROR, and prints signoff/pending.
A whole CI run took 7.1 to 7.3 minutes of wall time (36 to 37 CPU minutes) on 8 cores, of which the four pair runs took 5 to 7 CPU minutes each.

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
| benches/ | ngspice decks of the blocks, their shared fixtures (.inc), pair.tcl and front_end.tcl, and pair_long.toml for the runs outside CI |
| measure/ | numpy measurement of the pair, front-end and loop figures and of the extracted switch nodes |
| tests/ | pytest known-answer tests, with test inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the configurations (dawif.toml, network.toml), the locked limits and the pending list |
| doc/ | design review, block notes, design failures and the layout picture |
