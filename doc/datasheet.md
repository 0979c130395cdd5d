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
| Production trim | LO static, a DC input of 0.12 V differential, straight and crossed switches, all 32 codes, the code read at 27 C and 1.8 V |

## Results

Every figure below comes from `signoff run signoff/dawif.toml` (the CI configuration), run by `.ci/run` in a fresh clone of the code of this datasheet, and from `signoff run signoff/network.toml` in the same run for the layout rows.
Seeded rows take the worst of their seeds (20 for the trim, 10 for the model bench) at each of the four corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, 85 C, high R and C), slow_cold (ss, 1.7 V, -40 C, low R and C) and fast (ff, 1.9 V, -40 C, low R and C).
The input network is simulated as its C-only extraction wherever a bench holds it, and the other blocks are schematics with estimated wire loads. The model's figures come from parameters that the model bench simulated at the same corner and seed.

| Row | Limit | Figure | Where | Source | Bench | Status |
|---|---|---|---|---|---|---|
| gain_mismatch, static, at the code chosen at 27 C | at most 0.2 % | 0.133 % | slow_cold, seed 13 | extracted network | trim | met |
| untrimmed_mismatch | printed | 0.435 % | | extracted network | trim | stretch |
| image_rejection after trim, 0.1 degree LO error | at least 54 dB | 46.8 dB | slow, seed 4 | model | model | unmet, pending |
| sndr at -6 dBFS, 65 to 265 kHz | at least 56 dB | 61.8 dB | slow | model | model | met |
| im3, two -12 dBFS tones | at least 70 dBc | 66.7 dBc (69.5 at typical) | slow_cold | model | model | stretch, missed |
| ota_phase_margin | at least 55 deg | 70.4 deg | slow_cold | extracted network | ota_loop | met |
| comparator_delay at 10 mV | at most 4 ns | 0.62 ns | slow | schematic | comparator | met |
| pair_power | at most 4 mW | 1.15 mW | typical | extracted network | pair | met |
| quadrature_typical | at most 2 deg | 0.003 deg | typical | extracted network | pair | met |
| amplitude_typical | at most 1 dB | 0.007 dB | typical | extracted network | pair | met |
| quadrature | at most 3 deg | 0.10 deg | fast | extracted network | pair | met |
| amplitude | at most 1.5 dB | 0.37 dB | slow_cold | extracted network | pair | met |
| model_agreement | at most 0.5 dB | 0.040 dB | slow_cold | model against extracted network | pair | met |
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
| front_end_gain (project) | at most 0.2 % | 0.40 % | slow, seed 8 | extracted network | model | unmet, pending |
| front_end_phase (project) | at most 0.03 deg | 0.42 deg | slow, seed 4 | extracted network | model | unmet, pending |
| gmc_i2_over_gm (project) | printed | 149 to 155 mV | every corner | schematic | gmc | stretch |
| gmc_output_range (project) | printed | 600 to 900 mV | every corner | schematic | gmc | stretch |
| switch_node_match (project) | at most 0.1 fF | 0.0000 fF | every corner | layout | network.toml | met |
| input_phase_match (project) | at most 0.01 deg | 5.6e-6 deg | slow | layout | network.toml | met |
| input_phase_code (project) | at most 0.02 deg | 0.41 deg | slow | layout | network.toml | unmet, pending |

The network has zero DRC errors (KLayout's deck and Magic's full rules) and an LVS match on 70233 um2.
The planted faults are caught: the nulling resistor drawn ten times too long by ota_phase_margin at slow_cold, DAC2's reference resistor drawn at 0.35 um by sndr at slow, a third comb with a differential delay of two words by logic_failures, and a switch-node jog moved by 1 um by switch_node_match.

Image rejection is the part's weak point, and the Q ladder's code-dependent phase (D5) is its cause. The twenty seeded dice that the trim puts two or more codes from 16 carry 0.08 to 0.42 degree of it, and fifteen of them read 46.8 to 53.9 dB. The twenty dice within one code of 16 read 53.8 to 58.8 dB, and without mismatch the model reads 56.2 to 58.4 dB over the corners.
The guard tracks beside the virtual grounds, drawn for this revision, changed the extraction's device order, so each seed now draws another die than in the revision before (R18): the trimmed codes spread over 13 to 20 where they spread over 13 to 18, and the worst image rejection moved from 48.2 dB to 46.8 dB with them, while the dice without mismatch rose from 55.3 to 58.4 dB to 56.2 to 58.4 dB.

## Crossed corners

