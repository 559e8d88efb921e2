* one finger or two of each group on the side of inp, in the form that the netlist generator writes
.SUBCKT ota
+ inp inn outp outn cmc vcm vcmi ibias vdd vss 
* No parameters

xmpair_1
+ x1a inp vs vs 
+ sky130_fd_pr__pfet_01v8
+ w='7.5' l='0.75' nf='1' mult='1' m='1' 

xmpair_2
+ x1b inn vs vs 
+ sky130_fd_pr__pfet_01v8
+ w='7.5' l='0.75' nf='1' mult='1' m='1' 

xmload_cascodes_1
+ x1a vbc y1a vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='0.5' nf='1' mult='1' m='1' 

xmload_cascodes_2
+ y1a vbc x1a vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='0.5' nf='1' mult='1' m='1' 

xmbias_1
+ y1a nr vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='2' nf='1' mult='1' m='1' 

xmcontrol_1
+ vss vcd y1a vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.5' l='0.5' nf='1' mult='1' m='1' 

xmbias_0
+ vss vss vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='2' nf='1' mult='1' m='1' 

xmsecond_1
+ outp x1a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='5' l='0.5' nf='1' mult='1' m='1' 

xmsources_1
+ vdd pb outp vdd 
+ sky130_fd_pr__pfet_01v8
+ w='12' l='0.5' nf='1' mult='1' m='1' 

xcmiller_a_0
+ za outp 
+ sky130_fd_pr__cap_mim_m3_1
+ w='4' l='4' 

xcmiller_a_1
+ za outp 
+ sky130_fd_pr__cap_mim_m3_1
+ w='4' l='4' 

xcmiller_a_2
+ za outp 
+ sky130_fd_pr__cap_mim_m3_1
+ w='4' l='4' 

xcmiller_b_0
+ zb outn 
+ sky130_fd_pr__cap_mim_m3_1
+ w='4' l='4' 

.ENDS
