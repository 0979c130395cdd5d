Input network current against the differential input at code 16, straight switches held on
* benches/network_linearity.tcl writes the header, the network copy and the probes into each
* run folder beside this deck, so the includes are relative.
.include header.spice
.include network.spice

* SUPPLY
vsup vdd 0 {vdd}

* IF DRIVE
vinp inp_src 0 0.6
rinp inp_src inp 100
vinn inn_src 0 0.6
rinn inn_src inn 100

* LO HELD WITH THE STRAIGHT SWITCHES ON
* The LO drivers swing rail to rail, so the gates are tied to the supply or to ground.
vgi2 gi2 vdd 0
vgq1 gq1 vdd 0
vgi4 gi4 0 0
vgq3 gq3 0 0

* TRIM AT CODE 16
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 vdd 0

* VIRTUAL GROUNDS AND DAC PORTS
vgip vgip 0 0.6
vgin vgin 0 0.6
vgqp vgqp 0 0.6
vgqn vgqn 0 0.6
vdaip daip 0 0.6
vdain dain 0 0.6
vdaqp daqp 0 0.6
vdaqn daqn 0 0.6

xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network

.control
set num_threads=1
set numdgt=12
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* SWEEP STATE
* Made before the first analysis, so that they live in the constant plot, which the destroy
* after each analysis leaves in place.
let points = 13
let sweep_v = vector(points)
let sweep_i = vector(points)
let sweep_q = vector(points)
let index = 0
let runs = 0
let input = 0
let high = 0.6
let low = 0.6

* SWITCHES AT ZERO INPUT
op
.include probes.spice
destroy all

* SWEEP
* -0.15 to 0.15 V in steps of 25 mV, which holds the model bench's six points.
while index < points
  let input = -0.15 + 0.025*index
  let high = 0.6 + input/2
  let low = 0.6 - input/2
  alter vinp dc = $&high
  alter vinn dc = $&low
  op
  let sweep_v[index] = input
  let sweep_i[index] = i(vgip) - i(vgin)
  let sweep_q[index] = i(vgqp) - i(vgqn)
  let runs = runs + 1
  destroy all
  let index = index + 1
end

* READINGS
if runs eq points
  let index = 0
  while index < points
    print sweep_v[$&index] sweep_i[$&index] sweep_q[$&index]
    let index = index + 1
  end
else
  echo "ERROR: only $&runs of $&points operating points were read"
  quit 1
end
quit 0
.endc
.end
