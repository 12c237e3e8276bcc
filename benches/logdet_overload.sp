logdet recovery after a 400 mV tone
.param overload=0.4
X1 inp inn det ib vdd 0 logdet
Vdd vdd 0 {vdd}
Iib ib 0 10u

* AMPLITUDE SCHEDULE
* Peak differential amplitude in volts: the overload tone from power-up to 20 us, then 1 mV.
Vamp amp 0 pwl(0 {overload} 20u {overload} 20.01u 1m 75u 1m)

* OUTPUT AMPLIFIER MODEL
Bp sp 0 V = {vdd/2} + 0.5*v(amp)*sin(1.2566370614e7*time)
Bn sn 0 V = {vdd/2} - 0.5*v(amp)*sin(1.2566370614e7*time)
Rp sp inp 200
Rn sn inn 200

* Run with the loose tolerance and the 10 ns step limit of the whole-channel transient.
.options method=gear reltol=1e-3
.save v(det)

.control
let tstop = 75u

* SMALL-SIGNAL REFERENCE
alterparam overload=1m
reset
tran 2n 75u 0 10n
set reference_done = 0
set det_ref = 0
if time[length(time) - 1] > tstop - 1n
  meas tran det_final avg v(det) from=70u to=75u
  set reference_done = 1
  set det_ref = "$&det_final"
end

* OVERLOAD RUN
alterparam overload=0.4
reset
tran 2n 75u 0 10n
let tend = time[length(time) - 1]
let det_ref = $det_ref
let completed = 0
if tend > tstop - 1n
  let completed = $reference_done
end
let det_window = vector(550)
let n = 0
if completed = 1
  let t = 20.25u
  while t < tstop - 0.25u
    let ta = t - 0.25u
    let tb = t + 0.25u
    meas tran det_avg avg v(det) from=$&ta to=$&tb
    let det_window[n] = det_avg
    let n = n + 1
    let t = t + 0.1u
  end
end
let det_peak = vecmax(v(det))
let tend_us = tend*1e6

* RECOVERY TO 1 MV
* Det is averaged over one 2 MHz period. The recovery time is the last window still more
* than 1 mV away from the reference, counted from the end of the tone.
let recovery = 55u
if completed = 1
  let recovery = 0
  let k = 0
  while k < n
    if abs(det_window[k] - det_ref) > 1m
      let recovery = 0.25u + 0.1u*k
    end
    let k = k + 1
  end
end
let recovery_us = recovery*1e6
let ok = 0
if completed = 1
  if recovery < 50u
    let ok = 1
  end
end
let det_ref_mv = det_ref*1000
let det_peak_mv = det_peak*1000
echo "overload_tend_us = $&tend_us"
echo "overload_det_peak_mv = $&det_peak_mv"
echo "overload_det_ref_mv = $&det_ref_mv"
echo "overload_recovery_us = $&recovery_us"
echo "overload_ok = $&ok"
.endc
.end
