capacitor array ratio and trim steps

* every top net is held at AC ground by a 0 V source; each bottom net in
* turn gets 1 V at 1 MHz, and the current into its top net gives its capacitance.
* the bottom plates sit at half the supply, near VCM as in the stage
Vta ta 0 0
Vtb tb 0 0
Va a 0 dc {vdd/2} ac 0
Vb b 0 dc {vdd/2} ac 0
Vt0 t0 0 dc {vdd/2} ac 0
Vt1 t1 0 dc {vdd/2} ac 0
Vt2 t2 0 dc {vdd/2} ac 0
Xdut ta tb a b t0 t1 t2 0 cap_array

.control
let omega = 2 * pi * 1e6
alter @Va[acmag] = 1
ac lin 1 1meg 1meg
let ca = abs(i(Vta)) / const.omega
alter @Va[acmag] = 0
alter @Vb[acmag] = 1
ac lin 1 1meg 1meg
let cb = abs(i(Vtb)) / const.omega
alter @Vb[acmag] = 0
alter @Vt0[acmag] = 1
ac lin 1 1meg 1meg
let c0 = abs(i(Vta)) / const.omega
alter @Vt0[acmag] = 0
alter @Vt1[acmag] = 1
ac lin 1 1meg 1meg
let c1 = abs(i(Vta)) / const.omega
alter @Vt1[acmag] = 0
alter @Vt2[acmag] = 1
ac lin 1 1meg 1meg
let c2 = abs(i(Vta)) / const.omega

* a and b hold 16 units each; the trim bits add 1, 2 and 4 units to a
let ratio_error_pct = 100 * (ac1.ca / ac2.cb - 1)
* steps between adjacent codes are bit 0, bit 1 less bit 0, and bit 2 less bits 1 and 0
let steps = vector(3)
let steps[0] = ac3.c0
let steps[1] = ac4.c1 - ac3.c0
let steps[2] = c2 - ac4.c1 - ac3.c0
let trim_min_step_pct = 100 * vecmin(steps) / ac1.ca
let unit_ff = 1e15 * ac1.ca / 16
print ratio_error_pct trim_min_step_pct unit_ff
.endc
.end
