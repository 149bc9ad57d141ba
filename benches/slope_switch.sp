NOUREF slope_switch: on-resistance of the slope switches and the span of the slope segments

* The runner supplies the models, the leaf cells and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, DUT and load
* ------------------------------------------------------------------------------
.param vlogic = 1.8
.param code   = 16
.param slope  = -16
.param uslope = {slope < 0 ? slope + 32 : slope}
vsup   sup   0     dc {vdd}
rsup   sup   vdd   10
xdut   vdd   0     vref  ready pd t4 t3 t2 t1 t0 s4 s3 s2 s1 s0 nouref
xrdac  vref  0     0     sky130_fd_pr__res_high_po  w=0.35 l=200
xcdac  vref  0     sky130_fd_pr__cap_mim_m3_1 w=99.5 l=99.5

* trim pins through 1 kohm
vp4    p4    0     {vlogic*floor(code/16)}
vp3    p3    0     {vlogic*(floor(code/8)-2*floor(code/16))}
vp2    p2    0     {vlogic*(floor(code/4)-2*floor(code/8))}
vp1    p1    0     {vlogic*(floor(code/2)-2*floor(code/4))}
vp0    p0    0     {vlogic*(code-2*floor(code/2))}
rp4    p4    t4    1k
rp3    p3    t3    1k
rp2    p2    t2    1k
rp1    p1    t1    1k
rp0    p0    t0    1k

* slope pins through 1 kohm, two's complement
vq4    q4    0     {vlogic*floor(uslope/16)}
vq3    q3    0     {vlogic*(floor(uslope/8)-2*floor(uslope/16))}
vq2    q2    0     {vlogic*(floor(uslope/4)-2*floor(uslope/8))}
vq1    q1    0     {vlogic*(floor(uslope/2)-2*floor(uslope/4))}
vq0    q0    0     {vlogic*(uslope-2*floor(uslope/2))}
rq4    q4    s4    1k
rq3    q3    s3    1k
rq2    q2    s2    1k
rq1    q1    s1    1k
rq0    q0    s0    1k

* power-down pin through 1 kohm, low; READY into 1 pF
vpd    pdin  0     0
rpd    pdin  pd    1k
xcrdy  ready 0     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.nodeset v(xdut.xcore.va)=0.75 v(xdut.xcore.vb)=0.75 v(xdut.gate)=0.8 v(xdut.top)=0.65 v(xdut.xstart.kick)=0 v(xdut.xstart.trip)=0 v(xdut.xstart.state)=0 v(xdut.xstart.sense)=0.95
* From zero only gmin stepping avoids the string's false solution
.option noopiter

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Code -16: every switch on
* ------------------------------------------------------------------------------
op
let vref_mv = v(vref)*1000
let fixed_a = v(xdut.xcore.va) - v(xdut.xcore.xr1.m16)
let fixed_b = v(xdut.xcore.vb) - v(xdut.xcore.xr2.m16)
let on_a16 = (v(xdut.xcore.xr1.m16) - v(xdut.xcore.xr1.m8)) * 183 / fixed_a
let on_a8  = (v(xdut.xcore.xr1.m8)  - v(xdut.xcore.xr1.m4)) * 183 / fixed_a
let on_a4  = (v(xdut.xcore.xr1.m4)  - v(xdut.xcore.xr1.m2)) * 183 / fixed_a
let on_a2  = (v(xdut.xcore.xr1.m2)  - v(xdut.xcore.xr1.m1)) * 183 / fixed_a
let on_a1  =  v(xdut.xcore.xr1.m1)                          * 183 / fixed_a
let on_b16 = (v(xdut.xcore.xr2.m16) - v(xdut.xcore.xr2.m8)) * 183 / fixed_b
let on_b8  = (v(xdut.xcore.xr2.m8)  - v(xdut.xcore.xr2.m4)) * 183 / fixed_b
let on_b4  = (v(xdut.xcore.xr2.m4)  - v(xdut.xcore.xr2.m2)) * 183 / fixed_b
let on_b2  = (v(xdut.xcore.xr2.m2)  - v(xdut.xcore.xr2.m1)) * 183 / fixed_b
let on_b1  =  v(xdut.xcore.xr2.m1)                          * 183 / fixed_b
let low_a = 183 * v(xdut.xcore.xr1.m16) / fixed_a
let low_b = 183 * v(xdut.xcore.xr2.m16) / fixed_b

* largest of the ten, in % of a unit
let switch_pct = 100 * on_a16
foreach unit on_a8 on_a4 on_a2 on_a1 on_b16 on_b8 on_b4 on_b2 on_b1
  if 100 * $unit > switch_pct
    let switch_pct = 100 * $unit
  end
end
let kick_mv = v(xdut.xstart.kick)*1000
let core_mv = v(xdut.xcore.va)*1000
echo "figure vref_mv = $&vref_mv"
echo "figure kick_mv = $&kick_mv"
echo "figure core_mv = $&core_mv"
echo "figure switch_pct = $&switch_pct"

* The next op opens a new plot, so the units below m16 are carried as text
set low_a = "$&low_a"
set low_b = "$&low_b"

* ------------------------------------------------------------------------------
* Code +15: every switch off
* ------------------------------------------------------------------------------
alter vq4 dc = 0
alter vq3 dc = 1.8
alter vq2 dc = 1.8
alter vq1 dc = 1.8
alter vq0 dc = 1.8
op
let vref_high_mv = v(vref)*1000
let span_r1_units = 183 * v(xdut.xcore.xr1.m16) / (v(xdut.xcore.va) - v(xdut.xcore.xr1.m16)) - $low_a
let span_r2_units = 183 * v(xdut.xcore.xr2.m16) / (v(xdut.xcore.vb) - v(xdut.xcore.xr2.m16)) - $low_b
* the string farther from 31 units, so that either limit sees its worst
let span_units = span_r1_units
if abs(span_r2_units - 31) > abs(span_r1_units - 31)
  let span_units = span_r2_units
end
let kick_high_mv = v(xdut.xstart.kick)*1000
let core_high_mv = v(xdut.xcore.va)*1000
echo "figure vref_high_mv = $&vref_high_mv"
echo "figure kick_high_mv = $&kick_high_mv"
echo "figure core_high_mv = $&core_high_mv"
echo "figure span_r1_units = $&span_r1_units"
echo "figure span_r2_units = $&span_r2_units"
echo "figure span_units = $&span_units"
.endc
.end
