# Design failures

Each entry is a failure met while building DAWIF, with its cause and the fix that was made.

## Front end

- **First DAC loop with positive feedback.** With the DAC cell driving dap to vrefp on a high decision and dap wired to Rdac into vgp, a high decision pushed current into vgp and raised v1, so the outer loop would have run away. Cause: the DAC cell's natural sense and the integrator's sense were each right on their own, but together they add. Fix: the path wires the DAC's vrefp-side output to the vgn resistor, so a high decision pulls charge out of vgp.
- **Trim reading the input gain alone.** The first trim bench compared the I and Q input conductances and ignored Rdac, although a ones density reads the input current over the DAC current. Its untrimmed DAC current mismatch alone reached 0.14% at slow_cold. Fix: each path's gain is now the input current over the DAC current, both taken from the same straight and crossed operating points.
- **Trim sweep lost its results.** Values stored with `let` after an `op` lived in that analysis's plot and were erased by the `destroy all` that keeps a failed operating point from reusing old currents. Fix: every accumulator is made before the first `op`, in the constant plot.
- **Accumulator not starting at zero.** ngspice's `vector(n)` holds 0 to n-1, not zeros. Fix: `0*vector(n)`.

## First integrator

- **Output common mode 0.80 to 0.89 V instead of 1.05 V.** The sinks were fixed and the top sources mirrored from a plain CMFB diode at L = 0.5 um. Mirror errors from unequal drain voltages were amplified, because the top current is the sink current less the pair's. Fix: the CMFB diode copies a top source with its cascode, the pMOS bias diode works through an input-pair replica, and the pMOS mirrors are 2 um long.
- **CMFB phase margin of 4 to 8 degrees.** The CMFB drove the sinks through two mirrors, which put a pole near 70 MHz at the large sink gates while the common-mode load stayed a flat 39 kohm through C1. Fix: the CMFB drives the top sources through one cascoded diode, now 80 to 84 degrees.
- **A false phase margin of 116 degrees.** `ph()` wraps at 180 degrees and the measure interpolated across the wrap. Fix: `cph()`.
- **Cascodes in triode and a low output common mode.** The pMOS cascode bias stack's triode device (lvt 1/2 um) was too weak and set its node 0.73 V below the supply. Fix: a 3/1 um triode device and a replica matched to the cascode's current density.
- **Sinks at 8.2 times their diode instead of 6.** A 2 um wide unit mirrored into 12 um sinks showed the narrow-width effect. Fix: 4/1 um units throughout.
- **Open integrators railed in the static benches.** The DAC's DC current has no DC path through C1. Fix: a bench-only differential servo with its pole below 1 uHz.

## Second integrator, comparator and bias

- **ngspice stopped at ss with "Pclm is not positive".** A pfet_01v8 of 0.42 x 20 um falls in a bad model bin. Fix: two 8 um long devices in series.
- **Bias start-up settling of 18 to 52 us on a 1 ms supply ramp.** The constant-gm current moved about 25%/V with the supply, because standard pMOS pulled the core's pMOS gate low at ss and -40 C and the devices were only 2 um long. Fix: lvt pMOS at L = 6 um and nMOS at L = 4 um, now about 10%/V and settled at the end of the ramp.
- **Comparator holding its old state at 0.1, 1 and even 6 mV.** The NAND inputs loaded the latch nodes by the stored state and gave several mV of hysteresis. Fix: isolation inverters between the latch and the SR latch.
- **gm-C C2 read as 6 pF.** Both DAC2 switches turned on in the bench shorted outp to outn. Fix: the bench holds the bit high only.
- **gm-C CMFB margin of 36 to 43 degrees.** The pole at the load gates sat near 12 MHz with 5/4 and 3/4 um pMOS. Fix: 2.5/2 and 1.5/2 um devices, now 64 to 70 degrees.

