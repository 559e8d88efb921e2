* a stand-in for one side's capacitor arrays in the caps_ratio bench's tests: ideal capacitors
* of the unit counts, with sampler B's bottom plates and trims scaled so that
* Cs/Ci = (32/24) (1 + err/100), and wrong = 1 puts ci's bottom plate on vg, reversing its sign
.subckt caps vg out ta a at0 at1 at2 tb b bt0 bt1 bt2 d0 d1 d2 d3 s ca cb sub
.param cunit=34f
Cb tb b {28 * cunit * (1 + err / 100)}
Cbt0 tb bt0 {1 * cunit * (1 + err / 100)}
Cbt1 tb bt1 {2 * cunit * (1 + err / 100)}
Cbt2 tb bt2 {4 * cunit * (1 + err / 100)}
Ca ta a {28 * cunit}
Cat0 ta at0 {1 * cunit}
Cat1 ta at1 {2 * cunit}
Cat2 ta at2 {4 * cunit}
Cd0 ta d0 {8 * cunit}
Cd1 ta d1 {8 * cunit}
Cd2 ta d2 {8 * cunit}
Cd3 ta d3 {8 * cunit}
Cci vg out {24 * cunit * (1 - 2 * wrong)}
Cca s ca {6 * cunit}
Ccb s cb {8 * cunit}
Ctop vg sub 50f
.ends
