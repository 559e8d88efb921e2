Clock block: function, delays of the delayed phases, latch clock and DAC drive, edges and supply current

Vdd vdd 0 {vdd}

* 10 MHz channel clocks with 0.2 ns edges, 2.5 ns apart at half swing, phi1 first
Vphi1 phi1 0 pulse(0 {vdd} 2n 0.2n 0.2n 47.3n 100n)
Vphi2 phi2 0 pulse(0 {vdd} 52n 0.2n 0.2n 47.3n 100n)

* thermometer codes 2, 4, 0, 1, 3, 4 in the six periods, each set 1 ns after phi1 falls,
* so that it holds through the phi2 that follows
Vq0 q0 0 pwl(0n {vdd} 250.6n {vdd} 250.7n 0 350.6n 0 350.7n {vdd})
Vq1 q1 0 pwl(0n {vdd} 250.6n {vdd} 250.7n 0 450.6n 0 450.7n {vdd})
Vq2 q2 0 pwl(0n 0 150.6n 0 150.7n {vdd} 250.6n {vdd} 250.7n 0 450.6n 0 450.7n {vdd})
Vq3 q3 0 pwl(0n 0 150.6n 0 150.7n {vdd} 250.6n {vdd} 250.7n 0 550.6n 0 550.7n {vdd})
Vqb0 qb0 0 pwl(0n 0 250.6n 0 250.7n {vdd} 350.6n {vdd} 350.7n 0)
Vqb1 qb1 0 pwl(0n 0 250.6n 0 250.7n {vdd} 450.6n {vdd} 450.7n 0)
Vqb2 qb2 0 pwl(0n {vdd} 150.6n {vdd} 150.7n 0 250.6n 0 250.7n {vdd} 450.6n {vdd} 450.7n 0)
Vqb3 qb3 0 pwl(0n {vdd} 150.6n {vdd} 150.7n 0 250.6n 0 250.7n {vdd} 550.6n {vdd} 550.7n 0)

* trim codes 5, 2, 7, 0, 3, 6, each set 10 ns into its period
Vtr0 tr0 0 pwl(0n {vdd} 110n {vdd} 110.1n 0 210n 0 210.1n {vdd} 310n {vdd} 310.1n 0 410n 0 410.1n {vdd} 510n {vdd} 510.1n 0)
Vtr1 tr1 0 pwl(0n 0 110n 0 110.1n {vdd} 310n {vdd} 310.1n 0 410n 0 410.1n {vdd})
Vtr2 tr2 0 pwl(0n {vdd} 110n {vdd} 110.1n 0 210n 0 210.1n {vdd} 310n {vdd} 310.1n 0 510n 0 510.1n {vdd})

Xdut phi1 phi2 q0 q1 q2 q3 qb0 qb1 qb2 qb3 tr0 tr1 tr2 p1 p1b p1d p1db p2 p2b p2d p2db lclk
+ dh0 dh1 dh2 dh3 dhb0 dhb1 dhb2 dhb3 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3
+ te0 te1 te2 teb0 teb1 teb2 vdd 0 clocks

* the stage's loads, both sides together
Cp1 p1 0 100f
Cp1b p1b 0 100f
Cp1d p1d 0 350f
Cp1db p1db 0 1p
Cp2 p2 0 100f
Cp2b p2b 0 100f
Cp2d p2d 0 350f
Cp2db p2db 0 1p
Clclk lclk 0 30f
Cdh0 dh0 0 60f
Cdh1 dh1 0 60f
Cdh2 dh2 0 60f
Cdh3 dh3 0 60f
Cdhb0 dhb0 0 180f
Cdhb1 dhb1 0 180f
Cdhb2 dhb2 0 180f
Cdhb3 dhb3 0 180f
Cdl0 dl0 0 60f
Cdl1 dl1 0 60f
Cdl2 dl2 0 60f
Cdl3 dl3 0 60f
Cdlb0 dlb0 0 180f
Cdlb1 dlb1 0 180f
Cdlb2 dlb2 0 180f
Cdlb3 dlb3 0 180f
Cte0 te0 0 50f
Cte1 te1 0 50f
Cte2 te2 0 50f
Cteb0 teb0 0 50f
Cteb1 teb1 0 50f
Cteb2 teb2 0 50f

