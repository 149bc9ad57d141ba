NOUREF model_buffer: buffer offset with the DAC load

* The runner supplies the models, the leaf cells and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, bias and buffer
* ------------------------------------------------------------------------------
* PB comes from a PMOS unit as in the core, 0.48 uA at tt. The input sees
* the TAP filter's 1.1 Mohm.
vsup   sup   0     dc {vdd}
rsup   sup   vdd   10
ipb    pb    0     dc 0.48u
xmpb   pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin    in    0     dc 0.6
rin    in    inp   1.1meg
xbuf   vdd   0     inp   vref  vref  pb    vdd   0     nouref_buf
xrdac  vref  0     0     sky130_fd_pr__res_high_po  w=0.35 l=200
xcdac  vref  0     sky130_fd_pr__cap_mim_m3_1 w=99.5 l=99.5

* Figures here are differences of nearly equal node voltages.
.option reltol=1e-6

.control
set num_threads=1
op
let vref_mv = v(vref)*1000
echo "figure vref_mv = $&vref_mv"

* The bias follows the core current over temperature and corner, so the
* offset is read at five PB currents around it.
alter ipb dc = 0.25u
op
let offset_uv = (v(vref)-v(inp))*1e6
echo "figure offset_0p25_uv = $&offset_uv"
alter ipb dc = 0.40u
op
let offset_uv = (v(vref)-v(inp))*1e6
echo "figure offset_0p40_uv = $&offset_uv"
alter ipb dc = 0.55u
op
let offset_uv = (v(vref)-v(inp))*1e6
echo "figure offset_0p55_uv = $&offset_uv"
alter ipb dc = 0.70u
op
let offset_uv = (v(vref)-v(inp))*1e6
echo "figure offset_0p70_uv = $&offset_uv"
alter ipb dc = 0.85u
op
let offset_uv = (v(vref)-v(inp))*1e6
echo "figure offset_0p85_uv = $&offset_uv"
.endc
.end
