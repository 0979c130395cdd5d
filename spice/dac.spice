.subckt dac vdd vss out outb vrefp vrefn dap dan

* DRIVERS
XMDPN gp out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives about 130 fF in 0.3 ns
XMDPP gp out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nMOS for equal edges
XMDNN gn outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives about 130 fF in 0.3 ns
XMDNP gn outb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nMOS for equal edges

* SWITCHES
* The pMOS is lvt because its gate drive is only vrefp, 1.0 V, against |Vth| near 1.1 V of a plain pfet at slow_cold.
XMSPP dap gp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; Ron 370 ohm at slow_cold, 0.25% of Rdac
XMSPN dap gp vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; Ron 250 ohm at slow
XMSNP dan gn vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; Ron 370 ohm at slow_cold, 0.25% of Rdac
XMSNN dan gn vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; Ron 250 ohm at slow

* REFERENCE DECOUPLING
XCRP vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.9 pF, 40 ps with the 20 ohm feed
XCRN vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.9 pF, 40 ps with the 20 ohm feed

* WIRING
CGP gp vss 10f ; wire load
CGN gn vss 10f ; wire load
CDAP dap vss 5f ; wire load
CDAN dan vss 5f ; wire load
.ends
