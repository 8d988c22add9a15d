* startup: VREF's settling after power-up and power-down
* ----------------------------------------------------------------------------------------------

xdut vdd 0 vref vr_ptat pd t0 t1 t2 t3 t4 midvbe_bgr

* Each case runs 500 us past its start and t99 is timed against VREF at the end of the case, so
* a slow creep after the first settling is still caught.
* Case a (1) ramps VDD from 0 V over 10 us with PD low and is timed from 10 us. Case b (2)
* ramps VDD from 0 V with PD high and is timed from PD's fall at 20 us. Case c (3) starts from
* the operating point, holds PD high from 10 to 30 us and is timed from 30 us.
.param case      = 1
.param ramp_from = {case == 3 ? vdd : 0}
.param pd_first  = {case == 2 ? 1 : 0}
.param pd_then   = {case == 1 ? 0 : 1}
.param pd_fall   = {case == 2 ? 20e-6 : 30e-6}

* supply and code 16, with PD and T4 following VDD
vvdd  vdd      0 pwl(0 {ramp_from} 10u {vdd})
vpdlv pd_level 0 pwl(0 {pd_first} 10u {pd_first} 10.01u {pd_then} {pd_fall} {pd_then} {pd_fall + 10n} 0)
bpd   pd       0 v = v(vdd) * v(pd_level)
vt0   t0       0 dc 0
vt1   t1       0 dc 0
vt2   t2       0 dc 0
vt3   t3       0 dc 0
bt4   t4       0 v = v(vdd)

* the stated load of each output
cvref  vref     0 0.5p
cptat  vr_ptat  0 0.5p

* The transient runs at reltol=1e-4, not at the op benches' 1e-6, because at 1e-6 a case takes
* several times as long. Case c's operating point still regulates to a few microvolts. Its largest
* step is 0.2 us: at 0.5 us, case b could settle R2' with nodes above VDD while PD was high. It
* integrates by Gear: by the trapezoidal rule, case b at fs_cold_5v0 left vtop at -3.1 V and VREF
* at 4.33 V for one order of the netlist's elements.
.options reltol=1e-4 noinit method=gear
.include bgr_nodeset.inc

.control
set num_threads=1
option numdgt=9
shell rm -f startup.txt
alterparam temp_c = $temp

foreach case 1 2 3
  alterparam case = $case
  if $case eq 3
    alterparam guess_scale = 1
  else
    alterparam guess_scale = 0
  end
  reset
  if $case eq 1
    set name = a
    set zero = 10e-6
    tran 0.2u 510u
  end
  if $case eq 2
    set name = b
    set zero = 20e-6
    tran 0.2u 520u
  end
  if $case eq 3
    set name = c
    set zero = 30e-6
    tran 0.2u 530u
    let va_vb_mv = (v(xdut.va)[0] - v(xdut.vb)[0]) * 1e3
    let tail_vsd_v = v(vdd)[0] - v(xdut.tail)[0]
    print va_vb_mv tail_vsd_v
  end
  let last = length(time) - 1

* VREF's last entry into 1 % of its value at the end of the case
  let vref_end = v(vref)[last]
  let band = 0.01 * abs(vref_end)
  let outside = abs(v(vref) - vref_end) gt band
  let settled = 0
  if vecmax(outside) gt 0
    let k = vecmax(outside * vector(length(time)))
    let over = abs(v(vref)[k] - vref_end) - band
    let under = band - abs(v(vref)[k + 1] - vref_end)
    let settled = time[k] + (time[k + 1] - time[k]) * over / (over + under)
  end
  let t99_us = (settled - $zero) * 1e6
  if t99_us lt 0
    let t99_us = 0
  end

* the tail's last rise through 95 % of its final value
* A tail that ends at or below 0 V never rises, and reads the whole case.
  let tail_end = v(xdut.tail)[last]
  let level = 0.95 * tail_end
  let risen = time[last]
  if tail_end gt 0
    let below = v(xdut.tail) lt level
    let risen = 0
    if vecmax(below) gt 0
      let j = vecmax(below * vector(length(time)))
      let step = v(xdut.tail)[j + 1] - v(xdut.tail)[j]
      let risen = time[j] + (time[j + 1] - time[j]) * (level - v(xdut.tail)[j]) / step
    end
  end
  let tail95_us = (risen - $zero) * 1e6
  if tail95_us lt 0
    let tail95_us = 0
  end

* the case's span past its start: a case that does not start reads it as its t99
  let span_us = (time[last] - $zero) * 1e6
  echo $name $&t99_us $&tail95_us $&vref_end $&span_us >> startup.txt
end
.endc
.end
