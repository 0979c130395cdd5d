.subckt ota vdd vss inp inn outp outn ibias
xcore vdd vss inp inn outp outn outp outn ibias ota_core
.ends

* The common-mode sense inputs are ports of their own so that a bench can break the
* common-mode loop between the outputs and the sense pairs; ota ties them to the outputs.
.subckt ota_core vdd vss inp inn outp outn sensep sensen ibias

* BIAS
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 10 uA unit, Vov near 0.15 V
XMNP vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 10 uA for the pMOS diode
* The pMOS diode works through a replica of the input pair, biased at the 0.6 V tap of the
* reference divider, so that it sees the tail's drain voltage.
XMPB pbr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; pMOS unit, Vov near 0.15 V
XMPBR vbp vcmi pbr pbr sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; a quarter of an input device at a quarter of its current
XMPQ vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; 10 uA into the nMOS cascode bias
XMQ1 nq vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; triode, sets the sinks' drain voltage
XMQ2 vcn vcn nq vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; replica of the cascode's current density
XMNR vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 10 uA out of the pMOS cascode bias
XMR1 nr vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; triode, sets the top sources' drain voltage
XMR2 vcp vcp nr nr sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; replica of the cascode's current density

* INPUT PAIR
XMPT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6 nf=1 ; 8 units, 80 uA, long so that it tracks its diode
* The pair sits in its own n-well at the tail so that body effect does not eat the tail's headroom.
XMP1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; 40 uA, moderate inversion for gm
XMP2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; 40 uA, moderate inversion for gm

* FOLDED CASCODE
XMNSP foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 nf=1 ; 40 uA of the pair plus 20 uA of the branch, set for balance at typical
XMNSN foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 nf=1 ; 40 uA of the pair plus 20 uA of the branch, set for balance at typical
XMNCP outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 ; gm*ro near 100 at 20 uA
XMNCN outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 ; gm*ro near 100 at 20 uA
XMPCP outp vcp topp topp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; lvt keeps vcp clear of the rail at ss
XMPCN outn vcp topn topn sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; lvt keeps vcp clear of the rail at ss
* The common-mode loop sets the top sources through one mirror, so that it has one inner pole.
XMPSP topp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; as the CMFB diode, 20 uA
XMPSN topn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; as the CMFB diode, 20 uA

* COMMON-MODE REFERENCE
* A divider of 12 equal resistors sets 7/12 of the supply, 1.05 V at 1.8 V, and 1/3, 0.6 V.
XRD1 vdd nd1 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD2 nd1 nd2 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD3 nd2 nd3 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD4 nd3 nd4 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD5 nd4 vref vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD6 vref nd6 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD7 nd6 nd7 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD8 nd7 vcmi vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD9 vcmi nd9 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD10 nd9 nd10 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD11 nd10 nd11 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XRD12 nd11 vss vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm unit, 3 uA in the divider
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds vref against the pairs' gate coupling

* COMMON-MODE FEEDBACK
XMC1 vdd sensep cs1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; Vov near 0.15 V at 10 uA
XMC2 cmc vref cs1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; Vov near 0.15 V at 10 uA
XMC3 vdd sensen cs2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; Vov near 0.15 V at 10 uA
XMC4 cmc vref cs2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; Vov near 0.15 V at 10 uA
XMT1 cs1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 2 units, 20 uA
XMT2 cs2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 2 units, 20 uA
* The diode copies the top source and its cascode so that their drain voltages match.
XMB cmr cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; 20 uA at balance, a copy of a top source
XMBC cmc vcp cmr cmr sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; a copy of a cascode

* WIRING
CFOLDP foldp vss 5f ; wire load
CFOLDN foldn vss 5f ; wire load
COUTP outp vss 10f ; wire load
COUTN outn vss 10f ; wire load
CTAIL tail vss 5f ; wire load
CCMC cmc vss 5f ; wire load
CVBP vbp vss 5f ; wire load
CVCN vcn vss 5f ; wire load
CVCP vcp vss 5f ; wire load
CIBIAS ibias vss 5f ; wire load
.ends
