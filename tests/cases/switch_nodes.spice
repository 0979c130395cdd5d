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
* LO gates: hand-overs 0.10, 0.12, 0.16 and 0.09, opposite pairs 1.5 and 1.45
C200 gq1 gi2 0.10f
C201 gi2 gq3 0.12f
C202 gi4 gq3 0.16f
C203 gq1 gi4 0.09f
C204 gi2 gi4 1.5f
C205 gq3 gq1 1.45f
C206 gq1 vss 75f
C207 gi2 vss 75.1f
C208 gq3 vss 74.9f
C209 gi4 vss 75.3f
* input-path nets, every Q twin equal to its I net but qp_r4 and qn_l2
C100 ip_l0 vss 10f
C101 qp_l0 vss 10f
C102 ip_l1 vss 11f
C103 qp_l1 vss 11f
C104 ip_l2 vss 12f
C105 qp_l2 vss 12f
C106 ip_l3 vss 13f
C107 qp_l3 vss 13f
C108 ip_l4 vss 14f
C109 qp_l4 vss 14f
C110 ip_b0a vss 3.7f
C111 qp_b0a vss 3.7f
C112 ip_b0b vss 3.7f
C113 qp_b0b vss 3.7f
C114 ip_b1a vss 3.7f
C115 qp_b1a vss 3.7f
C116 ip_b1b vss 3.7f
C117 qp_b1b vss 3.7f
C118 ip_b2a vss 3.7f
C119 qp_b2a vss 3.7f
C120 ip_b2b vss 3.7f
C121 qp_b2b vss 3.7f
C122 ip_b3a vss 3.7f
C123 qp_b3a vss 3.7f
C124 ip_b3b vss 3.7f
C125 qp_b3b vss 3.7f
C126 ip_b4a vss 3.7f
C127 qp_b4a vss 3.7f
C128 ip_b4b vss 3.7f
C129 qp_b4b vss 3.7f
C130 ip_r1 vss 1.5f
C131 qp_r1 vss 1.5f
C132 ip_r2 vss 1.5f
C133 qp_r2 vss 1.5f
C134 ip_r3 vss 1.5f
C135 qp_r3 vss 1.5f
C136 ip_r4 vss 1.5f
C137 qp_r4 vss 1.8f
C138 ip_r5 vss 1.5f
C139 qp_r5 vss 1.5f
C140 ip_r6 vss 1.5f
C141 qp_r6 vss 1.5f
C142 ip_r7 vss 1.5f
C143 qp_r7 vss 1.5f
C144 in_l0 vss 10f
C145 qn_l0 vss 10f
C146 in_l1 vss 11f
C147 qn_l1 vss 11f
C148 in_l2 vss 12f
C149 qn_l2 vss 11f
C150 in_l3 vss 13f
C151 qn_l3 vss 13f
C152 in_l4 vss 15.5f
C153 qn_l4 vss 15.5f
C154 in_b0a vss 3.7f
C155 qn_b0a vss 3.7f
C156 in_b0b vss 3.7f
C157 qn_b0b vss 3.7f
C158 in_b1a vss 3.7f
C159 qn_b1a vss 3.7f
C160 in_b1b vss 3.7f
C161 qn_b1b vss 3.7f
C162 in_b2a vss 3.7f
C163 qn_b2a vss 3.7f
C164 in_b2b vss 3.7f
C165 qn_b2b vss 3.7f
C166 in_b3a vss 3.7f
C167 qn_b3a vss 3.7f
C168 in_b3b vss 3.7f
C169 qn_b3b vss 3.7f
C170 in_b4a vss 3.7f
C171 qn_b4a vss 3.7f
C172 in_b4b vss 3.7f
C173 qn_b4b vss 3.7f
C174 in_r1 vss 1.5f
C175 qn_r1 vss 1.5f
C176 in_r2 vss 1.5f
C177 qn_r2 vss 1.5f
C178 in_r3 vss 1.5f
C179 qn_r3 vss 1.5f
C180 in_r4 vss 1.5f
C181 qn_r4 vss 1.5f
C182 in_r5 vss 1.5f
C183 qn_r5 vss 1.5f
C184 in_r6 vss 1.5f
C185 qn_r6 vss 1.5f
C186 in_r7 vss 1.5f
C187 qn_r7 vss 1.5f
.ends
