rowiqtrim start-up from a supply ramp
.include benches/fixture.spice

* CHANNEL AT MID-CODE
* The blocks of rowiqtrim and iqi, wired as there, each on its own supply source so that
* the bench can tell a live block from one whose outputs only rest at the common mode.
XBIAS ibias vcm ib_iqi_i ib_iqi_q ib_ppf ib_outamp ib_logdet ib_holdcmp vdd_bias vss bias
XOPI isp isn ion iop vcm ib_iqi_i vdd_opi vss iqi_opamp
XOPQ qsp qsn qon qop vcm ib_iqi_q vdd_opq vss iqi_opamp
XDAC ip in qp qn isp isn iop ion qsp qsn qop qon
+ a0t a1t a2t a3t a4t a0b a1b a2b a3b a4b p0t p1t p2t p3t p4t p0b p1b p2b p3b p4b vss iqi_dac
XPPF iop ion qop qon ifp ifn qfp qfn ib_ppf vdd_ppf vss ppf
XOUT ifp ifn outp outn vcm ib_outamp vdd_out vss outamp
XDET outp outn det ib_logdet vdd_det vss logdet
XCMP det clk fell ib_holdcmp vdd_cmp vss holdcmp

* SWITCH DRIVERS, CODE 16 ON BOTH DACS
XIA0B a0b vss vdd_drv vss sg13g2_inv_1
XIA0T a0t a0b vdd_drv vss sg13g2_inv_1
XIA1B a1b vss vdd_drv vss sg13g2_inv_1
XIA1T a1t a1b vdd_drv vss sg13g2_inv_1
XIA2B a2b vss vdd_drv vss sg13g2_inv_1
XIA2T a2t a2b vdd_drv vss sg13g2_inv_1
XIA3B a3b vss vdd_drv vss sg13g2_inv_1
XIA3T a3t a3b vdd_drv vss sg13g2_inv_1
XIA4B a4b vdd_drv vdd_drv vss sg13g2_inv_1
XIA4T a4t a4b vdd_drv vss sg13g2_inv_1
XIP0B p0b vss vdd_drv vss sg13g2_inv_1
XIP0T p0t p0b vdd_drv vss sg13g2_inv_1
XIP1B p1b vss vdd_drv vss sg13g2_inv_1
XIP1T p1t p1b vdd_drv vss sg13g2_inv_1
XIP2B p2b vss vdd_drv vss sg13g2_inv_1
XIP2T p2t p2b vdd_drv vss sg13g2_inv_1
XIP3B p3b vss vdd_drv vss sg13g2_inv_1
XIP3T p3t p3b vdd_drv vss sg13g2_inv_1
XIP4B p4b vdd_drv vdd_drv vss sg13g2_inv_1
XIP4T p4t p4b vdd_drv vss sg13g2_inv_1

* WIRE LOADS OF THE TOP LEVEL
XCW1 iop vss cparasitic c=15f
XCW2 ion vss cparasitic c=15f
XCW3 qop vss cparasitic c=15f
XCW4 qon vss cparasitic c=15f
XCW5 ifp vss cparasitic c=20f
XCW6 ifn vss cparasitic c=20f
XCW7 qfp vss cparasitic c=5f
XCW8 qfn vss cparasitic c=5f
XCW9 outp vss cparasitic c=30f
XCW10 outn vss cparasitic c=30f
XCW11 det vss cparasitic c=10f
XCW12 vcm vss cparasitic c=40f
XCW13 clk vss cparasitic c=20f
XCW14 fell vss cparasitic c=10f

* MIXER AND ADC PORTS
XMIP sip ip vss mixer_port
XMIN sin in vss mixer_port
XMQP sqp qp vss mixer_port
XMQN sqn qn vss mixer_port
XADP outp vss adc_port
XADN outn vss adc_port

* SUPPLY RAMP
* Every node, op-amp outputs included, starts at 0 V in the transient. The sources are flat
* (start = 1) for the operating point, which sets each block's nominal current, so that
* ngspice's transient fallback for that point sees the full supply too.
.param start=1
Vdd_bias vdd_bias 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Vdd_opi vdd_opi 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Vdd_opq vdd_opq 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Vdd_drv vdd_drv 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Vdd_ppf vdd_ppf 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Vdd_out vdd_out 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Vdd_det vdd_det 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Vdd_cmp vdd_cmp 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Vss vss 0 0
Vref vref 0 dc {vdd} pwl(0 {vdd*start} 1u {vdd*start} 6u {vdd})
Ibias vref ibias 10u
Vsip sip 0 dc {vdd/2} pwl(0 {vdd/2*start} 1u {vdd/2*start} 6u {vdd/2})
Vsin sin 0 dc {vdd/2} pwl(0 {vdd/2*start} 1u {vdd/2*start} 6u {vdd/2})
Vsqp sqp 0 dc {vdd/2} pwl(0 {vdd/2*start} 1u {vdd/2*start} 6u {vdd/2})
Vsqn sqn 0 dc {vdd/2} pwl(0 {vdd/2*start} 1u {vdd/2*start} 6u {vdd/2})
Vclk clk 0 0