.control
set num_threads=1
save phi1 phi2 q0 q1 q2 q3 qb0 qb1 qb2 qb3 tr0 tr1 tr2 p1 p1b p1d p1db p2 p2b p2d p2db lclk
+ dh0 dh1 dh2 dh3 dhb0 dhb1 dhb2 dhb3 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 te0 te1 te2 teb0 teb1 teb2 vdd vdd#branch
* six periods, largest step 20 ps. The measures write to /dev/null, so that the log
* holds only the figures printed at the end.
tran 20p 600n 0 20p
set main = $curplot
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = 9 * v(vdd)[0] / 10

* delays at half swing in the third period, the delayed phases against their own p, each
* read from just before its p rises
foreach k 1 2
  let start = 152e-9 + 49.5e-9 * $k
  meas tran p{$k}d_rise trig v(p$k) val=$&half rise=1 td=$&start targ v(p{$k}d) val=$&half rise=1 td=$&start > /dev/null
  meas tran p{$k}d_fall trig v(p$k) val=$&half fall=1 td=$&start targ v(p{$k}d) val=$&half fall=1 td=$&start > /dev/null
  meas tran p{$k}db_fall trig v(p$k) val=$&half rise=1 td=$&start targ v(p{$k}db) val=$&half fall=1 td=$&start > /dev/null
  meas tran p{$k}db_rise trig v(p$k) val=$&half fall=1 td=$&start targ v(p{$k}db) val=$&half rise=1 td=$&start > /dev/null
end
compose delays values $&p1d_rise $&p1d_fall $&p1db_fall $&p1db_rise $&p2d_rise $&p2d_fall $&p2db_fall $&p2db_rise
let pd_min_ns = 1e9 * vecmin(delays)
let pd_max_ns = 1e9 * vecmax(delays)

* latch clock against the pins and against p1
meas tran lclk_rise trig v(phi1) val=$&half fall=1 td=200n targ v(lclk) val=$&half rise=1 td=200n > /dev/null
meas tran lclk_fall trig v(phi1) val=$&half rise=1 td=200n targ v(lclk) val=$&half fall=1 td=200n > /dev/null
meas tran lclk_after_p1 trig v(p1) val=$&half fall=1 td=200n targ v(lclk) val=$&half rise=1 td=200n > /dev/null

* each delayed phase turned off (pd below a tenth of VDD and pdb above nine tenths)
* before the other phase starts to turn on (p above a tenth, pb below nine tenths)
meas tran p1d_off when v(p1d)=$&low fall=1 td=200n > /dev/null
meas tran p1db_off when v(p1db)=$&high rise=1 td=200n > /dev/null
meas tran p2_on when v(p2)=$&low rise=1 td=200n > /dev/null
meas tran p2b_on when v(p2b)=$&high fall=1 td=200n > /dev/null
meas tran p2d_off when v(p2d)=$&low fall=1 td=250n > /dev/null
meas tran p2db_off when v(p2db)=$&high rise=1 td=250n > /dev/null
meas tran p1_on when v(p1)=$&low rise=1 td=250n > /dev/null
meas tran p1b_on when v(p1b)=$&high fall=1 td=250n > /dev/null
compose p1d_from values $&p1d_off $&p1db_off
compose p2_from values $&p2_on $&p2b_on
let p1d_clear = vecmin(p2_from) - vecmax(p1d_from)
compose p2d_from values $&p2d_off $&p2db_off
compose p1_from values $&p1_on $&p1b_on
let p2d_clear = vecmin(p1_from) - vecmax(p2d_from)