- **DAC2 followers unbalanced.** The first DAC2 reference fed its two pMOS followers from the constant-gm bias, with their wells on vdd. That put 264 to 290 mV across Rx instead of 300 mV, so I2/Gm ran 136 to 152 mV. The bias follows 1/(mu R^2) while the reference follows 1/R, which unbalanced the two Vsg, and body effect added to it. Fix: each follower in its own well, their tail copied from I2's own reference, and a diode on the high follower's drain so that both see the same Vsd. I2/Gm then read 127.5 to 133.3 mV, and 149.2 to 155.2 mV since Rx went from six units to five for the model's k2.
- **DAC2 reference starting slowly.** Its 0.3 uA start current charged about 11 pF of mirror gates, so the reference took over 20 us to start and I2 was still rising through the first pair run's measurement. Fix: one bias unit as the start current, scaled by 4 in a short pMOS tail mirror. I2 is half-way 1.3 us after the supply starts and settled within 2 us.
- **C2 too small at 1.6 times the first cut.** v2 reached 819 mV differential and 1.29 V single-ended at slow_cold, past the 780 mV linear range. Fix: about 2.1 times the first cut's area, giving 653 mV.
- **gm-C output leaving its linear range at -2 dBFS.** In `make overload` at slow_cold, v2 peaks at 1011 mV differential (0.38 to 1.40 V) during the -2 dBFS tone, against a 780 mV range, and the tone reads 0.54 dB low. The loop stays stable and recovers within 64 clocks of the step to -6 dBFS (0.35 dB, 0.015 degree). Not fixed yet: C2 or the loop's k2 must take the -2 dBFS swing, which the model's k2 sweep is to choose.

## Pair bench

- **Long records stopping at 172.8 us.** ngspice computes a periodic pulse's breakpoints from its period in floating point, and after about 3600 clocks an LO breakpoint landed about 1e-21 s from the current time, which ended the run with "timestep too small". Found with a deck of the bench's sources and LO drivers alone. Fix: every source time is a whole multiple of 2^-44 s, and the same deck runs cleanly to 400 us.
- **Delayed sin source not at rest.** Before its delay has passed, an ngspice sin source outputs VO + VA sin(phase), not VO. An overload step built from a delayed source would have put a DC offset on the IF input. Fix: the step source starts at zero phase, at the tone's first zero crossing after the clock edge.
- **Long runs killed by the bench time-out.** signoff's `minutes` limit ended the first 8192-clock run after 20 minutes, and the ordinary pair runs now take 12.5 to 15.4 CPU minutes with the extracted network. Fix: long runs go through their own configuration (benches/pair_long.toml, 360 minutes), and the pair bench's limit is 30 minutes.
- **`make pair` failing on an unbuilt row.** It ran `signoff sim`, whose exit status also counts the model_agreement row that has no figure until the model is built. Fix: benches/pair_run.tcl judges the run by the pair's own printed figures.

## Network layout

