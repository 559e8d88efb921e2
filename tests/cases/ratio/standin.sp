* a stand-in for the stage in the ratio bench's tests: sampler B of each side and ci around an
* ideal amplifier of the given gain, with ideal switches, Cs/Ci = (32/24) (1 + err/100). Sampler A, the DAC and
* the quantizers are left out, as they move the integrator only in phi2.
.subckt stage2 vinp vinn vrefp vrefn vcm vcmi ibias phi1 phi2 tr0 tr1 tr2
+ y21_0 y21_1 y21_2 y21_3 y22_0 y22_1 y22_2 y22_3 vdd vss
.param cunit=34f
Eop op vcm vgn vgp {gain / 2}
Eon on vcm vgp vgn {gain / 2}
Rop op outp 10
Ron on outn 10
Cip outp vgp {24 * cunit}
Cin outn vgn {24 * cunit}
Cpp vgp vss 100f
Cpn vgn vss 100f
Csp tbp bp {32 * cunit * (1 + err / 100)}
Csn tbn bn {32 * cunit * (1 + err / 100)}
Stop_sample_p tbp vcmi phi2 vss sw
Stop_dump_p tbp vgp phi1 vss sw
Sbottom_sample_p bp vinp phi2 vss sw
Sbottom_dump_p bp vcm phi1 vss sw
Stop_sample_n tbn vcmi phi2 vss sw
Stop_dump_n tbn vgn phi1 vss sw
Sbottom_sample_n bn vinn phi2 vss sw
Sbottom_dump_n bn vcm phi1 vss sw
.model sw sw vt=0.9 vh=0.1 ron=10 roff=1e12
Rcmc cmc vcm 1k
Rsp sp vcm 1k
Rsn sn vcm 1k
Ry21b0 y21b_0 vss 1k
Ry21b1 y21b_1 vss 1k
Ry21b2 y21b_2 vss 1k
Ry21b3 y21b_3 vss 1k
Ry22b0 y22b_0 vss 1k
Ry22b1 y22b_1 vss 1k
Ry22b2 y22b_2 vss 1k
Ry22b3 y22b_3 vss 1k
Ry210 y21_0 vss 1k
Ry211 y21_1 vss 1k
Ry212 y21_2 vss 1k
Ry213 y21_3 vss 1k
Ry220 y22_0 vss 1k
Ry221 y22_1 vss 1k
Ry222 y22_2 vss 1k
Ry223 y22_3 vss 1k
.ends
