I/Q phase of the input network at the LO frequency
.param vcm=0.6

* SUPPLY
vsup vdd 0 {vdd}

* IF DRIVE
vinp inp_src 0 dc {vcm} ac 0.5
rinp inp_src inp 100
vinn inn_src 0 dc {vcm} ac 0.5 180
rinn inn_src inn 100

* LO HELD WITH THE STRAIGHT SWITCHES ON
vgi2 gi2_src 0 {vdd}
rgi2 gi2_src gi2 50
vgq1 gq1_src 0 {vdd}
rgq1 gq1_src gq1 50
vgi4 gi4_src 0 0
rgi4 gi4_src gi4 50
vgq3 gq3_src 0 0
rgq3 gq3_src gq3 50

* TRIM
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 50
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 50
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 50

* VIRTUAL GROUNDS AND DAC PORTS
vgip vgip 0 {vcm}
vgin vgin 0 {vcm}
vgqp vgqp 0 {vcm}
vgqn vgqn 0 {vcm}
vdaip daip 0 {vcm}
vdain dain 0 {vcm}
vdaqp daqp 0 {vcm}
vdaqn daqn 0 {vcm}

xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network

.control
* ACCUMULATORS
* Made before the first analysis so that they live in the constant plot.
let idx = vector(32)
let phase = 0*idx
let current = 0*idx
let runs = 0
let v = @vsup[dc]

* CODE SWEEP
let code = 0
while code < 32
  let b0 = v*(floor(code/1) - 2*floor(code/2))
  let b1 = v*(floor(code/2) - 2*floor(code/4))
  let b2 = v*(floor(code/4) - 2*floor(code/8))
  let b3 = v*(floor(code/8) - 2*floor(code/16))
  let b4 = v*floor(code/16)
  alter vtrim0 dc = $&b0
  alter vtrim1 dc = $&b1
  alter vtrim2 dc = $&b2
  alter vtrim3 dc = $&b3
  alter vtrim4 dc = $&b4
  destroy all
  ac lin 1 10.535meg 10.535meg
  let ratio = (i(vgqp) - i(vgqn))/(i(vgip) - i(vgin))
  let phase = phase + (idx eq code)*180/pi*ph(ratio)
  let current = current + (idx eq code)*abs(i(vgip) - i(vgin))*abs(i(vgqp) - i(vgqn))
  let runs = runs + 1
  let code = code + 1
end

* FIGURES
* An open path gives no current and a meaningless phase, so it voids the run.
if runs = 32 & vecmin(current) > 0
  let at16 = 32*mean((idx eq 16)*phase)
  let phase_match_deg = abs(at16)
  let near = (idx ge 12)*(idx le 20)
  let phase_code_deg = vecmax(near*abs(phase - at16))
  print phase_match_deg
  print phase_code_deg

  * PHASE AT EACH CODE AGAINST CODE 16
  let code = 0
  while code < 32
    if code < 10
      set name = phase_at_0$&code
    else
      set name = phase_at_$&code
    end
    let $name = 32*mean((idx eq code)*phase) - at16
    print $name
    let code = code + 1
  end
else
  echo "ERROR: $&runs of 32 AC runs completed, or a path carries no current"
end
.endc
.end
