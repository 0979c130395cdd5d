# Block notes

These notes give each block's main choices and its bench figures.
The input network is drawn, and every bench that instantiates it simulates its C-only extraction.
The other blocks are schematics with estimated wire loads.
Figures come from `signoff sim signoff/dawif.toml BENCH --corner CORNER` unless a section says otherwise.

## Input network and mixer

The input resistor is 8 res_high_po devices of 1.41 x 23 um per side, and Rdac is 8 devices of 1.41 x 95.3 um per side, so both show their distributed delay in ngspice.
With the ladder (4.86 kohm at code 16) and a conducting switch (547 ohm at typical), the input path is 50.0 kohm and the DAC path with its switch 178.1 kohm at typical, a ratio of 3.56.
The ratio drifts to 3.45 at slow_cold and 3.60 at fast, because the ladder and mixer switches do not track the poly.

The mixer switches are nfet_01v8 3/0.15 um (953 ohm at slow).
Each switch node carried about 21 fF at typical with the schematic's 5 fF wire estimate, so the charge that it dumps when its switch closes is about 4.9% of the gain. The drawn network's switch nodes carry 5.0 fF (sip, sqp) and 7.4 fF (sin, sqn) of wiring, equal in I and Q because their wiring is mirrored.
The ladders sit at the input end, where their select switches add nothing to the switch-node capacitance.
Each bit chooses between two 2.85 um wide branches that differ by 2^k x 0.439 um (50 ohm a step), each with an 8/0.15 um select switch, so heads and switches cancel between the choices.
Bit 0 is at the input and bit 4 next to Rin, so that the large steps have the least capacitance behind them.
Each short branch's node carries a compensating capacitance: two MIM units (7.6, 15.9, 24.7, 25.3 and 14.8 fF each for bits 0 to 4) and a drawn metal-2 plate of about the same again, 40 to 86 fF per node in all.
The I path carries the same ladder and capacitors tied to code 16.

### Layout

The network is drawn by layout/network.tcl, which places the kit's device generators and joins them with straight metal.
`make layout` writes build/layout/network.gds in about 3 s, and `make picture` draws doc/network_layout.png from it.

![Network layout](network_layout.png)

The rows, from the top, are: the compensation capacitors above their channel, the resistor row (Rin with both ladders), the switch-node channel, the mixer quad with the LO channel between its two rows and the virtual-ground channel below them, a 2 um grounded metal-3 shield, and Rdac with its own channel.
The input paths are drawn as mirror images: every internal net of I has a twin in Q at the mirrored place, and every input-path track stays in its own half with its twin at the same height in the other half.
- Rin is one array of 34 units, 32 and a dummy tied to vss at each end. Each leg is a chain of four adjacent pairs, joined by short jumpers at the array's ends. The left half reads IP QN QN IP IP QN QN IP from its end, the right half mirrors it with I and Q exchanged, and every path's centroid lies on the axis.
- The ladders sit in the same row, IP then QN outwards on the left and QP then IN on the right, each from bit 4 beside Rin to bit 0 outside, each stage's head beside its 8/0.15 um select switch, with a tied dummy head at each end. The trim inverters sit at the left end.
- The compensation units sit in a row above the ladders, one unit of each ladder of a side above each stage pair and swapped above the other ladder's, so that both ladders of a side share a centroid for every bit. A metal-4 riser joins each short branch's node to the unit above it, and a track in its own channel to the far one. The MIM bottom plates share a grounded metal-3 sheet, and the metal-2 plates lie between it and a grounded metal-1 sheet. A grounded track keeps the compensation tracks off the trim tracks below, which run under one half only.
- The eight mixer switches form two rows of two pairs, each pair sharing its switch node. Every LO phase and both paths are centred on the axis.
- The four LO tracks run the full width of the channel between the two rows, in the order gq1, gi2, gq3, gi4, with a grounded track between every two and below the last. Side by side, as they first lay below the quad, they coupled three of the four hand-overs from one phase to the next by 34 fF, so the Miller effect slowed the edges at those hand-overs alone and the I and Q windows differed. Row A reaches the tracks from above and row B from below, so every gate has the same length of stub and crosses each other gate's track twice.
- Row B's gates jog outwards on metal 1 under the switch-node risers and rise 8 um off the axis, since a stub beside a riser would load sin and sqn unequally, over a length that follows the height of its track. The risers cross the taller LO channel, which added 0.87 fF to sin and sqn alike. The inner gates of both rows are gi4 and gq3, and a grounded metal-1 strip on the axis keeps them apart.
- Rdac is a second array of 34 units in the same pattern, below the shield and the virtual-ground tracks, so that no DAC-side net runs beside a switch node or Rin.
- Rdac's channel interleaves the I and Q tracks at the track pitch, so the extraction couples the two Rdac chains by 135.5 fF, 101.5 fF between the DAC ports and 34.0 fF between inner nodes. I and Q units lie side by side at nine places and add 0.3 fF each. A front-end run with linear feedback driving the DAC ports in place of the comparators and DACs (typical, no mismatch, tone 329 kHz from the LO) reads 0.068% of I/Q gain from the inner couplings and nothing from the port couplings, which its driven ports short out. Grouping the tracks by path between grounded tracks cut the coupling to 10.5 fF, but every inner I node then carried 1.0 to 1.9 fF more than its Q twin, because the I pins cross the Q tracks, and the I/Q phase at 329 kHz moved from -0.001 to -0.010 degree. It is not drawn.
- The virtual-ground tracks run the full width in the order vgip, vgqp, vgin, vgqn, between two grounded tracks at the same pitch, so that I and Q have mirror-image neighbours. Their short tracks in the LO channel lie below its last grounded track. Before the guards, with an LO track at one end and the shield at the other, vgin held 106.1 fF and vgqn 95.9 fF, and the front end with the LO running read Q above I by 0.26% at slow without mismatch.

