.subckt comparator vdd vss inp inn clk out outb

* STRONGARM LATCH
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; pulls the tail in well under 100 ps
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; input pair, gm for 10 mV in 2.5 ns with margin
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM3 lp ln xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; lvt stays in strong inversion at ss and -40 C
XM4 ln lp xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM5 lp ln vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; shortest lvt pMOS
XM6 ln lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* RESET WHILE CLOCK LOW
XMR1 lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 ; small, loads the latch nodes little
XMR2 ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
XMR3 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
XMR4 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1

* ISOLATION INVERTERS
* The latch nodes see only these inverters, which sit in the same state at every
* reset. A NAND input straight on lp or ln loads it by the latch state and gives
* several mV of hysteresis.
XMIN1 lpi lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 ; light load on the latch node
XMIP1 lpi lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMIN2 lni ln vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 ; light load on the latch node
XMIP2 lni ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMIN3 setb lpi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; drives the NAND input
XMIP3 setb lpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMIN4 resetb lni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; drives the NAND input
XMIP4 resetb lni vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* NAND SR LATCH
* setb falls when inp > inn and sets q.
XMSN1 q setb sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; series pair sized as a 0.5 um inverter
XMSN2 sn1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMSP1 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMSP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMRN1 qb resetb rn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMRN2 rn1 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMRP1 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMRP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* OUTPUT BUFFERS
XMBN1 out qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; drives about 40 fF in 100 ps
XMBP1 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; twice the nMOS for equal edges
XMBN2 outb q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; drives about 40 fF in 100 ps
XMBP2 outb q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; twice the nMOS for equal edges

* WIRING
CLP lp vss 2f ; wire load
CLN ln vss 2f ; wire load
CQ q vss 2f ; wire load
CQB qb vss 2f ; wire load
.ends
