probe deck
X1 a y vdd 0 probe_inv
Vdd vdd 0 {vdd}
Va a 0 0.6
.control
op
print v(y)
let yv = v(y)
echo "yout = $&yv"
.endc
.end
