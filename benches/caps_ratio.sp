Cs/Ci of both sides' capacitor arrays, sampler B dumping into ci through an ideal integrator

* At trim code 4 sampler B's main units and its third trim carry the input: 28 + 4 units
* against the 24 of ci, half of which lies in each sampler array. Each side's top plate
* tb is tied to its virtual ground, and every other plate to a quiet supply, as the
* closed switches of the dump phase would hold them.
* the bottom plates at half the supply, near VCM as in the stage; the MiM model has no voltage
* coefficient, so the level does not move the ratio
Vcm vcm 0 {vdd / 2}
Vcmi vcmi 0 0.25

* half the differential input on each side's bottom plates
Vbp bp vcm dc 0 ac 0.5
Vbn bn vcm dc 0 ac 0.5 180

* vg out ta a at0 at1 at2 tb b bt0 bt1 bt2 d0 d1 d2 d3 s ca cb sub
Xp vgp outp vcmi vcm vcm vcm vcm vgp bp vcm vcm bp vcm vcm vcm vcm vcm vcm vcm 0 caps
Xn vgn outn vcmi vcm vcm vcm vcm vgn bn vcm vcm bn vcm vcm vcm vcm vcm vcm vcm 0 caps

* Each side's ideal inverting amplifier holds its virtual ground at vcmi, as the OTA's
* differential loop does. The 1e15 ohm leaks only give the virtual grounds an operating
* point; at 10 kHz ci's reactance is some 2e7 ohm, so they move the ratio by 2e-8.
Eop outp vcm vcmi vgp 1e6
Eon outn vcm vcmi vgn 1e6
Rleakp vgp vcmi 1e15
Rleakn vgn vcmi 1e15

.control
set num_threads=1
ac lin 1 10k 10k

* the charge of cs on the input leaves the integrator's output at -cs/ci of it; the real
* part keeps the sign, so a ci on the wrong side reads near -200 %
let cs_ci = -real((v(outp) - v(outn)) / (v(bp) - v(bn)))
let cs_ci_p = -real(v(outp) / v(bp))
let cs_ci_n = -real(v(outn) / v(bn))
let cs_ci_error_pct = 100 * (cs_ci / (32 / 24) - 1)
let side_p_error_pct = 100 * (cs_ci_p / (32 / 24) - 1)
let side_n_error_pct = 100 * (cs_ci_n / (32 / 24) - 1)
print cs_ci cs_ci_error_pct side_p_error_pct side_n_error_pct
.endc
.end
