logdet start-up from a supply ramp
X1 inp inn det ib vdd 0 logdet

* SUPPLY RAMP
* Every node, det included, starts at 0 V.
Vdd vdd 0 pwl(0 0 1u 0 6u {vdd})
Iib ib 0 10u

* OUTPUT AMPLIFIER MODEL
* Quiet, at vdd/2, ramped with the supply.
Vsp sp 0 pwl(0 0 1u 0 6u {vdd/2})
Vsn sn 0 pwl(0 0 1u 0 6u {vdd/2})
Rp sp inp 200
Rn sn inn 200

.options method=gear reltol=1e-4
.save v(det)

.control
tran 50n 150u 0 50n uic

* SETTLING TO 5 MV
* Last exit from a 5 mV band around the value at 150 us, counted from the start of the ramp.
let det_final = v(det)[length(time) - 1]
let high = det_final + 0.005
let low = det_final - 0.005
let t_high = 0
let t_low = 0
meas tran t_high when v(det)=$&high cross=last
meas tran t_low when v(det)=$&low cross=last
let t_last = t_high
if t_low > t_last
  let t_last = t_low
end
let det_settle_us = (t_last - 1u)*1e6
if t_last = 0
  let det_settle_us = 0
end
let det_final_mv = det_final*1000
let det_peak_mv = vecmax(v(det))*1000
echo "det_final_mv = $&det_final_mv"
echo "det_peak_mv = $&det_peak_mv"
echo "det_settle_us = $&det_settle_us"
.endc
.end
