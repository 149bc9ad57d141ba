* Short sample in the form of an extracted nouref_core: flat, devices renumbered,
* res_xhigh_po named by its fixed width with l only, wire capacitors Cw
.subckt nouref_core VDD VSS EAOUT GATE IOUT PB
X0 VA net_2_01_3_49 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
X1 net_2_01_3_49 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.41
X2 VSS VSS VA sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 folda VA tail tail sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5
X4 foldb VB tail tail sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5
X5 VB net_4_11_0_02 VSS sky130_fd_pr__res_xhigh_po_1p41
+ l=1.41
Cw0 GATE VSS 12.3f
Cw1 VA VSS 3.1f
.ends
