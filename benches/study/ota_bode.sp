OTA open-loop gain and phase from 1 Hz to 1 GHz, in the ota_ac configuration

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vcmi vcmi 0 0.25
Vbias bias 0 {vdd}
Ibias bias ibias 10u

* ideal common-mode loop of unity gain
Ecm cmc 0 vol='v(vcm) + ((v(outp) + v(outn)) / 2 - v(vcm))'

* the differential DC loop of ota_ac, its corner near 0.2 nHz
Edp dp vcmi vol='(v(outn) - v(outp)) / 2'
Edn dn vcmi vol='(v(outp) - v(outn)) / 2'
Rlp lpp dp 1G
Rln lpn dn 1G
Clp lpp vcmi 1
Cln lpn vcmi 1
Vinp inp lpp dc 0 ac 0.5
Vinn inn lpn dc 0 ac -0.5

Xdut inp inn outp outn cmc vcm vcmi ibias vdd 0 ota

.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.9 v(inp)=0.25 v(inn)=0.25

.control
set num_threads=1
set wr_singlescale
op
let vin_error_mv = 1000 * abs(v(inp) - v(vcmi))
let vout_cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print vin_error_mv vout_cm_error_mv

* 20 points a decade, frequency, gain in dB and unwrapped phase in degrees
ac dec 20 1 1g
let ratio = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(ratio)
let phase_deg = 180 / pi * cph(ratio)
wrdata ota_bode.txt gain_db phase_deg
.endc
.end
