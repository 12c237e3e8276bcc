holdcmp decisions against det steps
X1 det clk fell ib vdd 0 holdcmp
Vdd vdd 0 {vdd}
Iib ib 0 10u

* STEP CLOCK
* Rising edges at 8 us, 16 us, ...; det moves 0.3 us after each rising edge.
Vclk clk 0 pulse(0 {vdd} 8u 2n 2n 3.998u 8u)

* DET SOURCE
* Levels 0.15, 0.5 and 0.9 V, each followed by steps of +1, -1, +3, -3, +10 and -10 mV.
Vdet src 0 pwl(0u 0.1300 8.3u 0.1300 8.6u 0.1500 16.3u 0.1500 16.6u 0.1510 24.3u 0.1510 
+ 24.6u 0.1500 32.3u 0.1500 32.6u 0.1530 40.3u 0.1530 40.6u 0.1500 48.3u 0.1500 
+ 48.6u 0.1600 56.3u 0.1600 56.6u 0.1500 64.3u 0.1500 64.6u 0.5000 72.3u 0.5000 
+ 72.6u 0.5010 80.3u 0.5010 80.6u 0.5000 88.3u 0.5000 88.6u 0.5030 96.3u 0.5030 
+ 96.6u 0.5000 104.3u 0.5000 104.6u 0.5100 112.3u 0.5100 112.6u 0.5000 120.3u 0.5000 
+ 120.6u 0.9000 128.3u 0.9000 128.6u 0.9010 136.3u 0.9010 136.6u 0.9000 144.3u 0.9000 
+ 144.6u 0.9030 152.3u 0.9030 152.6u 0.9000 160.3u 0.9000 160.6u 0.9100 168.3u 0.9100 
+ 168.6u 0.9000)
Rdet src det 2k

.options method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.save v(det) v(clk) v(fell) v(x1.x) v(x1.xr) v(x1.trk) i(vdd)

.control
tran 2n 177u 0 20n

compose delta_mv values 20 1 (-1) 3 (-3) 10 (-10) 350 1 (-1) 3 (-3) 10 (-10) 400 1 (-1) 3 (-3) 10 (-10)
let ncycle = length(delta_mv)
let vdiff = vector(ncycle)
let unstable = 0
let wrong = 0
let wrong_small = 0
let track_worst = 0
let vth = vhalf

* SAMPLE EACH DECISION
let n = 0
while n < ncycle
  let tfall = 8u*(n + 1) + 4u
  let tnext = 8u*(n + 2)
  let ta = tfall - 5n
  meas tran vx find v(x1.x) at=$&ta
  meas tran vxr find v(x1.xr) at=$&ta
  let vdiff[n] = vx - vxr
  let tb = tfall + 200n
  let tc = tnext - 5n
  let td = tnext + 30n
  meas tran f_early find v(fell) at=$&tb
  meas tran f_before find v(fell) at=$&tc
  meas tran f_after find v(fell) at=$&td
  if ((f_early > vth) <> (f_before > vth)) | ((f_after > vth) <> (f_before > vth))
    let unstable = unstable + 1
  end
  let expected = delta_mv[n] lt 0
  if (f_before > vth) <> expected
    if abs(delta_mv[n]) >= 3
      let wrong = wrong + 1
    else
      let wrong_small = wrong_small + 1
    end
  end
  meas tran t_track when v(x1.trk)=$&vth rise=1 from=$&tfall
  let track = t_track - tfall
  if track > track_worst
    let track_worst = track
  end
  let n = n + 1
end

* DECISION ERROR
* The hold path gain comes from the 10 mV steps; the error is the comparator input, referred to det, less the applied step.
let gsum = 0
let gcount = 0
let n = 0
while n < ncycle
  let step = abs(delta_mv[n])
  if (step > 9.5) & (step < 10.5)
    let gsum = gsum + vdiff[n]/(delta_mv[n]*1e-3)
    let gcount = gcount + 1
  end
  let n = n + 1
end
let gain = gsum/gcount
let err_worst = 0
let n = 0
while n < ncycle
  if abs(delta_mv[n]) < 10.5
    let err = abs(vdiff[n]/gain*1e3 - delta_mv[n])
    if err > err_worst
      let err_worst = err
    end
  end
  let n = n + 1
end

let idd = -mean(i(vdd))*1e6
let track_ns = track_worst*1e9
echo "hold_gain = $&gain"
echo "error_mv = $&err_worst"
echo "wrong_decisions = $&wrong"
echo "wrong_small_decisions = $&wrong_small"
echo "fell_unstable = $&unstable"
echo "track_delay_ns = $&track_ns"
echo "idd_ua = $&idd"
.endc
.end
