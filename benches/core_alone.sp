NOUREF core_alone: core output current into a fixed resistor, EAOUT tied to GATE

* The runner supplies the models, the core and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, DUT and load
* ------------------------------------------------------------------------------
.param vlogic = 1.8
.param slope  = 0
.param uslope = {slope < 0 ? slope + 32 : slope}
vsup   sup   0     dc {vdd}
rsup   sup   vdd   10
vret   ret   0     dc 0.3
xcore  vdd   0     gate  gate  iout  pb    vdd   0  s4 s3 s2 s1 s0 nouref_core
vmeter iout  load  dc 0
xrload load  ret   0     sky130_fd_pr__res_high_po  w=0.35 l=212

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

* The load returns to 0.3 V, not to ground. The core current doubles from
* ss_cold to ff_hot with the res_xhigh_po bodies while res_high_po moves by
* 14 %, so only a raised return keeps v(iout) inside the runner's window.

* The start-up bench proves that the core leaves its zero-current state. From
* a plain op the bipolars can stay nearly off with VA = VB = e2 (ss_cold), and
* at ff_hot the op found that state too until det and detb, which switch PB's
* power-up boost, were set to where they rest. Once the EA's sinks moved to
* their own line NS, tt found it as well until NB and NS were set too.
.nodeset v(xcore.va)=0.8 v(xcore.vb)=0.8 v(xcore.e2)=0.75 v(gate)=0.7 v(xcore.det)=1.6 v(xcore.detb)=0
.nodeset v(xcore.nb)=0.6 v(xcore.ns)=0.77 v(xcore.pd_bar)={vdd} v(xcore.pd_buf)=0

.control
set num_threads=1
op
let iout_ua = i(vmeter)*1e6
let vref_mv = v(iout)*1000
echo "figure iout_ua = $&iout_ua"
echo "figure vref_mv = $&vref_mv"
.endc
.end
