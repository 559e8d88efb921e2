transmission gate on-resistance from 0.45 V to 1.35 V

* the gate is on, and 1 mV across it gives the resistance at each signal level
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vsig a 0 0.9
Vstep b a 1m
Xdut a b en enb vdd 0 tgate

.control
dc Vsig 0.45 1.35 0.01
let ron = 1m / abs(i(Vstep))
meas dc ron_max_ohm max ron
meas dc ron_at_0v9 find ron at=0.9
.endc
.end
