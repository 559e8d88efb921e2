* The cells of bench ota_op
* ota, extracted by Magic
.subckt ota inp inn outp outn cmc vcm vcmi ibias vdd vss
X0 x1a__label0xt1 inp__label1xt2 vs__label2xt3 vs__label2xt4 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=7.5 l=0.75
X1 vs__label2xt5 vs__label2xt6 vs__label2xt7 vs__label2xt8 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=7.5 l=0.75
X2 outp__label3xt1 x1a__label0xt9 vss__label4xt1 vss__label4xt2 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=5 l=0.5
X3 ncd vss__label4xt3 y1a vss__label4xt4 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 outp__label3xt2 za sky130_fd_pr__cap_mim_m3_1 l=4 w=4
R0 x1a x1a__label0xt1 12.5
R1 x1a__label0xt1 x1a__label0xt9 3.1
C0 outp vss 1.2f
.ends ota
