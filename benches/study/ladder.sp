Threshold ladder taps against their ideal voltages, Thevenin resistance and current

* The references are ideal, at two thirds and one third of the supply (1.2 V and 0.6 V at
* 1.8 V), and the rings sit at ground. The ideal taps are those of the stage's contract:
* Q21's at a third and two thirds of the span, Q22's at 0.5 and 1.5 LSB about the middle,
* the LSB being 0.4 V x Ca / (Ca + Cb + Cp), with Ca and Cb of 6 and 8 units of 34 fF and
* Cp of 90 fF. Off the typical supply the 0.4 V scales with the span.
.param vrefp={2 * vdd / 3} vrefn={vdd / 3} unit=34 cp=90
.param middle={(vrefp + vrefn) / 2} lsb={(vrefp - vrefn) * 2 / 3 * 6 * unit / (14 * unit + cp)}

Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Xdut vrefp vrefn t21p t21m t22pp t22p t22m t22mm 0 ladder

* the ideal voltages stand on nodes of their own, for the errors below
Vi21p i21p 0 {vrefn + 2 * (vrefp - vrefn) / 3}
Vi21m i21m 0 {vrefn + (vrefp - vrefn) / 3}
Vi22pp i22pp 0 {middle + 0.75 * lsb}
Vi22p i22p 0 {middle + 0.25 * lsb}
Vi22m i22m 0 {middle - 0.25 * lsb}
Vi22mm i22mm 0 {middle - 0.75 * lsb}

* 1 uA is drawn out of one tap at a time, and its drop is the tap's Thevenin resistance
I21p t21p 0 0
I21m t21m 0 0
I22pp t22pp 0 0
I22p t22p 0 0
I22m t22m 0 0
I22mm t22mm 0 0

.control
set num_threads=1
* made before the first analysis, so that they outlive each one
let probe = 1u
let t21p_v = 0
let t21m_v = 0
let t22pp_v = 0
let t22p_v = 0
let t22m_v = 0
let t22mm_v = 0
let t21p_error_mv = 0
let t21m_error_mv = 0
let t22pp_error_mv = 0
let t22p_error_mv = 0
let t22m_error_mv = 0
let t22mm_error_mv = 0
let t21p_rth_kohm = 0
let t21m_rth_kohm = 0
let t22pp_rth_kohm = 0
let t22p_rth_kohm = 0
let t22m_rth_kohm = 0
let t22mm_rth_kohm = 0
let current_ua = 0

op
let t21p_v = v(t21p)
let t21m_v = v(t21m)
let t22pp_v = v(t22pp)
let t22p_v = v(t22p)
let t22m_v = v(t22m)
let t22mm_v = v(t22mm)
let t21p_error_mv = 1000 * (v(t21p) - v(i21p))
let t21m_error_mv = 1000 * (v(t21m) - v(i21m))
let t22pp_error_mv = 1000 * (v(t22pp) - v(i22pp))
let t22p_error_mv = 1000 * (v(t22p) - v(i22p))
let t22m_error_mv = 1000 * (v(t22m) - v(i22m))
let t22mm_error_mv = 1000 * (v(t22mm) - v(i22mm))
let current_ua = -1e6 * i(Vrefp)
destroy all

alter I21p dc = 1u
op
let t21p_rth_kohm = (t21p_v - v(t21p)) / probe / 1000
destroy all
alter I21p dc = 0

alter I21m dc = 1u
op
let t21m_rth_kohm = (t21m_v - v(t21m)) / probe / 1000
destroy all
alter I21m dc = 0

alter I22pp dc = 1u
op
let t22pp_rth_kohm = (t22pp_v - v(t22pp)) / probe / 1000
destroy all
alter I22pp dc = 0

alter I22p dc = 1u
op
let t22p_rth_kohm = (t22p_v - v(t22p)) / probe / 1000
destroy all
alter I22p dc = 0

alter I22m dc = 1u
op
let t22m_rth_kohm = (t22m_v - v(t22m)) / probe / 1000
destroy all
alter I22m dc = 0

alter I22mm dc = 1u
op
let t22mm_rth_kohm = (t22mm_v - v(t22mm)) / probe / 1000
destroy all

print t21p_v t21m_v t22pp_v t22p_v t22m_v t22mm_v
print t21p_error_mv t21m_error_mv t22pp_error_mv t22p_error_mv t22m_error_mv t22mm_error_mv
print t21p_rth_kohm t21m_rth_kohm t22pp_rth_kohm t22p_rth_kohm t22m_rth_kohm t22mm_rth_kohm
print current_ua
.endc
.end
