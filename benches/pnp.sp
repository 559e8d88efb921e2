pnp array delta vbe at equal emitter currents

* 2 uA into the single unit and 2 uA into the group of eight, bases and
* collector at ground; the difference of the emitter voltages is compared
* with kT/q ln 8 at the temperature the deck runs at
.param ie=2u

Vdd vdd 0 {vdd}
Ie1 vdd e1 {ie}
Ie8 vdd e8 {ie}
Xdut e1 e8 0 0 pnp_array
* reads the circuit temperature back as a voltage, in C
Btemp temp 0 v = temper

.control
op
let temp_c = v(temp)
let dvbe_mv = 1000 * (v(e1) - v(e8))
let ideal_mv = 1000 * boltz * (temp_c - kelvin) / echarge * ln(8)
let dvbe_error_mv = dvbe_mv - ideal_mv
let vbe1_mv = 1000 * v(e1)
print temp_c vbe1_mv dvbe_mv ideal_mv dvbe_error_mv
.endc
.end