- **Guard rings touching at an offset.** The first layout had about 300 licon.2 errors with difftap.3, li.3 and rpm.2 beside them. Ladder cells abutted at different heights, so their guard rings overlapped in part, their generated contact arrays did not line up, and resistor bodies came within 0.84 um. Fix: every cell 1 um apart in x and 0.6 um in y, each ring tapped to vss on its own.
- **Unused gate contacts below the metal-1 area rule.** The MOS generator contacts each gate at both ends, and the unused 0.29 x 0.23 um pad fails met1.6. Turning the contact off moves the device off its cell origin. Fix: a 0.29 x 0.3 um metal-1 patch on every unused pad.
- **Input-path wiring capacitance breaking the I/Q phase match.** With every net on its own full-width metal-3 track, the ladder stage nets carried 60 to 135 fF and the Rin jumper nets 20 to 37 fF, unmatched between I and Q by up to 13 fF. The front-end bench then read 0.28 degree of I/Q phase error with no mismatch at all, where the schematic network reads 0.0003 degree. Only the switch nodes had been matched. Fix: the input paths are drawn as mirror images with short local jumpers, and each input-path track stays in its own half with its Q twin at the same height. Ladder nets now carry 9.6 to 19.9 fF, Rin nets 1.5 to 4.9 fF, and the largest I/Q twin difference is 0.0026 fF.
- **LO spines missing after the mirroring.** LVS found gq1 and gq3 each one gate short, and the phase bench's operating point converged only through ngspice's transient fallback. The right-side spines were drawn by passing the left side's LO names through the I/Q mirror procedure, which maps path, virtual-ground and DAC names but not gi2 to gq1 or gi4 to gq3. Fix: the eight LO and virtual-ground spines are drawn from one explicit list.
- **Negative switch nodes 0.031 fF apart after mirroring.** In the channel below the quad each LO and virtual-ground net had its own height and ran only on its own side, so sqn's drop crossed the I tracks and sin's the Q tracks at different places. Fix: each mirror pair (gi2 and gq1, gi4 and gq3, vgip and vgqp, vgin and vgqn) shares one height. The difference is now below 0.0001 fF.
- **Smaller select switches broke the trim's monotonic steps.** With 4/0.15 um switches and Rin shortened to keep 50 kohm, the trim bench at slow_cold read a negative smallest code step (-0.014%) and 0.182% of worst mismatch, because on-resistance mismatch grows as the switch narrows and the 15-to-16 step swaps ten switches. Fix: the 8/0.15 um switches stay, and the ladder's code-dependent phase stays unmet.
- **Virtual-ground tracks with unequal neighbours.** The front end with the LO running read Q above I by 0.11, 0.26 and 0.06% at typical, slow and slow_cold on dice without mismatch, where the schematic network read I above Q by 0.06% at typical. Moving the bench's DAC edges into the I windows left slow at 0.24%. The extraction held 106.1 fF on vgin and 95.9 fF on vgqn, because the mixer channel's last track, vgqn, had the shield 2 um away where vgin had two tracks at the 0.8 um pitch. Fix: a grounded guard track at each end of the four virtual-ground tracks, which read 106.5 and 106.7 fF, and 0.084% and 0.028% at slow and typical.
- **LO tracks coupling three of the four phase hand-overs.** The gate tracks lay side by side at the track pitch below the quad in the order gi2, gq1, gi4, gq3, while the phases switch in the order gq1, gi2, gq3, gi4. The C-only extraction coupled gq1 to gi2, gq3 to gi4 and gi4 to gq1 by 33.9 fF each and gi2 to gq3 by 0.12 fF, so the Miller effect slowed every hand-over but one, and the gates' totals differed by up to 1.4 fF. On a front-end run with the LO running and linear feedback driving the DAC ports (typical, no mismatch, tone 329 kHz from the LO), Q read above I by 0.142% and -0.031 degree, and by 0.04% and 0.001 degree with the six gate-to-gate couplings moved to ground, so the layout's share was about 0.10% and 0.03 degree. Fix: the LO tracks run the full width of the channel between the quad's rows with a grounded track between every two, row A reaches them from above and row B from below, and three rows bound the spread of the hand-overs, of the opposite phases and of the totals. The hand-overs read 0.09 to 0.13 fF, and the same front-end reading 0.054% and -0.001 degree.

## Trim ladder

The ladder's code-dependent phase (D5) was taken in three attempts of the compensated revision, each read with network_phase on the C-only extraction at the four corners.

