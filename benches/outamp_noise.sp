ppf and outamp output noise at 1 MHz
.include benches/fixture.spice

* SOURCE, PPF AND AMPLIFIER
Vip ip 0 dc {vdd/2} ac 1
Vin in 0 dc {vdd/2}
Vqp qp 0 dc {vdd/2}
Vqn qn 0 dc {vdd/2}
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

.control
* meas does not accept a noise plot here, so 1 MHz is read by index
noise v(op,on) Vip dec 20 100k 10meg
setplot noise1
if abs(frequency[20] - 1e6) > 1
  echo "ERROR: frequency grid"
  quit 1
end
let ppf_outamp_noise_nv = onoise_spectrum[20]*1e9
echo "ppf_outamp_noise_nv = $&ppf_outamp_noise_nv"
.endc
.end
