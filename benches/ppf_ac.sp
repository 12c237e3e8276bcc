ppf sequence response with followers

* WANTED SEQUENCE, Q LAGS I
Vwip wip 0 dc {vdd/2} ac 0.5 0
Vwqp wqp 0 dc {vdd/2} ac 0.5 -90
Vwin win 0 dc {vdd/2} ac 0.5 180
Vwqn wqn 0 dc {vdd/2} ac 0.5 90
Xwanted wip win wqp wqn wifp wifn wqfp wqfn wib vdd 0 ppf
Iwib wib 0 10u

* IMAGE SEQUENCE, Q LEADS I
Viip iip 0 dc {vdd/2} ac 0.5 0
Viqp iqp 0 dc {vdd/2} ac 0.5 90
Viin iin 0 dc {vdd/2} ac 0.5 180
Viqn iqn 0 dc {vdd/2} ac 0.5 -90
Ximage iip iin iqp iqn iifp iifn iqfp iqfn iib vdd 0 ppf
Iiib iib 0 10u

Vdd vdd 0 {vdd}

.control
save v(wifp) v(wifn) v(wqfp) v(wqfn) v(iifp) v(iifn) v(iqfp) v(iqfn) i(Vdd)
op
let ppf_idd_ua = -i(Vdd)*1e6/2
echo "ppf_idd_ua = $&ppf_idd_ua"

* 5 kHz steps put 0.5, 1 and 2 MHz on points 0, 100 and 300
ac lin 301 0.5meg 2meg
let wanted_db = db(v(wifp) - v(wifn))
let rej_db = wanted_db - db(v(iifp) - v(iifn))
let rej_q_db = db(v(wqfp) - v(wqfn)) - db(v(iqfp) - v(iqfn))
let lag_deg = ph((v(wifp) - v(wifn))/(v(wqfp) - v(wqfn)))*180/pi
if abs(frequency[300] - 2e6) > 1
  echo "ERROR: frequency grid"
  quit 1
end
let ppf_rej_min_db = vecmin(rej_db)
let ppf_rej_q_min_db = vecmin(rej_q_db)
let ppf_rej_1mhz_db = rej_db[100]
let ppf_gain_0p5_db = wanted_db[0]
let ppf_gain_1_db = wanted_db[100]
let ppf_gain_2_db = wanted_db[300]
let ppf_q_lag_1mhz_deg = lag_deg[100]
echo "ppf_rej_min_db = $&ppf_rej_min_db"
echo "ppf_rej_q_min_db = $&ppf_rej_q_min_db"
echo "ppf_rej_1mhz_db = $&ppf_rej_1mhz_db"
echo "ppf_gain_0p5_db = $&ppf_gain_0p5_db"
echo "ppf_gain_1_db = $&ppf_gain_1_db"
echo "ppf_gain_2_db = $&ppf_gain_2_db"
echo "ppf_q_lag_1mhz_deg = $&ppf_q_lag_1mhz_deg"
.endc
.end
