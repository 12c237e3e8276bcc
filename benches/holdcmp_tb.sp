holdcmp decision error and decisions against det steps
X1 det clk fell ib vdd 0 holdcmp
Vdd vdd 0 {vdd}
Iib ib 0 10u

* STEP CLOCK
* Rising edges at 0.5 us, 8.5 us, ...; det moves 0.3 us after each rising edge.
* The last four steps at 0.9 V take the path of a code step in the channel: det first moves
* 15 mV one way until 2 us, or 40 mV until 1.8 us, falls back with a 0.5 us time constant
* and stands 3 mV the other way at the falling edge.
Vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 3.998u 8u)

* DET SOURCE
* det = level + step * shape + enable * sequence. The control section sets level, step and
* enable between runs; the shape ramps from 0 to 1 with the first step of a run.
Vlevel level 0 dc 0
Vstep step 0 dc 0
Venable enable 0 dc 1
Vshape shape 0 pwl(0 0 0.8u 0 1.1u 1)
Vseq seq 0 pwl(0u 0.1300 0.8u 0.1300 1.1u 0.1500 8.8u 0.1500 9.1u 0.1510 16.8u 0.1510
+ 17.1u 0.1500 24.8u 0.1500 25.1u 0.1530 32.8u 0.1530 33.1u 0.1500 40.8u 0.1500
+ 41.1u 0.1600 48.8u 0.1600 49.1u 0.1500 56.8u 0.1500 57.1u 0.5000 64.8u 0.5000
+ 65.1u 0.5010 72.8u 0.5010 73.1u 0.5000 80.8u 0.5000 81.1u 0.5030 88.8u 0.5030
+ 89.1u 0.5000 96.8u 0.5000 97.1u 0.5100 104.8u 0.5100 105.1u 0.5000 112.8u 0.5000
+ 113.1u 0.9000 120.8u 0.9000 121.1u 0.9010 128.8u 0.9010 129.1u 0.9000 136.8u 0.9000
+ 137.1u 0.9030 144.8u 0.9030 145.1u 0.9000 152.8u 0.9000 153.1u 0.9100 160.8u 0.9100
+ 161.1u 0.9000
+ 168.8u 0.90000 169.5u 0.91500 170.5u 0.91500 170.75u 0.90779 171u 0.90341 171.25u 0.90076
+ 171.5u 0.89915 171.75u 0.89817 172u 0.89758 172.25u 0.89722 172.5u 0.89700 172.75u 0.89687
+ 173u 0.89679 173.25u 0.89674 173.5u 0.89671 173.75u 0.89669 174u 0.89668 174.25u 0.89667
+ 174.5u 0.89667 176.8u 0.89667 177.5u 0.88167 178.5u 0.88167 178.75u 0.88888 179u 0.89326
+ 179.25u 0.89591 179.5u 0.89752 179.75u 0.89850 180u 0.89909 180.25u 0.89945 180.5u 0.89967
+ 180.75u 0.89980 181u 0.89988 181.25u 0.89993 181.5u 0.89996 181.75u 0.89998 182u 0.89999
+ 182.25u 0.90000 182.5u 0.90000 184.8u 0.90000 185.1u 0.94000 186.3u 0.94000 186.55u 0.92287
+ 186.8u 0.91248 187.05u 0.90618 187.3u 0.90236 187.55u 0.90004 187.8u 0.89863 188.05u 0.89778
+ 188.3u 0.89726 188.55u 0.89695 188.8u 0.89676 189.05u 0.89664 189.3u 0.89657 189.55u 0.89653
+ 189.8u 0.89651 190.05u 0.89649 190.3u 0.89648 190.55u 0.89647 190.8u 0.89647 192.8u 0.89647
+ 193.1u 0.85647 194.3u 0.85647 194.55u 0.87360 194.8u 0.88399 195.05u 0.89029 195.3u 0.89411
+ 195.55u 0.89643 195.8u 0.89784 196.05u 0.89869 196.3u 0.89921 196.55u 0.89952 196.8u 0.89971
+ 197.05u 0.89983 197.3u 0.89990 197.55u 0.89994 197.8u 0.89996 198.05u 0.89998 198.3u 0.89999
+ 198.55u 0.90000 198.8u 0.90000)
Bdet src 0 v = v(level) + v(step)*v(shape) + v(enable)*v(seq)
Rdet src det 2k

.options method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.csparam vlow={0.2*vdd}
.csparam vhigh={0.8*vdd}
.save v(det) v(clk) v(fell) v(x1.trk) i(vdd)

