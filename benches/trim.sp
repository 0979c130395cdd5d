I/Q gain trim of the input network
.param vcm=0.6 vid=0.1
.include $ROOT/benches/static_front_end.inc

* DACS AND NETWORK
xdaci vdd 0 outi outbi vrefp vrefn daip dain dac
xdacq vdd 0 outq outbq vrefp vrefn daqp daqn dac
xnet inp inn vgip vgin vgqp vgqn gi2 gi4 gq1 gq3 daip dain daqp daqn trim0 trim1 trim2 trim3 trim4 vdd 0 network

* VIRTUAL GROUNDS
vgip vgip 0 {vcm}
vgin vgin 0 {vcm}
vgqp vgqp 0 {vcm}
vgqn vgqn 0 {vcm}

* The path gain that the loop sees is the input current over the DAC current, as a ones
* density reads it, so each path's DAC current is read from the same two operating points.

.control
* Tight tolerances: a 0.1% code step is read from currents near 2 uA.
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* SWEEP STATE
* Accumulators are made before the first op so that they live in the constant plot,
* which survives the destroy that keeps a failed op from reusing old currents.
let idx = vector(32)
let corner_mismatch = vector(2)
let corner_dac = vector(2)
let gi_room = 0*idx
let gq_room = 0*idx
let di_room = 0*idx
let dq_room = 0*idx
let runs = 0
let is = 0
let qs = 0
let ic = 0
let qc = 0
let v = 1.8
let code = 0
let chosen = 16
let codes = vector(32)
let count = 32
let pass = 0

* CODE SWEEPS
* Pass 0 reads all 32 codes at 27 C and 1.8 V and picks the code. A reset then gives back
* the corner's own temperature and supply, at which pass 1 reads the chosen code and 16.
while pass < 2
  if pass = 0
    option temp=27
    alter vsup dc = $&v
    alter vouti dc = $&v
    alter voutq dc = $&v
  else
    reset
    option reltol=1e-6 abstol=1e-15 vntol=1e-9
    let v = @vsup[dc]
    let codes[0] = chosen
    let codes[1] = 16
    let count = 2
  end
  let entry = 0
  while entry < count
    let code = codes[entry]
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
    alter vlo1 dc = $&v
    alter vlo2 dc = $&v
    alter vlo3 dc = 0
    alter vlo4 dc = 0
    destroy all
    op
    let runs = runs + 1 + 0*v(xnet.sip)
    let is = i(vgip) - i(vgin)
    let qs = i(vgqp) - i(vgqn)

    alter vlo1 dc = 0
    alter vlo2 dc = 0
    alter vlo3 dc = $&v
    alter vlo4 dc = $&v
    destroy all
    op
    let runs = runs + 1 + 0*v(xnet.sip)
    let ic = i(vgip) - i(vgin)
    let qc = i(vgqp) - i(vgqn)

    let at = (idx eq code)
    let gi_room = gi_room + at*(pass eq 0)*(is - ic)/2
    let gq_room = gq_room + at*(pass eq 0)*(qs - qc)/2
    let di_room = di_room + at*(pass eq 0)*(is + ic)/2
    let dq_room = dq_room + at*(pass eq 0)*(qs + qc)/2
    if pass = 1
      let corner_mismatch[entry] = 100*(((qs - qc)/(qs + qc))/((is - ic)/(is + ic)) - 1)
      let corner_dac[entry] = 100*((qs + qc)/(is + ic) - 1)
    end
    let entry = entry + 1
  end
  if pass = 0
    let mismatch_room = 100*((gq_room/dq_room)/(gi_room/di_room) - 1)
    let best = vecmin(abs(mismatch_room))
    let chosen = vecmax((abs(mismatch_room) eq best)*idx)
  end
  let pass = pass + 1
end

* FIGURES
if runs = 68
  let code = chosen
  let mismatch_pct = abs(corner_mismatch[0])
  let untrimmed_pct = abs(corner_mismatch[1])
  let dac_mismatch_pct = abs(corner_dac[0])
  let step = 100*(gq_room[0,30] - gq_room[1,31])/gq_room[0,30]
  let code_step_pct = vecmax(step)
  let code_step_min_pct = vecmin(step)
  print mismatch_pct
  print untrimmed_pct
  print code
  print code_step_pct
  print code_step_min_pct
  print dac_mismatch_pct
else
  echo "ERROR: only $&runs of 68 operating points converged"
end
.endc
.end