- **Reversed ladder alone.** With bit 0 at the input and bit 4 next to Rin, the phase over codes 12 to 20 went from 0.33 to 0.22 degree at typical (0.27 at slow, 0.18 at slow_cold and fast). Every bit still lowered Q's phase when set, by 0.047 degree for bit 0 up to 0.16 degree for bit 4, because bit 0's 50 ohm sits ahead of the whole ladder's 250 fF and bit 4's 800 ohm ahead of Rin's end and its own node. Kept, and compensated in the next two attempts.
- **MIM compensation alone.** A MIM capacitor on each short branch's node, sized on the extraction against the four corners together, read 0.003 to 0.025 degree over codes 12 to 20 (slow and slow_cold) and up to 0.030 degree over all 32 codes, and sized at typical alone it read 0.0003 degree there but 0.011 to 0.022 degree at the other corners. The MIM moves by about 15% between the cap corners, while the ladder's own capacitance is half tracks, which the C-only extraction holds fixed, so the compensation overshot at slow and fell short at slow_cold and fast. Fix: about half of each unit is a metal-2 plate between grounded metal-1 and metal-3 sheets, a capacitance of the same kind as the ladder's tracks, and the MIM carries the rest. The drawn network then reads 0.0038 to 0.0047 degree over codes 12 to 20 and at most 0.009 degree over all 32 codes.
- **Compensation overshooting at crossed corners.** Sized at the four locked corners, where the cap corner moves with the transistor corner, the compensation read 0.0211 degree over codes 12 to 20 at fast_cold_rc_high and 0.0195 degree at fast_hot_rc_high in `make crossed`, over and at the 0.02-degree row. The high cap corner raises the MIM part, while the fast transistors lower the select switches' junction capacitance that it cancels. Refitting with a larger plate and a smaller MIM over all nine corners brought the worst crossing only to 0.017 degree and moved the locked corner fast from 0.0047 to 0.0087 degree, so it was not kept. Not fixed: a part of the compensation that follows the transistor corner is needed, and the case stands in signoff/pending. In a trial on the extracted netlists, with a dummy nfet on each short branch's node (drain and source on the node, gate and body grounded, about 10 um of width for each um of MIM length) and the MIM refitted, the worst of the nine corners read 0.0068 degree; it is not drawn yet.
- **Compensation sized against the static phase alone.** With the LO running the ladder still moves Q's phase by 0.018 to 0.038 degree over codes 12 to 20 (`make record-dynamic`), because every set bit adds lag whatever its weight. Capacitors sized to cancel half of that lag, read on a scratch transient at reltol 1e-4 (about 0.005 degree of resolution), moved the static row to 0.019 degree at slow and cancelled only a third, because every capacitor added to the ladder adds lag of its own with the LO running. Not kept.
- **Sizing against codes 12 to 20 only.** The first fit of the capacitors weighed only the codes of the row. Bits 3 and 4 change together at every code of that window, so the fit met it with both bits' steps near +0.31 degree that cancel there, and codes 0 to 7 read -0.33 degree and 24 to 31 +0.31 degree. Fix: the capacitors are sized against all 32 codes at the four corners together.
- **The ladders' own mismatch as the front end's phase error.** With the reading finer, front_end_phase still read up to 0.084 degree over the seeds (slow seed 10, code 18) against 0.002 to 0.007 degree without mismatch. Scratch runs on copies of that die's front-end deck (a model-bench run of the shielded layout, default reltol) exchanged the mismatch of one kind of device between I and Q, by giving each Q device the nodes of its I twin and back, so that every device kept its place in the netlist and its draw. Q's ladder resistors and select switches exchanged with those of I's dummy ladder moved the phase from -0.084 to +0.011 degree (resistors alone to -0.016, switches alone to -0.054), Rin's units by 0.017 degree, and the MIM units, the mixer switches, the integrators, the LO drivers, the DACs, the gm-Cs and the bias by at most 0.0014 degree. A 1 % larger MIM in all of Q's ladder moved the phase by 0.014 degree (typical, no mismatch), which at the kit's 2.8 %/sqrt(area) over 159 um2 of MIM a ladder is about 0.003 degree. The compensated ladder carries about 5 degrees of phase at code 16, and I and Q share it only as well as their branch resistors, res_high_po_2p85 units of 11 to 31 um2 with 0.7 to 1.2 % of body mismatch and 1.5 % on each end contact in the kit's model, and their 8/0.15 um switches match. Not fixed: the ladders need larger resistor units and switches that match better, and the row stands in signoff/pending.

## Front-end bench

