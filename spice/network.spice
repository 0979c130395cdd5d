.subckt network inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd vss

* TRIM BIT COMPLEMENTS
XMTN0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XMTP0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum size
XMTN1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XMTP1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum size
XMTN2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XMTP2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum size
XMTN3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XMTP3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum size
XMTN4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum size
XMTP4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum size

* The ladders sit at the input end, where their switches add nothing to the switch-node
* capacitance. The I path carries the same ladder tied to code 16, so that both paths see
* the same heads, switches and capacitors.
*
* Bit 0 is at the input and bit 4 next to Rin, so that the large steps have the least
* capacitance behind them. Each short branch's node carries a capacitance that delays the
* current by what its long branch's extra resistance adds, so that Q's phase holds over the
* codes. Each is two MIM units in the layout's common centroid and a metal-2 plate between
* grounded sheets, which the C-only extraction adds. The plate is the part that holds over the
* corners as the ladder's own tracks do, and the MIM the part that moves as its devices do.
* Both were sized on the extracted network over all 32 codes at the four corners, and this
* schematic without the plates undercompensates.

* I POSITIVE LADDER
XRLIP0A inp ip_b0a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIP0A ip_b0a vdd ip_l0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIP01 ip_b0a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=1.0 ; 7.6 fF, half of bit 0's MIM, with about 20 fF of drawn plate beside it
XCLIP02 ip_b0a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=1.0 ; 7.6 fF, half of bit 0's MIM, with about 20 fF of drawn plate beside it
XRLIP0B inp ip_b0b vss sky130_fd_pr__res_high_po_2p85 l=4.44 ; base plus 1 LSB of 50 ohm
XMLIP0B ip_b0b vss ip_l0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLIP1A ip_l0 ip_b1a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIP1A ip_b1a vdd ip_l1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIP11 ip_b1a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.26 ; 15.9 fF, half of bit 1's MIM, with about 30 fF of drawn plate beside it
XCLIP12 ip_b1a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.26 ; 15.9 fF, half of bit 1's MIM, with about 30 fF of drawn plate beside it
XRLIP1B ip_l0 ip_b1b vss sky130_fd_pr__res_high_po_2p85 l=4.88 ; base plus 2 LSB of 50 ohm
XMLIP1B ip_b1b vss ip_l1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLIP2A ip_l1 ip_b2a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIP2A ip_b2a vdd ip_l2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIP21 ip_b2a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.6 ; 24.7 fF, half of bit 2's MIM, with about 38 fF of drawn plate beside it
XCLIP22 ip_b2a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.6 ; 24.7 fF, half of bit 2's MIM, with about 38 fF of drawn plate beside it
XRLIP2B ip_l1 ip_b2b vss sky130_fd_pr__res_high_po_2p85 l=5.755 ; base plus 4 LSB of 50 ohm
XMLIP2B ip_b2b vss ip_l2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLIP3A ip_l2 ip_b3a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIP3A ip_b3a vdd ip_l3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIP31 ip_b3a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.69 ; 25.3 fF, half of bit 3's MIM, with about 40 fF of drawn plate beside it
XCLIP32 ip_b3a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.69 ; 25.3 fF, half of bit 3's MIM, with about 40 fF of drawn plate beside it
XRLIP3B ip_l2 ip_b3b vss sky130_fd_pr__res_high_po_2p85 l=7.51 ; base plus 8 LSB of 50 ohm
XMLIP3B ip_b3b vss ip_l3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLIP4A ip_l3 ip_b4a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIP4A ip_b4a vss ip_l4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIP41 ip_b4a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.1 ; 14.8 fF, half of bit 4's MIM, with about 28 fF of drawn plate beside it
XCLIP42 ip_b4a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.1 ; 14.8 fF, half of bit 4's MIM, with about 28 fF of drawn plate beside it
XRLIP4B ip_l3 ip_b4b vss sky130_fd_pr__res_high_po_2p85 l=11.025 ; base plus 16 LSB of 50 ohm
XMLIP4B ip_b4b vdd ip_l4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner

* I POSITIVE INPUT RESISTOR
XRIIP1 ip_l4 ip_r1 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIP2 ip_r1 ip_r2 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIP3 ip_r2 ip_r3 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIP4 ip_r3 ip_r4 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIP5 ip_r4 ip_r5 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIP6 ip_r5 ip_r6 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIP7 ip_r6 ip_r7 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIP8 ip_r7 sip vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma

