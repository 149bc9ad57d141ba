NOUREF model_pnp: VBE of Q1 and of Q2's eight units against diode current

* The runner supplies the models and the temperature.

* ------------------------------------------------------------------------------
* Q1, one unit, and Q2, eight units, at the same emitter current
* ------------------------------------------------------------------------------
* fcopy mirrors the swept current into Q2, as the core's mirror gives both
* branches the same diode current.
iq     0     feed  dc 1u
vsense feed  e1    dc 0
fcopy  0     e8    vsense 1
xq1    0     0     e1    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2a   0     0     e8    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2b   0     0     e8    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2c   0     0     e8    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2d   0     0     e8    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2e   0     0     e8    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2f   0     0     e8    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2g   0     0     e8    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2h   0     0     e8    sky130_fd_pr__pnp_05v5_W0p68L0p68

* Figures here are differences of nearly equal node voltages.
.option reltol=1e-6

.control
set num_threads=1
dc iq 0.2u 4u 0.1u
wrdata model_pnp.wave v(e1) v(e8)
meas dc vbe1 find v(e1) at=1u
meas dc vbe8 find v(e8) at=1u
let vbe1_1ua_mv = vbe1*1000
let dvbe_1ua_mv = (vbe1-vbe8)*1000
echo "figure vbe1_1ua_mv = $&vbe1_1ua_mv"
echo "figure dvbe_1ua_mv = $&dvbe_1ua_mv"
.endc
.end
