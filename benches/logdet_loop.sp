logdet filter op-amp loop gain, probed in place at its output
X1 inp inn det ib vdd 0 logdet
Vdd vdd 0 {vdd}
Iib ib 0 10u

* OUTPUT AMPLIFIER AT REST
Vcm cm 0 {vdd/2}
Rp cm inp 200
Rn cm inn 200

* SAMPLER LOAD
* holdcmp tracks with its clock held low, so det sees RISO into CDET and the hold capacitor.
Xcmp det clk fell ibc vdd 0 holdcmp
Vclk clk 0 0
Iibc ibc 0 10u

* OPERATING POINT OF DET
* Current pulled out of the filter input sets det without a tone: rest, mid-range and top.
Iop x1.p 0 dc 0

* LOOP PROBE
* The op-amp drives det through a small series resistor from its output drains (x1.do).
* A current source across that resistor is a series voltage source of I*R, so the loop is
* probed in place by Middlebrook's double injection.
Iv x1.do det dc 0 ac 0
Ic 0 det dc 0 ac 0

* PROBE RESISTOR COPY
Vrp rpa 0 dc 0.05
XRPC rpa 0 0 rppd w=1u l=1u b=0

.options method=gear reltol=1e-4
.save v(det) v(x1.do) i(vrp)

.control
set noaskquit
foreach iop 0 2u 3.5u
  alter @iop[dc] = $iop
  op
  let rprobe = 0.05/abs(i(vrp))
  let det_dc = v(det)
  set rplot = $curplot

* VOLTAGE INJECTION
  alter @iv[acmag] = 1
  alter @ic[acmag] = 0
  ac dec 40 1k 1g
  let tv = -(v(det) - {$rplot}.rprobe)/v(det)
  set vplot = $curplot

* CURRENT INJECTION
  alter @iv[acmag] = 0
  alter @ic[acmag] = 1
  ac dec 40 1k 1g
  let ix = (v(det) - v(x1.do))/{$rplot}.rprobe
  let ti = ix/(1 - ix)
  let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  alter @ic[acmag] = 0

* MARGIN
* A loop gain that never crosses 0 dB leaves the phase at -180 and reads as 0 deg of margin.
  let tl_db = db(tl)
  let tl_ph = 180/pi*cph(tl)
  let lp_t0 = 0
  let lp_fc = 0
  let lp_ph = -180
  meas ac lp_t0 find tl_db at=1e3
  meas ac lp_fc when tl_db=0 fall=1
  if lp_fc > 0
    meas ac lp_ph find tl_ph at=lp_fc
  end
  let pm = 180 + lp_ph
  let fc = lp_fc/1e6
  let t0 = lp_t0
  let dv = {$rplot}.det_dc
  echo "det_v = $&dv"
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&fc"
  echo "t0_db = $&t0"
  setplot $rplot
end
.endc
.end
