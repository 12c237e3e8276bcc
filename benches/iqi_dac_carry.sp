iqi amplitude DAC step across the 15/16 carry at 1 MHz
.include circuits/iqi.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibi vdd ibi 10u
Ibq vdd ibq 10u

* CODES
* Amplitude 15 for the first 6 us and 16 for the next 6 us, phase at 16. The short form of the
* carry windows of iqi_dac_mono, for the drawn DAC's own row.
VSa0 a0 0 pwl(0 0 1.1n {vdd} 6u {vdd} 6.001u 0)
VSa1 a1 0 pwl(0 0 1.1n {vdd} 6u {vdd} 6.001u 0)
VSa2 a2 0 pwl(0 0 1.1n {vdd} 6u {vdd} 6.001u 0)
VSa3 a3 0 pwl(0 0 1.1n {vdd} 6u {vdd} 6.001u 0)
VSa4 a4 0 pwl(0 0 6u 0 6.001u {vdd})
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
VSp4 p4 0 pwl(0 0 1.1n {vdd})

* MIXER: 50 mV peak differential on each path, Q lagging I, through the mixer's output impedance
Vip sip 0 sin({vdd/2} 25m 1meg 0 0 90)
Vin sin 0 sin({vdd/2} -25m 1meg 0 0 90)
Vqp sqp 0 sin({vdd/2} 25m 1meg 0 0 0)
Vqn sqn 0 sin({vdd/2} -25m 1meg 0 0 0)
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
tran 5n 12u
let io = v(iop)-v(ion)
let qo = v(qop)-v(qon)
let ci = io*cos(2*pi*1e6*time)
let si = io*sin(2*pi*1e6*time)
let cq = qo*cos(2*pi*1e6*time)
let sq = qo*sin(2*pi*1e6*time)
let ratio = vector(2)
let k = 0
while k < 2
  let t1 = k*6e-6+2e-6
  let t2 = k*6e-6+6e-6
  meas tran m_ci integ ci from=$&t1 to=$&t2
  meas tran m_si integ si from=$&t1 to=$&t2
  meas tran m_cq integ cq from=$&t1 to=$&t2
  meas tran m_sq integ sq from=$&t1 to=$&t2
  let zi = m_ci - j(m_si)
  let zq = m_cq - j(m_sq)
  let ratio[k] = 20*log10(mag(zi)/mag(zq))
  let k = k+1
end
let s = ratio[1]-ratio[0]
echo "amp_step_15_16_db = $&s"
.endc
.end
