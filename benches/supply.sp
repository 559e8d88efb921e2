Supply current of the stage over 16 channel periods, with its bit streams for the model

* a sine of 0.8 of full scale (0.24 V differential at k = 2), one cycle in the 16 periods,
* from the model's start state: the integrator at zero and the latches at zero
.param amp=0.24 fsig=625k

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

* 10 MHz channel clocks, 2.5 ns apart at half swing, phi1 first
Vphi1 phi1 0 pulse({vdd} 0 47.5n 0.2n 0.2n 52.3n 100n)
Vphi2 phi2 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.3n 100n)

Vinp vinp vcm sin(0 {amp / 2} {fsig})
Vinn vinn vcm sin(0 {-amp / 2} {fsig})

Xdut vinp vinn vrefp vrefn vcm vcmi ibias phi1 phi2 tr0 tr1 tr2
+ y21_0 y21_1 y21_2 y21_3 y22_0 y22_1 y22_2 y22_3 vdd 0 stage2

* the start, as in the ratio bench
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
* Largest step 1 ns: at tt 0.5 ns read idd_ma 0.09 % lower and q22_gain 0.07 % higher, with
* the same bit streams, at 1.3 times the cost.
tran 2.5n 1600n 0 1n
meas tran idd avg i(Vdd) from=0 to=1600n
let idd_ma = -1000 * idd
print idd_ma

* the inputs, the integrator output, the Q22 inputs and the outputs every 2.5 ns (the step
* that linearize takes from tran), for the comparison with the model
let vid = v(vinp) - v(vinn)
let vod = v(xdut.outp) - v(xdut.outn)
let vsd = v(xdut.sp) - v(xdut.sn)
linearize vid vod vsd y21_0 y21_1 y21_2 y21_3 y22_0 y22_1 y22_2 y22_3
set wr_singlescale
set wr_vecnames
wrdata stage.dat vid vod vsd y21_0 y21_1 y21_2 y21_3 y22_0 y22_1 y22_2 y22_3
.endc
.end
