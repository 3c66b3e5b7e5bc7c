* The cells of bench ldo_startup
* gr_core, extracted by the project
* gr_core
.subckt gr_core launch q vreg vss
.ends gr_core
* gr_ldo
.subckt gr_ldo vdda vref ibias vreg sense vss
.ends gr_ldo
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
* gr_rspup
.subckt gr_rspup q q_b resp resp_b vdda vreg vss
.ends gr_rspup
