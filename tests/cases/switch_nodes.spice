* known switch-node capacitances
.subckt network inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd vss
X0 daip dip_a vss sky130_fd_pr__res_high_po_1p41 l=95.3
X1 dip_a vgip vss sky130_fd_pr__res_high_po_1p41 l=95.3
X2 daqp dqp_a vss sky130_fd_pr__res_high_po_1p41 l=95.3
X3 dqp_a vgqp vss sky130_fd_pr__res_high_po_1p41 l=95.3
X4 dain vgin vss sky130_fd_pr__res_high_po_1p41 l=95.3
X5 daqn vgqn vss sky130_fd_pr__res_high_po_1p41 l=95.3
X6 sip gi2 vgip vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
C0 sip vss 6.0f
C1 sip vgip 0.5f
C2 sqp vss 6.2e-15
C3 sqp vgqp 500a
C4 sin vss 8.0f
C5 sqn vss
+ 8.45f
C6 sip dip_a 0.02f
C7 sqn dain 0.1f
C8 vgip dip_a 3f
.ends
