logdet law at 1 MHz, 0.1 to 50 mV, for fits under mismatch
X1 inp inn det ib vdd 0 logdet
Vdd vdd 0 {vdd}
Iib ib 0 10u

* AMPLITUDE SCHEDULE
* Peak differential amplitude, one level every 5 us. No step is larger than 10.5 dB, so each
* settles within the 4 us before det is averaged over its last period.
Vamp amp 0 pwl(0 0.1m 5u 0.1m 5.01u 0.3m 10u 0.3m 10.01u 1m 15u 1m 15.01u 3m 20u 3m
+ 20.01u 10m 25u 10m 25.01u 30m 30u 30m 30.01u 50m 35u 50m)

* OUTPUT AMPLIFIER MODEL
Bp sp 0 V = {vdd/2} + 0.5*v(amp)*sin(6.283185307e6*time)
Bn sn 0 V = {vdd/2} - 0.5*v(amp)*sin(6.283185307e6*time)
Rp sp inp 200
Rn sn inn 200

* A 25 ns step (40 points a period) reads det up to 2.2 mV under a 4 ns one at tt, alike in every sample.
.options method=gear reltol=1e-4
.save v(det)

.control
tran 25n 35u 0 25n
compose amp_mv values 0.1 0.3 1 3 10 30 50
let i = 0
while i < 7
  let tend = 5u*(i + 1)
  let tbeg = tend - 1u
  meas tran det_mean avg v(det) from=$&tbeg to=$&tend
  let dv = det_mean*1000
  let am = amp_mv[i]
  echo "level $&am mV: det $&dv mV"
  let i = i + 1
end
.endc
.end
