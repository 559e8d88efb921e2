Resistance of the stage's integration-path switches, on, at 0.1 mV across
* the nmos-only top-plate switch (4 fingers of 2/0.15 um) at vcmi, the integrating gate
* (56/112 um) at vcm, and a DAC element's gate (14/28 um) at each reference and at mid-supply
Vg g 0 {vdd}
Vgb gb 0 0
Vdd vdd 0 {vdd}
Xtop a1 g b1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4
Va1 a1 0 0.25
Vb1 b1 0 0.2499
Xn2 a2 g b2 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=7 mult=7
Xp2 a2 gb b2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=14 mult=14
Va2 a2 0 0.9
Vb2 b2 0 0.8999
Xn3 a3 g b3 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 m=2 mult=2
Xp3 a3 gb b3 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=4 mult=4
Va3 a3 0 0.6
Vb3 b3 0 0.5999
Xn4 a4 g b4 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 m=2 mult=2
Xp4 a4 gb b4 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=4 mult=4
Va4 a4 0 1.2
Vb4 b4 0 1.1999
Xn5 a5 g b5 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 m=2 mult=2
Xp5 a5 gb b5 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=4 mult=4
Va5 a5 0 0.9
Vb5 b5 0 0.8999
.control
set num_threads=1
op
let ron_top_ohm = -1e-4 / i(Va1)
let ron_integrate_ohm = -1e-4 / i(Va2)
let ron_dac_vrefn_ohm = -1e-4 / i(Va3)
let ron_dac_vrefp_ohm = -1e-4 / i(Va4)
let ron_dac_mid_ohm = -1e-4 / i(Va5)
print ron_top_ohm ron_integrate_ohm ron_dac_vrefn_ohm ron_dac_vrefp_ohm ron_dac_mid_ohm
.endc
.end