- **Code search too slow under the kit's compatibility mode.** The search first ran as four DC sweeps of the code with the integrators held by their servos. With `ngbehavior=hsa` every sweep point needed gmin stepping, about 7 s each, so the search alone took about 16 minutes. A search by transient, 100 ns a code, was no faster at the needed tolerance and read currents that the integrators' slewing outputs disturbed. Fix: the virtual grounds and the integrator outputs are held through 1 ohm during the search, with the servos off, and each code is read at two operating points of about 1.2 s each.
- **Operating points left unsolved with the OTAs open.** Holding only the virtual grounds left each OTA open-loop, railed by its offset, or balanced on its own gain where there was no mismatch. In that nominal case gmin and source stepping both failed and ngspice fell back to a transient operating point. Fix: the integrator outputs are held at their common mode as well during the search.
- **Tone start reading as gain.** Starting the IF tone with the LO gave Q half a clock more integration than I, and the integrators' slow leak then read about 0.03% of false gain. Fix: the tone starts a quarter clock after the first edge.
- **DAC pattern mixing with the tone.** The phase runs drove the DAC with 1010 (phases 0 and 180) and 0101 (90 and 270), so that the same runs also gave the DAC's coupling. The DAC's switching at fs/2, the LO frequency, then mixed with the tone through the virtual ground's spikes and the switches, into a ramp that changed sign with the tone and survived the half-differences. With no mismatch the bench read 0.44% of I/Q gain and 0.15 degree of phase at fast, while the whole pair's I and Q tones at the same corner differ by 0.007 dB (0.08%). Fix: all four phases run the pattern 1100, which has nothing at fs/2, and two rest runs (1010 and 0101) give the coupling. The same die then reads 0.13% and 0.028 degree.
- **Seeded dies reading 0.3 to 0.75% of I/Q gain mismatch.** With the DAC pattern fixed, typical seed 2 (static residual 0.04%) still read 0.41%. Swapping the two integrators' connections on the same die moved it to 0.19%, while swapping the DACs, LO drivers or gm-Cs moved it by under 0.03%. A scale taken from a one-sided hold step on top of the tone moved it by another 0.1 to 0.3%, because the integrators bend at the bench's open-loop v1 excursions. Fix: the scale comes from hold steps of both signs with no tone, so that every figure is a half-difference of opposite excursions, which a known-answer test with a bent ramp checks. Not fixed: read over 4-clock windows placed along one run, the same die gave 0.002 to 0.43% with the window's place, and a die without mismatch gave 0.26 to 0.29% over the first 4-clock window at slow and fast. The bench keeps its 8-clock window after 4 clocks, and resolves the I/Q gain with the LO running to about 0.2% and no better.
- **Delayed sin source feeding Q a DC input.** The tone came from a sin source delayed to a quarter clock after the first edge. Before its delay such a source holds VO + VA sin(phase), so at 90 and 270 degrees Q's first window integrated plus and minus the full amplitude as DC. Fix: a gate source with a breakpoint at the start switches a B-source tone on.
- **Scale runs swinging v1 too far.** The first scale runs (patterns 11111000 and 11100000) swung v1 over 0.64 V, and the gain moved by 0.07% with the window's start. Fix: a step of plus and minus an eighth of the DAC current in the bench's hold source on the runs 1100 and 0011.
- **Open-loop ramps resolving the I/Q gain only to about 0.2%.** The bench read each path's gain from v1 ramps over an 8-clock window with the integrators open, and the figure moved with the window's place and the integrators' bend. Fix: the LO-running reading that replaced it. A linear feedback from v1 to the DAC resistors holds the integrators, the IF tone sits fs/128 above the LO, and a second run drives the same offset into the DAC resistors. The ratio of a path's two v1 tones, fitted over a whole period, is its gain in DAC units. The I/Q-symmetric schematic network reads 0.0001% and 0.0002 degree, and the known answers of `make front-end-check` read within their resolution.
- **Feedback passing the LO ripple into the DAC resistors.** The first linear feedback had no pole. v1 carries about 30 mV of ripple at the LO rate against a few millivolts of tone, and a gain of 16 put 0.6 V of it on the DAC resistors. The phase read -0.06 degree at a gain of 16 and -0.12 at 32 on the same die. Fix: a pole at 5 MHz and a gain of 4, about 1.8 MHz of loop bandwidth, with the test run's normalization. With the LO tracks shielded (Network layout), gains of 2, 4 and 8 read within 0.0023% and 0.0054 degree at typical without mismatch (`make front-end-check`), the phase rising with the gain, while the schematic does not move, and that spread stands as the reading's own.
- **A drift term and a Hann window in the tone fit.** A fit with a linear drift read the LO ripple into the drift and from there into the tone, 3e-4 V of false tone from 20 mV of ripple. A Hann window then took in the tone's own second harmonic, which lies one bin away over a single period, and moved the gain by 0.014% with the window's place. Fix: a plain fit of the tone and an offset over whole periods of the offset, where every mixer product falls out. Records of part of a period fail.
- **Bench decks rerun by hand outside the kit's compatibility mode.** Eight seeded dice of a CI run were read again by running copies of their front-end decks by hand, and read up to 0.41 % of I/Q gain and 0.11 degree away from the CI, typical seed 7 at 0.496 % against 0.176 %. The copies ran without the `.spiceinit` that signoff points ngspice to through SPICE_USERINIT_DIR, which sets `ngbehavior=hsa` among others, so the kit's models behaved otherwise. The same deck rerun with that folder read the CI figure again (0.1763 % and -0.0158 degree). Fix: every hand rerun of a bench deck sets SPICE_USERINIT_DIR to signoff's spice folder. What is left of the check is a CI run of commit a5b6f23, whose readings ran at a reltol of 1e-4 and which was stopped once the model bench had read 32 dice: it read those dice within 0.021 % and 0.011 degree of the CI figures at 1e-3.
- **A simulator tolerance read as the layout's LO skew.** `make front-end-check` read Q's LO 10 ps late as 0.0459 degree on the extracted network, against 0.0379 for a pure delay, and the shielded LO tracks were taken to turn an I/Q skew into 1.21 times its phase. Copies of the check's decks read 0.046 degree all the same with every coupling capacitance of the extraction moved to ground, with an ideal IF source and with a 0.2 ns step limit, while a reltol of 1e-4 read 0.0383 and 1e-5 0.0380 (typical, no mismatch). With nothing left to couple them, a delay of Q's LO can only move Q's phase by the delay itself, so the 0.008 degree was the error of the tone run at the default tolerances, which moved with the time steps that the later Q edges set. The first fix, the tone run at a reltol of 1e-4, read 0.0378 and 0.0406 degree on the extracted and schematic networks, but its clean-clone CI run (commit e4f1a68) took 31 minutes, over the 30 of the aim. Fix: the tone run keeps the default reltol with a truncation-error factor (trtol) of 3 in place of 7, about a fifth more time in that run. The extracted network reads 0.0386 degree, and five seeded dice lie within 0.002 % and 0.0018 degree of the same runs at a reltol of 1e-5. Not fixed: the schematic network, whose switch nodes carry no wiring capacitance, reads the 10 ps check as 0.0452 degree against 0.0384 at 1e-5. It reads within 0.005 degree with the tone run at a reltol of 1e-4 (0.0406), at trtol 1 (0.0415) or at a charge tolerance of 1e-16 with trtol 3 (0.0389), which cost that run about 1.7, 1.5 and 4 times its default time (scratch runs, timed beside other decks), more than the CI run can afford, so that check of `make front-end-check` stands as a miss.