* I NEGATIVE LADDER
XRLIN0A inn in_b0a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIN0A in_b0a vdd in_l0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIN01 in_b0a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=1.0 ; 7.6 fF, half of bit 0's MIM, with about 20 fF of drawn plate beside it
XCLIN02 in_b0a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=1.0 ; 7.6 fF, half of bit 0's MIM, with about 20 fF of drawn plate beside it
XRLIN0B inn in_b0b vss sky130_fd_pr__res_high_po_2p85 l=4.44 ; base plus 1 LSB of 50 ohm
XMLIN0B in_b0b vss in_l0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLIN1A in_l0 in_b1a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIN1A in_b1a vdd in_l1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIN11 in_b1a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.26 ; 15.9 fF, half of bit 1's MIM, with about 30 fF of drawn plate beside it
XCLIN12 in_b1a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.26 ; 15.9 fF, half of bit 1's MIM, with about 30 fF of drawn plate beside it
XRLIN1B in_l0 in_b1b vss sky130_fd_pr__res_high_po_2p85 l=4.88 ; base plus 2 LSB of 50 ohm
XMLIN1B in_b1b vss in_l1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLIN2A in_l1 in_b2a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIN2A in_b2a vdd in_l2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIN21 in_b2a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.6 ; 24.7 fF, half of bit 2's MIM, with about 38 fF of drawn plate beside it
XCLIN22 in_b2a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.6 ; 24.7 fF, half of bit 2's MIM, with about 38 fF of drawn plate beside it
XRLIN2B in_l1 in_b2b vss sky130_fd_pr__res_high_po_2p85 l=5.755 ; base plus 4 LSB of 50 ohm
XMLIN2B in_b2b vss in_l2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLIN3A in_l2 in_b3a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIN3A in_b3a vdd in_l3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIN31 in_b3a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.69 ; 25.3 fF, half of bit 3's MIM, with about 40 fF of drawn plate beside it
XCLIN32 in_b3a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.69 ; 25.3 fF, half of bit 3's MIM, with about 40 fF of drawn plate beside it
XRLIN3B in_l2 in_b3b vss sky130_fd_pr__res_high_po_2p85 l=7.51 ; base plus 8 LSB of 50 ohm
XMLIN3B in_b3b vss in_l3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLIN4A in_l3 in_b4a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLIN4A in_b4a vss in_l4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLIN41 in_b4a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.1 ; 14.8 fF, half of bit 4's MIM, with about 28 fF of drawn plate beside it
XCLIN42 in_b4a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.1 ; 14.8 fF, half of bit 4's MIM, with about 28 fF of drawn plate beside it
XRLIN4B in_l3 in_b4b vss sky130_fd_pr__res_high_po_2p85 l=11.025 ; base plus 16 LSB of 50 ohm
XMLIN4B in_b4b vdd in_l4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner

* I NEGATIVE INPUT RESISTOR
XRIIN1 in_l4 in_r1 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIN2 in_r1 in_r2 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIN3 in_r2 in_r3 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIN4 in_r3 in_r4 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIN5 in_r4 in_r5 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIN6 in_r5 in_r6 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIN7 in_r6 in_r7 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIIN8 in_r7 sin vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma

