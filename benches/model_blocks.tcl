# Decks of the blocks whose figures the pair model takes, besides the front end. Each writes
# its figures as "name = number" lines into its log. The caller sets root, header,
# netlist, folder and vdd_corner, and sources front_end_deck.tcl first for pair_blocks.

# Supplies, references and IF at rest, as every bench has them.
proc model_supplies {} {
    return "vsup vdd 0 {vdd}
vrefp vrefp_source 0 1.0
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 0.2
rrefn vrefn_source vrefn 20
vinp inp_source 0 0.6
rinp inp_source inp 100
vinn inn_source 0 0.6
rinn inn_source inn 100
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0"
}

# LOOP FILTER DECK
# The network with its straight switches held closed, both integrators, gm-Cs loaded by
# their comparators, and the DC servos of the front-end bench. A test current between each
# path's virtual grounds gives the first integrator's leak and capacitance at 100 Hz, the
# gm-C's Gm/C2 and leak at 165 kHz, and the input-referred noise current. Sparse 1.3 solves
# it, because KLU breaks .noise.
proc loop_filter_deck {deck} {
    global root header netlist
    set analyses ""
    foreach path {i q} other {q i} {
        append analyses "
* PATH [string toupper $path]
alter @itest$path\[acmag\] = 1
alter @itest$other\[acmag\] = 0

* First integrator's leak: 1/Z = (1 + j w tau)/(A R)
ac lin 1 100 100
let admittance = 1/(v(v1${path}p) - v(v1${path}n))
let leak1 = imag(admittance)/(2*pi*100*real(admittance))
let c1 = imag(admittance)/(2*pi*100)
echo \"leak1_s_$path = \$&leak1\"
echo \"c1_$path = \$&c1\"
destroy all

* gm-C: v2/v1 = (Gm/C2)/(Go/C2 + j w)
ac lin 1 165k 165k
let inverse = (v(v1${path}p) - v(v1${path}n))/(v(v2${path}p) - v(v2${path}n))
let gm_c2 = abs(2*pi*165e3/imag(inverse))
let leak2 = 1/abs(real(inverse)*gm_c2)
echo \"gm_c2_$path = \$&gm_c2\"
echo \"leak2_s_$path = \$&leak2\"
destroy all

* Input-referred noise current at 165 kHz, from the test current's place
noise v(v1${path}p,v1${path}n) itest$path lin 3 160k 170k
setplot noise1
let density = inoise_spectrum\[1\]
echo \"noise_current_$path = \$&density\"
destroy all
"
    }
    set handle [open $deck w]
    puts $handle "DAWIF loop filter and noise for the pair model
.include $header
.include $netlist
.include $root/spice/integrator.spice
.options sparse

* SUPPLY, REFERENCES, IF AT REST AND CODE 16
[model_supplies]

* LO HELD ON THE STRAIGHT SWITCHES, DAC BITS STATIC
vlo1 lo1_source 0 {vdd}
rlo1 lo1_source lo1 50
vlo2 lo2_source 0 {vdd}
rlo2 lo2_source lo2 50
vlo3 lo3_source 0 0
rlo3 lo3_source lo3 50
vlo4 lo4_source 0 0
rlo4 lo4_source lo4 50
vouti outi 0 {vdd}
voutbi outbi 0 0
voutq outq 0 {vdd}
voutbq outbq 0 0
vclk clk 0 0

[pair_blocks "xcompi vdd 0 v2ip v2in clk ci cbi comparator
xcompq vdd 0 v2qp v2qn clk cq cbq comparator
"]

* DC SERVOS
.include $root/benches/integrator_servos.inc

* TEST CURRENTS
itesti vgip vgin dc 0 ac 1
itestq vgqp vgqn dc 0 ac 0

.control
set num_threads=1
op
$analyses
quit 0
.endc
.end"
    close $handle
}

# COMPARATOR DECK
# The comparator's decision delay at 30, 100 and 300 mV, loaded as in the comparator bench.
# Seeded comparators showed offsets beyond 10 mV, so smaller overdrives are left out.
proc comparator_deck {deck} {
    global root header netlist vdd_corner
    set handle [open $deck w]
    puts $handle "DAWIF comparator delays for the pair model
.include $header
.include $netlist
.param vod=10m
.param vcm=0.9

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp vrefp_source 0 1.0
rrefp vrefp_source vrefp 20
vrefn vrefn_source 0 0.2
rrefn vrefn_source vrefn 20

[comparator_stage]

* DAC LOAD, RDAC AS DRAWN VALUES TO A HELD VIRTUAL GROUND
xdac vdd 0 out outb vrefp vrefn dap dan dac
rdacp dap vg 178k
rdacn dan vg 178k
vvg vg 0 0.6

.control
set num_threads=1

* DECISION DELAYS
* The rising decision after the third clock edge, and the falling one after the fourth. A
* seeded comparator whose offset exceeds the overdrive never toggles, and that overdrive
* then prints no figure. A 50 ps step limit reads each delay about 10 ps longer than 20 ps
* (slow, seed 1), 0.02% of a clock, in half the time.
save v(clk) v(out)
foreach tenths 300 1000 3000
  let overdrive = \$tenths*0.1m
  alterparam vod = \$&overdrive
  reset
  tran 5p 170n 0 50p
  let vh = 0.5*$vdd_corner
  meas tran tclk2 when v(clk)=\$&vh rise=3
  meas tran tclk3 when v(clk)=\$&vh rise=4
  meas tran out_high max v(out) from=\$&tclk2 to=168n
  meas tran out_low min v(out) from=\$&tclk2 to=168n
  if out_high - out_low > vh
    meas tran tout2 when v(out)=\$&vh rise=1 from=\$&tclk2
    meas tran tout3 when v(out)=\$&vh fall=1 from=\$&tclk3
    let decision = max(tout2 - tclk2, tout3 - tclk3)
    echo \"decision_\$tenths = \$&decision\"
  else
    echo \"comparator held its state at \$tenths tenths of a mV\"
  end
  destroy all
end
quit 0
.endc
.end"
    close $handle
}

# The comparator from the gm-C source impedance, as in the comparator bench. Source times
# are whole multiples of 2^-44 s, so that coinciding breakpoints of the clock and the input
# are exactly equal, written with all 17 digits.
proc on_grid_text {time} {
    return [format %.17g [on_grid $time]]
}

proc comparator_stage {} {
    set period [on_grid_text [expr {1.0 / 21.07e6}]]
    set edge [on_grid_text 100e-12]
    set half [on_grid_text [expr {$period / 2.0}]]
    set clock_high [on_grid_text [expr {$half - $edge}]]
    set input_high [on_grid_text [expr {$period - $edge}]]
    set input_period [on_grid_text [expr {2.0 * $period}]]
    return "* COMPARATOR FROM THE GM-C SOURCE IMPEDANCE
vclk clk_source 0 pulse(0 {vdd} $half $edge $edge $clock_high $period)
rclk clk_source clk 50
vcinp cinp_source 0 pulse({vcm+vod/2} {vcm-vod/2} $period $edge $edge $input_high $input_period)
vcinn cinn_source 0 pulse({vcm-vod/2} {vcm+vod/2} $period $edge $edge $input_high $input_period)
rcinp cinp_source cinp 1k
rcinn cinn_source cinn 1k
cc2 cinp cinn 0.6p
ccinp cinp 0 0.82p
ccinn cinn 0 0.82p
xcomp vdd 0 cinp cinn clk out outb comparator
cw_out out 0 5f
cw_outb outb 0 5f"
}

# GM-C AND DAC1 DELAY DECK
# The gm-C's Gm and DAC2 current with held outputs, as in the gmc bench. The comparator at
# 100 mV, above any seeded offset, drives the DAC into the drawn network's Rdac with the
# virtual grounds held. The delay runs from the latch output's crossing to the middle of
# the virtual-ground current's step, so it holds the distributed delay of Rdac's units.
proc dac_delay_deck {deck} {
    global root header netlist vdd_corner
    set handle [open $deck w]
    puts $handle "DAWIF gm-C currents and DAC1 delay into the drawn network for the pair model
.include $header
.include $netlist
.param vod=100m
.param vcm=0.9

* SUPPLY, REFERENCES, IF AT REST AND CODE 16
[model_supplies]

xbias vdd 0 0 0 ib_high ib_low bias

* GM-C WITH HELD OUTPUTS
vcm_gmc cm_gmc 0 [expr {7.0 / 12.0 * $vdd_corner}]
vid vid 0 0
einp gmc_inp cm_gmc vid 0 0.5
einn gmc_inn cm_gmc vid 0 -0.5
vcmo cmo 0 {vdd/2}
vhp_high outp_high cmo 0
vhn_high outn_high cmo 0
vhp_low outp_low cmo 0
vhn_low outn_low cmo 0
xhigh vdd 0 gmc_inp gmc_inn outp_high outn_high vdd 0 ib_high vrefp vrefn gmc
xlow vdd 0 gmc_inp gmc_inn outp_low outn_low 0 vdd ib_low vrefp vrefn gmc

[comparator_stage]

* DAC INTO THE NETWORK, VIRTUAL GROUNDS HELD THROUGH 1 OHM, LO STOPPED
vlo lo 0 0
xlo1 vdd 0 lo gq1 lo_driver
xlo2 vdd 0 lo gi2 lo_driver
xlo3 vdd 0 lo gq3 lo_driver
xlo4 vdd 0 lo gi4 lo_driver
xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network
vvgip vgip_hold 0 0.6
rvgip vgip vgip_hold 1
vvgin vgin_hold 0 0.6
rvgin vgin vgin_hold 1
vvgqp vgqp_hold 0 0.6
rvgqp vgqp vgqp_hold 1
vvgqn vgqn_hold 0 0.6
rvgqn vgqn vgqn_hold 1
xdac vdd 0 out outb vrefp vrefn dain daip dac
xdacq vdd 0 0 vdd vrefp vrefn daqn daqp dac

.control
set num_threads=1

* GM AND I2 AT THE CENTRE
dc vid -5m 5m 5m
let idiff = (i(vhp_high) - i(vhn_high))/2
let gm = (idiff\[2\] - idiff\[0\])/0.01
let i2 = ((i(vhp_low) - i(vhn_low))\[1\] - (i(vhp_high) - i(vhn_high))\[1\])/4
let i2_over_gm_v = i2/gm
echo \"i2_over_gm_v = \$&i2_over_gm_v\"
destroy all

* DAC1 DELAY
save v(clk) v(out) i(vvgip) i(vvgin)
tran 5p 125n 0 50p
let vh = 0.5*$vdd_corner
let vg_current = i(vvgip) - i(vvgin)
meas tran tclk2 when v(clk)=\$&vh rise=2
meas tran tclk3 when v(clk)=\$&vh rise=3
meas tran tout2 when v(out)=\$&vh cross=1 from=\$&tclk2
meas tran before find vg_current at=\$&tclk2
meas tran settled find vg_current at=\$&tclk3
let middle = (before + settled)/2
meas tran tdac when vg_current=\$&middle cross=1 from=\$&tout2
let dac1_delay = tdac - tout2
echo \"dac1_delay_s = \$&dac1_delay\"
quit 0
.endc
.end"
    close $handle
}