`signoff run signoff/network.toml` (kind analog) finds zero DRC errors (KLayout deck and Magic's full rules), an LVS match, and these extracted figures:

| Figure | Value |
|---|---|
| Area | 82556 um2 |
| Wiring capacitance | 2947.9 fF |
| Switch nodes sip, sqp | 5.0198, 5.0199 fF |
| Switch nodes sin, sqn | 7.4300, 7.4230 fF |
| Largest I/Q switch-node difference (row switch_node_match, at most 0.1 fF) | 0.0070 fF |
| LO hand-overs gq1-gi2, gi2-gq3, gq3-gi4, gi4-gq1 | 0.104, 0.114, 0.129, 0.091 fF |
| Largest difference between hand-overs (row lo_hand_over_match, at most 0.05 fF) | 0.037 fF |
| Opposite LO phases gi2-gi4, gq1-gq3 (row lo_opposite_match, at most 0.05 fF apart) | 1.509, 1.508 fF |
| LO gates gq1, gi2, gq3, gi4 (row lo_total_match, at most 0.2 fF apart) | 76.49, 76.56, 76.52, 76.56 fF |
| Ladder stage nets | 9.6 to 19.9 fF |
| Short-branch nets with their plates | 40.2 to 86.4 fF |
| Rin inner nets | 1.5 to 4.9 fF |
| Largest difference between an I net and its Q twin | 0.13 fF (ip_b0a, qp_b0a) |
| Virtual grounds vgip, vgqp | 115.11, 115.19 fF |
| Virtual grounds vgin, vgqn | 105.97, 106.01 fF |
| DAC nodes daip, daqp, dain, daqn (not matched) | 59.5, 74.5, 74.4, 54.9 fF |
| Switch node to any DAC-side net | 0.000 fF (no extracted capacitor) |

These are wiring capacitances alone. The devices' own junction and body capacitances are in their models, and they are equal by construction.
The extracted netlist lists the devices in another order than the schematic, and the kit draws mismatch per device in netlist order, so a seed gives another die with the extraction than with the schematic.

The network's AC bench (benches/network_phase.sp) holds the LO static with the straight switches on and the virtual grounds at 0.6 V, and reads the phase of Q's input current against I's at 10.535 MHz for every trim code:

| Corner | Q against I at code 16 (row input_phase_match, at most 0.01 deg) | Largest change over codes 12 to 20 (row input_phase_code, at most 0.02 deg) | Over all 32 codes |
|---|---|---|---|
| typical | 0.0014 deg | 0.0038 deg | 0.0067 deg |
| slow | 0.0017 deg | 0.0046 deg | 0.0085 deg |
| slow_cold | 0.0013 deg | 0.0039 deg | 0.0067 deg |
| fast | 0.0011 deg | 0.0047 deg | 0.0078 deg |

The first ladder, with bit 4 at the input, read 0.26 to 0.41 degree over codes 12 to 20, and 0.24 to 0.30 degree on the schematic alone. A code changes the resistance ahead of each stage node, and the select switches', heads' and tracks' capacitance at those nodes turns that into phase.
Reversed, bit 0's 50 ohm sat ahead of the whole ladder's 250 fF and bit 4's 800 ohm ahead of Rin's end, and the phase still moved 0.18 to 0.27 degree.
Each short branch's capacitance now delays the current by what its long branch's extra resistance adds behind it. A compensating node carries the capacitance in the signal path when its branch is selected and hangs it off the node above when it is not, which moves the delay by its capacitance times the short head's resistance.
The capacitors were sized on the extraction against all 32 codes at the four corners at once. MIM alone left 0.025 degree at slow_cold, because the MIM moves by about 15% with the cap corner while half of the ladder's own capacitance is tracks, which the C-only extraction holds fixed. A metal-2 plate, a capacitance of the tracks' kind, now carries about 60% of each unit.
With the compensation, I and Q at code 16 differ by 0.0011 to 0.0017 degree where they differed by 5e-6 degree before, although the I and Q ladders' nodes carry the same capacitance within 0.13 fF. Their neighbours differ (the trim nets for Q, the supply rails for the I dummy), and the cause was not traced further.
With the LO running the ladder is not as flat. A transient of the extracted network alone with held virtual grounds (`make record-dynamic`, benches/network_dynamic.toml, reltol 1e-6, about 0.001 degree of resolution) reads 0.030, 0.038, 0.029 and 0.018 degree over codes 12 to 20 at typical, slow, slow_cold and fast (design review, R24). Every bit that is set adds lag whatever its weight (bit 0 0.006 to 0.012 degree, bit 1 0.009 to 0.020, bit 2 0.013 to 0.029 over the corners), so the lag follows the swap of branches, which the static bench does not see, and not the resistance that a bit adds.
Smaller select switches were tried on the first ladder (0.133 deg on the schematic with 4/0.15 um, 0.081 deg with 2/0.15 um), but with 4/0.15 um the trim bench read a negative code step (-0.014%) and 0.182% of worst mismatch at slow_cold, so the 8/0.15 um switches stay. They set the network's cubic term (`make linearity`).

## LO drivers and DAC

Each LO driver is two inverters (1/2 um, then 4/8 um), giving 51 ps and 44 ps edges at the switch gates at typical and 73 ps and 59 ps at slow.
The DAC's vrefp switches are pfet_01v8_lvt 4 x 10/0.35 um (370 ohm at slow_cold, 0.25% of Rdac), its vrefn switches nfet_01v8 5/0.15 um, and each reference is decoupled by 1.9 pF of MIM inside the cell.

## First integrator

The OTA is a folded cascode with a pfet_01v8_lvt 20/0.35 um input pair at 40 uA a side, nMOS folding sinks of 57 uA, and lvt top sources that the common-mode loop drives through one cascoded diode.
It draws 189 uA plus its 10 uA bias at typical.
The common-mode reference is 7/12 of the supply from a res_high_po divider, 1.05 V at 1.8 V, so the output common mode follows the supply (0.99 V at 1.7 V, 1.11 V at 1.9 V).
C1 is 2.40 pF of MIM per side with a 2.5 kohm res_high_po nulling resistor.

The loop-gain benches break the loop inside the integrator (between C1's network and the OTA input) and inside the OTA (between the outputs and the common-mode sense), by Middlebrook's double injection.
The integrator has no DC feedback of its own, so each bench holds the operating point with a servo whose pole lies below 1 uHz.
`gbw_mhz` is the unity-gain frequency of the differential loop gain with the real load, which is lower than the OTA's own because the feedback factor is below 1.

| Corner | Phase margin | GBW | OTA gain | CMFB margin | Output CM |
|---|---|---|---|---|---|
| typical | 66.6 deg | 221 MHz | 50.4 dB | 81.4 deg | 1.054 V |
| slow | 65.5 deg | 189 MHz | 49.1 dB | 82.8 deg | 0.986 V |
| slow_cold | 64.0 deg | 275 MHz | 50.1 dB | 84.1 deg | 0.973 V |
| fast | 67.0 deg | 270 MHz | 51.7 dB | 80.2 deg | 1.117 V |

## Second integrator

The gm-C is an nfet_01v8_lvt 40/1 um pair degenerated by 4 res_high_po devices, with 20 uA tails, fixed lvt pMOS loads, and a differential-difference CMFB holding the outputs at half the supply.
DAC2 is steered into outp when the bit is high. Its current is set by 0.3 V, the difference of two taps of a res_high_po divider between vrefn and vrefp, across Rx, five units of the degeneration's res_high_po (six in the first revision, before the model's k2 sweep).
Two pfet_01v8_lvt followers, each in its own n-well, put the taps across Rx, and their tail is a copy of I2's own reference, so that both carry the same current and their Vsg cancel.
The reference current enters a two-unit 20/12 um diode that drives the two-unit DAC2, drawn ABBA with the tails around them.
I2 then goes as 1/R like Gm, and the cell has two more ports than the first cut, vrefp and vrefn.
C2 is a floating MIM with a grounded MIM on each side, about 2.1 times the first cut's area, sized for the slow_cold swing.
The gm-C draws 83 to 96 uA over the corners.

| Corner | CMFB margin | Gm | I2 | I2/Gm | Output range (single-ended) |
|---|---|---|---|---|---|
| typical | 78.2 deg | 25.07 uS | 3.84 uA | 153.3 mV | 740 mV (0.53 to 1.27 V) |
| slow | 79.0 deg | 21.51 uS | 3.34 uA | 155.2 mV | 600 mV (0.55 to 1.15 V) |
| slow_cold | 76.6 deg | 30.31 uS | 4.52 uA | 149.2 mV | 780 mV (0.46 to 1.24 V) |
| fast | 78.6 deg | 29.87 uS | 4.53 uA | 151.6 mV | 900 mV (0.50 to 1.40 V) |

I2/Gm holds within 2% of its mean over the corners, where the first cut's k2/k1 moved from 1.28 to 1.67 (gmc and gmc_cmfb benches in `signoff run signoff/dawif.toml`).
The output range is the differential swing over which the incremental Gm stays within 10% of its centre value (gmc bench).
What still moves is the loop's own ratio I2/(Gm x dv1), because the first integrator's step dv1 follows Rdac x C1 (pair bench below).
The model must carry the gm-C's leak pole, which the first cut's 34 dB of DC gain put near 150 kHz, in band.

## Comparator

A StrongARM latch with a clocked 4/0.15 um tail and input pair, lvt cross-coupled pairs (1/0.15 um nMOS, 1/0.35 um pMOS), isolation inverters, a NAND SR latch and 2/4 um output buffers.
The isolation inverters keep the SR latch's state-dependent load off the latch nodes, which otherwise gave several mV of hysteresis.
The bench drives it through 1 kohm per side onto a model of the gm-C's C2 (0.6 pF floating, 0.82 pF to ground on each side) and loads it with the DAC cell, the gm-C's DAC2 switch gates and a flip-flop's input gates. Its delays at typical and slow moved by less than 0.01 ns when C2 grew from the first cut's 0.3 and 0.4 pF.

| Corner | 0.1 mV | 1 mV | 10 mV | 100 mV | tau |
|---|---|---|---|---|---|
| typical | 0.61 ns | 0.54 ns | 0.48 ns | 0.43 ns | 27 ps |
| slow | 0.80 ns | 0.71 ns | 0.62 ns | 0.55 ns | 38 ps |
| slow_cold | 0.86 ns | 0.76 ns | 0.67 ns | 0.58 ns | 41 ps |
| fast | 0.46 ns | 0.42 ns | 0.38 ns | 0.33 ns | 19 ps |

## Bias

A constant-gm generator (K = 4, 15 kohm res_high_po) with a start-up circuit, and four pfet_01v8_lvt outputs of 9.9 uA at typical (9.5 to 10.5 uA over the corners).
The start-up bench reaches its final current within 0.97 us of a 1 us supply ramp and is settled at the end of a 1 ms ramp at every corner.
With the start-up kick removed, the same bench reads about 2e-5 uA, so the row catches a stuck zero-current state.

## Trim

The trim bench holds the LO static and the virtual grounds at 0.6 V, applies 0.1 V differential, and reads each path's virtual-ground current with the straight and then the crossed switches closed.
Half the difference is the input current and half the sum the DAC current, and a path's gain is their ratio, as a ones density reads it.
All 32 codes are searched at 27 C and 1.8 V. A reset then gives back the run's corner, where the chosen code and code 16 are read, 68 operating points in all; reading every code at the corner too, as the first cut did, gave the same figures to the digit on two slow seeds in twice the time.

| Corner (20 seeds) | Trimmed, worst | Untrimmed, worst | Codes chosen | Largest step | Smallest step |
|---|---|---|---|---|---|
| typical | 0.056 % | 0.425 % | 13 to 20 | 0.153 % | 0.056 % |
| slow | 0.080 % | 0.411 % | 13 to 20 | 0.152 % | 0.054 % |
| slow_cold | 0.133 % | 0.418 % | 13 to 20 | 0.154 % | 0.048 % |
| fast | 0.046 % | 0.435 % | 13 to 20 | 0.154 % | 0.058 % |

These figures are from the extracted network in the CI run in a fresh clone. The guard tracks of the virtual grounds changed the extraction's device order, so the seeds draw other dice than the revision before, whose worst figures were 0.119 % trimmed and 0.307 % untrimmed over codes 13 to 18. The first cut's schematic read 0.052 to 0.119 % trimmed and up to 0.450 % untrimmed; the seeds draw other dice on the extraction, because its devices come in another order.

## Front end with the LO running

The model bench (benches/model.tcl with benches/front_end_deck.tcl) holds, in one circuit, the extracted network, the four LO drivers, both DAC cells, both first integrators loaded by their gm-C, and the bias.
A first run reads all 32 codes at 27 C and 1.8 V as operating points, with the LO static, the DAC high and the virtual grounds held through 1 ohm, on the network, LO drivers and DACs alone.
The production trim then picks its code on the model from that table, and a second run, on the whole circuit, reads the same die's static mismatch at the corner at that code and then the front end with the LO running.
The kit draws mismatch per device in netlist order from the seed, and the search's blocks come first in both circuits in the same order, so both runs hold the same die.
Without the integrators the references carry no gm-C load, and both paths' DAC currents read 0.05% higher together (slow, seed 1), while the I/Q ratio that picks the code moved by less than 1e-5.
Leaving them out took the search from about 40 s to 2 s, because every operating point of the whole circuit needs gmin stepping.
The second run has four rests with the DAC patterns 1100 and 0011 (with hold steps of plus and minus an eighth of the DAC current) and 1010 and 0101, which give each path's DAC scale, its coupling and its inter-symbol interference, and then the two runs of the LO-running reading.
In both of them the comparators and DAC switches are replaced by a bench-only linear feedback: v1 through a 5 MHz pole and a gain of 4 sets the ends of the DAC resistors, about 1.8 MHz of loop bandwidth at typical, with both references at the common mode so that the DAC switches carry nothing.
The tone run drives the IF 0.05 V a side at the LO frequency plus fs/128, the near-zero IF itself, and the test run drives the same offset, 0.16 V differential, onto the DAC resistors instead.
A path's v1 tone in the tone run over its v1 tone in the test run, times the test's share of the DAC's 0.8 V full scale, is its complex gain in DAC units, because both runs see the same C1, OTA, gm-C load and feedback.
Each v1 tone is a least-squares fit of the tone and an offset over one whole period of the offset (128 clocks after 16 of settling), where every mixer product of the tone and the LO falls on a multiple of the offset and drops out.
The tone run reads at the default reltol of 1e-3 with a truncation-error factor (trtol) of 3 in place of 7, and the test run at the defaults, both with a 1 ns step limit. At trtol 7 the tone run's mixing moved with the time steps that the LO edges set, and Q's LO 10 ps late read 0.0459 degree on the extracted network, where trtol 3 reads 0.0386 and a reltol of 1e-5 0.0380, against 0.0379 for a pure delay (doc/failures.md, Front-end bench).
The I/Q-symmetric schematic network reads 0.0001 % and 0.0001 degree this way once settled, and `make front-end-check` gives its known answers on the extracted network (datasheet, Front-end reading).
The reading moves by 0.0054 degree and 0.0022 % between feedback gains of 2 and 8 on the extracted network (typical, no mismatch, read a period after the CI window), which stands as its resolution in phase.
Read fs/64 from the LO, the drawn network gives about 0.04 % more gain, because the Rdac arrays couple I to Q in proportion to the frequency, so the reading stays at the IF.

| Corner (10 seeds) | Gain mismatch | Phase error | Static mismatch, same die | Codes | DAC ISI | Coupling I, Q (below full scale) |
|---|---|---|---|---|---|---|
| typical | 0.017 to 0.175 % | 0.003 to 0.063 deg | 0.005 to 0.090 % | 13 to 18 | 0.032 to 0.043 % | 68 to 115 dB, 72 to 83 dB |
| slow | 0.008 to 0.159 % | 0.003 to 0.084 deg | 0.005 to 0.092 % | 13 to 18 | 0.021 to 0.035 % | 63 to 95 dB, 65 to 76 dB |
| slow_cold | 0.016 to 0.155 % | 0.000 to 0.067 deg | 0.005 to 0.096 % | 13 to 18 | 0.019 to 0.044 % | 73 to 87 dB, 69 to 75 dB |
| fast | 0.014 to 0.182 % | 0.003 to 0.049 deg | 0.002 to 0.091 % | 13 to 18 | 0.021 to 0.034 % | 79 to 111 dB, 75 to 97 dB |

The figures come from the model bench in the clean-clone CI runs of commits b8ea714 and b2b5f7c, which read the same, at the code that the production trim picked on the model. Without mismatch the bench reads 0.010 to 0.023 % and 0.004 to 0.0075 degree over the corners.
front_end_gain (at most 0.2 %) is met, 0.182 % at worst (fast, seed 7). front_end_phase (at most 0.03 degree) is not, 0.084 degree at worst (slow, seed 10) and above the limit on 15 of 40 dice, and stands in signoff/pending.
- The phase error comes with mismatch and sits in the trim ladders. On slow seed 10 (-0.084 degree at code 18), scratch runs that exchanged the mismatch of one kind of device between I and Q, each device keeping its place in the netlist, moved the phase to +0.011 degree with Q's ladder resistors and select switches exchanged with those of I's dummy ladder (resistors alone -0.016, switches alone -0.054), by 0.017 degree with Rin's units, and by at most 0.0014 degree with the MIM units, the mixer switches, the integrators, the LO drivers, the DACs, the gm-Cs or the bias (doc/failures.md, Trim ladder). The compensated ladder carries about 5 degrees of phase at code 16, and I and Q share it only as well as their branch resistors and switches match.
- With its tone run at trtol 3 the reading holds a seeded die within 0.002 % and 0.0018 degree of the same runs at a reltol of 1e-5 (five dice, scratch runs on copies of model-bench decks). At trtol 7 it had moved dice by up to 0.021 % and 0.011 degree (a CI run of commit a5b6f23 at a reltol of 1e-4, stopped after 32 dice). A reltol of 1e-4 in the tone run read as finely, but its CI run (commit e4f1a68) took 31 minutes, over the 30 of the aim.
- The trim picks the search's best code on 29 of 40 dice; on the other 11 its neighbour reads up to 0.069 % more in the search's table (design review R27).
- The DAC's inter-symbol interference stays under 0.1 % at every corner (R15), so the DAC cell is unchanged.
- A model bench run took 2.5 to 4.2 CPU minutes of ngspice and 2.8 to 5.8 minutes of wall time in the CI run of commit b2b5f7c (2.65 to 4.11 and 3.0 to 6.3 in that of b8ea714, the same decks), against 2.1 to 3.2 and 2.4 to 5.2 minutes in the run of commit f4f0b4d. The machine ran slower than then: that run's front-end deck for fast seed 7 took 1.5 to 1.8 times as long, eight copies at once just after the run of b8ea714, and 39 s against 24 s for its rests run alone after either run.

## Pair model

The model (model/dawif_model.sv) is a real-number description of the pair for Verilator.
Each rising edge of its clock advances both paths by one clock in 32 steps, and each step's input charge is the IF integrated exactly over the pieces of the step that its LO windows cover, so a window edge is never rounded to a step.
Per path it holds:
- the input current, the IF times the path's conversion gain over the ideal (from the front end), advanced by the path's IF phase error, times the commutation (+1 straight, -1 crossed, 0 otherwise), with Q's windows moved by the LO error;
- C1 with the OTA's finite gain, as a leak time constant;
- Gm/C2 with the gm-C's leak, and DAC2's current over C2;
- the comparator, whose decision at each rising edge comes t0 + tau ln(10 mV/abs(v2)) after it, and the DAC's own delay from the latch into the virtual ground, with Rdac's distributed delay;
- the NRZ DAC, with a charge on each transition (inter-symbol interference) and a coupled charge into the path whose sign follows the clock's parity, as the LO windows do (D1);
- a seeded Gaussian input current sized from a .noise run, an estimate;
- the Q ladder as the 32-code table of static gains from the same die's search, and a static-LO mode with the straight or the crossed switches held closed.

The model bench simulates, at each corner and seed, the front end, the loop filter (first integrator's leak at 100 Hz, Gm/C2 and the gm-C leak at 165 kHz, and the input-referred noise current at 165 kHz, all with the straight switches held), the comparator (10, 30 and 100 mV) and the gm-C's I2/Gm with the DAC's delay into the drawn Rdac, and writes their figures into one parameter file (measure/model_parameters.py).
The .noise run must see the poly resistors' thermal noise: a density below 0.8 of that of Rin and Rdac in parallel fails the bench.
The cocotb trim then picks the code on the model, the code is held, and the model runs the image test (2^17 clocks per run, the wanted tone from 10.700 MHz and the image from 10.370 MHz, Q's LO 0.1 degree late and then early), the SNDR record (2^15 clocks) and, without mismatch, the two-tone test.

| Corner | SNDR, -6 dBFS, no mismatch | Image rejection, no mismatch | Image rejection, 10 seeds | IM3, no mismatch |
|---|---|---|---|---|
| typical | 62.8 dB | 58.3 dB | 48.3 to 58.8 dB | 69.5 dBc |
| slow | 61.8 dB | 57.8 dB | 46.8 to 58.1 dB | 70.9 dBc |
| slow_cold | 60.8 dB | 56.2 dB | 50.6 to 57.3 dB | 66.7 dBc |
| fast | 61.1 dB | 58.4 dB | 50.0 to 57.6 dB | 74.8 dBc |

The figures come from `.ci/run` in a fresh clone. The sndr row is judged at slow (61.8 dB against 56 dB), and the im3 stretch row at each corner without mismatch.
The IM3 products near -70 dBc sit close to the noise in a 2^16-clock record: on the revision before the guard tracks, one set of parameters read 68.7, 68.3 and 72.8 dBc at typical, slow_cold and fast with 64 steps a clock, against 69.3, 65.9 and 75.3 dBc with 32.
The pair bench's model runs agree with the transistors' filtered tone amplitudes within 0.040 dB at every corner (model_agreement).

The model's known answers (tests/test_model.py) are run by `make test`: an ideal pair with 0.1 degree of LO error, with 0.2% of gain mismatch, and with 0.05 degree of path phase plus the LO error both ways reads 61.2, 60.0, 57.7 and 67.2 dB, within 0.3 dB; a swapped LO order puts the wanted tone at -165 kHz; and the ideal loop's in-band noise is within 2 dB of a clocked difference-equation reference on the same stimulus.
The ideal pair leaks the image into +165 kHz at about -88 dB by itself, through the image's sum products near fs that the sampled loop folds back, so those known answers take that leak out coherently, and the direct reading (61.7 and 60.8 dB) stays in as a listed miss.

## Production trim

The production trim (trim/) runs as a cocotb test on the model in its static-LO mode.
It applies 0.12 V differential with a sine dither of 5 mV and 4096 clocks a period (5.14 kHz), and reads each path's ones density with the straight switches closed and then the crossed ones, each after 256 clocks of settling. Half the difference of the two is the path's gain.
It reads all 32 codes over 8192 clocks, reads the code with the least I/Q difference and the codes either side of it again over 65536 clocks, picks the code with the least I/Q difference among those fine readings and rechecks it over 65536 clocks.
A thin harness (trim/trim_harness.sv) hands the bits over in 32-clock words, so Python wakes once a word.
A trim takes 10.0 to 11.5 s of CPU on four typical dice (samples 1, 4, 8 and 10), where the plain count over 16384 clocks took 6.9 to 8.9 s on the same dice. Most of the difference is the dither's sine in the model's input integral, without which the trim takes 6.7 to 8.7 s.

Each reading weighs its bits with a triangular window.
A plain count of a second-order loop is off by the change of the first integrator's state over the count, a few steps in N, and one count of 16384 was 0.0115 % of I/Q gain.
Along a 2^21-clock record of typical sample 1, a plain count over 16384 clocks moved by 0.010 % rms and up to 0.033 % with its place, and a triangle over the same clocks by 0.0012 % rms and up to 0.0037 %.
The triangle's error falls as N squared and leaves the model's input noise, so the codes that decide the pick get the longer window.
Each half of either window spans whole periods of the dither, which therefore drops out of every reading.

Without the dither the model's DC transfer at 0.12 V has steps of up to 0.05 % of I/Q gain at slow_cold, which a longer window does not remove.
On slow_cold sample 4 the search found code 16 at +0.004 % and code 17 at -0.096 %. Records of 2^20 clocks of the undithered model read them at +0.024 % and -0.015 %, and the trim took code 17.
The same code 17 read -0.078 % at 0.10 V and -0.058 % at 0.135 V, and -0.059 to -0.062 % with the comparator's regeneration term or the gm-C's leak taken out of the model or with ten times its input noise density. The steps therefore come from the comparator's delay law and the gm-C's leak, where the input noise is too small to smooth them.
With the dither it reads -0.061 %. Without noise, model/nominal.params read codes 15 and 17 at -0.071 and +0.091 % undithered and at -0.100 and +0.100 % dithered, against -0.1 and +0.1 % in its table.

We read one die several times with `python3 -m trim.resolution --build build/model/trim --params FILE --seeds 4 --settles 256,4096 --jobs 3 --folder FOLDER`.
It runs the whole trim once for each noise seed of the model (1 to 4) and each settling time, which moves every reading's place along the loop's limit cycle and the dither, and prints how far each finely read code moves.
The parameter files are the trim.params that `signoff sim signoff/dawif.toml model --corner typical --samples 10` and `--corner slow_cold --samples 10` wrote on this revision, and model/nominal.params, which has no noise and was read at six settling times (256, 480, 1024, 4096, 4160 and 8192 clocks).

| Parameter file | Trims | Fine readings of one code, spread | Fine readings, rms | Coarse readings of the same codes, spread | Code picked |
|---|---|---|---|---|---|
| model/nominal.params | 6 | 0.0029 % | 0.0008 % | 0.0088 % | 16 every time |
| typical, sample 1 | 8 | 0.0042 % | 0.0016 % | 0.0135 % | 14 every time |
| typical, sample 2 | 8 | 0.0043 % | 0.0014 % | 0.0136 % | 18 every time |
| typical, sample 3 | 8 | 0.0047 % | 0.0017 % | 0.0095 % | 16 every time |
| slow_cold, sample 4 | 8 | 0.0078 % | 0.0024 % | 0.0163 % | 16 every time |

The fine reading of one code moves by at most 0.0078 %, within 0.01 % and under half of the 0.02 % that the choice must resolve.
The coarse readings only need to find the right codes, because neighbouring codes lie 0.05 to 0.2 % apart.

The model bench prints the trim's code (trim_code), its rechecked and untrimmed mismatch, and, from the same die's static table of the search at 27 C and 1.8 V, the picked code's mismatch (trim_static_pct) beside the search's best code and its mismatch (search_best_code, search_best_static_pct). All mismatches are signed, Q's gain over I's less one.
The model bench (`signoff sim signoff/dawif.toml model --corner typical --samples 3` and `--corner slow_cold --samples 10`) and the trim alone on the trim.params of the other runs, typical samples 4 to 10 and `--corner slow,fast --samples 3`, cover 30 dice with those of no mismatch. The trim picked the search's best code on 27 and a code within 0.02 % of its mismatch on the other three:

| Die | Picked | Search's best | Leak term |
|---|---|---|---|
| typical, sample 8 | 15, +0.0589 % | 16, +0.0396 % | -0.054 % |
| slow_cold, sample 8 | 15, +0.0438 % | 16, +0.0392 % | -0.066 % |
| slow_cold, sample 9 | 18, -0.0514 % | 17, +0.0501 % | +0.004 % |

The model's fine readings differ from the search's table by -0.070 to +0.036 % on these dice, and the first integrator's leak, which the search's held virtual grounds do not have, accounts for all of it within -0.0085 to +0.0032 %.
Each path's DC gain falls by T (I2/C2) / (tau1 v1step Gm/C2), with T the clock period, tau1 the first integrator's leak time constant and v1step its step per clock of DAC current. That is 0.22 to 0.33 % over these dice, and the leak term is I's share less Q's.
On the three dice above the trim's pick is the right one for the modulator, whose I/Q gain it reads.

## Decimator

rtl/dawif_decimator.sv is a sinc3 decimator by 16: three integrators at the clock rate, a decimation counter and three combs at 1.317 MHz, with 14-bit registers whose two's complement wrap the combs take out.
bit_i and bit_q are captured on the falling edge of clk, half a clock after the comparators' rising-edge decisions (D4).
The logic bench runs the model at its nominal parameters for 4800 clocks, feeds its bits through the decimator in Icarus and compares every word against a direct convolution with the 46-tap response, and a second Icarus bench counts unknown outputs from the first clock of reset on.
The flow bench runs the kit's stock OpenROAD flow for sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a 5% derate, and input delays for bit_i and bit_q of 0.33 to 0.86 ns after the rising edge, the comparator bench's shortest and longest delays.

| Figure | Value |
|---|---|
| self-checking bench | 0 failures over 296 compared words |
| reset test in Icarus | 0 unknown outputs |
| cells, die | about 1,380 cells on a 196 um square die, 35% utilization |
| routed violations (DRC, antenna, unrouted) | 0 |
| setup and hold slack, slow (ss, 100 C, 1.60 V) | 12.84 ns and 0.740 ns |
| setup and hold slack, fast (ff, -40 C, 1.95 V) | 13.81 ns and 0.163 ns |
| flow run time | about 7 minutes on 2 cores |

## Pair

The pair bench ramps the supply from zero in 200 ns (no operating point), starts the clock and LO at 0.4 us, and runs 64 clocks to settle and 384 measured clocks of a -6 dBFS 10.700 MHz tone.
Sources have 100 ps edges through 50 ohm, the IF drive 100 ohm per side, the references 20 ohm, and each output drives a sky130_fd_sc_hd__dfxtp_1 input.
Every source time is a whole multiple of 2^-44 s, because unrounded pulse periods ended long runs with "timestep too small" after about 3600 clocks.
The bits are read three quarters of a clock after each rising edge, filtered by a sinc3 of decimation 16, and fitted to a 165 kHz tone after the filter's group delay and droop are taken out.
The first integrator's step per clock (v1 step) is fitted from v1 against the bits, and the loop ratio is I2/(Gm x v1 step) with the pair's own I2/Gm.
The network is its C-only extraction.

| Corner | Amplitude error | Quadrature error | Power | v1 step | Loop ratio | Peak v2, differential (single-ended) | Model agreement | CPU |
|---|---|---|---|---|---|---|---|---|
| typical | 0.007 dB | 0.003 deg | 1.145 mW | 84.3 mV | 1.807 | 316 mV (0.73 to 1.05 V) | 0.010 dB | 14.0 min |
| slow | 0.085 dB | 0.032 deg | 1.033 mW | 64.6 mV | 2.392 | 208 mV (0.75 to 0.97 V) | 0.028 dB | 14.4 min |
| slow_cold | 0.368 dB | 0.022 deg | 1.153 mW | 116.5 mV | 1.280 | 621 mV (0.46 to 1.10 V) | 0.040 dB | 15.3 min |
| fast | 0.041 dB | 0.102 deg | 1.240 mW | 114.0 mV | 1.308 | 539 mV (0.56 to 1.15 V) | 0.014 dB | 19.5 min |

The figures come from `signoff run signoff/dawif.toml`, run by `.ci/run` in a fresh clone, with the network's extraction and the gm-C's five-unit Rx.
The CPU time holds the pair's transient and its own model blocks, which run beside it.
The loop ratio spreads from 0.71 (slow_cold) to 1.32 (slow) times typical, the Rdac x C1 spread. The model's k2 sweep put the best k2 at typical Rdac x C1 near 1.9, so DAC2's reference resistor Rx went from six units of the degeneration to five, which moved the ratio at typical from 1.55 to 1.81.
The peak v2 stays inside the gm-C's output range at every corner, and it fell at slow_cold and fast (from 653 and 641 mV) with the larger k2.
The slow_cold amplitude error of 0.37 dB is in the transistors and the model alike (the model reads -6.33 and -6.32 dBFS there), so it comes from the loop's own gain at that corner and not from fit noise.

### Overload

`make overload` runs the pair at slow_cold with 256 clocks of a -2 dBFS tone, then steps it to -6 dBFS at a zero crossing and measures 384 clocks after 64 of settling (21.0 CPU minutes).
During the -2 dBFS part the tone reads -2.54 dBFS and v2 peaks at 1011 mV differential (0.38 to 1.40 V), outside the gm-C's 780 mV range, so the gm-C compresses. This is a failure at -2 dBFS, recorded in doc/failures.md.
The loop stays stable, and after the step the tones read -6.35 and -6.34 dBFS (0.35 dB error) with 0.015 degree of quadrature error and v2 back at 613 mV.

### Long records

`make long` runs the pair at typical with 8192 measured clocks through benches/pair_long.toml, whose bench limit is 360 minutes.
A whole run completed on commit 0833f1a, before the virtual-ground guards and the 32-step model, in 161 CPU minutes and 176 minutes of wall time beside other runs, with the extracted network: the tones read -6.004 and -5.997 dBFS (0.004 dB of amplitude error), 0.002 degree of quadrature error, 1.145 mW, a loop ratio of 1.806 and 315 mV of peak v2, and the model on the same stimulus agreed within 0.007 dB.
The source fix was shown on a deck of the bench's sources and LO drivers alone, which failed at 174.5 us before it and runs cleanly to 400 us after it.
`make pair` exits 0 when the pair ran and its own figures (quadrature_error_deg, amplitude_error_db, power_mw) were printed as numbers, and non-zero otherwise.
