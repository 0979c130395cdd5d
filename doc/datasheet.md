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
| lo1, lo2, lo3, lo4 | input | 25% LO phases at 10.535 MHz in time order, each edge on a clock edge; I uses lo2 and lo4, Q lo1 and lo3 |
| clk | input | 21.07 MHz; the comparators decide on the rising edge |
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
