# DAWIF datasheet

DAWIF is a quadrature pair of second-order continuous-time sigma-delta modulators for the second IF of a car-radio receiver, in SKY130 at 1.8 V.
It takes a 10.7 MHz IF and mixes it inside the loop to a 165 kHz near-zero IF, with a passive nMOS mixer at each first integrator's virtual ground.
The two 1-bit streams, I and Q, carry the wanted channel at +165 kHz of I+jQ and the image at -165 kHz.
A 5-bit ladder on the Q input resistor trims the I/Q gain in production, and a sinc3 decimator turns each stream into 14-bit words at 1.317 MHz.

```
 inp,inn ─┬─ ladder(16) ─ Rin_I ─ switches (lo2,lo4) ─┐ vgI   ┌──────┐ v1I ┌──────┐ v2I ┌──────┐
          │                                          ├──────┤ OTA  ├─────┤ gm-C ├─────┤ comp ├─┬─ outi ─┐
          │                      Rdac_I ─ DAC sw ────┘       └──────┘     └──┬───┘     └──┬───┘ │        ├─ dawif_decimator ─ data_i, data_q, valid
          │                                                 DAC2 current ───┘   clk ──────┘     │        │
          └─ ladder(trim) ─ Rin_Q ─ switches (lo1,lo3) ─ ... same path ... ─────────────────────── outq ─┘
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | 10.7 MHz IF, 0.6 V common mode, 1.0 Vpp differential full scale (0 dBFS) |
| lo1, lo2, lo3, lo4 | input | 25% LO phases at 10.535 MHz in time order with each edge on a clock edge, lo2 and lo4 for I and lo1 and lo3 for Q |
| clk | input | 21.07 MHz, the comparators deciding on the rising edge |
| vrefp, vrefn | input | DAC references, 1.0 V and 0.2 V, decoupled inside |
| trim4..trim0 | input | static Q gain code, 16 nominal, 0.1% of gain a step |
| outi, outq | output | 1-bit streams, high for a positive decision, settled by the falling edge of clk |

| Decimator pin | Direction | Function |
|---|---|---|
| clk | input | the modulator clock |
| rst_n | input | synchronous reset, active low |
| bit_i, bit_q | input | outi and outq, taken on the falling edge of clk |
| data_i[13:0], data_q[13:0] | output | sinc3 words, two's complement, full scale +-4096 |
| valid | output | one-clock strobe at clk/16 |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Clock | 21.07 MHz, 100 ps edges through 50 ohm in the benches |
| Input band | 65 to 265 kHz of I+jQ, oversampling ratio 39.8 per path |
| References | 1.0 V and 0.2 V through 20 ohm |
| Production trim | LO static, a DC input of 0.12 V differential with a 5 mV sine dither at 5.14 kHz, straight and crossed switches, all 32 codes over 8192 clocks and the best three again over 65536, triangular windows, the code read at 27 C and 1.8 V |

## Results

Every figure below comes from `signoff run signoff/dawif.toml` (the CI configuration), run by `.ci/run` in a fresh clone of the code of this datasheet, and from `signoff run signoff/network.toml` in the same run for the layout rows.
Seeded rows take the worst of their seeds (20 for the trim, 10 for the model bench) at each of the four corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, 85 C, high R and C), slow_cold (ss, 1.7 V, -40 C, low R and C) and fast (ff, 1.9 V, -40 C, low R and C).
The input network is simulated as its C-only extraction wherever a bench holds it, and the other blocks are schematics with estimated wire loads. The model's figures come from parameters that the model bench simulated at the same corner and seed.

| Row | Limit | Figure | Where | Source | Bench | Status |
|---|---|---|---|---|---|---|
| gain_mismatch, static, at the code chosen at 27 C | at most 0.2 % | 0.155 % | slow_cold, seed 5 | extracted network | trim | met |
| untrimmed_mismatch | printed | 0.373 % | | extracted network | trim | stretch |
| image_rejection after trim, 0.1 degree LO error | at least 54 dB | 55.4 dB | slow, seed 2 | model | model | met |
| sndr at -6 dBFS, 65 to 265 kHz | at least 56 dB | 61.5 dB | slow | model | model | met |
| im3, two -12 dBFS tones | at least 70 dBc | 53.5 dBc (69.8 at typical) | slow_cold | model | model | stretch, missed |
| ota_phase_margin | at least 55 deg | 70.4 deg | slow_cold | extracted network | ota_loop | met |
| comparator_delay at 10 mV | at most 4 ns | 0.62 ns | slow | schematic | comparator | met |
| pair_power | at most 4 mW | 1.14 mW | typical | extracted network | pair | met |
| quadrature_typical | at most 2 deg | 0.008 deg | typical | extracted network | pair | met |
| amplitude_typical | at most 1 dB | 0.009 dB | typical | extracted network | pair | met |
| quadrature | at most 3 deg | 0.11 deg | fast | extracted network | pair | met |
| amplitude | at most 1.5 dB | 0.35 dB | slow_cold | extracted network | pair | met |
| model_agreement | at most 0.5 dB | 0.059 dB | slow_cold | model against extracted network | pair | met |
| ota_margin_all | at least 45 deg | 70.4 deg | slow_cold | extracted network | ota_loop | met |
| ota_gbw | at least 30 MHz | 132 MHz | slow | extracted network | ota_loop | met |
| ota_cmfb_margin | at least 45 deg | 91.3 deg | fast | schematic | ota_cmfb | met |
| gmc_cmfb_margin | at least 45 deg | 76.6 deg | slow_cold | schematic | gmc_cmfb | met |
| startup_time, 1 us and 1 ms ramps | at most 20 us | 0.97 us | typical, 1 us ramp | schematic | startup | met |
| startup_bias | at least 1 uA | 9.5 uA | slow, 1 us ramp | schematic | startup | met |
| logic_failures | 0 | 0 | | RTL, Icarus | logic | met |
| logic_words | at least 64 | 296 | | RTL, Icarus | logic | met |
| logic_reset | 0 | 0 | | RTL, Icarus | logic | met |
| flow_violations | 0 | 0 | | routed decimator | flow | met |
| flow setup slack, slow and fast, 5% derate | at least 0 ns | 12.84 ns, 13.81 ns | | routed decimator | flow | met |
| flow hold slack, slow and fast, 5% derate | at least 0 ns | 0.740 ns, 0.163 ns | | routed decimator | flow | met |
| front_end_gain (project) | at most 0.2 % | 0.182 % | fast, seed 7 | extracted network | model | met |
| front_end_phase (project) | at most 0.03 deg | 0.084 deg | slow, seed 10 | extracted network | model | unmet, pending |
| gmc_i2_over_gm (project) | printed | 149 to 155 mV | every corner | schematic | gmc | stretch |
| gmc_output_range (project) | printed | 600 to 900 mV | every corner | schematic | gmc | stretch |
| switch_node_match (project) | at most 0.1 fF | 0.0070 fF | every corner | layout | network.toml | met |
| lo_hand_over_match (project) | at most 0.05 fF | 0.037 fF | every corner | layout | network.toml | met |
| lo_opposite_match (project) | at most 0.05 fF | 0.001 fF | every corner | layout | network.toml | met |
| lo_total_match (project) | at most 0.2 fF | 0.074 fF | every corner | layout | network.toml | met |
| input_phase_match (project) | at most 0.01 deg | 0.0017 deg | slow | layout | network.toml | met |
| input_phase_code (project) | at most 0.02 deg | 0.0047 deg | fast | layout | network.toml | met |

The network has zero DRC errors (KLayout's deck and Magic's full rules) and an LVS match on 82556 um2.
The planted faults are caught: the nulling resistor drawn ten times too long by ota_phase_margin at slow_cold, DAC2's reference resistor drawn at 0.35 um by sndr at slow, a third comb with a differential delay of two words by logic_failures, and a switch-node jog moved by 1 um by switch_node_match.
The trim bench's code steps run from 0.044 to 0.151% over its 20 seeds at the four corners. A negative smallest step would be acceptable as long as gain_mismatch holds, because the production trim searches every code, and none was read.

## Trim ladder and image rejection

The Q ladder runs from bit 0 at the input to bit 4 next to Rin, so that the large steps have the least capacitance behind them.
Each bit's short branch carries a capacitance that delays the current by what the long branch's extra resistance adds: two MIM units of 7.6 to 25.3 fF, drawn in common centroid with the other ladder of the same side, and a metal-2 plate between grounded sheets that adds about as much again.
The plate holds over the corners as the ladder's own tracks do, and the MIM moves as the devices do, so the phase holds at every corner. The I dummy ladder carries the same capacitors at code 16.
On the C-only extraction Q's phase against I's moves at most 0.0047 degree over codes 12 to 20 and 0.0085 degree over all 32 codes (`make record-phase`, curve below).
The ladder's phase with the LO running is not held as well. A transient of the extracted network with the LO running and the virtual grounds held (`make record-dynamic`, resolving about 0.001 degree) reads 0.030, 0.038, 0.029 and 0.018 degree over codes 12 to 20 at typical, slow, slow_cold and fast, and 0.009 to 0.025 degree at codes 14 and 18, where most dice trim. Every bit that is set adds lag whatever its weight (bit 0 0.006 to 0.012 degree, bit 1 0.009 to 0.020, bit 2 0.013 to 0.029 over the corners), so the lag follows the swap of branches, which the static bench does not see, and not the resistance that a bit adds. The same run reads Q's gain with the LO running 0.012 to 0.036% above the static table's steps over codes 12 to 20 at typical (0.029% at code 14, 0.036% at code 20), a part of the gain with the LO running that the static trim cannot see.

Image rejection is met on every die. The model bench reads, over 10 seeds at each corner (the clean-clone CI runs of commits b8ea714 and b2b5f7c, which read the same, 0.1 degree LO error in the worse direction):

| Corner | Worst image rejection | Below 54 dB | Dice at 16, mean | Dice two or more codes away, mean | front_end_gain, worst | front_end_phase, worst | Without mismatch: image, gain, phase |
|---|---|---|---|---|---|---|---|
| typical | 55.7 dB (seed 6, code 15) | 0 of 10 | 56.6 dB (1) | 57.7 dB (4) | 0.175 % (seed 7) | 0.063 deg (seed 2) | 60.9 dB, 0.016 %, +0.0075 deg |
| slow | 55.4 dB (seed 2, code 16) | 0 of 10 | 55.4 dB (1) | 57.7 dB (4) | 0.159 % (seed 7) | 0.084 deg (seed 10) | 61.1 dB, 0.023 %, +0.0055 deg |
| slow_cold | 56.3 dB (seed 6, code 15) | 0 of 10 | 58.1 dB (2) | 57.9 dB (4) | 0.155 % (seed 5) | 0.067 deg (seed 10) | 61.0 dB, 0.015 %, +0.0041 deg |
| fast | 56.6 dB (seed 6, code 15) | 0 of 10 | 57.4 dB (1) | 58.5 dB (4) | 0.182 % (seed 7) | 0.049 deg (seed 2) | 61.1 dB, 0.010 %, +0.0074 deg |

Every die at the worst corner, slow, in the same run (static mismatch at 27 C and 1.8 V from the search, gain and phase with the LO running at the corner, both at the trimmed code):

| Seed | Code | Static mismatch | front_end_gain | front_end_phase | Image rejection |
|---|---|---|---|---|---|
| none | 16 | 0.000 % | 0.023 % | 0.005 deg | 61.1 dB |
| 1 | 15 | 0.005 % | 0.008 % | 0.070 deg | 57.2 dB |
| 2 | 16 | 0.055 % | 0.098 % | 0.079 deg | 55.4 dB |
| 3 | 14 | 0.012 % | 0.080 % | 0.020 deg | 58.2 dB |
| 4 | 15 | 0.038 % | 0.086 % | 0.045 deg | 56.0 dB |
| 5 | 17 | 0.054 % | 0.119 % | 0.013 deg | 59.5 dB |
| 6 | 15 | 0.009 % | 0.096 % | 0.039 deg | 55.8 dB |
| 7 | 13 | 0.039 % | 0.159 % | 0.027 deg | 56.6 dB |
| 8 | 18 | 0.092 % | 0.051 % | 0.022 deg | 59.3 dB |
| 9 | 17 | 0.010 % | 0.099 % | 0.003 deg | 58.1 dB |
| 10 | 18 | 0.047 % | 0.025 % | 0.084 deg | 56.6 dB |

- Over all 40 dice, the 16 trimmed two or more codes from 16 read a mean of 57.9 dB and the 5 at code 16 57.1 dB, so the ladder's code does not cost image rejection.
- front_end_phase stays above 0.03 degree on 15 of 40 dice, while without mismatch it reads 0.004 to 0.0075 degree. That part comes with the trim ladders' own mismatch (block notes, Front end with the LO running). The image figure holds it all the same.
- The revision before, with the unshielded LO tracks and the open-loop front-end bench, read 50.9 dB at worst with 9 dice below 54 dB.
- The reading behind these figures holds a seeded die within 0.002 % and 0.0018 degree of the same runs at a reltol of 1e-5 (five dice, scratch runs). The run of commit f4f0b4d, whose tone run read at the default trtol of 7, gave the same worst figure, 55.4 dB at slow seed 2, and 0.179 % and 0.084 degree.

### Front-end reading

The model bench reads each die's I/Q gain and phase with the LO running from a tone fs/128 above the LO, the near-zero IF, fitted over one whole period of the offset, with a bench-only linear feedback from v1 onto the DAC resistors in place of the comparators and DACs, and a second run that drives the same offset onto the DAC resistors as each path's scale (block notes, Front end with the LO running).
`make front-end-check` gives its known answers at typical without mismatch, on the extracted and on the schematic network. Each check reads the CI window (16 clocks of settling, then 128), the same window a period later, and both periods together. The figures are from doc/results/front_end_check.csv, commit cde19d8, whose tone run reads at the default reltol of 1e-3 with a truncation-error factor (trtol) of 3 and its test run at the defaults, as in CI.

| Check | Expected | Extracted, CI window | Schematic, CI window | Moved a period or doubled |
|---|---|---|---|---|
| none (the reading itself) | | 0.0156 %, +0.0075 deg | -0.0023 %, -0.0017 deg | schematic a period later: 0.0001 %, 0.0000 deg |
| Q's Rin 0.1 % longer, change of gain | -0.10 +- 0.02 % | -0.0828 % | -0.0834 % | the same within 0.00001 % |
| Q's LO 10 ps late, change of phase | 0.0379 +- 0.005 deg | 0.0386 deg | 0.0452 deg, a miss | the same within 0.0001 deg |
| all four LO phases 10 ps late | 0 +- 0.005 deg | 0.0000 deg | 0.0000 deg | 0.0000 deg |
| Q's LO 0.3 degree late (make image's delay) | 0.300 deg for a pure delay | 0.3174 deg | 0.3075 deg | the same within 0.0001 deg |
| feedback gain 2 and 8 in place of 4, a period later | the same | -0.0035 and +0.0020 deg, +0.0005 and -0.0017 % | 0.0000 deg, -0.0002 and 0.0000 % | |
| offset fs/64 in place of fs/128 | the same | +0.0375 %, -0.0090 deg | +0.0013 %, +0.0014 deg | fs/64 over three of its periods: within 0.0004 % |

- On the extracted network, the one that CI reads, every known answer reads within its resolution. On the schematic network the 10 ps check reads 0.0452 degree, a miss, where the same deck reads 0.0384 degree at a reltol of 1e-5 and 0.0406 at 1e-4 in the tone run. The schematic's switch nodes carry no wiring capacitance, and the tone run's error there stays larger than on the drawn network at every tolerance that CI can afford; the miss stands (`make front-end-check` fails on it).
- The same checks at the default trtol of 7 (commit 0e79de1) read the 10 ps delay as 0.0459 degree on the extracted network, a miss, and the 0.3-degree delay as 0.3196. That was the tolerance's error, not the layout's (doc/failures.md, Front-end bench): at a reltol of 1e-5 the extracted network reads 0.0380 degree. Over five seeded dice (slow seeds 2 and 10, typical, slow_cold and fast seed 7) the CI reading lies within 0.002 % and 0.0018 degree of the same runs at 1e-5.
- The schematic network, which is I/Q symmetric, reads 0.0001 % and 0.0000 degree a period after the CI window, so the CI window's 16 clocks of settling leave about 0.0025 % and 0.0017 degree, and its feedback gain does not matter. On the extracted network the phase moves by 0.0054 degree between feedback gains of 2 and 8, which stands as the reading's own spread. With a gain of 2 the CI window is not yet settled (0.019 degree), so that check is read a period later.
- Q's Rin 0.1 % longer moves its static mismatch by 0.089 % and its gain with the LO running by 0.083 %, on both netlists.
- At fs/64 the drawn network reads 0.038 % more gain than at the IF, because the Rdac arrays couple I to Q by 34 fF between inner nodes, in proportion to the frequency. CI therefore reads at fs/128.

### Image rejection on transistors

`make image` (benches/image.tcl) checks the model's image figure against the whole pair on the extracted network, at typical without mismatch.
Q's LO sources lo1 and lo3 start 79.13 ps late, 0.3001 degree of the LO period, which lifts the image near -51 dB, well above a 2048-clock record's noise.
Each case is a record of the 10.700 MHz tone and one of the 10.370 MHz tone, both at -6 dBFS, each 2048 measured clocks after 128, and image rejection comes from I+jQ of the two records with the model bench's own estimator.
Code 20 runs on a copy of the netlist whose Q Rin devices are 0.995271 times as long, so that the model bench's code search reads the same static I/Q mismatch at code 20 as the drawn netlist at code 16 (0.0000 % against -0.3999 % unscaled).
The model runs 2^17 clocks with `+lo_error_deg=0.300093` and the code held, on parameters that its own bench's blocks and front end simulated at the same code and on the same netlist.
The figures are from doc/results/image_rejection.csv, commit 36837d3, whose front-end reading is CI's (tone run at trtol 3, 16 clocks of settling).

| Code | Q's Rin | Front end: gain, phase | Transistors | Model | Model less transistors | Quadrature error: transistors, model |
|---|---|---|---|---|---|---|
| 16 | drawn | 0.016 %, +0.007 deg | 51.47 dB | 51.54 dB | +0.08 dB | -0.346, -0.302 deg |
| 20 | 0.995271 of its length | 0.034 %, +0.012 deg | 51.69 dB | 51.45 dB | -0.23 dB | -0.351, -0.307 deg |

- Model and transistors agree within 1 dB at both codes. The four transistor runs took about 35 CPU minutes each (69.2 and 70.7 a code), with scratch simulations running beside them; the whole target took 145.5 CPU minutes and 48.2 minutes of wall time. The run of commit 0e79de1, with the tone run at trtol 7, read the same transistor figures and 51.60 and 51.46 dB in the model.
- The model's positive LO error moves Q's windows later, as the deck's delay does, and the bench fails unless both wanted records read a quadrature error of one sign.
- The transistors still turn the delay into about 0.04 degree more quadrature error than the model. The front end's reading turns it into 1.058 times its phase on the drawn network (Front-end reading above), which the model does not carry, and that accounts for 0.017 degree of it.
- On the revision before, with the unshielded LO tracks and the open-loop front-end reading, the same target read 50.82 and 50.56 dB on the transistors against 52.90 and 52.65 dB in the model, 2.1 dB apart (failures, Pair model).

## Crossed corners

Each block's shortest bench ran once at five crossings of the operating ranges that no locked corner holds, through `make crossed` (benches/crossed.toml and benches/crossed_network.toml) on the code of this datasheet.
The crossings put slow transistors cold against high R and C and hot against low R and C, fast transistors hot at the low supply with low and with high R and C, and fast transistors cold at the high supply against high R and C.
The model bench ran without mismatch there, and the trim bench with four seeds. The figures come from `make crossed` on this revision.

| Crossing | Process, supply, temperature, R and C | OTA margin, GBW | OTA and gm-C CMFB margins | gm-C I2/Gm, output range | Comparator delay at 10 mV | Start-up, bias (1 us ramp) | SNDR | Image rejection | IM3 | Trimmed static mismatch | Input phase over codes 12 to 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_rc_high | ss, 1.7 V, -40 C, high | 72.5 deg, 139 MHz | 96.0, 82.5 deg | 149 mV, 760 mV | 0.67 ns | 1.17 us, 6.8 uA | 62.0 dB | 56.5 dB | 55.3 dBc | 0.086 % | 0.0117 deg |
| slow_hot_rc_low | ss, 1.7 V, 85 C, low | 70.4 deg, 179 MHz | 91.4, 73.3 deg | 158 mV, 620 mV | 0.62 ns | 1.01 us, 15.5 uA | 61.0 dB | 56.6 dB | 58.4 dBc | 0.027 % | 0.0103 deg |
| fast_hot_low_supply | ff, 1.7 V, 85 C, low | 75.7 deg, 160 MHz | 86.0, 74.1 deg | 152 mV, 540 mV | 0.43 ns | 1.12 us, 14.4 uA | 61.2 dB | 57.9 dB | 65.0 dBc | 0.048 % | 0.0038 deg |
| fast_hot_rc_high | ff, 1.7 V, 85 C, high | 76.8 deg, 118 MHz | 88.4, 79.5 deg | 148 mV, 520 mV | 0.43 ns | 0.09 us, 9.0 uA | 60.3 dB | 59.2 dB | 67.5 dBc | 0.051 % | 0.0195 deg |
| fast_cold_rc_high | ff, 1.9 V, -40 C, high | 75.8 deg, 131 MHz | 94.2, 83.9 deg | 152 mV, 880 mV | 0.37 ns | 1.19 us, 6.6 uA | 60.6 dB | 59.1 dB | 70.6 dBc | 0.028 % | 0.0211 deg |

Every block works at every crossing, and every row that is met at the locked corners is met there too but one. The longest start-up is 5.39 us, with the 1 ms supply ramp at fast_cold_rc_high.
The ladder's phase over codes 12 to 20 reads 0.0211 degree at fast_cold_rc_high, over the 0.02 of input_phase_code, and 0.0195 degree at fast_hot_rc_high. At the locked corners the transistor and cap corners move together, and there the compensation follows the ladder's own capacitance. At these crossings the cap corner raises the MIM part while the fast transistors lower the select switches' junction capacitance, so the compensation overshoots. More plate and less MIM took the worst crossing only to 0.017 degree and moved fast to 0.0087 degree, and was not kept. A part of the compensation that follows the transistor corner is needed: dummy nfet junctions on the short branches' nodes, tried on the extracted netlists with the MIM refitted, read 0.0068 degree at worst over the four corners and the five crossings, and are not drawn yet. The case stands in signoff/pending.
The stretch row im3 reads 55.3 dBc at slow_cold_rc_high, with the cubic term of that crossing's temperature and supply.
`make crossed` exits with status 1 for the input_phase_code miss at fast_cold_rc_high.

## Curves

Each curve is drawn by doc/plots.py (`make plots`) from a recorded run in doc/results.

![I+jQ spectrum at -6 dBFS, slow corner](spectrum.png)

The spectrum is the model's, at the slow corner's parameters without mismatch, over 2^15 clocks with a Blackman-Harris window.
The wanted tone sits at +165 kHz and the image position at -165 kHz. The noise floor holds the model's input noise, which is sized from an ngspice .noise run with the straight switches held, and is therefore an estimate.

![SNDR against input level](sndr_level.png)

SNDR of I+jQ from 65 to 265 kHz against the input level, from the model at each corner's parameters without mismatch, 2^15 clocks after 1024 (`make sweep-level`). At -6 dBFS it reads 63.0 dB at typical, 61.7 dB at slow, 59.9 dB at slow_cold and 61.9 dB at fast, and it peaks at 65.6, 65.0, 62.4 and 62.3 dB.
The maximum stable amplitude is taken as the highest level up to which SNDR stays within 6 dB of the line of slope 1 through -20 dBFS. It is -1 dBFS at typical and slow, -2 dBFS at fast and -3 dBFS at slow_cold.
The model carries the network's cubic term at each corner's temperature and supply, -0.193 1/V^2 at slow_cold, which the select switches set (`make linearity`).
The model does not hold the gm-C's output range, and the transistors do: v2 stays inside it up to -2 dBFS at typical, -1 dBFS at slow, -6 dBFS at slow_cold and -4 dBFS at fast, so those levels bound the input range on silicon.

![SNDR against k2](k2_sweep.png)

SNDR at -6 dBFS against k2 = I2/(Gm x v1 step) at typical Rdac x C1, at the slow corner's loop delays (the longest, 6.0 ns from clock edge to DAC1 current) and over Rdac x C1 from 0.73 to 1.32 times typical (`make sweep-k2`).
k2 from 1.5 to 2.4 keeps the worst SNDR over that range at or above 59 dB, 3 dB above the row, and 1.9 is the best (61.4 dB).
The gm-C's Rx went from six units to five, which puts k2 at 1.84 at typical (worst 60.4 dB over the range, between the swept 1.8 and 1.9), where the first revision's 1.57 sat at the range's lower edge.

![I/Q gain mismatch against trim code](trim_codes.png)

The I/Q gain mismatch of the static table against the trim code, from the model bench's code search at typical without mismatch (0.1% of gain a step, code 16 nominal, `make sweep-level`).
The search holds the virtual grounds, reads the 32 codes at 27 C and 1.8 V, and the production trim picks the code on the model from the same table.

![Comparator delay against overdrive](comparator_delay.png)

The comparator's decision delay from the clock edge to the latched output, on the schematic, at 0.1, 1, 10 and 100 mV and at the four corners (`make record-comparator`).
It grows as t0 + tau ln(V0/v), with tau of 19 to 41 ps, and stays under 1 ns at every corner.

![Input phase against trim code](network_phase.png)

The phase of the Q path's input current against the I path's at each trim code, less that at code 16, on the C-only extraction of the drawn network at 10.535 MHz with the straight switches held on, at the four corners (`make record-phase`).
It stays within 0.0047 degree over codes 12 to 20 (input_phase_code) and within 0.0085 degree over all 32 codes. The steps at codes 7 to 8 and 23 to 24 are bit 3's residue, and the curves split by at most 0.01 degree between the corners, because the MIM part of the compensation moves by about 15% with the cap corner where the ladder's tracks do not.

![Network layout](network_layout.png)

The drawn input network: the compensation capacitors and their plates at the top, Rin with both ladders below them, the switch-node channels and the mixer quad in the middle, and Rdac behind a grounded metal-3 shield at the bottom.
