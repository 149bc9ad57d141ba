NOUREF wakeup: a 20 us and a 1 us power-down pulse from the operating point

* The runner supplies the models, the leaf cells and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, DUT and load
* ------------------------------------------------------------------------------
.param vlogic = 1.8
.param code   = 16
.param slope  = 0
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

* PD pulses through 1 kohm with 1 ns edges; READY into 1 pF
vpd    pdin  0     pwl(0 0 1u 0 1.001u {vlogic} 21u {vlogic} 21.001u 0 76u 0 76.001u {vlogic} 77u {vlogic} 77.001u 0)
rpd    pdin  pd    1k
xcrdy  ready 0     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.nodeset v(xdut.xcore.va)=0.75 v(xdut.xcore.vb)=0.75 v(xdut.gate)=0.85 v(xdut.top)=0.65 v(xdut.xstart.kick)=0 v(xdut.xstart.trip)=0 v(xdut.xstart.state)=0 v(xdut.xstart.sense)=0.95

.save v(vdd) v(pd) v(vref) v(ready) @m.xdut.xstart.xms5.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 0.2u 130u
meas tran injection avg @m.xdut.xstart.xms5.msky130_fd_pr__nfet_01v8_lvt[id] from=120u to=130u
let injection_na = abs(injection)*1e9
echo "figure injection_na = $&injection_na"
meas tran vref_level avg v(vref) from=0 to=1u
let vref_mv = vref_level*1000
echo "figure vref_mv = $&vref_mv"
wrdata wakeup.wave v(vdd) v(pd) v(vref) v(ready)
.endc
.end
