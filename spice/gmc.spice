.subckt gmc vdd vss inp inn outp outn bit bitb ibias vrefp vrefn

* BIAS MIRROR
* Unit nMOS 20/12 at 3.3 uA for the tails, the DAC2 diode and DAC2, in one array.
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; three units take the 10 uA input
XMB2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMB3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* DEGENERATED INPUT PAIR
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; near weak inversion: low Vgs keeps the tails in saturation
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XRD1 sp rd1 vss sky130_fd_pr__res_high_po w=1.41 l=32 ; Rd sets most of 1/Gm
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=1.41 l=32
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po w=1.41 l=32
XRD4 rd3 sn vss sky130_fd_pr__res_high_po w=1.41 l=32

* TAILS
XMTP1 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; six units, 20 uA, twice the peak signal current
XMTP2 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTP3 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTP4 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTP5 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTP6 sp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTN1 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTN2 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTN3 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTN4 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTN5 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMTN6 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* DAC2 REFERENCE
* I2 is set by a fixed fraction of vrefp - vrefn across the same res_high_po as the
* degeneration, so I2/Gm holds over process and temperature.
XRX1 vrefp rx1 vss sky130_fd_pr__res_high_po w=0.69 l=40 ; eighths of vrefp - vrefn, 5.5 uA
XRX2 rx1 rx2 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRX3 rx2 rx3 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRX4 rx3 tap_high vss sky130_fd_pr__res_high_po w=0.69 l=40
XRX5 tap_high rx5 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRX6 rx5 rx6 vss sky130_fd_pr__res_high_po w=0.69 l=40
XRX7 rx6 tap_low vss sky130_fd_pr__res_high_po w=0.69 l=40
XRX8 tap_low vrefn vss sky130_fd_pr__res_high_po w=0.69 l=40
XCX tap_high tap_low sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.6 and 0.3 V, held through reference bounce

* Two pMOS followers at equal current density put 0.3 V across Rx, so their Vsg cancel.
* Their tail is four times the sum of one DAC2 unit and one bias unit. The DAC2 unit keeps
* the followers' currents in step, and the bias unit starts the loop within about 0.5 us
* of the bias; the high follower is widened for its share.
XMTD tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; short, so tail_gate falls fast at start-up
XMTX sx_high tail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 ; 28.6 uA, wide for headroom at ss, 1.7 V
XMC1 tail_gate dac2ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; one DAC2 unit, half of I2's reference
XMCS tail_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; one bias unit
XMFH fh_drain tap_high sx_high sx_high sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1 ; own wells, so body effect cannot unbalance the pair
XMFD fh_drain fh_drain vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; gives both followers about the same Vsd, against drain-induced offset
XMFL dac2ref tap_low sx_low sx_low sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; 7.7 uA
XRR1 sx_high rr1 vss sky130_fd_pr__res_high_po w=1.41 l=32 ; Rx, five units of the degeneration, for k2 near 1.9 at typical Rdac C1
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1.41 l=32
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1.41 l=32
XRR4 rr3 rr4 vss sky130_fd_pr__res_high_po w=1.41 l=32
XRR5 rr4 sx_low vss sky130_fd_pr__res_high_po w=1.41 l=32

* DAC2
* Diode and DAC2 are two units each, drawn ABBA with the tails around them.
XMR1 dac2ref dac2ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; 7.7 uA from the followers
XMR2 dac2ref dac2ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMD1 dac2 dac2ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; two units, 7.7 uA steered, I2 = 3.8 uA
XMD2 dac2 dac2ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMSP dac2 bit outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; a high bit pulls outp down
XMSN dac2 bitb outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* FIXED LOADS
XML vbl ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; one unit into the load diode
XMPD vbl vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; lvt leaves the outputs room above 0.9 V at ss, 1.7 V
XMLP outp vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 ; 20 uA, 84% of tail plus half DAC2
XMLN outn vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1

* CMFB LOADS
XMCP outp cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 nf=1 ; the remaining 3.8 uA; short for a fast cmg node
XMCN outn cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 nf=1
* The loop probe of the CMFB bench sits across this resistor.
XRCM cmo cmg vss sky130_fd_pr__res_high_po w=1.41 l=2

* CMFB AMPLIFIER
XMCT1 ca ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; 2 uA
XMCT2 cb ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMCA1 cmx outp ca vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; lvt for tail headroom at 0.9 V
XMCA2 cmo vref ca vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMCB1 cmx outn cb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMCB2 cmo vref cb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMCX cmx cmx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1
XMCO cmo cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1 ; 2 uA mirrored 5:3 into the CMFB loads

* OUTPUT COMMON-MODE REFERENCE
XRV1 vdd rv1 vss sky130_fd_pr__res_high_po w=0.35 l=100 ; vdd/2, 2.5 uA
XRV2 rv1 rv2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRV3 rv2 rv3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRV4 rv3 vref vss sky130_fd_pr__res_high_po w=0.35 l=100
XRV5 vref rv5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRV6 rv5 rv6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRV7 rv6 rv7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRV8 rv7 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XCV vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; filters supply noise on the reference

* INTEGRATING CAPACITORS
XC2 outp outn sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4 ; floating part of C2, about twice the first cut's for the swing at slow_cold
XCGP outp vss sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3 ; grounded part, also the CMFB dominant pole
XCGN outn vss sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3

* WIRING
CWP outp vss 5f ; wire load
CWN outn vss 5f ; wire load
CWS sp vss 5f ; wire load
CWT sn vss 5f ; wire load
.ends
