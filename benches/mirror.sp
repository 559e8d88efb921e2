mirror ratio at equal drain voltages

* 20 uA into the diode-connected input unit; a follower holds the output
* drain at the input's drain voltage, and the output current is compared
* with 4 times the input current
.param iunit=20u ratio=4

Vdd vdd 0 {vdd}
Iin vdd d0 {iunit}
Efollow d1x 0 d0 0 1
Vsense d1x d1 0
Xdut d0 d1 0 0 mirror_nfet

.control
op
let ratio_error_pct = 100 * (i(Vsense) / (4 * 20e-6) - 1)
print ratio_error_pct
.endc
.end
