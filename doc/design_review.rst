Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan.
Each finding below is a failing case that they could show, with the fix taken into the design and the test or run that covers it.
A second reading of the plan added D1 to D4.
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
     - model sndr row and the k2 sweep; the model is not built yet
   * - R6
     - Decision delay grows as tau ln(V0/abs(v)), which with an NRZ DAC acts as jitter. Standard devices regenerate in weak inversion at slow_cold.
     - serious
     - lvt cross-coupled pairs, tau at most 60 ps, 2.5 ns design target at 10 mV, the model's delay law t0 + tau ln(V0/abs(v)).
     - comparator bench at 0.1, 1, 10 and 100 mV at every corner (row comparator_delay at slow); the model's delay law is not built yet
   * - R7
     - Ladder head mismatch at 0.69 um makes the 15-to-16 step non-monotonic and the worst-of-20 residual 0.22%.
     - serious
     - Ladder devices at least 2.85 um wide, all 32 codes searched.
     - trim bench printing ``code_step_pct``; row gain_mismatch
   * - R8
     - A one-polarity static-LO reading carries 1.28 Vos/Vd of offset, 14 LSB for 2 mV of OTA offset.
     - serious
     - Straight and crossed readings at one DC input, half the difference, Vd at most 0.15 V.
     - trim bench (both readings); the known-answer tests of the cocotb trim script with an offset are not built yet
   * - R9
     - No seeded bench gave the model the dynamic I/Q gain and phase, so the model misses agreement by about 0.57 dB and image rejection by about 1 dB.
     - serious
     - Front end inside the seeded model bench. I and Q switch-node wiring mirrored, Cp matched within 0.2 fF.
     - network cell (mirrored wire loads); the model and its front end are not built yet
   * - R10
     - The loop's phase at 165 kHz moves 0.042 degrees per 1% of k2/k1 error, which the trim cannot correct.
     - serious
     - DAC2 current and gm2 from like devices, per-path k1 and k2 passed to the model.
     - gmc_cmfb bench printing ``k2_over_k1`` at every corner; the model row is not built yet
   * - R11
     - A single res_high_po device lumps its capacitance, so ngspice shows none of Rdac's 3.4 ns distributed delay.
     - minor
     - Rin and Rdac as at least 8 series devices.
     - network cell, pair bench; the model's delay parameters are not built yet
   * - R12
     - CI missed its 30-minute aim on the plan's own figures.
     - minor
     - Trim search as operating points, times measured and recorded.
     - CI log; the README states the measured time
   * - D1
     - The LO runs at fs/2, where the 1-bit stream is noisiest. About 1 fF between a DAC node and a switch node lets each bit change inject charge that the commutating switches fold into the band unshaped, costing about 3 dB of SNDR, and no row sees it.
     - serious
     - Shield Rin and the switch nodes from Rdac and the DAC wiring in the layout, toggle each DAC at fs/2 in the front end with the extracted network, and carry the measured coupling into the model's SNDR.
     - not built yet: network layout and model (pending ``case_dac_coupling``)
   * - D2
     - Only the DC trim bench was tied to the extracted network. 1 fF of I/Q switch-node mismatch moves the dynamic gain by 0.23% and image rejection to about 51 dB, which a schematic front end does not show.
     - serious
     - The pair bench and the model's front end use the extracted network at every corner, and the layout run checks the 0.2 fF switch-node match.
     - not built yet: network layout (pending ``case_extracted_image``)
   * - D3
     - A model that picks its trim code at the corner's temperature retrims after drift. A part trimmed at 27 C with 0.2% drift at 85 C reaches 53.8 dB, while the model prints 55.2 dB.
     - serious
     - The model chooses the code from the same seed's static gains at 27 C, holds it, and then loads the corner's parameters for the image test. The transistor trim bench already searches at 27 C and 1.8 V and measures at the corner.
     - trim bench; the model is not built yet (pending ``case_trim_temperature``)
   * - D4
     - A decimator capturing on the rising clock edge races the comparator, whose delay spreads with input level, so bits are lost or repeated at the fast corner.
     - serious
     - Capture bit_i and bit_q on the falling edge of clk, and constrain their arrival in the flow from the comparator's measured minimum and maximum delays.
     - not built yet: decimator RTL and flow (pending ``case_decimator_edge``)
