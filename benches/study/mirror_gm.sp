gm/Id of one mirror_nfet unit at 20 uA

* the unit is two fingers of 2 um by 4 um, diode-connected; gm/Id from a 1 % step of current
Vdd vdd 0 {vdd}
Iin vdd d 20u
X1 d d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
X2 d d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

.control
op
let vgs_low = v(d)
alter Iin dc = 20.2u
op
let gm_over_id = 0.01 / (v(d) - op1.vgs_low)
let vgs_mv = 1000 * op1.vgs_low
print vgs_mv gm_over_id
.endc
.end