## Pair model

- **Static gains of the wrong sign.** The model's trim failed at its first run with a negative path gain. The code search reads each path's input current over its DAC current with the DAC high, and an input that the high DAC balances reads negative there, while the model's static gain must raise the ones density. Fix: the parameter file takes the negative of the searched table and fails on a table that changes sign.
- **Comparator delays from 0.1 and 1 mV in a seeded run.** The comparator bench's smallest overdrives can fall below a seeded comparator's offset, which then never decides the other way. Fix: the model's comparator deck reads 10, 30 and 100 mV, and tau comes from 10 and 100 mV.
- **"timestep too small" in the comparator deck.** Written with .param times, the clock's falling edges and the input's steps fell about 1e-20 s apart. Fix: all source times on the 2^-44 s grid, as in the pair bench.
- **Image rejection known answers off by up to 0.5 dB.** The ideal pair leaks the image into +165 kHz at about -88 dB by itself (the image's sum products near fs, folded by the sampled loop), and that vector adds to an LO error's leak. The direct reading of 0.1 degree of LO error is 61.7 dB one way and 60.8 dB the other, against 61.2 dB. Not a fault of the model. The known-answer tests take the ideal pair's leak out coherently, and the direct reading stays in as a listed miss (``test_lo_error_direct_reading``, expected to fail).
- **16 steps a clock too coarse for the ideal loop.** To halve the model's run time the steps per clock went from 64 to 16. The ideal pair's in-band noise then read 2.07 dB above the numpy reference modulator, against an allowance of 2 dB (64 steps: 1.83 dB). The likely cause, not checked further, is the gm-C's trapezoidal step across v1's kinks at the LO window edges. Fix: 32 steps, which read within 0.05 dB of 64.

## Production trim

- **Plain count too coarse for the code choice.** The trim on the model picked a code 0.05 to 0.1 % worse than the search's best on 4 of 40 dice (13 for 14 three times, 14 for 13 once). It read each path's ones density as a plain count over 16384 clocks, where one count is 0.0115 % of I/Q gain and a second-order loop's count is off by the change of its first integrator's state, a few counts. Along one long record of typical sample 1 such a count moved by 0.010 % rms and up to 0.033 % with its place. Fix: the tester weighs each reading with a triangular window, reads every code over 8192 clocks and the first pick and its neighbours again over 65536 clocks, and picks on those. A code's fine reading now moves by at most 0.0078 % with the model's noise seed and the reading's place, in about the same CPU time.
- **Steps in the loop's DC transfer.** With the finer reading, slow_cold sample 4 still took code 17 (-0.096 % in the search's table) for code 16 (+0.004 %), because at 0.12 V the model read code 17 0.046 % above its table and leak. The comparator's delay law and the gm-C's leak put steps of that size into the DC transfer where the input noise is too small to smooth them, and the reading moved by 0.06 % between 0.10 and 0.135 V. Fix: a sine dither of 5 mV with a period of 4096 clocks on the DC input, which each half of both windows spans whole times. Over 30 dice the fine readings now match the search's table plus the first integrator's leak within -0.0085 to +0.0032 %. The sine costs the model about a third more CPU, 10.0 to 11.5 s a trim against 6.9 to 8.9 s for the plain count.
- **Model image figure 2.1 dB above the transistors.** The first `make image`, on the unshielded LO tracks and the open-loop front-end reading, read 50.82 and 50.56 dB on the transistors at codes 16 and 20 against 52.90 and 52.65 dB in the model. The transistor pair turned Q's 0.3-degree LO delay into 0.386 degree of quadrature error (records with the LO on time and early, run by hand on copies of the bench's deck), where the model moved by 0.300 and its front end gave Q -0.035 degree. Fix: the shielded LO tracks and the LO-running front-end reading. The same target now reads 51.47 and 51.69 dB on the transistors against 51.54 and 51.45 dB in the model (commit 36837d3).

