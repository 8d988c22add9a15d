* sweep.ctl: VREF from -40 to 125 C in 5 C steps at given codes
* ----------------------------------------------------------------------------------------------
* A bench includes this after trim.ctl, once a .control block before it has set sweep_codes (the
* codes to sweep, in order) and sweep_file (where the points go, appended). Each point is written
* as code, temp_c, vref_v and va_vb_v, from -40 C up, one code after another.
*
* One op a temperature from the guess at that temperature, as benches/sizer.spice does and for
* its reasons. Under the sign-off's HSPICE compatibility a .dc temp sweep also falls back to gmin
* stepping at most points, takes longer than these ops, and can stop on an error in the body of
* res_xhigh_po.

.control
set num_threads=1
option numdgt=9

* Each sweep runs from 125 C down so that every point has a neighbour, and is written out from
* -40 C up. A point more than 20 mV from the one before (5 C moves VREF by a few mV even with a
* fault) is solved again from a guess 3 % higher, because an op can land on a non-physical branch
* of R2' that still regulates. The first point, with none before it, is always solved twice.
foreach sweep_code $sweep_codes
  alterparam code = $sweep_code
  setplot const
  let sweep_vref = vector(34) * 0
  let sweep_va_vb = vector(34) * 0
  let sweep_index = 33
  let sweep_last = 0
  foreach t 125 120 115 110 105 100 95 90 85 80 75 70 65 60 55 50 45 40 35 30 25 20 15 10 5 0 -5 -10 -15 -20 -25 -30 -35 -40
    alterparam guess_scale = 1
    alterparam temp_c = $t
    reset
    option temp = $t
    op
    let sweep_jump = abs(v(vref) - const.sweep_last)
    if sweep_jump gt 0.02
      alterparam guess_scale = 1.03
      reset
      option temp = $t
      op
    end

* A point still that far from its neighbour, or off the string of R2', is solved once more from
* a guess 3 % lower: one mismatch sample landed on VREF of 4.2 V at -40 C from both guesses
* above, and on its own branch from this one.
    let sweep_jump = abs(v(vref) - const.sweep_last)
    let sweep_off = (v(vref) gt v(xdut.vtop)) or (v(vref) lt v(xdut.e4))
    if sweep_off or (sweep_jump gt 0.02 and const.sweep_index lt 33)
      alterparam guess_scale = 0.97
      reset
      option temp = $t
      op
    end
    if (v(vref) gt v(xdut.vtop)) or (v(vref) lt v(xdut.e4))
      echo Error: VREF at code $sweep_code and $t C is off the string of R2'
    end
    let const.sweep_vref[$&const.sweep_index] = v(vref)
    let const.sweep_va_vb[$&const.sweep_index] = v(xdut.va) - v(xdut.vb)
    let const.sweep_last = v(vref)
    let const.sweep_index = const.sweep_index - 1
    destroy all
  end

  setplot const
  let sweep_index = 0
  while sweep_index lt 34
    let code = $sweep_code
    let temp_c = -40 + 5 * sweep_index
    let vref_v = sweep_vref[sweep_index]
    let va_vb_v = sweep_va_vb[sweep_index]
    print code temp_c vref_v va_vb_v >> $sweep_file
    let sweep_index = sweep_index + 1
  end
end
alterparam guess_scale = 1
.endc
