* mc: one mismatch sample, trimmed at 27 C and 3.3 V, then judged at 27 C and the run's supply
* ----------------------------------------------------------------------------------------------

xdut vdd 0 vref vr_ptat pd t0 t1 t2 t3 t4 midvbe_bgr

* supply and pins at supply_v, power-down low, code from the trim
vvdd vdd 0 dc {supply_v}
vpd  pd  0 dc 0
.param pin_v = {supply_v}
.include trim_pins.inc

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.include bgr_nodeset.inc
.include $ROOT/design/trim_target.spice

* the trim window, the production trim's supply, and the temperature sweep that only make mc
* asks for (mc_sweep = 1)
.param window_pct = 0.5
.param trim_vdd   = 3.3
.param mc_sweep   = 0
.csparam run_vdd    = {vdd}
.csparam window_pct = {window_pct}
.csparam trim_vdd   = {trim_vdd}
.csparam mc_sweep   = {mc_sweep}

.control
alterparam supply_v = $&const.trim_vdd
.endc

.include trim.ctl

* the code frozen, VREF at 27 C and the run's supply against the trim target
.control
set num_threads=1
option numdgt=9
alterparam supply_v = $&const.run_vdd
alterparam temp_c = 27
reset
option temp = 27
op
let code = const.trim_code
let vref16_v = const.trim_vref16
let vref_v = v(vref)
let vref_err_pct = (v(vref) / const.vref_target - 1) * 100
let in_window = abs(vref_err_pct) le const.window_pct
let va_vb_mv = (v(xdut.va) - v(xdut.vb)) * 1e3
print code vref16_v vref_v vref_err_pct in_window va_vb_mv
destroy all

shell rm -f mc_sweep.txt
set sweep_codes = ( )
if const.mc_sweep
  set sweep_codes = ( $&const.trim_code )
end
set sweep_file = mc_sweep.txt
.endc

.include sweep.ctl

* the worst deviation from the target over -40 to 125 C at the run's supply, with its sign
.control
if const.mc_sweep
  setplot const
  let sweep_err = (sweep_vref / vref_target - 1) * 100
  let vref_err_temp_pct = vecmax(sweep_err)
  if abs(vecmin(sweep_err)) gt vecmax(sweep_err)
    let vref_err_temp_pct = vecmin(sweep_err)
  end
  print vref_err_temp_pct
end
.endc
.end
