* The cells of bench ldo_startup
* gr_core
.subckt gr_core launch q vreg vss
.ends gr_core
* gr_ldo
.subckt gr_ldo vdda vref ibias vreg sense vss
.ends gr_ldo