* the DAC drive against p2d: every dh in the second period (code 4), every dl in the third (code 0)
foreach j 0 1 2 3
  meas tran dh{$j}_on trig v(p2d) val=$&half rise=1 td=150n targ v(dh$j) val=$&half rise=1 td=150n > /dev/null
  meas tran dh{$j}_off trig v(p2d) val=$&half fall=1 td=150n targ v(dh$j) val=$&half fall=1 td=150n > /dev/null
  meas tran dhb{$j}_on trig v(p2d) val=$&half rise=1 td=150n targ v(dhb$j) val=$&half fall=1 td=150n > /dev/null
  meas tran dhb{$j}_off trig v(p2d) val=$&half fall=1 td=150n targ v(dhb$j) val=$&half rise=1 td=150n > /dev/null
  meas tran dl{$j}_on trig v(p2d) val=$&half rise=1 td=250n targ v(dl$j) val=$&half rise=1 td=250n > /dev/null
  meas tran dl{$j}_off trig v(p2d) val=$&half fall=1 td=250n targ v(dl$j) val=$&half fall=1 td=250n > /dev/null
  meas tran dlb{$j}_on trig v(p2d) val=$&half rise=1 td=250n targ v(dlb$j) val=$&half fall=1 td=250n > /dev/null
  meas tran dlb{$j}_off trig v(p2d) val=$&half fall=1 td=250n targ v(dlb$j) val=$&half rise=1 td=250n > /dev/null
end
compose dac_delays values $&dh0_on $&dh1_on $&dh2_on $&dh3_on $&dh0_off $&dh1_off $&dh2_off $&dh3_off $&dhb0_on $&dhb1_on $&dhb2_on $&dhb3_on $&dhb0_off $&dhb1_off $&dhb2_off $&dhb3_off $&dl0_on $&dl1_on $&dl2_on $&dl3_on $&dl0_off $&dl1_off $&dl2_off $&dl3_off $&dlb0_on $&dlb1_on $&dlb2_on $&dlb3_on $&dlb0_off $&dlb1_off $&dlb2_off $&dlb3_off
let dac_min_ns = 1e9 * vecmin(dac_delays)
let dac_max_ns = 1e9 * vecmax(dac_delays)

* 10 to 90 % edges, the slowest of each kind of output
foreach out p1 p1b p1d p1db p2 p2b p2d p2db lclk dh0 dh1 dh2 dh3 dhb0 dhb1 dhb2 dhb3 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3
  meas tran {$out}_up trig v($out) val=$&low rise=1 td=160n targ v($out) val=$&high rise=1 td=160n > /dev/null
  meas tran {$out}_down trig v($out) val=$&high fall=1 td=160n targ v($out) val=$&low fall=1 td=160n > /dev/null
end
compose edge_p_edges values $&p1_up $&p1_down $&p1b_up $&p1b_down $&p2_up $&p2_down $&p2b_up $&p2b_down
let edge_p_ns = 1e9 * vecmax(edge_p_edges)
compose edge_pd_edges values $&p1d_up $&p1d_down $&p2d_up $&p2d_down
let edge_pd_ns = 1e9 * vecmax(edge_pd_edges)
compose edge_pdb_edges values $&p1db_up $&p1db_down $&p2db_up $&p2db_down
let edge_pdb_ns = 1e9 * vecmax(edge_pdb_edges)
compose edge_lclk_edges values $&lclk_up $&lclk_down
let edge_lclk_ns = 1e9 * vecmax(edge_lclk_edges)
compose edge_dac_edges values $&dh0_up $&dh0_down $&dh1_up $&dh1_down $&dh2_up $&dh2_down $&dh3_up $&dh3_down $&dl0_up $&dl0_down $&dl1_up $&dl1_down $&dl2_up $&dl2_down $&dl3_up $&dl3_down
let edge_dac_ns = 1e9 * vecmax(edge_dac_edges)
compose edge_dacb_edges values $&dhb0_up $&dhb0_down $&dhb1_up $&dhb1_down $&dhb2_up $&dhb2_down $&dhb3_up $&dhb3_down $&dlb0_up $&dlb0_down $&dlb1_up $&dlb1_down $&dlb2_up $&dlb2_down $&dlb3_up $&dlb3_down
let edge_dacb_ns = 1e9 * vecmax(edge_dacb_edges)

