iqi_opamp open-loop gain, bandwidth, current and output swing
* A0 and GBW: open loop, loaded per side by the feedback resistor (summing node as AC ground)
* and the polyphase filter estimate, whose 10 kOhm has no DC path. The DC servo (1 GOhm, 1 F)
* and the 1 nF blocking capacitor are bench fixtures. Swing: a second op-amp in the inverting
* gain of the interpolator with the filter estimate as a resistive load, DC input swept; the swing
* is the output range where the incremental gain stays within 1% of its small-signal value.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib1 vdd ib1 10u
Ib2 vdd ib2 10u

* OPEN LOOP
XOL inp inn outp outn vcm ib1 vdd 0 iqi_opamp
Rdp outp fbn 1g
Rdn outn fbp 1g
Cdp fbn vcm 1
Cdn fbp vcm 1
Vap inp fbp dc 0 ac 0.5
Van inn fbn dc 0 ac -0.5
XRFP outp vcm 0 rppd w=2u l=196.01u
XRFN outn vcm 0 rppd w=2u l=196.01u
XCFP outp vcm cap_cmim w=23.09u l=23.09u
XCFN outn vcm cap_cmim w=23.09u l=23.09u
XRLP outp blp 0 rppd w=1u l=38.65u
XRLN outn bln 0 rppd w=1u l=38.65u
Cbp blp vcm 1n
Cbn bln vcm 1n
XCLP outp 0 cap_cmim w=36.5u l=36.5u
XCLN outn 0 cap_cmim w=36.5u l=36.5u

* CLOSED LOOP, GAIN 1.58, FOR SWING
XCL sp sn op on vcm ib2 vdd 0 iqi_opamp
Vsw ddp ddn dc 0
Vsc ddn 0 {vdd/2}
Esp dsp 0 ddp ddn 0.5
Esn dsn 0 ddp ddn -0.5
Vcp isp dsp {vdd/2}
Vcn isn dsn {vdd/2}
XRIP isp sn 0 rppd w=2u l=123.57u
XRIN isn sp 0 rppd w=2u l=123.57u
XRF1 op sn 0 rppd w=2u l=196.01u
XRF2 on sp 0 rppd w=2u l=196.01u
XRL3 op vcm 0 rppd w=1u l=38.65u
XRL4 on vcm 0 rppd w=1u l=38.65u

.control
set noaskquit
op
let iamp = (-i(vdd)-20e-6)/2
let ua = iamp*1e6
echo "opamp_current_ua = $&ua"
ac dec 20 1 1e9
let ad = (v(outp)-v(outn))/(v(inp)-v(inn))
let ad_db = db(ad)
let ad_ph = 180/pi*cph(ad)
meas ac ol_a0 find ad_db at=10
meas ac ol_gbw when ad_db=0
meas ac ol_ph find ad_ph at=ol_gbw
let a0 = ol_a0
let gbw = ol_gbw/1e6
echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw"

dc vsw -1 1 2m
let vo = v(op)-v(on)
let g = -deriv(vo)
let g0 = g[length(g)/2]
let ok = g > 0.99*g0
let lo = 0
let hi = 0
let k = 0
while k < length(g)
  if ok[k] > 0.5
    if lo = 0
      let lo = vo[k]
    end
    let hi = vo[k]
  end
  let k = k+1
end
let swing = abs(hi-lo)
echo "swing_vpp_diff = $&swing"
.endc
.end
