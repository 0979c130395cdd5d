.subckt bias vdd vss ibias_ota_i ibias_ota_q ibias_gmc_i ibias_gmc_q

* CONSTANT-GM CORE
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; unit device, long against drain-induced drift with the supply
XMN2A vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; four units give K = 4
XMN2B vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMN2C vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMN2D vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XRB1 src rb vss sky130_fd_pr__res_high_po w=0.69 l=18 ; 15 kohm Rb sets 5 uA per core branch
XRB2 rb vss vss sky130_fd_pr__res_high_po w=0.69 l=18
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; lvt keeps XMN2 out of triode at ss, 1.5 V and -40 C; long for supply rejection
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* START-UP
XMS0 pullup vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; weak pull-up, two long devices in series
XMS1 start vss pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMS2 start vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds start low once the core runs
XMS3 vbp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; pulls the pMOS gates down from the zero-current state

* OUTPUTS
XMO1 ibias_ota_i vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 ; twice the core branch
XMO2 ibias_ota_q vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XMO3 ibias_gmc_i vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
XMO4 ibias_gmc_q vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
.ends
