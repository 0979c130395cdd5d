.subckt lo_driver vdd vss lo gate
XMN1 mid lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the output stage
XMP1 mid lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nMOS for equal edges
XMN2 gate mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 70 ps edges at slow into two switches and their wiring
XMP2 gate mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the nMOS for equal edges
CGATE gate vss 20f ; wire load
CMID mid vss 2f ; wire load
.ends
