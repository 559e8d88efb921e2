* mismatch parameters in the kit's form, with round values for the test
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 4.000e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 4.000e-03 ;  Pmos VT
