rowiqtrim supply current during calibration
.include circuits/iqi.spice
.include circuits/rowiqtrim.spice
.include benches/fixture.spice

* CHANNEL
XDUT ip in qp qn outp outn ibias clk det fell a0 a1 a2 a3 a4 p0 p1 p2 p3 p4 vdd vss rowiqtrim
XMIP sip ip vss mixer_port
XMIN sin in vss mixer_port
XMQP sqp qp vss mixer_port
XMQN sqn qn vss mixer_port
XADP outp vss adc_port
XADN outn vss adc_port

* SUPPLY AND BIAS
* The bias current comes from its own source, so Vdd carries the IP's current alone.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Ibias vbias ibias 10u

* IMAGE TONE, 3 DEG AND 0.5 DB
Vsip sip 0 dc {vdd/2} sin({vdd/2} 0.05 1meg 0 0 90)
Vsin sin 0 dc {vdd/2} sin({vdd/2} 0.05 1meg 0 0 270)
Vsqp sqp 0 dc {vdd/2} sin({vdd/2} 0.05296 1meg 0 0 177)
Vsqn sqn 0 dc {vdd/2} sin({vdd/2} 0.05296 1meg 0 0 357)

* STEP CLOCK, RESET AND LOGIC
Vclk clk 0 pulse(0 {vdd} 0 2n 2n 3.998u 8u)
Vrst rst_n 0 pwl(0 0 46u 0 46.01u {vdd})
Alogin [fell rst_n clk] [dfell drst dclk] logic_in
Acal [dfell drst dclk] [dn dp4 dp3 dp2 dp1 dp0 da4 da3 da2 da1 da0] logic_core
Alogout [dn dp4 dp3 dp2 dp1 dp0 da4 da3 da2 da1 da0] [done p4 p3 p2 p1 p0 a4 a3 a2 a1 a0] logic_out
.model logic_in adc_bridge(in_low={vdd*0.3} in_high={vdd*0.7})
.model logic_core d_cosim simulation="$ROOT/build/logic/iqcal_cosim.so"
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

.options method=gear reltol=1e-3
.control
save i(Vdd) v(det) v(fell)
tran 20n 96u 0 20n
meas tran idd_avg avg i(Vdd) from=56u to=96u
let idd_ma = -idd_avg * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
