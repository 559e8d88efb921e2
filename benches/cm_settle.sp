OTA output common mode settled by the switched-capacitor CMFB

* high selects the start with both outputs at VDD, and 0 the start at ground
.param high=0
* the settled common mode is set by the charge that the switches inject in each
* period, which the default reltol of 1e-3 leaves uncertain by a millivolt or more
.option reltol=1e-4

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

* the start: cmc held 0.3 V beyond vcm for 20 ns, which drives both outputs to a
* supply, then released
Vstart start 0 {0.9 + 0.3 - high * 0.6}
Vhold hold 0 pwl(0 1 20n 1 20.2n 0)
Shold cmc start hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* the phi2 configuration of the stage: ci from each output to the opposite summing
* node, the sampler and the DAC on each summing node, ca and four comparator inputs on
* each output
XCip outp inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=24
XCin outn inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=24
XCsp inp vcm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=64
XCsn inn vcm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=64
XCap outp vcm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=6
XCan outn vcm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=6
Ckp outp 0 140f
Ckn outn 0 140f

* the summing nodes are held at vcmi plus half the differential output through 100 kOhm,
* a corner near 0.5 MHz. The stage resets them every phase; left floating they would keep
* a memory of the start
Edp dp vcmi vol='(v(outn) - v(outp)) / 2'
Edn dn vcmi vol='(v(outp) - v(outn)) / 2'
Rdp dp inp 100k
Rdn dn inn 100k

Xdut inp inn outp outn cmc vcm vcmi ibias vdd 0 ota
Xcmfb outp outn cmc vcm phi1 phi1b phi2 phi2b vdd 0 cmfb

.control
* the common mode at the release, over the last channel period and the differential
* output at the end, from 0 V and then from VDD; 1 ns largest step
tran 1n 2.02u 0 1n
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let vod = v(outp) - v(outn)
meas tran start_low find vocm at=20n
meas tran settled_low avg vocm from=1.92u to=2.02u
meas tran vod_low find vod at=2.02u
alterparam high=1
reset
tran 1n 2.02u 0 1n
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let vod = v(outp) - v(outn)
meas tran start_high find vocm at=20n
meas tran settled_high avg vocm from=1.92u to=2.02u
meas tran vod_high find vod at=2.02u

let vocm_start_low_mv = 1000 * tran1.start_low
let vocm_start_high_mv = 1000 * start_high
let vocm_error_low_mv = 1000 * tran1.settled_low
let vocm_error_high_mv = 1000 * settled_high
let vod_end_low_mv = 1000 * tran1.vod_low
let vod_end_high_mv = 1000 * vod_high
print vocm_start_low_mv vocm_start_high_mv vocm_error_low_mv vocm_error_high_mv vod_end_low_mv vod_end_high_mv
.endc
.end
