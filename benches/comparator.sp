comparator decision delay against overdrive
.param ts=47.46n
.param vcm=0.9
.param vod=10m

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd} ; comparator alone, for its supply current
Vrefp vrefp_src 0 1.0
Vrefn vrefn_src 0 0.2
Rrefp vrefp_src vrefp 20
Rrefn vrefn_src vrefn 20

* CLOCK
* Rising edges at ts/2 + k*ts; the input changes on the falling edges between them.
Vclk clk_src 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2-100p} {ts})
Rclk clk_src clk 50

* INPUT FROM THE GM-C OUTPUT
* The source resistance settles a step to 0.1 mV within half a clock, while
* the gm-C's C2, floating and grounded parts, takes the kickback as at its output.
Vinp inp_src 0 pulse({vcm+vod/2} {vcm-vod/2} {ts} 100p 100p {ts-100p} {2*ts})
Vinn inn_src 0 pulse({vcm-vod/2} {vcm+vod/2} {ts} 100p 100p {ts-100p} {2*ts})
Rinp inp_src inp 1k
Rinn inn_src inn 1k
C2 inp inn 0.6p
Cinp inp 0 0.82p
Cinn inn 0 0.82p

Xcomparator vddc 0 inp inn clk out outb comparator

* LOADS
Xdac vdd 0 out outb vrefp vrefn dap dan dac
Rdacp dap vg 178k
Rdacn dan vg 178k
Vvg vg 0 0.6
* gm-C DAC2 switch gates, channel at the gm-C output level
Vsw sw 0 0.85
XSWP sw out sw 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWN sw outb sw 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Flip-flop D pin: the first-stage gates of sky130_fd_sc_hd__dfxtp_1
XFFP ffd out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFFN ffd out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cffd ffd 0 1f
Cout out 0 5f ; wire load
Coutb outb 0 5f ; wire load

.save v(vdd) v(clk) v(out) v(outb) i(vddc)

.control
* Each overdrive, in tenths of a mV, is its own run; results are carried across runs in variables.
foreach tenths 1 10 100 1000
  let overdrive = $tenths*0.1m
  alterparam vod = $&overdrive
  reset
  tran 5p 200n 0 10p
  let vh = 0.5*v(vdd)[0]
  meas tran tclk2 when v(clk)=$&vh rise=3
  meas tran tclk3 when v(clk)=$&vh rise=4
  meas tran tout2 when v(out)=$&vh rise=1 from=$&tclk2
  meas tran tout3 when v(out)=$&vh fall=1 from=$&tclk3
  let delay = max(tout2 - tclk2, tout3 - tclk3)
  set delay_$tenths = "$&delay"
  if $tenths = 100
    let tend = tclk2 + 47.46n
    meas tran supply_avg avg i(vddc) from=$&tclk2 to=$&tend
    let supply = -supply_avg
    set supply_a = "$&supply"
  end
end

let delay_0p1mv_ns = $delay_1*1e9
let delay_1mv_ns = $delay_10*1e9
let delay_ns = $delay_100*1e9
let delay_100mv_ns = $delay_1000*1e9
let tau_ps = ($delay_1 - $delay_100)/ln(100)*1e12
let supply_ua = $supply_a*1e6
print delay_ns delay_0p1mv_ns delay_1mv_ns delay_100mv_ns tau_ps supply_ua
.endc
.end
