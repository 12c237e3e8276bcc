rowiqtrim start-up from a supply ramp
.include circuits/iqi.spice
.include circuits/rowiqtrim.spice
.include benches/fixture.spice

* CHANNEL AT MID-CODE
XDUT ip in qp qn outp outn ibias clk det fell vss vss vss vss vdd vss vss vss vss vdd vdd vss rowiqtrim
XMIP sip ip vss mixer_port
XMIN sin in vss mixer_port
XMQP sqp qp vss mixer_port
XMQN sqn qn vss mixer_port
XADP outp vss adc_port
XADN outn vss adc_port

* SUPPLY RAMP
* Every node, op-amp outputs included, starts at 0 V.
Vdd vdd 0 pwl(0 0 1u 0 6u {vdd})
Vss vss 0 0
Ibias vdd ibias 10u
Vsip sip 0 pwl(0 0 1u 0 6u {vdd/2})
Vsin sin 0 pwl(0 0 1u 0 6u {vdd/2})
Vsqp sqp 0 pwl(0 0 1u 0 6u {vdd/2})
Vsqn sqn 0 pwl(0 0 1u 0 6u {vdd/2})
Vclk clk 0 0

.options method=gear reltol=1e-4
.control
save v(xdut.iop) v(xdut.ion) v(xdut.qop) v(xdut.qon) v(xdut.ifp) v(xdut.ifn) v(outp) v(outn) v(det) v(xdut.vcm)
tran 50n 150u 0 50n uic
let worst = 0
foreach node xdut.iop xdut.ion xdut.qop xdut.qon xdut.ifp xdut.ifn outp outn det xdut.vcm
  let final = v($node)[length(time) - 1]
  let high = final + 0.005
  let low = final - 0.005
  let t_high = 0
  let t_low = 0
  meas tran t_high when v($node)=$&high cross=last
  meas tran t_low when v($node)=$&low cross=last
  if t_high > worst
    let worst = t_high
  end
  if t_low > worst
    let worst = t_low
  end
end
let settle_us = (worst - 1u) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
