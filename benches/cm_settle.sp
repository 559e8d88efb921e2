OTA output common mode settled by the switched-capacitor CMFB

* both outputs and the control input start at 0 V, and again at VDD
.param high=0
* the settled common mode is set by the charge that the switches inject in each
* period, which the default reltol of 1e-3 leaves uncertain by a millivolt or more
.option reltol=1e-4
.ic v(outp)={high * vdd} v(outn)={high * vdd} v(cmc)={high * vdd}

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vcmi vcmi 0 0.25
Vbias bias 0 {vdd}
Ibias bias ibias 10u

* 10 MHz channel clocks, 2.5 ns apart at half swing, phi1 first
Vphi1 phi1 0 pulse({vdd} 0 47.5n 0.2n 0.2n 52.3n 100n)
Vphi1b phi1b 0 pulse(0 {vdd} 47.5n 0.2n 0.2n 52.3n 100n)
Vphi2 phi2 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.3n 100n)
Vphi2b phi2b 0 pulse({vdd} 0 50n 0.2n 0.2n 47.3n 100n)

* the DC loop of ota_ac, which holds the inputs at vcmi over the run
Edp dp vcmi vol='(v(outn) - v(outp)) / 2'
Edn dn vcmi vol='(v(outp) - v(outn)) / 2'
Rlp inp dp 1G
Rln inn dn 1G
Clp inp vcmi 1
Cln inn vcmi 1

* ca and four comparator inputs on each output
Xcap outp vcm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=6
Xcan outn vcm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=6
Ckp outp 0 140f
Ckn outn 0 140f

Xdut inp inn outp outn cmc vcm vcmi ibias vdd 0 ota
Xcmfb outp outn cmc vcm phi1 phi1b phi2 phi2b vdd 0 cmfb

.control
* the start, the output common mode over the last channel period and the
* differential output at the end, from 0 V and then from VDD
tran 0.2n 2u 0 0.2n
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let vod = v(outp) - v(outn)
meas tran start_low find vocm at=0
meas tran settled_low avg vocm from=1.9u to=2u
meas tran vod_low find vod at=2u
alterparam high=1
reset
tran 0.2n 2u 0 0.2n
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let vod = v(outp) - v(outn)
meas tran start_high find vocm at=0
meas tran settled_high avg vocm from=1.9u to=2u
meas tran vod_high find vod at=2u

let vocm_start_low_mv = 1000 * tran1.start_low
let vocm_start_high_mv = 1000 * start_high
let vocm_error_low_mv = 1000 * tran1.settled_low
let vocm_error_high_mv = 1000 * settled_high
let vod_end_low_mv = 1000 * tran1.vod_low
let vod_end_high_mv = 1000 * vod_high
print vocm_start_low_mv vocm_start_high_mv vocm_error_low_mv vocm_error_high_mv vod_end_low_mv vod_end_high_mv
.endc
.end
