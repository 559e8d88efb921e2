pair offset at equal drain currents

* each device is diode-connected and fed the same current, so the gate
* voltage difference is the input-referred offset
.param ibias=10u

Vdd vdd 0 {vdd}
Ia vdd da {ibias}
Ib vdd db {ibias}
Xdut da db da db 0 0 pair_nfet

.control
op
let offset_mv = 1000 * (v(da) - v(db))
let vgs_mv = 1000 * v(da)
print offset_mv vgs_mv
.endc
.end