## Two-tone reading

- **Cubic term read at 27 C and 1.8 V.** The model bench swept the network's input for its cubic term inside the code search, which runs at 27 C and 1.8 V for the production trim, so every corner's two-tone figure carried the room-temperature term. The select switches of the ladders set that term (benches/network_linearity.tcl: 99.6 to 99.9% of it at slow_cold and typical), and at slow_cold's -40 C and 1.7 V their 255 ohm on-resistance, against 209 ohm at 27 C and 1.8 V, modulates 3.7 times as hard. The stretch row im3 read 66.7 dBc at slow_cold where the corner's own term gives about 53.5 dBc. Fix: the sweep runs in the corner part of the front-end deck, at the corner's temperature and supply. The row now reads the corner's figure, and it gates nothing.

## Planted faults

- **Dropping the nulling resistor was no fault.** The first planted circuit fault tied C1 straight to the OTA output. The OTA loop's phase margin at slow_cold rose from 64 to 75.7 degrees, so the row passed and the slip was no fault of this loop. The planted fault is now a nulling resistor drawn ten times too long (25 kohm), which reads 37.4 degrees against the 55-degree row.
- **Half the DAC2 current was no fault at slow.** The planted model fault was first to draw Rx at 0.69 um, which about halves I2. A model run at the slow corner's parameters with I2 halved read 56.9 dB of SNDR against the 56 dB row, because the loop ratio there is 2.05. The fault draws Rx at 0.35 um instead, which cut I2/Gm from 133 mV to 39 mV at slow with the six-unit Rx, and cuts it from 155 mV to 46 mV with the five-unit one; the sign-off run's fault reads 43.6 dB of SNDR at slow.
