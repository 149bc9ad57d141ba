NOUREF slope_sweep: VREF against the slope code at one temperature, by DC sweeps

* The runner supplies the models, the leaf cells and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, DUT and load
* ------------------------------------------------------------------------------
.param vlogic = 1.8
.param code   = 16
.param slope  = 0
vsup   sup   0     dc {vdd}
rsup   sup   vdd   10
xdut   vdd   0     vref  t4 t3 t2 t1 t0 s4 s3 s2 s1 s0 nouref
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

* slope pins through 1 kohm, two's complement of the swept code
* Each DC step starts from the solution of the code before it, where a fresh
* operating point of the extracted core takes tens of seconds.
vslope scode 0     dc {slope}
bcode  ucode 0     v = v(scode) < -0.5 ? v(scode) + 32.5 : v(scode) + 0.5
bq4    q4    0     v = 1.8*floor(v(ucode)/16)
bq3    q3    0     v = 1.8*(floor(v(ucode)/8)-2*floor(v(ucode)/16))
bq2    q2    0     v = 1.8*(floor(v(ucode)/4)-2*floor(v(ucode)/8))
bq1    q1    0     v = 1.8*(floor(v(ucode)/2)-2*floor(v(ucode)/4))
bq0    q0    0     v = 1.8*(floor(v(ucode))-2*floor(v(ucode)/2))
rq4    q4    s4    1k
rq3    q3    s3    1k
rq2    q2    s2    1k
rq1    q1    s1    1k
rq0    q0    s0    1k

.control
set num_threads=1
dc vslope 0 15 1
wrdata slope_up.wave v(vref) v(xdut.xcore.va) v(xdut.xstart.kick)
dc vslope 0 -16 -1
wrdata slope_down.wave v(vref) v(xdut.xcore.va) v(xdut.xstart.kick)
let vref_mv = v(vref)[0]*1000
echo "figure vref_mv = $&vref_mv"
.endc
.end
