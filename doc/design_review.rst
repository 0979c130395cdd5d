Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan.
Each finding below is a failing case that they could show, with the fix taken into the design and the test or run that covers it.
A second reading of the plan added D1 to D4.
R13 to R23 come from a review of the first landing and of the plan's next stages, R24 to R32 from a review after three landings, and D5 and D6 from the front-end bench.
Where the covering part is not built yet, the row says so and the case stands in the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With lo1 straight and lo3 crossed, Q's LO leads and Q lags I by 90 degrees at the near-zero IF. A bench wired the other way reads 180 degrees, and an unsigned phase check passes a swapped wiring.
     - serious
     - I switches on lo2 (straight) and lo4 (crossed), Q on lo1 and lo3, in the network cell. The quadrature figure is abs(phase(I) - phase(Q) - 90) with signed phases.
     - pair bench (row quadrature_typical); measurement tests ``test_swapped_i_and_q_read_180`` and ``test_pair_command_swapped_outputs``, which must read 180
   * - R2
     - An OTA output at 0.9 V could not feed a degenerated pair at slow_cold, where the v1 step grows to 95 mV and v1 spans 0.5 to 1.3 V.
     - serious
     - OTA output common mode 1.05 V, nfet_01v8_lvt gm-C pair, C1 about 2.4 pF for a 45 mV nominal step.
     - gmc_cmfb bench printing ``linear_range_mv`` at every corner; pair bench at slow_cold
   * - R3
     - DAC switches to vrefp = 1.0 V are off at slow_cold, and a transmission gate needs 1.82 V of supply.
     - serious
     - pfet_01v8_lvt to vrefp, nfet_01v8 to vrefn, on-resistance under 0.5% of Rdac at slow_cold.
     - trim and pair benches at slow_cold
   * - R4
     - The Rdac/Rin formula gave 1.78 instead of 3.56, which doubles the DAC current and reads the tone 6 dB low.
     - minor
     - Rdac/Rin = (vrefp - vrefn)/(0.45 x 0.5 V) = 3.56.
     - amplitude rows of the pair bench; ``test_half_amplitude_is_caught``
   * - R5
     - The quantization term was 3.5 dB optimistic, because the loop delay exceeds 0.1 Ts and only k2/k1 derates a 1-bit loop.
     - minor
     - Budget redone, k2 chosen by a model sweep at the worst delay.
     - model sndr row (61.8 dB at slow), and ``make sweep-k2`` (doc/results/k2_sweep.csv): at the slow corner's loop delays and over Rdac·C1 from 0.73 to 1.32 times typical, k2 from 1.5 to 2.4 at typical Rdac·C1 keeps SNDR at least 3 dB above the row, 1.9 being best. A first sweep on the six-unit Rx's parameters put that range at 1.7 to 2.3, above the 1.57 of that revision, so Rx went to five units, and k2 is now 1.84 (worst 60.4 dB over the range at the swept 1.8)
   * - R6
     - Decision delay grows as tau ln(V0/abs(v)), which with an NRZ DAC acts as jitter. Standard devices regenerate in weak inversion at slow_cold.
     - serious
     - lvt cross-coupled pairs, tau at most 60 ps, 2.5 ns design target at 10 mV, the model's delay law t0 + tau ln(V0/abs(v)).
     - comparator bench at 0.1, 1, 10 and 100 mV at every corner (row comparator_delay at slow); the model takes t0 and tau from its own comparator deck at 10, 30 and 100 mV at each corner and seed
   * - R7
     - Ladder head mismatch at 0.69 um makes the 15-to-16 step non-monotonic and the worst-of-20 residual 0.22%.
     - serious
     - Ladder devices at least 2.85 um wide, all 32 codes searched.
     - trim bench printing ``code_step_pct``; row gain_mismatch
   * - R8
     - A one-polarity static-LO reading carries 1.28 Vos/Vd of offset, 14 LSB for 2 mV of OTA offset.
     - serious
     - Straight and crossed readings at one DC input, half the difference, Vd at most 0.15 V.
     - trim bench (both readings); the cocotb trim reads both polarities, and ``tests/test_trim.py`` holds an offset that must cancel where a one-polarity reading moves the code
   * - R9
     - No seeded bench gave the model the dynamic I/Q gain and phase, so the model misses agreement by about 0.57 dB and image rejection by about 1 dB.
     - serious
     - Front end inside the seeded model bench. I and Q switch-node wiring mirrored, Cp matched within 0.2 fF.
     - model bench: the front end runs in the same deck as the code search at every corner and seed, and the model takes its gain and phase; pair bench ``model_agreement_db``
   * - R10
     - The loop's phase at 165 kHz moves 0.042 degrees per 1% of k2/k1 error, which the trim cannot correct.
     - serious
     - DAC2 current and gm2 from like devices, per-path k1 and k2 passed to the model.
     - gmc bench (``i2_over_gm_mv``) at every corner; the model takes each path's Gm/C2 and I2/C2 from its own runs (image_rejection row)
   * - R11
     - A single res_high_po device lumps its capacitance, so ngspice shows none of Rdac's 3.4 ns distributed delay.
     - minor
     - Rin and Rdac as at least 8 series devices.
     - network cell, pair bench; the model's DAC delay is read from the DAC into the drawn Rdac at every corner and seed (4.0 ns at typical)
   * - R12
     - CI missed its 30-minute aim on the plan's own figures.
     - minor
     - Trim search as operating points, times measured and recorded.
     - CI log; the README states the measured time. With the model bench and the pair's model blocks a whole CI run took 55 minutes on 8 cores. The code search on the input blocks alone, looser charge tolerances in the front-end and pair transients, a 32-step model, a trim bench that reads the corner at two codes and the tests beside sign-off brought it to 32 minutes on an otherwise idle machine (201 CPU minutes; 41 to 43 minutes with a long pair run beside it). Clean-clone runs of the revision with the compensated trim ladder took 21 and 22 minutes (125 and 131 CPU minutes) on an otherwise idle machine, within the aim; its model-bench runs took 1.1 to 2.8 minutes each and its pair runs 6.4 to 9.2
   * - D1
     - The LO runs at fs/2, where the 1-bit stream is noisiest. About 1 fF between a DAC node and a switch node lets each bit change inject charge that the commutating switches fold into the band unshaped, costing about 3 dB of SNDR, and no row sees it.
     - serious
     - Shield Rin and the switch nodes from Rdac and the DAC wiring in the layout, toggle each DAC at fs/2 in the front end with the extracted network, and carry the measured coupling into the model's SNDR.
     - network layout: Rdac in its own array behind a grounded metal-3 shield, and the extraction finds no capacitor between a switch node and any DAC-side net (``cp_dac_ff`` = 0). model bench: ``coupling_i_db`` and ``coupling_q_db`` per path from the rests 1010 and 0101 at every corner and seed, carried into the model as a charge on each DAC transition whose sign follows the clock's parity, and so into the sndr and image_rejection rows
   * - D2
     - Only the DC trim bench was tied to the extracted network. 1 fF of I/Q switch-node mismatch moves the dynamic gain by 0.23% and image rejection to about 51 dB, which a schematic front end does not show.
     - serious
     - The pair bench and the model's front end use the extracted network at every corner, and the layout run checks the switch-node match, now within 0.1 fF.
     - signoff/dawif.toml simulates the network's C-only extraction in the pair, trim, ota_loop and model benches. signoff/network.toml holds ``switch_node_match`` (0.0000 fF) and ``input_phase_match`` (at most 5.2e-6 degree at code 16), and its planted fault moves one switch-node jog by 1 um, which the row catches (0.165 fF). The model's front end runs the extracted network at every corner and seed
   * - D3
     - A model that picks its trim code at the corner's temperature retrims after drift. A part trimmed at 27 C with 0.2% drift at 85 C reaches 53.8 dB, while the model prints 55.2 dB.
     - serious
     - The model chooses the code from the same seed's static gains at 27 C, holds it, and then loads the corner's parameters for the image test. The transistor trim bench already searches at 27 C and 1.8 V and measures at the corner.
     - trim bench; model bench: the cocotb trim reads the model on the static table that the same die's search read at 27 C and 1.8 V, the code is held, and the image, SNDR and two-tone runs use the corner's figures
   * - D4
     - A decimator capturing on the rising clock edge races the comparator, whose delay spreads with input level, so bits are lost or repeated at the fast corner.
     - serious
     - Capture bit_i and bit_q on the falling edge of clk, and constrain their arrival in the flow from the comparator's measured minimum and maximum delays.
     - rtl/dawif_decimator.sv captures on the falling edge; the logic bench drives the bits 0.9 ns after the rising edge; the flow constrains bit_i and bit_q to arrive 0.33 to 0.86 ns after the rising edge (the comparator bench's shortest and longest delays) and meets setup and hold at slow and fast with a 5% derate
   * - R13
     - At slow_cold the gm-C output swung 1.05 V differential (0.40 to 1.47 V single-ended), and 0.93 V at fast, twice typical, because I2 followed the constant-gm bias while Gm followed the degeneration.
     - serious
     - DAC2's current is set by a fixed fraction of vrefp - vrefn across res_high_po units of the degeneration's kind, through two matched pMOS followers, so that I2/Gm holds over the corners.
     - gmc bench (``i2_over_gm_mv``, ``output_range_mv``) and pair bench (``v2_peak_diff_mv``, ``v2_max_v``, ``v2_min_v``) at every corner: I2/Gm reads 149.2 to 155.2 mV over the corners with the five-unit Rx (it moved by 13% in the first cut), and the peak v2 at -6 dBFS stays inside the gm-C's linear range at every corner (610 mV against 780 mV at slow_cold, 567 mV against 900 mV at fast). At -2 dBFS and slow_cold v2 peaked at 1011 mV with the six-unit Rx, outside the range (``make overload``, not rerun since)
   * - R14
     - The single-stage OTA holds about 13.5 mV at the virtual ground, with 48 mV spikes as an I switch closes, the dynamic part of the gain that the DC trim cannot see.
     - minor
     - None in the circuit. The dynamic I/Q match is measured per seed.
     - model bench (``gain_pct``, ``phase_deg``); see D5 and the pending rows ``front_end_gain`` and ``front_end_phase``
   * - R15
     - The DAC node overshoots above vrefp at each transition and vrefp bounces, so a clock's charge may depend on the previous bit.
     - minor
     - Measured as the charge per clock of the patterns 1010 and 1100. It reads 0.020 to 0.084% over 10 seeds at every corner, below the 0.1% that asks for a fix, so the DAC cell is unchanged. The model is to carry it.
     - model bench (``dac_isi_pct``, from the rests 1010 and 0101 against 1100 and 0011), carried into the model as a charge on each DAC transition
   * - R16
     - At each rising clock edge a Q switch closes and an I switch node floats, and the DAC switches 0.45 to 0.63 ns later, so DAC-edge coupling lands on I and Q differently.
     - serious
     - The coupling is measured for each path separately, from the patterns 1010 and 0101 (half their difference cancels offsets).
     - model bench (``coupling_i_db``, ``coupling_q_db`` per path), carried by the model with its sign
   * - R17
     - Two input phases cannot separate a path's complex gain from input-independent ramps. 2 mV of OTA offset reads as 1.4 degree of phase.
     - serious
     - Four input phases, with half-differences of opposite phases.
     - model bench; ``test_offset_ramp_cancels`` injects offsets, coupling and ISI ten times the expected size and reads the same gain and phase
   * - R18
     - The kit draws mismatch per device in netlist order, so a front-end deck with another instance order trims another die.
     - serious
     - The code search and the transients run in one ngspice run on one circuit.
     - model bench: the code search runs on the front end's network, LO drivers and DACs, which come first in the same order in both circuits and so draw the same mismatch (slow seed 1: the search's I/Q ratio agrees with the whole circuit's within 1e-5), and the front end is read at the code that the production trim picked on the model in between; the pair bench runs its own search and front end for its model parameters
   * - R19
     - An allowance of 0.1% and 0.05 degree for the front end on top of the measured trim residual gives 53.0 dB of image rejection.
     - serious
     - The front end is held to 0.2% of gain and 0.03 degree of phase with the LO running, and the switch nodes to 0.1 fF.
     - front_end rows (unmet, pending with their figures); ``switch_node_match`` in signoff/network.toml (met, 0.0000 fF)
   * - R20
     - CI's count left out the front-end transients inside the model and pair runs.
     - minor
     - The model bench is to print the front-end figures itself, and the model fault aims at sndr. Times are measured.
     - the separate front_end bench is gone: the model bench prints the front end's figures, and the rows front_end_gain and front_end_phase read them. The planted model fault (DAC2's reference resistor drawn at 0.35 um) is caught by sndr at slow, one run. Times are in the README
   * - R21
     - The loop's ratio I2/(Gm·Δv1) still moves with Rdac·C1 (0.73 to 1.32 times typical) once I2/Gm holds.
     - serious
     - k2 is to be chosen by the model's sweep over that range, and benches print the ratio with the measured Δv1.
     - pair bench (``loop_ratio``, ``v1_step_mv``) at every corner: the ratio reads 1.807 at typical, 2.392 at slow (1.32 times typical), 1.280 at slow_cold (0.71) and 1.308 at fast (0.72), the Rdac·C1 spread; ``make sweep-k2`` chose k2 over that range, and Rx went from six units to five to put the ratio near it
   * - R22
     - ``make pair`` printed the pair's figures and exited 2, because the locked row model_agreement has no figure yet.
     - minor
     - ``make pair`` runs benches/pair_run.tcl, which judges the run by the pair's own printed figures (quadrature_error_deg, amplitude_error_db, power_mw present and numeric).
     - ``make pair`` at typical exits 0; a missing signoff or a non-numeric record length exits non-zero; tests/test_pair_run.py checks missing, NaN and stale figures with a stand-in signoff
   * - R23
     - A pair run of 4096 measured clocks stopped at 172.8 us with "timestep too small", at the same instant at every corner and tone.
     - serious
     - ngspice computes a periodic pulse's breakpoints from its period in floating point, and after about 3600 clocks an LO breakpoint landed 1e-21 s from the current time. Every source time of the pair bench is now a whole multiple of 2^-44 s. The record length and level come from the environment, and ``make long`` runs 8192 measured clocks through its own configuration (benches/pair_long.toml) with a 360-minute limit.
     - the bench's sources and LO drivers alone failed at 174.5 us before the fix and ran cleanly to 400 us after it. ``make long`` completed a whole 8192-clock pair run at typical (161 CPU minutes with the extracted network, 0.002 degree of quadrature error and 0.004 dB of amplitude error)
   * - R24
     - The Q ladder's phase moved 0.26 to 0.41 degree over the codes 12 to 20 (D5), and fifteen of the 16 dice that missed image rejection were trimmed two or more codes from 16.
     - serious
     - The ladder stays on the Q input resistor, reversed so that bit 4 sits next to Rin, with a compensating capacitance on each short branch (D5). A trim of Rdac is not the specified circuit and was not taken.
     - network bench ``input_phase_code``: 0.0038, 0.0046, 0.0039 and 0.0047 degree at typical, slow, slow_cold and fast. Model bench over 10 seeds at each corner on the LO-running reading of R25: the 16 dice trimmed two or more codes from 16 read 56.4 to 60.3 dB (mean 57.9) against 55.4 to 59.0 dB (mean 57.2) for the 5 dice at 16 in the CI run of commit f4f0b4d, so the dice away from 16 read no worse. ``make record-dynamic``, the extracted network alone with the LO running and held virtual grounds, reads 0.030, 0.038, 0.029 and 0.018 degree over codes 12 to 20 at typical, slow, slow_cold and fast, to about 0.001 degree. Every bit that is set adds lag whatever its weight (bit 0 0.006 to 0.012 degree, bit 1 0.009 to 0.020, bit 2 0.013 to 0.029 over the corners), so the lag follows the swap of branches, which the static bench does not see, and not the resistance that a bit adds. Capacitors sized to cancel half of it, read at a looser tolerance, took the static row to 0.019 degree at slow and cancelled only a third, so they were not kept.
   * - R25
     - The front-end bench resolves I/Q gain with the LO running to about 0.2% (D6), and the model's image figure takes each die's gain and phase from it.
     - serious
     - A whole-period least-squares reading of a tone fs/128 above the LO, the near-zero IF, with the integrators held by a bench-only linear feedback onto the DAC resistors and each path normalised by a test tone on its own DAC resistors, its tone run at the default reltol with a truncation-error factor of 3 and its test run at the defaults. It was read at fs/128 in CI rather than fs/64, because the Rdac arrays couple I to Q in proportion to the frequency and fs/64 reads 0.038% more gain on the drawn network.
     - ``make front-end-check`` at commit cde19d8 (typical, no mismatch, extracted and schematic network, doc/results/front_end_check.csv): on the extracted network Q's Rin 0.1% longer reads -0.0828% against -0.10 +- 0.02%, Q's LO 10 ps late 0.0386 degree against 0.0379 +- 0.005, and every LO phase 10 ps late 0.0000 degree, each the same within 0.00002% and 0.0001 degree when the record moves by a period or doubles. On the schematic network, whose switch nodes carry no wiring capacitance, the 10 ps check reads 0.0452 degree, a listed miss, where a reltol of 1e-5 reads 0.0384. At the default trtol of 7 (commit 0e79de1) the extracted network read the 10 ps check as 0.0459 degree; copies of its decks with every coupling capacitance grounded, an ideal IF source or a 0.2 ns step limit read the same, and reltols of 1e-4 and 1e-5 read 0.0383 and 0.0380, so that miss was the tolerance's (doc/failures.md). Over five seeded dice the CI reading lies within 0.002% and 0.0018 degree of reltol 1e-5 (scratch runs). ``test_front_end.py`` known answers on synthetic records. A reltol of 1e-4 in the tone run passed both netlists' checks (commit 6a09b01), but its clean-clone CI run (commit e4f1a68) took 31 minutes. A model-bench run took 2.1 to 3.2 CPU minutes of ngspice in the CI run of commit f4f0b4d, against 0.9 to 1.7 before
   * - R26
     - The model's image figure has never been compared with the transistor pair.
     - serious
     - The transistor pair with Q's LO delayed a known 0.3 degree, at code 16 and at code 20 with Q's Rin scaled, against the model with the same error, within 1 dB.
     - ``make image`` (doc/results/image_rejection.csv, commit 36837d3, the CI reading): at typical without mismatch, with Q's LO 79.13 ps late and 2048 measured clocks, the transistors read 51.47 dB at code 16 and 51.69 dB at code 20 with Q's Rin 0.995271 times as long, and the model 51.54 and 51.45 dB, within 0.08 and 0.23 dB (commit 0e79de1, with the tone run at trtol 7: 51.60 and 51.46 dB in the model). On the revision before, with the unshielded LO tracks and the open-loop front-end reading, they were 2.1 dB apart (datasheet, Image rejection on transistors)
   * - R27
     - The production trim on the model picked a code 0.05 to 0.1% worse than the best on 4 of 40 dice.
     - serious
     - The trim's reading is to resolve a fifth of a step (0.02%). Each reading is weighed by a triangular window under a sine dither, and the first pick and its neighbours are read again over 65536 clocks before the pick.
     - known-answer tests ``test_codes_a_fifth_of_a_step_apart``, ``test_modulated_codes_a_fifth_of_a_step_apart`` and, on the model, ``test_trim_of_codes_a_fifth_of_a_step_apart`` (codes at +0.012 and -0.018% in both orders), and ``test_dither_takes_the_steps_out``; model bench ``trim_static_pct`` against ``search_best_code`` and ``search_best_static_pct``: on this revision the trim picked the search's best code on 29 of 40 dice, and on the other 11 a neighbour that reads up to 0.069 % more static mismatch in the search's table (slow_cold seed 4: code 16 at -0.097 % against code 15 at +0.028 %) while the model's own reading there is 0.066 %. The model carries the first integrator's leak, which the search's held virtual grounds do not, and on 30 dice of the revision before it matched the table within 0.009 % once that leak was added (block notes, Production trim). A code's fine reading moves by at most 0.0078 % with the noise seed and the reading's place
   * - R28
     - Filled in at the plan's own allowances the image budget gave 53.3 dB, not 54.
     - serious
     - Budget redone with every line at its limit, the ladder at 0.005 degree at the chosen code.
     - model bench in the CI runs of commits b8ea714 and b2b5f7c (the same figures): ``image_rejection`` 55.4 dB at worst (slow, seed 2, code 16), no die of 40 below 54 dB; ``gain_pct`` 0.182 % at worst (front_end_gain met) and ``phase_deg`` 0.084 degree at worst (front_end_phase pending, 15 of 40 dice above 0.03 degree, 0.004 to 0.0075 degree without mismatch, the rest from the trim ladders' own mismatch, doc/failures.md). The reading holds a seeded die within 0.002 % and 0.0018 degree of a reltol of 1e-5 (R25). The static ladder line is met (0.0047 degree at worst over codes 12 to 20); with the LO running it is 0.009 to 0.025 degree at codes 14 and 18 and up to 0.038 over codes 12 to 20 (R24). The LO-skew line reads the delay's own phase on the drawn network (0.0386 degree for 10 ps, R25)
   * - R29
     - Compensation capacitors sized by the first-order formula leave 0.08 degree, and sized exactly they double the ladder's own phase, so a 1% difference between the I and Q ladders' capacitors gives 0.025 to 0.038 degree at every code.
     - serious
     - Each capacitor sized on the extracted network from the corners' runs, as two MIM units per node (0.8 to 1.6% matching each in the kit's model, 2.8%/sqrt(area) on 3 to 12 um2) in common centroid with the other ladder of its side, and a metal-2 plate of the kind of the ladder's own tracks, which holds over the corners where the MIM moves by 15%. MIM alone left 0.025 degree at slow_cold.
     - network bench at every corner (``input_phase_code`` 0.0047 degree at worst, ``input_phase_match`` 0.0011 to 0.0017 degree, up from 5.6e-6 degree, with the I and Q ladders' nodes 0.13 fF apart at most); ``make crossed``: 0.0211 degree at fast_cold_rc_high, where the high cap corner raises the MIM and the fast transistors lower the select switches' junctions (pending, with dummy junctions on the short branches as the fix tried on the extracted netlists); model bench ``phase_deg`` over its seeds (pending: up to 0.084 degree at slow seed 10, 0.004 to 0.0075 degree without mismatch; the ladders' resistors and select switches, not their MIM units, set it: exchanging Q's MIM units with I's dummy ladder's moved that die by 0.0014 degree, doc/failures.md)
   * - R30
     - Select switches or the ladder on the virtual-ground side cannot be built for a series ladder, or put kilohms under the mixer switches. 2/0.15 um select switches at the input cost im3 about 11 dB.
     - serious
     - Dropped. The select switches stay at the input, sized by im3 and drift.
     - ``make linearity`` (benches/network_linearity.toml): the select switches set the network's cubic term, -0.193 1/V^2 at slow_cold and -0.032 at typical. Replaced by their on-resistance they leave 0.1 to 0.4% of it, and twice as wide 0.52 to 0.54, while the mixer switches replaced the same way move it by under 0.3%. The model bench now reads that term at the corner's temperature and supply (doc/failures.md): im3 (stretch) 53.7 dBc at slow_cold, 62.2 at slow, 68.3 at typical and 71.3 at fast
   * - R31
     - With 2/0.15 um select switches the on-resistance mismatch drifts about 0.07% (sigma) from the 27 C trim to slow_cold.
     - minor
     - The select switches stay at 8/0.15 um.
     - trim bench over 20 seeds at every corner: gain_mismatch 0.144% at worst (slow_cold, seed 6), code steps 0.044 to 0.151%
   * - R32
     - ``make pair`` on a fresh clone stopped with "there is no file build/layout/network.gds".
     - minor
     - Every make target that runs a bench holding the network (pair, long, overload, bench, signoff, sweep-level, crossed, record-phase) builds the layout first.
     - ``make -n pair`` and ``make -n bench BENCH=trim`` in a fresh clone run Magic's layout script first
   * - D5
     - The Q trim ladder moved Q's phase with its code. A code changes the resistance ahead of each ladder node, by up to 800 ohm, and the select switches' and heads' capacitance at those nodes turns that into phase: 0.26 to 0.41 degree over the codes 12 to 20 on the drawn network and 0.24 to 0.30 degree on the schematic alone, against a front-end phase budget of 0.03 degree. A die trimmed away from code 16 carried this phase error into image rejection.
     - serious
     - Fixed in the ladder, which stays on the Q input resistor (R24). Bit 0 is at the input and bit 4 next to Rin, which alone brought the phase over codes 12 to 20 to 0.18 to 0.27 degree. Each short branch's node then carries a compensating capacitance, two MIM units in common centroid with the other ladder of the same side and a metal-2 plate between grounded sheets, sized on the extraction over all 32 codes at the four corners (R29). The drawn network reads 0.0038 to 0.0047 degree over codes 12 to 20 and at most 0.0085 degree over all 32 codes. With the LO running the ladder still moves Q's phase by 0.018 to 0.038 degree over codes 12 to 20 (R24, ``make record-dynamic``), which the static row does not see.
     - network bench ``input_phase_code`` at every corner (met); ``make record-phase`` (doc/results/network_phase.csv); model bench ``phase_deg`` and ``image_rejection`` over their seeds (pending with their figures)
   * - D6
     - The front-end bench read the DAC pattern 1010 on the phases 0 and 180 and 0101 on 90 and 270. The DAC's switching at the LO frequency mixed with the tone into a ramp that changed sign with the tone, and read as I/Q gain and phase: 0.44% and 0.15 degree at fast with no mismatch, where the whole pair's I and Q tones differ by about 0.08%. Its scale and the position of its window move the figure by a further 0.1 to 0.4%, through the integrators' bend at the bench's open-loop v1 excursions.
     - serious
     - The open-loop ramps were replaced by the LO-running reading of R25, which resolves the I/Q gain to about 0.002% and the phase to about 0.006 degree on a die without mismatch (the spread over feedback gains of 2 to 8); on seeded dice to about 0.002% and 0.002 degree with its tone run at a truncation-error factor of 3 (R25). With it the front end's own error without mismatch was traced to the drawn network, and its error with mismatch to the trim ladders' resistors and select switches (doc/failures.md, Trim ladder). The LO tracks lay side by side in the order gi2, gq1, gi4, gq3 and coupled three of the four phase hand-overs by 34 fF, which read 0.10% and 0.03 degree at typical. They now run between grounded tracks (rows lo_hand_over_match, lo_opposite_match, lo_total_match), and the front end without mismatch reads 0.016% and 0.007 degree at typical. The Rdac arrays' I-to-Q coupling, 34 fF between inner nodes, remains and reads 0.038% more gain at fs/64 than at the IF. The shielded gates carry 76.5 fF where they carried 111 fF. Q's LO delay first read 1.21 times its phase at 10 ps on the drawn network; that was the tone run's tolerance (R25): at a reltol of 1e-5 the drawn network reads 1.00 and the schematic 1.01, and the CI reading 1.02 on the drawn network.
     - model bench (``gain_pct``, ``phase_deg``, ``gain_error_pct``, ``phase_error_deg``); ``make front-end-check``; network rows lo_hand_over_match, lo_opposite_match and lo_total_match; ``test_front_end.py``

