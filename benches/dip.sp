NOUREF dip: re-arm and restart after a supply dip to 0.8 V, from the operating point

* The runner supplies the models, the leaf cells and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, DUT and load
* ------------------------------------------------------------------------------
.param vlogic = 1.8
.param code   = 16
.param slope  = 0
.param uslope = {slope < 0 ? slope + 32 : slope}
vsup   sup   0     pwl(0 {vdd} 2u {vdd} 3u 0.8 8u 0.8 9u {vdd})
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

.nodeset v(xdut.xcore.va)=0.75 v(xdut.xcore.vb)=0.75 v(xdut.gate)=0.85 v(xdut.top)=0.65 v(xdut.xstart.kick)=0 v(xdut.xstart.trip)=0 v(xdut.xstart.state)=0 v(xdut.xstart.sense)=0.95

.save v(vdd) v(xdut.resume) v(vref) v(ready)

.control
set num_threads=1
tran 0.2u 70u
echo "figure dip_start_us = 2"
echo "figure dip_end_us = 9"
meas tran before avg v(vref) from=0 to=2u
meas tran during min v(vref) from=3u to=9u
meas tran after avg v(vref) from=60u to=70u
let before_mv = before*1000
let during_mv = during*1000
let after_mv = after*1000
echo "figure before_mv = $&before_mv"
echo "figure during_mv = $&during_mv"
echo "figure after_mv = $&after_mv"
echo "figure vref_mv = $&before_mv"
wrdata dip.wave v(vdd) v(xdut.resume) v(vref) v(ready)
.endc
.end
