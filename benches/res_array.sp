resistor string middle tap against half the span

* the string runs from VREFP to VREFN, two ideal sources that stand in for
* the stage's reference pins, set at two thirds and one third of the supply
* (1.2 V and 0.6 V at 1.8 V). tap_error_pct is the middle tap's voltage above
* VREFN against half the span, in % of half the span
.param vrefp={2 * vdd / 3} vrefn={vdd / 3}

Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Xdut vrefp tap vrefn 0 res_array

.control
op
let half = (v(vrefp) - v(vrefn)) / 2
let tap_error_pct = 100 * (v(tap) - v(vrefn) - half) / half
let string_kohm = 2 * half / abs(i(Vrefp)) / 1000
print tap_error_pct string_kohm
.endc
.end