* Q POSITIVE LADDER
XRLQP0A inp qp_b0a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQP0A qp_b0a trimb0 qp_l0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQP01 qp_b0a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=1.0 ; 7.6 fF, half of bit 0's MIM, with about 20 fF of drawn plate beside it
XCLQP02 qp_b0a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=1.0 ; 7.6 fF, half of bit 0's MIM, with about 20 fF of drawn plate beside it
XRLQP0B inp qp_b0b vss sky130_fd_pr__res_high_po_2p85 l=4.44 ; base plus 1 LSB of 50 ohm
XMLQP0B qp_b0b trim0 qp_l0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLQP1A qp_l0 qp_b1a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQP1A qp_b1a trimb1 qp_l1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQP11 qp_b1a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.26 ; 15.9 fF, half of bit 1's MIM, with about 30 fF of drawn plate beside it
XCLQP12 qp_b1a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.26 ; 15.9 fF, half of bit 1's MIM, with about 30 fF of drawn plate beside it
XRLQP1B qp_l0 qp_b1b vss sky130_fd_pr__res_high_po_2p85 l=4.88 ; base plus 2 LSB of 50 ohm
XMLQP1B qp_b1b trim1 qp_l1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLQP2A qp_l1 qp_b2a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQP2A qp_b2a trimb2 qp_l2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQP21 qp_b2a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.6 ; 24.7 fF, half of bit 2's MIM, with about 38 fF of drawn plate beside it
XCLQP22 qp_b2a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.6 ; 24.7 fF, half of bit 2's MIM, with about 38 fF of drawn plate beside it
XRLQP2B qp_l1 qp_b2b vss sky130_fd_pr__res_high_po_2p85 l=5.755 ; base plus 4 LSB of 50 ohm
XMLQP2B qp_b2b trim2 qp_l2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLQP3A qp_l2 qp_b3a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQP3A qp_b3a trimb3 qp_l3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQP31 qp_b3a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.69 ; 25.3 fF, half of bit 3's MIM, with about 40 fF of drawn plate beside it
XCLQP32 qp_b3a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.69 ; 25.3 fF, half of bit 3's MIM, with about 40 fF of drawn plate beside it
XRLQP3B qp_l2 qp_b3b vss sky130_fd_pr__res_high_po_2p85 l=7.51 ; base plus 8 LSB of 50 ohm
XMLQP3B qp_b3b trim3 qp_l3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLQP4A qp_l3 qp_b4a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQP4A qp_b4a trimb4 qp_l4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQP41 qp_b4a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.1 ; 14.8 fF, half of bit 4's MIM, with about 28 fF of drawn plate beside it
XCLQP42 qp_b4a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.1 ; 14.8 fF, half of bit 4's MIM, with about 28 fF of drawn plate beside it
XRLQP4B qp_l3 qp_b4b vss sky130_fd_pr__res_high_po_2p85 l=11.025 ; base plus 16 LSB of 50 ohm
XMLQP4B qp_b4b trim4 qp_l4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner

* Q POSITIVE INPUT RESISTOR
XRIQP1 qp_l4 qp_r1 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQP2 qp_r1 qp_r2 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQP3 qp_r2 qp_r3 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQP4 qp_r3 qp_r4 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQP5 qp_r4 qp_r5 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQP6 qp_r5 qp_r6 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQP7 qp_r6 qp_r7 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQP8 qp_r7 sqp vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma

* Q NEGATIVE LADDER
XRLQN0A inn qn_b0a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQN0A qn_b0a trimb0 qn_l0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQN01 qn_b0a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=1.0 ; 7.6 fF, half of bit 0's MIM, with about 20 fF of drawn plate beside it
XCLQN02 qn_b0a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=1.0 ; 7.6 fF, half of bit 0's MIM, with about 20 fF of drawn plate beside it
XRLQN0B inn qn_b0b vss sky130_fd_pr__res_high_po_2p85 l=4.44 ; base plus 1 LSB of 50 ohm
XMLQN0B qn_b0b trim0 qn_l0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLQN1A qn_l0 qn_b1a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQN1A qn_b1a trimb1 qn_l1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQN11 qn_b1a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.26 ; 15.9 fF, half of bit 1's MIM, with about 30 fF of drawn plate beside it
XCLQN12 qn_b1a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.26 ; 15.9 fF, half of bit 1's MIM, with about 30 fF of drawn plate beside it
XRLQN1B qn_l0 qn_b1b vss sky130_fd_pr__res_high_po_2p85 l=4.88 ; base plus 2 LSB of 50 ohm
XMLQN1B qn_b1b trim1 qn_l1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLQN2A qn_l1 qn_b2a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQN2A qn_b2a trimb2 qn_l2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQN21 qn_b2a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.6 ; 24.7 fF, half of bit 2's MIM, with about 38 fF of drawn plate beside it
XCLQN22 qn_b2a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.6 ; 24.7 fF, half of bit 2's MIM, with about 38 fF of drawn plate beside it
XRLQN2B qn_l1 qn_b2b vss sky130_fd_pr__res_high_po_2p85 l=5.755 ; base plus 4 LSB of 50 ohm
XMLQN2B qn_b2b trim2 qn_l2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLQN3A qn_l2 qn_b3a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQN3A qn_b3a trimb3 qn_l3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQN31 qn_b3a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.69 ; 25.3 fF, half of bit 3's MIM, with about 40 fF of drawn plate beside it
XCLQN32 qn_b3a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.69 ; 25.3 fF, half of bit 3's MIM, with about 40 fF of drawn plate beside it
XRLQN3B qn_l2 qn_b3b vss sky130_fd_pr__res_high_po_2p85 l=7.51 ; base plus 8 LSB of 50 ohm
XMLQN3B qn_b3b trim3 qn_l3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XRLQN4A qn_l3 qn_b4a vss sky130_fd_pr__res_high_po_2p85 l=4 ; 4 um base holds branch mismatch near 0.1 LSB
XMLQN4A qn_b4a trimb4 qn_l4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner
XCLQN41 qn_b4a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.1 ; 14.8 fF, half of bit 4's MIM, with about 28 fF of drawn plate beside it
XCLQN42 qn_b4a vss sky130_fd_pr__cap_mim_m3_1 w=3.14 l=2.1 ; 14.8 fF, half of bit 4's MIM, with about 28 fF of drawn plate beside it
XRLQN4B qn_l3 qn_b4b vss sky130_fd_pr__res_high_po_2p85 l=11.025 ; base plus 16 LSB of 50 ohm
XMLQN4B qn_b4b trim4 qn_l4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.2 kohm, cancels against its partner

