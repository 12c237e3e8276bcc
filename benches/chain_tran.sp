ppf and outamp chain, wanted tone at rated level
.include benches/fixture.spice

* SOURCE, I = COS, Q = SIN
Vip ip 0 dc {vdd/2} ac 0.5 0 sin({vdd/2} 0.08 {ftone} 0 0 90)
Vin in 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} 0.08 {ftone} 0 0 270)
Vqp qp 0 dc {vdd/2} ac 0.5 -90 sin({vdd/2} 0.08 {ftone} 0 0 0)
Vqn qn 0 dc {vdd/2} ac 0.5 90 sin({vdd/2} 0.08 {ftone} 0 0 180)
.param ftone=1meg

* CHAIN
Xfilter ip in qp qn ifp ifn qfp qfn ibf vdd 0 ppf
Xamp ifp ifn op on vcm iba vdd 0 outamp
Ibf ibf 0 10u
Iba iba 0 10u
XRV1 vdd vcm 0 rppd w=0.5u l=385u b=0
XRV2 vcm 0 0 rppd w=0.5u l=385u b=0

* LOADS: ADC INPUT MODEL AND DETECTOR
XADP op 0 adc_port
XADN on 0 adc_port
Xdet op on det ibd vdd 0 logdet
Ibd ibd 0 10u

Vdd vdd 0 {vdd}

.options method=gear reltol=1e-4

.control
save v(ip) v(in) v(op) v(on) v(ifp) v(ifn)

* small-signal reference at 0.5, 1, 1.5 and 2 MHz
ac lin 4 0.5meg 2meg
let chain_db = db(v(op) - v(on))
let amp_db = db(v(op) - v(on)) - db(v(ifp) - v(ifn))
let chain_ac_gain_0p5_db = chain_db[0]
let chain_ac_gain_1_db = chain_db[1]
let chain_ac_gain_2_db = chain_db[3]
let outamp_gain_1_db = amp_db[1]
echo "chain_ac_gain_0p5_db = $&chain_ac_gain_0p5_db"
echo "chain_ac_gain_1_db = $&chain_ac_gain_1_db"
echo "chain_ac_gain_2_db = $&chain_ac_gain_2_db"
echo "outamp_gain_1_db = $&outamp_gain_1_db"

* The filter leaves its DC operating point with a time constant near 2 us,
* so every tone runs 12 us before its four measured periods.

* tone at 0.5 MHz
alterparam ftone=500000
reset
tran 1e-08 2e-05 0 1e-08
linearize v(op) v(on) v(ip) v(in)
let vout = v(op)[1200,1999] - v(on)[1200,1999]
let vsrc = v(ip)[1200,1999] - v(in)[1200,1999]
let phase = 2*pi*500000*time[1200,1999]
let amp_out = 2*sqrt(mean(vout*cos(phase))^2 + mean(vout*sin(phase))^2)
let amp_in = 2*sqrt(mean(vsrc*cos(phase))^2 + mean(vsrc*sin(phase))^2)
if amp_in < 0.1
  echo "ERROR: input tone missing at 0.5 MHz"
  quit 1
end
let chain_gain_0p5_db = db(amp_out/amp_in)
let out_min_0p5_v = vecmin(v(on)[1200,1999])
let out_max_0p5_v = vecmax(v(on)[1200,1999])
echo "chain_gain_0p5_db = $&chain_gain_0p5_db"
echo "out_peak_0p5_v = $&amp_out"
echo "out_min_0p5_v = $&out_min_0p5_v"
echo "out_max_0p5_v = $&out_max_0p5_v"

* tone at 1 MHz
alterparam ftone=1e+06
reset
tran 5e-09 1.6e-05 0 5e-09
linearize v(op) v(on) v(ip) v(in)
let vout = v(op)[2400,3199] - v(on)[2400,3199]
let vsrc = v(ip)[2400,3199] - v(in)[2400,3199]
let phase = 2*pi*1e+06*time[2400,3199]
let amp_out = 2*sqrt(mean(vout*cos(phase))^2 + mean(vout*sin(phase))^2)
let amp_in = 2*sqrt(mean(vsrc*cos(phase))^2 + mean(vsrc*sin(phase))^2)
if amp_in < 0.1
  echo "ERROR: input tone missing at 1 MHz"
  quit 1
end
let chain_gain_1_db = db(amp_out/amp_in)
let out_min_1_v = vecmin(v(on)[2400,3199])
let out_max_1_v = vecmax(v(on)[2400,3199])
echo "chain_gain_1_db = $&chain_gain_1_db"
echo "out_peak_1_v = $&amp_out"
echo "out_min_1_v = $&out_min_1_v"
echo "out_max_1_v = $&out_max_1_v"

* tone at 2 MHz
alterparam ftone=2e+06
reset
tran 2.5e-09 1.4e-05 0 2.5e-09
linearize v(op) v(on) v(ip) v(in)
let vout = v(op)[4800,5599] - v(on)[4800,5599]
let vsrc = v(ip)[4800,5599] - v(in)[4800,5599]
let phase = 2*pi*2e+06*time[4800,5599]
let amp_out = 2*sqrt(mean(vout*cos(phase))^2 + mean(vout*sin(phase))^2)
let amp_in = 2*sqrt(mean(vsrc*cos(phase))^2 + mean(vsrc*sin(phase))^2)
if amp_in < 0.1
  echo "ERROR: input tone missing at 2 MHz"
  quit 1
end
let chain_gain_2_db = db(amp_out/amp_in)
let out_min_2_v = vecmin(v(on)[4800,5599])
let out_max_2_v = vecmax(v(on)[4800,5599])
echo "chain_gain_2_db = $&chain_gain_2_db"
echo "out_peak_2_v = $&amp_out"
echo "out_min_2_v = $&out_min_2_v"
echo "out_max_2_v = $&out_max_2_v"
.endc
.end
