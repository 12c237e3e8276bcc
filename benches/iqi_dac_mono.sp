iqi DAC carries, injection tracking and transfer at 1 MHz
.include circuits/iqi.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibi vdd ibi 10u
Ibq vdd ibq 10u

* CODES
* A DC source for the AC runs in series with a stepping source for the transient, which is at 0 at
* time zero, so any operating point, transient or not, sees the intended codes. Transient windows
* of 6 us: amplitude 7 8 15 16 23 24 at phase 16, then phase 7 8 15 16 23 24 at amplitude 16.
Va0 a0 a0s dc 0
VSa0 a0s 0 pwl(0 0 1.1n {vdd} 6u {vdd} 6.001u 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd} 30u {vdd} 30.001u 0)
Va1 a1 a1s dc 0
VSa1 a1s 0 pwl(0 0 1.1n {vdd} 6u {vdd} 6.001u 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd} 30u {vdd} 30.001u 0)
Va2 a2 a2s dc 0
VSa2 a2s 0 pwl(0 0 1.1n {vdd} 6u {vdd} 6.001u 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd} 30u {vdd} 30.001u 0)
Va3 a3 a3s dc 0
VSa3 a3s 0 pwl(0 0 6u 0 6.001u {vdd} 18u {vdd} 18.001u 0 30u 0 30.001u {vdd} 36u {vdd} 36.001u 0)
Va4 a4 a4s dc 0
VSa4 a4s 0 pwl(0 0 18u 0 18.001u {vdd})
Vp0 p0 p0s dc 0
VSp0 p0s 0 pwl(0 0 36u 0 36.001u {vdd} 42u {vdd} 42.001u 0 48u 0 48.001u {vdd} 54u {vdd} 54.001u 0 60u 0 60.001u {vdd} 66u {vdd} 66.001u 0)
Vp1 p1 p1s dc 0
VSp1 p1s 0 pwl(0 0 36u 0 36.001u {vdd} 42u {vdd} 42.001u 0 48u 0 48.001u {vdd} 54u {vdd} 54.001u 0 60u 0 60.001u {vdd} 66u {vdd} 66.001u 0)
Vp2 p2 p2s dc 0
VSp2 p2s 0 pwl(0 0 36u 0 36.001u {vdd} 42u {vdd} 42.001u 0 48u 0 48.001u {vdd} 54u {vdd} 54.001u 0 60u 0 60.001u {vdd} 66u {vdd} 66.001u 0)
Vp3 p3 p3s dc 0
VSp3 p3s 0 pwl(0 0 42u 0 42.001u {vdd} 54u {vdd} 54.001u 0 66u 0 66.001u {vdd})
Vp4 p4 p4s dc 0
VSp4 p4s 0 pwl(0 0 1.1n {vdd} 36u {vdd} 36.001u 0 54u 0 54.001u {vdd})

* MIXER: 50 mV peak differential on each path, Q lagging I, through the mixer's output impedance
Vip sip 0 dc {vdd/2} ac 0.5 sin({vdd/2} 25m 1meg 0 0 90)
Vin sin 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} -25m 1meg 0 0 90)
Vqp sqp 0 dc {vdd/2} ac 0.5 sin({vdd/2} 25m 1meg 0 0 0)
Vqn sqn 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} -25m 1meg 0 0 0)
XRSIP sip ip 0 rppd w=1u l=7.51u
XRSIN sin in 0 rppd w=1u l=7.51u
XRSQP sqp qp 0 rppd w=1u l=7.51u
XRSQN sqn qn 0 rppd w=1u l=7.51u
XCSIP ip 0 cap_cmim w=18.26u l=18.26u
XCSIN in 0 cap_cmim w=18.26u l=18.26u
XCSQP qp 0 cap_cmim w=18.26u l=18.26u
XCSQN qn 0 cap_cmim w=18.26u l=18.26u

XDUT ip in qp qn iop ion qop qon a0 a1 a2 a3 a4 p0 p1 p2 p3 p4 vcm ibi ibq vdd 0 iqi

* POLYPHASE FILTER
XPPF iop ion qop qon ifp ifn qfp qfn ppfib vdd 0 ppf
Ippf ppfib 0 10u

.control
set noaskquit
op
let vd = v(vdd)
set vdv = "$&vd"

