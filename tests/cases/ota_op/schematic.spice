* two levels in the form that the netlist generator writes
.SUBCKT ota_pair
+ da db ga gb s b 
* No parameters

xm0
+ s b s b 
+ sky130_fd_pr__pfet_01v8
+ w='7.5' l='0.75' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' mult='1' m='1' 

xm1
+ da ga s b 
+ sky130_fd_pr__pfet_01v8
+ w='7.5' l='0.75' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' mult='1' m='1' 

xm2
+ s gb db b 
+ sky130_fd_pr__pfet_01v8
+ w='7.5' l='0.75' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' mult='1' m='1' 

.ENDS

.SUBCKT ota
+ inp inn outp outn cmc vcm vcmi ibias vdd vss 
* No parameters

xmtail_0
+ vdd vdd vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='12' l='0.5' nf='1' mult='1' m='1' 

xmtail_1
+ vs pb vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='12' l='0.5' nf='1' mult='1' m='1' 

xmcascodes_3
+ nb1 vss nb0 vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='0.5' nf='1' mult='1' m='1' 

xmsecond_1
+ outp x1a 0 vss 
+ sky130_fd_pr__nfet_01v8
+ w='5' l='0.5' nf='1' mult='1' m='1' 

xxpair
+ x1a x1b inp inn vs vs 
+ ota_pair

xxmiller
+ outp za sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=14

.ENDS