.options method=gear reltol=1e-4
.control

* NOMINAL CURRENTS
* The operating point at the bench's corner gives each block's nominal current. Each must
* lie within 50% of the design current at typical (uA below), so a block that is dead in
* the operating point too is caught. The comparator latch sits metastable in an operating
* point, so holdcmp is held to its design current instead.
op
compose design_ua values 34 214 214 0 64 239 190 49
let nominal = vector(8)
let nominal[0] = -i(vdd_bias)*1e6
let nominal[1] = -i(vdd_opi)*1e6
let nominal[2] = -i(vdd_opq)*1e6
let nominal[3] = -i(vdd_drv)*1e6
let nominal[4] = -i(vdd_ppf)*1e6
let nominal[5] = -i(vdd_out)*1e6
let nominal[6] = -i(vdd_det)*1e6
let nominal[7] = design_ua[7]

* START-UP TRANSIENT
alterparam start=0
reset
save v(iop) v(ion) v(qop) v(qon) v(ifp) v(ifn) v(outp) v(outn) v(det) v(vcm)
+ i(vdd_bias) i(vdd_opi) i(vdd_opq) i(vdd_drv) i(vdd_ppf) i(vdd_out) i(vdd_det) i(vdd_cmp)
tran 50n 150u 0 50n uic

* END STATE BY CURRENT
* Each block's supply current over the last 5 us lies within 20% of its nominal current.
* The driver inverters draw only leakage and are not judged.
let final_ua = vector(8)
meas tran i0 avg i(vdd_bias) from=145u to=150u
meas tran i1 avg i(vdd_opi) from=145u to=150u
meas tran i2 avg i(vdd_opq) from=145u to=150u
meas tran i3 avg i(vdd_drv) from=145u to=150u
meas tran i4 avg i(vdd_ppf) from=145u to=150u
meas tran i5 avg i(vdd_out) from=145u to=150u
meas tran i6 avg i(vdd_det) from=145u to=150u
meas tran i7 avg i(vdd_cmp) from=145u to=150u
let final_ua[0] = -i0*1e6
let final_ua[1] = -i1*1e6
let final_ua[2] = -i2*1e6
let final_ua[3] = -i3*1e6
let final_ua[4] = -i4*1e6
let final_ua[5] = -i5*1e6
let final_ua[6] = -i6*1e6
let final_ua[7] = -i7*1e6
let nominal_ua = op1.nominal
let design = op1.design_ua
let dead = 0
let current_error_pct = 0
let design_error_pct = 0
let n = 0
while n < 8
  if n <> 3
    let error = abs(final_ua[n] / nominal_ua[n] - 1) * 100
    let off_design = abs(nominal_ua[n] / design[n] - 1) * 100
    if error > current_error_pct
      let current_error_pct = error
    end
    if off_design > design_error_pct
      let design_error_pct = off_design
    end
    if (error > 20) | (off_design > 50)
      let dead = dead + 1
    end
  end
  let n = n + 1
end
let bias_ua = final_ua[0]
let bias_nominal_ua = nominal_ua[0]
echo "bias_ua = $&bias_ua"
echo "bias_nominal_ua = $&bias_nominal_ua"
let iqi_opamp_i_ua = final_ua[1]
let iqi_opamp_i_nominal_ua = nominal_ua[1]
echo "iqi_opamp_i_ua = $&iqi_opamp_i_ua"
echo "iqi_opamp_i_nominal_ua = $&iqi_opamp_i_nominal_ua"
let iqi_opamp_q_ua = final_ua[2]
let iqi_opamp_q_nominal_ua = nominal_ua[2]
echo "iqi_opamp_q_ua = $&iqi_opamp_q_ua"
echo "iqi_opamp_q_nominal_ua = $&iqi_opamp_q_nominal_ua"
let ppf_ua = final_ua[4]
let ppf_nominal_ua = nominal_ua[4]
echo "ppf_ua = $&ppf_ua"
echo "ppf_nominal_ua = $&ppf_nominal_ua"
let outamp_ua = final_ua[5]
let outamp_nominal_ua = nominal_ua[5]
echo "outamp_ua = $&outamp_ua"
echo "outamp_nominal_ua = $&outamp_nominal_ua"
let logdet_ua = final_ua[6]
let logdet_nominal_ua = nominal_ua[6]
echo "logdet_ua = $&logdet_ua"
echo "logdet_nominal_ua = $&logdet_nominal_ua"
let holdcmp_ua = final_ua[7]
let holdcmp_nominal_ua = nominal_ua[7]
echo "holdcmp_ua = $&holdcmp_ua"
echo "holdcmp_nominal_ua = $&holdcmp_nominal_ua"
echo "current_error_pct = $&current_error_pct"
echo "design_error_pct = $&design_error_pct"
echo "blocks_off = $&dead"

* SETTLING
* Reported only when every block is alive, so a dead block fails the start-up row.
if dead = 0
  let worst = 0
  foreach node iop ion qop qon ifp ifn outp outn det vcm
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
else
  echo "start-up: $&dead blocks off their nominal current, settling not reported"
end
.endc
.end