* average supply current over the last five periods
meas tran idd avg i(vdd) from=100n to=600n > /dev/null

* function: every output against the logic of its inputs, in the middle of each phase of
* each period, on a 20 ps grid
linearize phi1 phi2 q0 q1 q2 q3 qb0 qb1 qb2 qb3 tr0 tr1 tr2 p1 p1b p1d p1db p2 p2b p2d p2db lclk dh0 dh1 dh2 dh3 dhb0 dhb1 dhb2 dhb3 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 te0 te1 te2 teb0 teb1 teb2 vdd
set grid = $curplot
let logic = v(vdd)[0] / 2
let want_p1 = v(phi1) gt logic
let want_p2 = v(phi2) gt logic
let want_p1b = 1 - want_p1
let want_p2b = 1 - want_p2
let want_p1d = want_p1
let want_p2d = want_p2
let want_p1db = want_p1b
let want_p2db = want_p2b
let want_lclk = want_p1b
foreach j 0 1 2 3
  let want_dh$j = want_p2 * (v(q$j) gt logic)
  let want_dl$j = want_p2 * (v(qb$j) gt logic)
  let want_dhb$j = 1 - want_dh$j
  let want_dlb$j = 1 - want_dl$j
end
foreach k 0 1 2
  let want_te$k = v(tr$k) gt logic
  let want_teb$k = 1 - want_te$k
end
let step = time[1] - time[0]
* A check counts only when it passes, so one that cannot be read counts as an error.
* An if does not expand {$out} inside this loop, so the wanted level is read by a let.
let passes = 0
let checks = 0
let sample = 0
while sample < 12
  let at = floor((25e-9 + 50e-9 * sample) / step + 0.5)
  foreach out p1 p1b p1d p1db p2 p2b p2d p2db lclk dh0 dh1 dh2 dh3 dhb0 dhb1 dhb2 dhb3 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 te0 te1 te2 teb0 teb1 teb2
    let level = v($out)[at] / v(vdd)[0]
    let wanted = want_{$out}[at]
    let passes = passes + (abs(level - wanted) lt 0.1)
    let checks = checks + 1
  end
  let sample = sample + 1
end
let errors = checks - passes

setplot $main
let logic_errors = {$grid}.errors
let logic_checks = {$grid}.checks
let p1d_clear_ns = 1e9 * p1d_clear
let p2d_clear_ns = 1e9 * p2d_clear
let lclk_rise_ns = 1e9 * lclk_rise
let lclk_fall_ns = 1e9 * lclk_fall
let lclk_after_p1_ns = 1e9 * lclk_after_p1
let idd_ua = -1e6 * idd
let p1d_rise_ns = 1e9 * p1d_rise
let p1d_fall_ns = 1e9 * p1d_fall
let p1db_fall_ns = 1e9 * p1db_fall
let p1db_rise_ns = 1e9 * p1db_rise
let p2d_rise_ns = 1e9 * p2d_rise
let p2d_fall_ns = 1e9 * p2d_fall
let p2db_fall_ns = 1e9 * p2db_fall
let p2db_rise_ns = 1e9 * p2db_rise
print p1d_rise_ns p1d_fall_ns p1db_fall_ns p1db_rise_ns p2d_rise_ns p2d_fall_ns p2db_fall_ns p2db_rise_ns
print pd_min_ns pd_max_ns p1d_clear_ns p2d_clear_ns lclk_rise_ns lclk_fall_ns lclk_after_p1_ns dac_min_ns dac_max_ns
print edge_p_ns edge_pd_ns edge_pdb_ns edge_lclk_ns edge_dac_ns edge_dacb_ns idd_ua logic_errors logic_checks
.endc
.end
