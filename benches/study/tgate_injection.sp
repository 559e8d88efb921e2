charge injection of the switch into a held node, with and without its cancelling switches

* both switches hold 1 pF; en falls and enb rises at 10 ns with 100 ps edges,
* and the step of the held voltage is read 9 ns later
.param vin=0.9
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Venb enb 0 pwl(0 0 10n 0 10.1n {vdd})
Va1 a1 0 {vin}
Va2 a2 0 {vin}
C1 b1 0 1p
C2 b2 0 1p
Xplain a1 b1 en enb vdd 0 tgate
Xcancel a2 b2 en enb vdd 0 tgate_cancel

.control
echo "vin_v plain_mv cancelled_mv"
foreach level 0.45 0.9 1.35
  alterparam vin = $level
  reset
  tran 10p 20n
  meas tran plain_before find v(b1) at=9.9n
  meas tran plain_after find v(b1) at=19n
  meas tran cancel_before find v(b2) at=9.9n
  meas tran cancel_after find v(b2) at=19n
  let plain_mv = 1000 * (plain_after - plain_before)
  let cancelled_mv = 1000 * (cancel_after - cancel_before)
  echo "$level $&plain_mv $&cancelled_mv"
end
.endc
.end
