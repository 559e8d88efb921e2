OTA open-loop differential gain at 10 Hz

* cm_gain stands for the passive switched-capacitor network, whose output rises with
* the output common mode; a negative value is a wrong polarity and must fail
.param cm_gain=1

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vcmi vcmi 0 0.25

* the bias current comes from its own supply, so that i(Vdd) is the OTA's alone
Vbias bias 0 {vdd}
Ibias bias ibias 10u

* ideal common-mode loop
Ecm cme 0 vol='v(vcm) + cm_gain * ((v(outp) + v(outn)) / 2 - v(vcm))'
Vcmj cmc cme dc 0 ac 0

* the DC loop holds each input at vcmi plus a low-passed copy of half the
* differential output, with its corner near 0.2 nHz, far below 10 Hz. It is closed
* differentially, because closing it per output about vcm also feeds the output
* common mode back to the inputs and gives a second operating point with the pair off
Edp dp vcmi vol='(v(outn) - v(outp)) / 2'
Edn dn vcmi vol='(v(outp) - v(outn)) / 2'
Rlp lpp dp 1G
Rln lpn dn 1G
Clp lpp vcmi 1
Cln lpn vcmi 1
Vinp inp lpp dc 0 ac 0.5
Vinn inn lpn dc 0 ac -0.5

Xdut inp inn outp outn cmc vcm vcmi ibias vdd 0 ota

* a start near the operating point keeps the Newton steps away from voltages at which the
* poly resistor's model overflows
.nodeset v(outp)=0.9 v(outn)=0.9 v(cmc)=0.9 v(inp)=0.25 v(inn)=0.25

.control
op
let errp = abs(v(inp) - v(vcmi))
let errn = abs(v(inn) - v(vcmi))
let vin_error_mv = 1000 * errp
if errn > errp
  let vin_error_mv = 1000 * errn
end
let vout_cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print vin_error_mv vout_cm_error_mv

* the common-mode loop gain, broken at cmc. An operating point holds on either sign of the
* loop, because the analysis does not ask whether it is stable, so the sign is read here, at
* 100 kHz above the loop's dominant pole: negative feedback lags there by close to 90
* degrees, positive feedback leads by as much. At 10 Hz the gain of some 1e4 leaves the
* voltage at the break near 1e-5 of the injection, where the extracted netlist's numerical
* error decides its sign
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
alter @Vcmj[acmag] = 1
ac lin 1 100k 100k
let tcm = -v(cme) / v(cmc)
let cm_loop_db = db(tcm)
let cm_loop_phase_deg = 180 / pi * cph(tcm)
print cm_loop_db cm_loop_phase_deg
let negative_loop = 0
if cm_loop_db > 0
  if cm_loop_phase_deg < 0
    if cm_loop_phase_deg > -180
      let negative_loop = 1
    end
  end
end

* a gain taken with an input off vcmi belongs to another operating point, and one taken
* around a positive common-mode loop belongs to no stable one, so the bench prints none and
* the row fails for want of it
alter @Vcmj[acmag] = 0
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = -0.5
ac lin 1 10 10
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let dc_gain_db = 20 * log10(gain)
if op1.vin_error_mv > 10
  echo "no gain printed, an input is $&op1.vin_error_mv mV off vcmi"
else
  if ac1.negative_loop < 0.5
    echo "no gain printed, the common-mode loop at 100 kHz has $&ac1.cm_loop_db dB at $&ac1.cm_loop_phase_deg degrees"
  else
    echo "dc_gain_db = $&dc_gain_db"
  end
end
.endc
.end
