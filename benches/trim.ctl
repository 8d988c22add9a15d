* trim.ctl: five-step successive approximation of the trim code
* ----------------------------------------------------------------------------------------------
* A bench includes this after its circuit. The circuit must drive T4..T0 from the parameter code
* through benches/trim_pins.inc, start its op from benches/bgr_nodeset.inc and include
* design/trim_target.spice. The chosen code is left in const.trim_code, VREF at code 16 (the
* first step) in const.trim_vref16, and the circuit at that code and at the run's own
* temperature.

.control
set num_threads=1
option numdgt=9

* $temp is set only by a .temp line, and without one ngspice runs at 27 C
set trim_run_temp = 27
if $?temp
  set trim_run_temp = $temp
end

setplot const
let trim_code   = 0
let trim_trial  = 0
let trim_step   = 0
let trim_vref16 = 0

* MSB first, from code 0
foreach trim_weight 16 8 4 2 1
  let const.trim_step  = const.trim_step + 1
  let const.trim_trial = const.trim_code + $trim_weight
  alterparam code = $&const.trim_trial
  alterparam temp_c = 27
  reset
  option temp = 27
  op
  if const.trim_step eq 1
    let const.trim_vref16 = v(vref)
  end

* VREF rises with the code, so keeping every bit that leaves VREF at or below half an LSB over
* the target ends on the nearest code, a tie going to the upper one.
  set trim_verdict = dropped
  if v(vref) le const.vref_target + const.trim_lsb_v / 2
    let const.trim_code = const.trim_trial
    set trim_verdict = kept
  end
  echo trim step $&const.trim_step at $temp C code $&const.trim_trial vref $&v(vref) V va $&v(xdut.va) V $trim_verdict

* A step on a solution where the loop does not regulate would steer the search wrongly. The
* line below starts with Error so that the sign-off voids the run.
  if abs(v(xdut.va) - v(xdut.vb)) gt 1e-3
    echo Error: trim step $&const.trim_step at code $&const.trim_trial does not regulate
  end
end

* back to the chosen code and the run's temperature
alterparam code = $&const.trim_code
alterparam temp_c = $trim_run_temp
reset
.endc
