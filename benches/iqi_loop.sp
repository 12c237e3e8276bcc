iqi loop gain, differential and common mode, each op-amp in place
.include circuits/iqi.spice

* SUPPLY, BIAS AND CODES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibi vdd ibi 10u
Ibq vdd ibq 10u
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 {vdd}
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 {vdd}

* MIXER OUTPUT IMPEDANCE
Vip sip 0 {vdd/2}
Vin sin 0 {vdd/2}
Vqp sqp 0 {vdd/2}
Vqn sqn 0 {vdd/2}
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

* LOOP PROBES
* Each op-amp drives its pins through a small series resistor from its output-stage drains
* (opd, ond). A current source across that resistor is a series voltage source of I*R,
* so both loops are probed in place (Middlebrook's double injection): the differential
* loop and the whole common-mode loop, CMFB and feedback network together.
IVIP xdut.xopi.opd ion dc 0 ac 0
IVIN xdut.xopi.ond iop dc 0 ac 0
ICIP 0 ion dc 0 ac 0
ICIN 0 iop dc 0 ac 0
IVQP xdut.xopq.opd qon dc 0 ac 0
IVQN xdut.xopq.ond qop dc 0 ac 0
ICQP 0 qon dc 0 ac 0
ICQN 0 qop dc 0 ac 0

* PROBE RESISTOR COPY
* The drawn op-amp's devices are renumbered in its extracted netlist, so the loop-probe resistance
* is read from a copy of the same rppd here rather than from the one in place.
Vrp rpa vcm dc 0.05
XRPC rpa vcm 0 rppd w=1u l=1u

.control
set noaskquit
op
let rprobe = 0.05/abs(i(vrp))

foreach amp 1 2
  if $amp = 1
    set path = i
    set pp = ion
    set pn = iop
    set oa = xopi
  else
    set path = q
    set pp = qon
    set pn = qop
    set oa = xopq
  end
  let rp = rprobe
  let rn = rprobe
  set rplot = $curplot

  foreach kind 1 2
    if $kind = 1
      let sgn = -1
    else
      let sgn = 1
    end

* VOLTAGE INJECTION
    alter @iv{$path}p[acmag]=1
    alter @iv{$path}n[acmag]={$rplot}.sgn
    ac dec 20 1e3 1e9
    let vb = v({$pp})+{$rplot}.sgn*v({$pn})
    let vm = vb-{$rplot}.rp-{$rplot}.sgn*{$rplot}.sgn*{$rplot}.rn
    let tv = -vm/vb
    let ngv = vb/(v(xdut.{$path}sn)-v(xdut.{$path}sp))
    set vplot = $curplot
    alter @iv{$path}p[acmag]=0
    alter @iv{$path}n[acmag]=0

* CURRENT INJECTION
    alter @ic{$path}p[acmag]=1
    alter @ic{$path}n[acmag]={$rplot}.sgn
    ac dec 20 1e3 1e9
    let ix = (v({$pp})-v(xdut.{$oa}.opd))/{$rplot}.rp+{$rplot}.sgn*(v({$pn})-v(xdut.{$oa}.ond))/{$rplot}.rn
    let ti = ix/(2-ix)
    let tl = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
    alter @ic{$path}p[acmag]=0
    alter @ic{$path}n[acmag]=0

* MARGINS
    let tl_db = db(tl)
    let tl_ph = 180/pi*cph(tl)
    let lp_ng = 0
    let lp_t0 = 0
    let lp_fc = 0
    let lp_ph = -180
    if $kind = 1
      let ng_db = db({$vplot}.ngv)
      meas ac lp_ng find ng_db at=1e5
    end
    meas ac lp_t0 find tl_db at=1e3
    meas ac lp_fc when tl_db=0
    if lp_fc > 0
      meas ac lp_ph find tl_ph at=lp_fc
    end
* a loop gain that never crosses 0 dB reads as 0 deg of margin
    let pm = 180+lp_ph
    let fc = lp_fc/1e6
    let t0 = lp_t0
    if $kind = 1
      echo "pm_deg = $&pm"
      echo "ugf_mhz = $&fc"
      echo "t0_db = $&t0"
      let ng = 10^(lp_ng/20)
      echo "noise_gain = $&ng"
    else
      echo "cm_pm_deg = $&pm"
      echo "cm_ugf_mhz = $&fc"
      echo "cm_t0_db = $&t0"
    end
    setplot $rplot
  end
end
.endc
.end
