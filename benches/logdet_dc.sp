logdet with dc differential offset at the input
.param dcoff=0
X1 inp inn det ib vdd 0 logdet
Vdd vdd 0 {vdd}
Iib ib 0 10u

* AMPLITUDE SCHEDULE
* Peak differential amplitude in volts: 1, 10 and 30 mV, 8 us each after 24 us of start-up.
Vamp amp 0 pwl(0 1m 32u 1m 32.01u 10m 40u 10m 40.01u 30m 48u 30m)

* OUTPUT AMPLIFIER MODEL
Bp sp 0 V = {vdd/2} + {dcoff/2} + 0.5*v(amp)*sin(6.283185307e6*time)
Bn sn 0 V = {vdd/2} - {dcoff/2} - 0.5*v(amp)*sin(6.283185307e6*time)
Rp sp inp 200
Rn sn inn 200

.options method=gear reltol=1e-4
.save v(det) v(inp) v(inn)

.control
compose level_end values 32u 40u 48u
let det_clean = vector(3)
let det_offset = vector(3)

* WITHOUT OFFSET
tran 4n 48u 0 4n
let i = 0
while i < 3
  let tend = level_end[i]
  let tbeg = tend - 2u
  meas tran det_mean avg v(det) from=$&tbeg to=$&tend
  let det_clean[i] = det_mean
  let i = i + 1
end

* WITH 20 MV OFFSET
alterparam dcoff=20m
reset
tran 4n 48u 0 4n
let i = 0
while i < 3
  let tend = level_end[i]
  let tbeg = tend - 2u
  meas tran det_mean avg v(det) from=$&tbeg to=$&tend
  let det_offset[i] = det_mean
  let i = i + 1
end
let vin_diff = v(inp) - v(inn)
meas tran input_dc avg vin_diff from=24u to=48u
let input_dc_mv = input_dc*1000

* SHIFT IN DB
let slope = (det_clean[2] - det_clean[0])/(20*log10(30))
let shift = (det_offset - det_clean)/slope
let shift_1 = shift[0]
let shift_10 = shift[1]
let shift_30 = shift[2]
let shift_worst = vecmax(abs(shift))
let slope_mv = slope*1000
echo "input_dc_mv = $&input_dc_mv"
echo "slope_mv_db = $&slope_mv"
echo "dc_shift_1mv_db = $&shift_1"
echo "dc_shift_10mv_db = $&shift_10"
echo "dc_shift_30mv_db = $&shift_30"
echo "dc_shift_db = $&shift_worst"
.endc
.end
