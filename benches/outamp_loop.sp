outamp differential and common-mode loop gain, Tian injection at the core outputs
.include circuits/outamp.spice
.include benches/fixture.spice

* SOURCE, PPF AND ITS FOLLOWERS
Vip ip 0 {vdd/2}
Vin in 0 {vdd/2}
Vqp qp 0 {vdd/2}
Vqn qn 0 {vdd/2}
Xfilter ip in qp qn ifp ifn qfp qfn ibf vddf 0 ppf
Ibf ibf 0 10u

* AMPLIFIER, OPENED BETWEEN CORE AND NETWORK
* The probe needs a series break that the outamp ports do not offer, so the bench
* joins the two halves of outamp itself, exactly as the outamp subcircuit does.
Xcore sump sumn cop con cms vcm iba vdda 0 outamp_core
Xnetwork ifp ifn op on sump sumn cms 0 outamp_network
Iba iba 0 10u
Vpp op cop dc 0 ac {va} 0
Vpn on con dc 0 ac {va} {vphase}
Ipp 0 op dc 0 ac {ia} 0
Ipn 0 on dc 0 ac {ia} {iphase}
.param va=1 ia=0 vphase=180 iphase=180

* REFERENCE DIVIDER
XRV1 vdd vcm 0 rppd w=0.5u l=385u b=0
XRV2 vcm 0 0 rppd w=0.5u l=385u b=0

* LOADS: ADC INPUT MODEL AND DETECTOR
XADP op 0 adc_port
XADN on 0 adc_port
Xdet op on det ibd vdd 0 logdet
Ibd ibd 0 10u

Vdd vdd 0 {vdd}
Vddf vddf 0 {vdd}
Vdda vdda 0 {vdd}

.control
save v(op) v(on) v(sump) v(sumn) v(ifp) v(ifn) i(Vpp) i(Vpn) i(Vdda) i(Vddf)
op
let out_cm_v = (v(op) + v(on))/2
let sum_cm_v = (v(sump) + v(sumn))/2
let follower_cm_v = (v(ifp) + v(ifn))/2
let outamp_idd_ua = -i(Vdda)*1e6
let ppf_idd_ua = -i(Vddf)*1e6
echo "out_cm_v = $&out_cm_v"
echo "sum_cm_v = $&sum_cm_v"
echo "follower_cm_v = $&follower_cm_v"
echo "outamp_idd_ua = $&outamp_idd_ua"
echo "ppf_idd_ua = $&ppf_idd_ua"

* differential: voltage run, then current run
ac dec 40 1k 1g
let dvx = (v(op) - v(on))/2
let dix = (i(Vpp) - i(Vpn))/2
let beta = (v(sumn) - v(sump))/(v(op) - v(on))
alterparam va=0
alterparam ia=1
reset
ac dec 40 1k 1g
let dvx2 = (v(op) - v(on))/2
let dix2 = (i(Vpp) - i(Vpn))/2
let tdm = -1/(1 - 1/(2*(ac1.dix*dvx2 - ac1.dvx*dix2) + ac1.dvx + dix2))
let tdm_db = db(tdm)
let tdm_deg = cph(tdm)*180/pi
let aol = tdm/ac1.beta
let aol_db = db(aol)
let aol_gbw = mag(aol)*frequency

* common mode: voltage run, then current run
alterparam va=1
alterparam ia=0
alterparam vphase=0
alterparam iphase=0
reset
ac dec 40 1k 1g
let cvx = (v(op) + v(on))/2
let cix = (i(Vpp) + i(Vpn))/2
alterparam va=0
alterparam ia=1
reset
ac dec 40 1k 1g
let cvx2 = (v(op) + v(on))/2
let cix2 = (i(Vpp) + i(Vpn))/2
let tcm = -1/(1 - 1/(2*(ac3.cix*cvx2 - ac3.cvx*cix2) + ac3.cvx + cix2))
let tcm_db = db(tcm)
let tcm_deg = cph(tcm)*180/pi

setplot ac2
let loop_ugf_hz = -1
meas ac loop_ugf_hz when tdm_db=0 fall=1
meas ac loop_phase_deg find tdm_deg when tdm_db=0 fall=1
meas ac gbw_hz find aol_gbw at=5meg
meas ac open_loop_gain_db find aol_db at=10k
meas ac loop_gain_dc_db find tdm_db at=10k
setplot ac4
let cm_loop_ugf_hz = -1
meas ac cm_loop_ugf_hz when tcm_db=0 fall=1
meas ac cm_loop_phase_deg find tcm_deg when tcm_db=0 fall=1
meas ac cm_loop_gain_dc_db find tcm_db at=10k

if ac2.loop_ugf_hz < 0
  echo "ERROR: differential loop gain has no crossover"
  quit 1
end
if cm_loop_ugf_hz < 0
  echo "ERROR: common-mode loop gain has no crossover"
  quit 1
end
let pm_deg = 180 + ac2.loop_phase_deg
let cm_pm_deg = 180 + cm_loop_phase_deg
let loop_ugf_mhz = ac2.loop_ugf_hz/1e6
let cm_loop_ugf_mhz = cm_loop_ugf_hz/1e6
let gbw_mhz = ac2.gbw_hz/1e6
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "cm_loop_ugf_mhz = $&cm_loop_ugf_mhz"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