.control

* STEP SEQUENCE
* Steps of +1, -1, +3, -3, +10 and -10 mV at 0.15, 0.5 and 0.9 V, then the four code-step
* paths, each decision checked against the settled step and for a settled fell around the
* next rising edge.
tran 2n 201u 0 20n

compose delta_mv values 20 1 (-1) 3 (-3) 10 (-10) 350 1 (-1) 3 (-3) 10 (-10) 400 1 (-1) 3 (-3) 10 (-10) (-3) 3 (-3) 3
let nplain = 21
let ncycle = length(delta_mv)
let unstable = 0
let wrong = 0
let wrong_small = 0
let code_step_wrong = 0
let track_worst = 0

let n = 0
while n < ncycle
  let tfall = 8u*n + 4.5u
  let tnext = 8u*n + 8.5u
  let tb = tfall + 200n
  let tc = tnext - 5n
  let td = tnext + 30n
  meas tran f_early find v(fell) at=$&tb
  meas tran f_before find v(fell) at=$&tc
  meas tran f_after find v(fell) at=$&td
  if ((f_early > vhalf) <> (f_before > vhalf)) | ((f_after > vhalf) <> (f_before > vhalf))
    let unstable = unstable + 1
  elseif (f_before > vlow) & (f_before < vhigh)
    let unstable = unstable + 1
  end
  let expected = delta_mv[n] lt 0
  if (f_before > vhalf) <> expected
    if n >= nplain
      let code_step_wrong = code_step_wrong + 1
    else
      if abs(delta_mv[n]) >= 3
        let wrong = wrong + 1
      else
        let wrong_small = wrong_small + 1
      end
    end
  end
  let t_track = 0
  meas tran t_track when v(x1.trk)=$&vhalf rise=1 from=$&tfall
  if t_track < tfall
    let unstable = unstable + 1
  end
  let track = t_track - tfall
  if track > track_worst
    let track_worst = track
  end
  let n = n + 1
end

meas tran idd_avg avg i(vdd) from=0.5u to=200.5u
let idd = -idd_avg*1e6
let track_ns = track_worst*1e9
echo "wrong_decisions = $&wrong"
echo "wrong_small_decisions = $&wrong_small"
echo "code_step_wrong = $&code_step_wrong"
echo "fell_unstable = $&unstable"
echo "track_delay_ns = $&track_ns"
echo "idd_ua = $&idd"
set sequence = $curplot
setplot const
destroy $sequence

* DECISION THRESHOLD
* Each run starts tracking at the level, holds at the first rising edge, steps det by the
* trial step and reads the decision 300 ns after the falling edge. Nine halvings of
* -4 to +4 mV leave 15.6 uV; the threshold is the mid-point. A threshold outside the
* range reads as nearly 4 mV, and its wrong decisions show in the step sequence.
alter venable dc = 0
let threshold = vector(3)*0
let bad_runs = 0
let index = 0
foreach level 0.15 0.5 0.9
  alter vlevel dc = $level
  let low = -4m
  let high = 4m
  let k = 0
  while k < 9
    let trial = (low + high)/2
    alter vstep dc = trial
    tran 2n 4.8u 0 20n
    meas tran f_read find v(fell) at=4.8u
    meas tran f_early find v(fell) at=4.6u
    set run = $curplot
    setplot const
    let f_read = {$run}.f_read
    let f_early = {$run}.f_early
    destroy $run
    if ((f_read > vlow) & (f_read < vhigh)) | ((f_read > vhalf) <> (f_early > vhalf))
      let bad_runs = bad_runs + 1
    end
    if f_read > vhalf
      let low = trial
    else
      let high = trial
    end
    let k = k + 1
  end
  let threshold[index] = (low + high)/2*1e3
  let index = index + 1
end

* The figure is the threshold of largest magnitude, with its sign.
let worst = threshold[0]
let index = 1
while index < 3
  if abs(threshold[index]) > abs(worst)
    let worst = threshold[index]
  end
  let index = index + 1
end
let at_015 = threshold[0]
let at_050 = threshold[1]
let at_090 = threshold[2]
echo "threshold_015_mv = $&at_015"
echo "threshold_050_mv = $&at_050"
echo "threshold_090_mv = $&at_090"
echo "unsettled_trials = $&bad_runs"
if bad_runs = 0
  echo "decision_error_mv = $&worst"
end
.endc
.end
