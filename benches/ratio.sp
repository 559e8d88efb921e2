Cs/Ci of the stage from sampler B's phi1 steps at two DC inputs

* sampler B holds vin1 at 97.5 ns and dumps it into ci from 100 to 147.5 ns, then holds vin2
* at 197.5 ns and dumps it from 200 to 247.5 ns. Sampler A and the DAC move the integrator only
* in phi2, so each phi1 step is sampler B's alone. The run starts in phi1, where the latches
* are in reset.
.param vin1=0.12 vin2=-0.12

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vcmi vcmi 0 0.25
Vrefp vrefp 0 1.2
Vrefn vrefn 0 0.6
Vbias bias 0 {vdd}
Ibias bias ibias 10u

* trim code 4
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 {vdd}

* 10 MHz channel clocks, 2.5 ns apart at half swing
Vphi1 phi1 0 pulse({vdd} 0 47.5n 0.2n 0.2n 52.3n 100n)
Vphi2 phi2 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.3n 100n)

* the input moves in the non-overlap after sampler A has taken vin1 at the end of phi1
Vinp vinp 0 pwl(0 {0.9 + vin1 / 2} 149n {0.9 + vin1 / 2} 149.5n {0.9 + vin2 / 2})
Vinn vinn 0 pwl(0 {0.9 - vin1 / 2} 149n {0.9 - vin1 / 2} 149.5n {0.9 - vin2 / 2})

Xdut vinp vinn vrefp vrefn vcm vcmi ibias phi1 phi2 tr0 tr1 tr2
+ y21_0 y21_1 y21_2 y21_3 y22_0 y22_1 y22_2 y22_3 vdd 0 stage2

* the start: side p's virtual ground and the summing nodes at their pins' levels, y21 and y22*
* latched at zero. Without these the operating point leaves the capacitor-only nodes and the
* latches undecided.
.ic v(xdut.vgp)=0.25 v(xdut.sp)=0.9 v(xdut.sn)=0.9
+ v(y21_0)={vdd} v(y21_1)={vdd} v(y21_2)=0 v(y21_3)=0 v(xdut.y21b_0)=0 v(xdut.y21b_1)=0
+ v(xdut.y21b_2)={vdd} v(xdut.y21b_3)={vdd}
+ v(y22_0)={vdd} v(y22_1)={vdd} v(y22_2)=0 v(y22_3)=0 v(xdut.y22b_0)=0 v(xdut.y22b_1)=0
+ v(xdut.y22b_2)={vdd} v(xdut.y22b_3)={vdd}

* The common-mode loop's balance point is too sharp for an .ic of cmc: a few millivolts off, the
* outputs start towards a supply, and at ss_cold they stayed there for more than 100 ns. Until
* 1 ns ideal loops therefore set cmc so that the outputs' common mode sits at vcm, and vgn so
* that the outputs are equal, each through a conductance of 1 S that falls to zero from 1 ns to
* 3 ns; the stage keeps the charges that they set. A switch that let go at once stopped 4 of 150
* runs with too small a time step. The targets are clamped, because unclamped the operating point
* once settled with the outputs at VDD and cmc at 18.9 V.
Vstart start 0 pwl(0 1 1n 1 3n 0)
Bcm xdut.cmc 0 i = v(start) * (v(xdut.cmc) - min(max(0.9 + 20 * ((v(xdut.outp) + v(xdut.outn)) / 2 - 0.9), 0.6), 1.2))
Bdm xdut.vgn 0 i = v(start) * (v(xdut.vgn) - min(max(0.25 - 0.05 * (v(xdut.outp) - v(xdut.outn)), 0.2), 0.3))
.nodeset v(xdut.outp)=0.9 v(xdut.outn)=0.9 v(xdut.cmc)=0.9 v(xdut.vgn)=0.25
* the OTA's first stage held near its own levels in the operating point: left free, one mismatch
* sample at tt settled with the Miller resistors' inner nodes at 3e9 V
.ic v(xdut.xota.x1a)=0.75 v(xdut.xota.x1b)=0.75 v(xdut.xota.y1a)=0.4 v(xdut.xota.y1b)=0.4


* At ss_cold one comparator's xhigh_po loads once settled in an operating point with internal
* nodes at -78 V that sent 19 mA into VDD. A shunt of 1 Tohm from every node to ground, 1 pA a
* volt, leaves no such point.
.option rshunt=1e12
.control
* 0.5 ns largest step
tran 0.1n 249n 0 0.5n
let vod = v(xdut.outp) - v(xdut.outn)
let vgd = v(xdut.vgp) - v(xdut.vgn)
let vid = v(vinp) - v(vinn)
meas tran out0 find vod at=99.5n
meas tran out1 find vod at=147n
meas tran out2 find vod at=199.5n
meas tran out3 find vod at=247n
meas tran vg0 find vgd at=99.5n
meas tran vg1 find vgd at=147n
meas tran vg2 find vgd at=199.5n
meas tran vg3 find vgd at=247n
meas tran in1 find vid at=97n
meas tran in2 find vid at=197n

* each step runs from the non-overlap before the dump to the end of the dump, before the top
* switch opens and injects its charge. The step less the virtual ground's own move, against the
* sampled input plus the virtual ground at the end of the dump, is Cs/Ci; offsets and the
* injection at sampling cancel in the difference of the two steps.
let step1 = out1 - out0 - (vg1 - vg0)
let step2 = out3 - out2 - (vg3 - vg2)
let cs_ci = (step1 - step2) / (in1 + vg1 - in2 - vg3)
let cs_ci_plain = (out1 - out0 - out3 + out2) / (in1 - in2)
let cs_ci_error_pct = 100 * (cs_ci / (32 / 24) - 1)
let cs_ci_plain_error_pct = 100 * (cs_ci_plain / (32 / 24) - 1)
let step1_mv = 1000 * step1
let step2_mv = 1000 * step2
print cs_ci cs_ci_error_pct cs_ci_plain_error_pct step1_mv step2_mv
.endc
.end