* Q NEGATIVE INPUT RESISTOR
XRIQN1 qn_l4 qn_r1 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQN2 qn_r1 qn_r2 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQN3 qn_r2 qn_r3 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQN4 qn_r3 qn_r4 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQN5 qn_r4 qn_r5 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQN6 qn_r5 qn_r6 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQN7 qn_r6 qn_r7 vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma
XRIQN8 qn_r7 sqn vss sky130_fd_pr__res_high_po_1p41 l=23 ; 1.41 um wide for 0.13% untrimmed I/Q sigma

* MIXER SWITCHES
XMSI2P sip gi2 vgip vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Ron 0.95 kohm at slow against 21 fF at the switch node
XMSI2N sin gi2 vgin vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Ron 0.95 kohm at slow against 21 fF at the switch node
XMSI4P sip gi4 vgin vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Ron 0.95 kohm at slow against 21 fF at the switch node
XMSI4N sin gi4 vgip vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Ron 0.95 kohm at slow against 21 fF at the switch node
XMSQ1P sqp gq1 vgqp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Ron 0.95 kohm at slow against 21 fF at the switch node
XMSQ1N sqn gq1 vgqn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Ron 0.95 kohm at slow against 21 fF at the switch node
XMSQ3P sqp gq3 vgqn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Ron 0.95 kohm at slow against 21 fF at the switch node
XMSQ3N sqn gq3 vgqp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; Ron 0.95 kohm at slow against 21 fF at the switch node

* FEEDBACK RESISTORS
XRDIP1 daip dip_r1 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIP2 dip_r1 dip_r2 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIP3 dip_r2 dip_r3 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIP4 dip_r3 dip_r4 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIP5 dip_r4 dip_r5 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIP6 dip_r5 dip_r6 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIP7 dip_r6 dip_r7 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIP8 dip_r7 vgip vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces

XRDIN1 dain din_r1 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIN2 din_r1 din_r2 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIN3 din_r2 din_r3 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIN4 din_r3 din_r4 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIN5 din_r4 din_r5 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIN6 din_r5 din_r6 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIN7 din_r6 din_r7 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDIN8 din_r7 vgin vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces

XRDQP1 daqp dqp_r1 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQP2 dqp_r1 dqp_r2 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQP3 dqp_r2 dqp_r3 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQP4 dqp_r3 dqp_r4 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQP5 dqp_r4 dqp_r5 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQP6 dqp_r5 dqp_r6 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQP7 dqp_r6 dqp_r7 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQP8 dqp_r7 vgqp vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces

XRDQN1 daqn dqn_r1 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQN2 dqn_r1 dqn_r2 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQN3 dqn_r2 dqn_r3 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQN4 dqn_r3 dqn_r4 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQN5 dqn_r4 dqn_r5 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQN6 dqn_r5 dqn_r6 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQN7 dqn_r6 dqn_r7 vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces
XRDQN8 dqn_r7 vgqn vss sky130_fd_pr__res_high_po_1p41 l=95.3 ; 178 kohm per side in eight pieces

.ends
