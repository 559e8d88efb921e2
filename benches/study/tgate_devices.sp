on-conductance of each device of the reference tgate, alone

* each row of the switch at 0.9 V with 1 mV across it, gates fully on,
* bodies at their rails, fingers as the layout draws them
Vdd vdd 0 {vdd}
Vsig a 0 0.9
Vn bn a 1m
Vp bp a 1m
Xn1 bn vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Xn2 bn vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Xn3 bn vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Xn4 bn vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Xp1 bp 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xp2 bp 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xp3 bp 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xp4 bp 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xp5 bp 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xp6 bp 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xp7 bp 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xp8 bp 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35

.control
op
let gn_us = 1e6 * abs(i(Vn)) / 1m
let gp_us = 1e6 * abs(i(Vp)) / 1m
let ron_hand = 1e6 / (gn_us + gp_us)
print gn_us gp_us ron_hand
.endc
.end
