comparator front end with an input pair and a tap pair, two ways of pairing

* Two pair_nfet cells with ideal tails feed one pair of outputs held at 1.2 V.
* crossed: (inp, inn) in one pair and (tapp, tapn) in the other, as in a
* plain two-pair comparator. own side: (inp, tapp) in one pair and
* (inn, tapn) in the other. Both decide where inp - inn = tapp - tapn.
* The second pair's tail is raised by 1 % to stand for a mismatch between
* the pairs, and the bench finds how far the decision moves at a tap of
* 0 V and of 0.6 V differential.

.param vcm=0.9 itail=20u vtap=0 skew=0

Vcm cm 0 {vcm}
Vx x 0 0
Einp inp cm x 0 0.5
Einn inn cm x 0 -0.5
Etapp tapp cm tap 0 0.5
Etapn tapn cm tap 0 -0.5
Vtap tap 0 {vtap}
Voa oa 0 1.2
Vob ob 0 1.2

* crossed pairing
Xc1 ca1 cb1 inp inn sc1 0 pair_nfet
Xc2 cb2 ca2 tapp tapn sc2 0 pair_nfet
Ic1 sc1 0 {itail}
Ic2 sc2 0 {itail * (1 + skew)}
Vc_a oa ca 0
Vc_b ob cb 0
Rca1 ca ca1 1m
Rca2 ca ca2 1m
Rcb1 cb cb1 1m
Rcb2 cb cb2 1m

* own-side pairing
Xo1 oa1 ob1 inp tapp so1 0 pair_nfet
Xo2 ob2 oa2 inn tapn so2 0 pair_nfet
Io1 so1 0 {itail}
Io2 so2 0 {itail * (1 + skew)}
Vo_a oa oo_a 0
Vo_b ob oo_b 0
Roa1 oo_a oa1 1m
Roa2 oo_a oa2 1m
Rob1 oo_b ob1 1m
Rob2 oo_b ob2 1m

.control
echo "tap_v skew crossed_mv own_mv crossed_gm_us own_gm_us"
foreach tap 0 0.6
  foreach skew 0 0.01
    alterparam vtap = $tap
    alterparam skew = $skew
    reset
    dc Vx -0.2 0.8 0.0005
    let crossed = i(Vc_a) - i(Vc_b)
    let own = i(Vo_a) - i(Vo_b)
    let crossed_slope = deriv(crossed)
    let own_slope = deriv(own)
    meas dc crossed_gm find crossed_slope at=$tap
    meas dc own_gm find own_slope at=$tap
    * a decision that the sweep never reaches is printed as 9999
    let crossed_at = 9999 + $tap
    let own_at = 9999 + $tap
    meas dc crossed_at when crossed=0
    meas dc own_at when own=0
    let crossed_mv = 1000 * (crossed_at - $tap)
    let own_mv = 1000 * (own_at - $tap)
    let crossed_us = 1e6 * abs(crossed_gm)
    let own_us = 1e6 * abs(own_gm)
    echo "$tap $skew $&crossed_mv $&own_mv $&crossed_us $&own_us"
  end
end
.endc
.end
