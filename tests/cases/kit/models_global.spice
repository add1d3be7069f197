* Made-up mismatch coefficients in the layout of the kit's global model file, for tests/test_offsets.py
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 6.000e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 8.000e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.200e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.000e-02 ;  poly body
+ sw_mm_sky130_fd_pr__res_generic_po_head = 5.000e-02 ;  poly head
