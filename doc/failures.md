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
