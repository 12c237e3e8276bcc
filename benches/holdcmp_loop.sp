holdcmp preamplifier loop gain, in unity gain while tracking and through CF in the hold
X1 det clk fell ib vdd 0 holdcmp
Vdd vdd 0 {vdd}
Iib ib 0 10u

* DET AT MID-SCALE, CLOCK SET PER PHASE
Vclk clk 0 0
Vdet src 0 0.5
Rdet src det 2k

* LOOP PROBE
* The preamplifier drives the hold switch and CF through RFB. A current source across RFB is
* a series voltage source of I*R, so the loop is probed in place (Middlebrook's double
* injection) without opening its DC path.
IV x1.o x1.ofb dc 0 ac 0
IC 0 x1.ofb dc 0 ac 0

* DC PATHS OF THE HOLD
* x, xr and ot have no DC path while the switches are open. 1 GH in place of each switch
* sets the operating point of the tracking phase and is open above a few Hz.
LDC x1.ofb x1.x 1e9
LDCR x1.vrr x1.xr 1e9
LDCO x1.o x1.ot 1e9

.options method=gear reltol=1e-4
.csparam vhigh={vdd}
.control
set noaskquit
foreach phase track hold
  strcmp tracking $phase track
  if $tracking = 0
    alter vclk dc = 0
    set names = ( pm_deg ugf_mhz t0_db )
  else
    alter vclk dc = $&vhigh
    set names = ( hold_pm_deg hold_ugf_mhz hold_t0_db )
  end
  op
  let r = @n.x1.xrfb.nr1[r_dc]
  set rplot = $curplot

  * VOLTAGE INJECTION
  alter @iv[acmag]=1
  ac dec 20 1e3 1e9
  let vb = v(x1.ofb)
  let vm = vb-{$rplot}.r
  let tv = -vm/vb
  set vplot = $curplot
  alter @iv[acmag]=0

  * CURRENT INJECTION
  alter @ic[acmag]=1
  ac dec 20 1e3 1e9
  let ix = (v(x1.ofb)-v(x1.o))/{$rplot}.r
  let ti = ix/(1-ix)
  let tl = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  alter @ic[acmag]=0

  * MARGIN
  let tl_db = db(tl)
  let tl_ph = 180/pi*cph(tl)
  let lp_t0 = 0
  let lp_fc = 0
  let lp_ph = -180
  meas ac lp_t0 find tl_db at=1e3
  meas ac lp_fc when tl_db=0
  if lp_fc > 0
    meas ac lp_ph find tl_ph at=lp_fc
  end
  * a loop gain that never crosses 0 dB reads as 0 deg of margin
  let pm = 180+lp_ph
  let fc = lp_fc/1e6
  echo "$names[1] = $&pm"
  echo "$names[2] = $&fc"
  echo "$names[3] = $&lp_t0"
end
.endc
.end
