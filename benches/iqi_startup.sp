iqi start-up from a supply ramp with every node at 0 V
.include circuits/iqi.spice

* SUPPLY AND BIAS, RAMPED
Vdd vdd 0 pwl(0 0 2u {vdd})
Vcm vcm 0 pwl(0 0 2u {vdd/2})
Ibi vdd ibi 10u
Ibq vdd ibq 10u
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 pwl(0 0 2u {vdd})
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 pwl(0 0 2u {vdd})

* MIXER OUTPUT IMPEDANCE, INPUT COMMON MODE RAMPED WITH THE SUPPLY
Vip sip 0 pwl(0 0 2u {vdd/2})
Vin sin 0 pwl(0 0 2u {vdd/2})
Vqp sqp 0 pwl(0 0 2u {vdd/2})
Vqn sqn 0 pwl(0 0 2u {vdd/2})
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
tran 10n 40u uic
let e1 = abs(v(iop)-v(vcm))
let e2 = abs(v(ion)-v(vcm))
let e3 = abs(v(qop)-v(vcm))
let e4 = abs(v(qon)-v(vcm))
let err = e1
let err = (e2 gt err)*e2 + (e2 le err)*err
let err = (e3 gt err)*e3 + (e3 le err)*err
let err = (e4 gt err)*e4 + (e4 le err)*err
let final = err[length(err)-1]
let fin_mv = final*1e3
echo "startup_final_error_mv = $&fin_mv"
meas tran st_t when err=0.005 cross=last
let tus = st_t*1e6
echo "iqi_settle_us = $&tus"
.endc
.end
