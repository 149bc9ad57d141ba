* ==============================================================================
* nouref_unit.spice: res_xhigh_po unit strings
* ==============================================================================

* Every res_xhigh_po of the core, the start-up threshold and the trim ladder
* is this one unit, so that their ratios hold over temperature and process
* (the heads carry their own coefficient).
.subckt nouref_unit4 a b sub
xr1 a  n1 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr2 n1 n2 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr3 n2 n3 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr4 n3 b  sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
.ends nouref_unit4

.subckt nouref_unit16 a b sub
xs1 a  n1 sub nouref_unit4
xs2 n1 n2 sub nouref_unit4
xs3 n2 n3 sub nouref_unit4
xs4 n3 b  sub nouref_unit4
.ends nouref_unit16
