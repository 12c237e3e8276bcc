rowiqtrim output noise estimate at mid-code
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

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Vsip sip 0 dc {vdd/2} ac 1
Vsin sin 0 dc {vdd/2}
Vsqp sqp 0 dc {vdd/2}
Vsqn sqn 0 dc {vdd/2}
Vclk clk 0 0

* ngspice devices are silent in a transient, so this small-signal density stands in for the decision noise.
.control
noise v(outp,outn) Vsip dec 20 100k 10meg
setplot noise1
* meas does not take a noise plot, so 1 MHz is read by its index on the grid
if abs(frequency[20] - 1e6) > 1
  echo "ERROR: frequency grid"
  quit 1
end
let out_noise_nv = onoise_spectrum[20] * 1e9
echo "out_noise_nv = $&out_noise_nv"
.endc
.end
