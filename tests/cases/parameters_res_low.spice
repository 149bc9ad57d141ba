* Resistor parameter card in the form of the kit's continuous models, res low
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