Each block's shortest bench ran once at five crossings of the operating ranges that no locked corner holds, through `make crossed` (benches/crossed.toml and benches/crossed_network.toml) on the code of this datasheet.
The crossings put slow transistors cold against high R and C and hot against low R and C, fast transistors hot at the low supply with low and with high R and C, and fast transistors cold at the high supply against high R and C.
The model bench ran without mismatch there, and the trim bench with four seeds.

| Crossing | Process, supply, temperature, R and C | OTA margin, GBW | OTA and gm-C CMFB margins | gm-C I2/Gm, output range | Comparator delay at 10 mV | Start-up, bias (1 us ramp) | SNDR | Image rejection | IM3 | Trimmed static mismatch | Input phase over codes 12 to 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_rc_high | ss, 1.7 V, -40 C, high | 72.5 deg, 139 MHz | 95.9, 82.5 deg | 149 mV, 760 mV | 0.67 ns | 1.17 us, 6.8 uA | 63.5 dB | 56.6 dB | 68.7 dBc | 0.091 % | 0.385 deg |
| slow_hot_rc_low | ss, 1.7 V, 85 C, low | 70.4 deg, 179 MHz | 91.3, 73.3 deg | 158 mV, 620 mV | 0.62 ns | 1.01 us, 15.5 uA | 61.0 dB | 56.9 dB | 66.7 dBc | 0.088 % | 0.296 deg |
| fast_hot_low_supply | ff, 1.7 V, 85 C, low | 75.7 deg, 160 MHz | 85.9, 74.1 deg | 152 mV, 540 mV | 0.43 ns | 1.12 us, 14.4 uA | 60.7 dB | 58.0 dB | 70.1 dBc | 0.052 % | 0.276 deg |
| fast_hot_rc_high | ff, 1.7 V, 85 C, high | 76.8 deg, 118 MHz | 88.3, 79.5 deg | 148 mV, 520 mV | 0.43 ns | 0.09 us, 9.0 uA | 60.9 dB | 59.2 dB | 72.9 dBc | 0.044 % | 0.385 deg |
| fast_cold_rc_high | ff, 1.9 V, -40 C, high | 75.7 deg, 131 MHz | 94.1, 83.9 deg | 152 mV, 880 mV | 0.37 ns | 1.19 us, 6.6 uA | 61.6 dB | 58.9 dB | 72.4 dBc | 0.028 % | 0.363 deg |

Every block works at every crossing, and every row that is met at the locked corners is met there too. The longest start-up is 5.39 us, with the 1 ms supply ramp at fast_cold_rc_high.
What misses there misses at the locked corners too: input_phase_code (D5), and front_end_phase, which reads 0.056, 0.061 and 0.040 degree without mismatch at slow_cold_rc_high, slow_hot_rc_low and fast_hot_low_supply. The stretch row im3 reads 66.7 dBc at slow_hot_rc_low.
`make crossed` exits with status 2 for the input_phase_code miss, which signoff/pending lists.

## Curves

Each curve is drawn by doc/plots.py (`make plots`) from a recorded run in doc/results.

![I+jQ spectrum at -6 dBFS, slow corner](spectrum.png)

The spectrum is the model's, at the slow corner's parameters without mismatch, over 2^15 clocks with a Blackman-Harris window.
The wanted tone sits at +165 kHz and the image position at -165 kHz. The noise floor holds the model's input noise, which is sized from an ngspice .noise run with the straight switches held, and is therefore an estimate.

![SNDR against input level](sndr_level.png)

SNDR of I+jQ from 65 to 265 kHz against the input level, from the model at each corner's parameters without mismatch, 2^15 clocks after 1024 (`make sweep-level`). At -6 dBFS it reads 62.8 dB at typical, 61.8 dB at slow, 60.8 dB at slow_cold and 61.1 dB at fast, and it peaks at 64.9, 64.4, 61.5 and 63.1 dB.
The maximum stable amplitude is taken as the highest level up to which SNDR stays within 6 dB of the line of slope 1 through -20 dBFS. It is -1 dBFS at typical and slow and -2 dBFS at fast. At slow_cold the rule finds none, because the noise-limited point at -60 dBFS (2.4 dB) falls 0.5 dB below the band; from -57 dBFS up the loop stays inside it to -2 dBFS.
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
It moves 0.92 to 1.45 degree over the 32 codes (fast and slow). The largest step, 0.22 to 0.35 degree, lies between codes 15 and 16, where every bit of the code changes, and codes 7 to 8 and 23 to 24 step about half as far. The row input_phase_code reads the largest change over codes 12 to 20 (D5).

![Network layout](network_layout.png)

The drawn input network: Rin with both ladders on top, the switch-node channels and the mixer quad in the middle, and Rdac behind a grounded metal-3 shield at the bottom.
