NOUREF model_core: core output current into the trim ladder, start-up released

* The runner supplies the models, the leaf cells and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, core and its load
* ------------------------------------------------------------------------------
* RESUME is held at VDD, where the released start-up leaves it. The ladder at
* code 16 is the core's own load, and vmeter reads the current into it.
.param vlogic = 1.8
.param code   = 16
.param slope  = 0
.param uslope = {slope < 0 ? slope + 32 : slope}
vsup   sup   0     dc {vdd}
rsup   sup   vdd   10
xcore  vdd   0     gate  gate  iout  pb    vdd   0  s4 s3 s2 s1 s0 nouref_core
vmeter iout  top   dc 0
xtrim  vdd   0     top   tap   t4 t3 t2 t1 t0 nouref_trim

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

* benches/model.py starts every point from a solved one: the first from the
* whole reference's operating point, because from nodesets alone the op found
* the core's zero-current state at ff_hot.

.control
set num_threads=1
op

* every node, ahead of the figures, so that the next temperature can start from here
print all
let iout_ua = i(vmeter)*1e6
let core_mv = v(xcore.va)*1000
let vb_mv = v(xcore.vb)*1000
let top_mv = v(top)*1000
echo "figure iout_ua = $&iout_ua"
echo "figure core_mv = $&core_mv"
echo "figure vb_mv = $&vb_mv"
echo "figure top_mv = $&top_mv"


* The output device's drain 10 mV higher gives the mirror's output
* conductance. The op restarts from the nodesets, and with 50 mV it found the
* core's zero-current state at ff_hot, 20 C. The drop is printed in pA,
* because the current itself prints to six digits only.
alter vmeter dc = 0.01
op
let drop_pa = (op1.i(vmeter) - i(vmeter))*1e12
echo "figure iout_drop_pa = $&drop_pa"
echo "figure lift_mv = 10"
.endc
.end
