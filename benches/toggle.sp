NOUREF toggle: PD high through the supply ramp, then toggled at 10 kHz

* The runner supplies the models, the leaf cells and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, DUT and load
* ------------------------------------------------------------------------------
.param vlogic = 1.8
.param code   = 16
.param slope  = 0
.param uslope = {slope < 0 ? slope + 32 : slope}
vsup   sup   0     pwl(0 0 10u {vdd})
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

* Five periods of 100 us through 1 kohm with 1 ns edges, the first high from
* the start of the ramp; READY into 1 pF
vpd    pdin  0     pwl(0 {vlogic} 50u {vlogic} 50.001u 0 100u 0 100.001u {vlogic} 150u {vlogic} 150.001u 0
+ 200u 0 200.001u {vlogic} 250u {vlogic} 250.001u 0 300u 0 300.001u {vlogic} 350u {vlogic} 350.001u 0
+ 400u 0 400.001u {vlogic} 450u {vlogic} 450.001u 0)
rpd    pdin  pd    1k
xcrdy  ready 0     sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.save v(vdd) v(pd) v(vref) v(ready) @m.xdut.xstart.xms5.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 0.2u 510u uic
meas tran injection avg @m.xdut.xstart.xms5.msky130_fd_pr__nfet_01v8_lvt[id] from=500u to=510u
let injection_na = abs(injection)*1e9
echo "figure injection_na = $&injection_na"
meas tran vref_level avg v(vref) from=505u to=510u
let vref_mv = vref_level*1000
echo "figure vref_mv = $&vref_mv"
wrdata toggle.wave v(vdd) v(pd) v(vref) v(ready)
.endc
.end
