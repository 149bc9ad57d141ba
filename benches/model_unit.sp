NOUREF model_unit: one res_xhigh_po unit, body coefficient restored

* The runner supplies the models and stretches the unit's body for the
* temperature of the run.

* ------------------------------------------------------------------------------
* The unit near ground and at the top of the ladder
* ------------------------------------------------------------------------------
* The kit's body carries a substrate voltage coefficient of about -5e-4 per
* volt, so the unit is also read at 0.645 V, where the ladder's last unit sits.
iunit  0     a     dc 1u
xunit  a     0     0     sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
vlift  lift  0     dc 0.645
itop   lift  b     dc 1u
xutop  b     lift  0     sky130_fd_pr__res_xhigh_po w=1.41 l=1.41

* Figures here are differences of nearly equal node voltages.
.option reltol=1e-6

.control
set num_threads=1
op
let unit_kohm = v(a)/1u/1000
let unit_top_kohm = (v(b)-v(lift))/1u/1000
echo "figure unit_kohm = $&unit_kohm"
echo "figure unit_top_kohm = $&unit_top_kohm"
.endc
.end
