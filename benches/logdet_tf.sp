logdet transfer, ripple and settling at 1 MHz
.param dcoff=0 nbw_bias=0
X1 inp inn det ib vdd 0 logdet
Vdd vdd 0 {vdd}
Iib ib 0 10u

* AMPLITUDE SCHEDULE
* Peak differential amplitude in volts, one level every 8 us. The first level also covers start-up.
* The last three levels give the 3 to 30 mV and 30 to 3 mV steps for settling.
Vamp amp 0 pwl(0 0.1m 32u 0.1m 32.01u 0.3m 40u 0.3m 40.01u 1m 48u 1m
+ 48.01u 3m 56u 3m 56.01u 10m 64u 10m 64.01u 30m 72u 30m 72.01u 50m 80u 50m 80.01u 100m
+ 88u 100m 88.01u 3m 96u 3m 96.01u 30m 104u 30m 104.01u 3m 112u 3m)

* OUTPUT AMPLIFIER MODEL
Bp sp 0 V = {vdd/2} + {dcoff/2} + 0.5*v(amp)*sin(6.283185307e6*time)
Bn sn 0 V = {vdd/2} - {dcoff/2} - 0.5*v(amp)*sin(6.283185307e6*time)
Rp sp inp 200
Rn sn inn 200

* NOISE BANDWIDTH PROBE
* Zero in the transient. For the ac run it pulls 2 uA out of the filter input, so det sits mid-range.
Inbw x1.p 0 dc {nbw_bias} ac 1

.options method=gear reltol=1e-4
.save v(det) i(vdd)

.control
tran 4n 112u 0 4n

* LEVELS
let level_time = vector(8)
let level_time[0] = 32u
let level_time[1] = 40u
let level_time[2] = 48u
let level_time[3] = 56u
let level_time[4] = 64u
let level_time[5] = 72u
let level_time[6] = 80u
let level_time[7] = 88u
compose amp_mv values 0.1 0.3 1 3 10 30 50 100
let det_avg = vector(8)
let det_ripple = vector(8)
let i = 0
while i < 8
  let tend = level_time[i]
  let tbeg = tend - 2u
  meas tran det_mean avg v(det) from=$&tbeg to=$&tend
  meas tran det_hi max v(det) from=$&tbeg to=$&tend
  meas tran det_lo min v(det) from=$&tbeg to=$&tend
  let det_avg[i] = det_mean
  let det_ripple[i] = (det_hi - det_lo)/2
  let dv = det_mean*1000
  let rv = det_ripple[i]*1000
  let am = amp_mv[i]
  echo "level $&am mV: det $&dv mV, ripple $&rv mV"
  let i = i + 1
end

* LOG FIT, 0.3 TO 50 MV
let x = 20*log10(amp_mv[1,6])
let y = det_avg[1,6]*1000
let n = length(x)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let fit = ym + slope*(x - xm)
let err = abs(y - fit)/slope
let lin_err = vecmax(err)
let ripple = vecmax(det_ripple[1,6])*1000
echo "slope_mv_db = $&slope"
echo "lin_err_db = $&lin_err"
echo "ripple_mv = $&ripple"

* SETTLING AFTER 3 TO 30 MV AND 30 TO 3 MV
* Det is averaged over one 1 MHz period, so the residual ripple does not count as unsettled.
let settle_worst = 0
let k = 0
while k < 2
  let t0 = 96u + 8u*k
  let tfin = t0 + 8u
  let tfb = tfin - 1u
  meas tran det_final avg v(det) from=$&tfb to=$&tfin
  let tsettle = 0
  let t = t0 + 0.5u
  while t < tfin - 1u
    let ta = t - 0.5u
    let tb = t + 0.5u
    meas tran det_win avg v(det) from=$&ta to=$&tb
    if abs(det_win - det_final) > 1m
      let tsettle = t - t0
    end
    let t = t + 0.05u
  end
  if tsettle > settle_worst
    let settle_worst = tsettle
  end
  let k = k + 1
end
let settle = settle_worst*1e6
echo "settle_us = $&settle"

let idd = -mean(i(vdd))*1e6
echo "idd_ua = $&idd"

* NOISE BANDWIDTH OF DET
alterparam nbw_bias=2u
reset
ac dec 40 1k 50meg
let h2 = abs(v(det)/v(det)[0])^2
let f = frequency
let nbw = 0
let i = 1
while i < length(f)
  let nbw = nbw + (h2[i] + h2[i-1])/2*(f[i] - f[i-1])
  let i = i + 1
end
let nbw_khz = nbw/1000
echo "nbw_khz = $&nbw_khz"
.endc
.end