* AC TRANSFER
* Runs: 1 codes 16/16, 2 phase code 0, 3 amplitude code 0; each with I driven, then Q driven.
* The weights are taken against the own path at the same codes, so a change of loop gain with
* code, common to both paths, drops out.
foreach run 1 2 3
  if $run = 1
    alter @va4[dc]=$vdv
    alter @vp4[dc]=$vdv
  end
  if $run = 2
    alter @va4[dc]=$vdv
    alter @vp4[dc]=0
  end
  if $run = 3
    alter @va4[dc]=0
    alter @vp4[dc]=$vdv
  end
  alter @vip[acmag]=0.5
  alter @vin[acmag]=0.5
  alter @vqp[acmag]=0
  alter @vqn[acmag]=0
  ac lin 16 0.5meg 2meg
  let hio = (v(iop)-v(ion))/(v(ip)-v(in))
  let hqo = (v(qop)-v(qon))/(v(ip)-v(in))
  set pi{$run} = $curplot
  alter @vip[acmag]=0
  alter @vin[acmag]=0
  alter @vqp[acmag]=0.5
  alter @vqn[acmag]=0.5
  ac lin 16 0.5meg 2meg
  let hio = (v(iop)-v(ion))/(v(qp)-v(qn))
  let hqo = (v(qop)-v(qon))/(v(qp)-v(qn))
  set pq{$run} = $curplot
end

* INJECTED WEIGHTS AT FULL SCALE AGAINST THE OWN PATHS
let w_qi = {$pq2}.hio/{$pi2}.hio
let w_iq = {$pi2}.hqo/{$pq2}.hqo
let r_a = {$pi3}.hio/{$pq3}.hqo
let dev = vector(3)
let dev[0] = vecmax(abs(ph(-w_qi)))
let dev[1] = vecmax(abs(ph(-w_iq)))
let dev[2] = vecmax(abs(ph(r_a)))
let dev = 180/pi*vecmax(dev)
echo "inj_track_deg = $&dev"

* TRANSFER AT 1 MHZ
let gi = db({$pi1}.hio[5])
let gq = db({$pq1}.hqo[5])
let leak = db({$pq1}.hio[5])
let ph_lsb = 2*atan(-real(w_qi[5])/16)*180/pi
let am_lsb = -db(r_a[5])/16
echo "gain_i_db = $&gi"
let g05 = db({$pi1}.hio[0])-gi
let g2 = db({$pi1}.hio[15])-gi
let p1 = 180/pi*ph({$pi1}.hio[5])
let p2 = 180/pi*ph({$pi1}.hio[15])
echo "gain_i_0p5_rel_db = $&g05"
echo "gain_i_2_rel_db = $&g2"
echo "phase_i_1mhz_deg = $&p1"
echo "phase_i_2mhz_deg = $&p2"
echo "gain_q_db = $&gq"
echo "crosstalk_code16_db = $&leak"
echo "phase_lsb_ac_deg = $&ph_lsb"
echo "amp_lsb_ac_db = $&am_lsb"

* CARRIES, TRANSIENT WITH CODES STEPPING
alter @va4[dc]=0
alter @vp4[dc]=0
tran 20n 72u
let io = v(iop)-v(ion)
let qo = v(qop)-v(qon)
let ci = io*cos(2*pi*1e6*time)
let si = io*sin(2*pi*1e6*time)
let cq = qo*cos(2*pi*1e6*time)
let sq = qo*sin(2*pi*1e6*time)
let ratio = vector(12)
let phase = vector(12)
let k = 0
while k < 12
  let t1 = k*6e-6+2e-6
  let t2 = k*6e-6+6e-6
  meas tran m_ci integ ci from=$&t1 to=$&t2
  meas tran m_si integ si from=$&t1 to=$&t2
  meas tran m_cq integ cq from=$&t1 to=$&t2
  meas tran m_sq integ sq from=$&t1 to=$&t2
  let zi = m_ci - j(m_si)
  let zq = m_cq - j(m_sq)
  let ratio[k] = 20*log10(mag(zi)/mag(zq))
  let phase[k] = 180/pi*(ph(zq)-ph(zi))+90
  let k = k+1
end
let s = ratio[1]-ratio[0]
echo "amp_step_7_8_db = $&s"
let s = ratio[3]-ratio[2]
echo "amp_step_15_16_db = $&s"
let s = ratio[5]-ratio[4]
echo "amp_step_23_24_db = $&s"
let s = phase[7]-phase[6]
echo "phase_step_7_8_deg = $&s"
let s = phase[9]-phase[8]
echo "phase_step_15_16_deg = $&s"
let s = phase[11]-phase[10]
echo "phase_step_23_24_deg = $&s"
.endc
.end
