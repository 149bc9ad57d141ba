NOUREF buffer_loop: buffer loop gain by double injection at OUT-INN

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
* blocks wired as in ip/nouref.spice, with the OUT-INN joint opened for injection
xcore  vdd   0     gate  gate  top  pb resume pd s4 s3 s2 s1 s0 nouref_core
xstart vdd   0     gate  resume settled pd ready nouref_startup
xtrim  vdd   0     top   tap   t4 t3 t2 t1 t0 nouref_trim
xbuf   vdd   0     bufin inn   vref pb settled pd nouref_buf
cwgate gate  0     10f
cwres  resume 0    10f
cwset  settled 0   10f
cwtop  top   0     20f
cwtap  tap   0     20f
cwpb   pb    0     30f
cwref  vref  0     50f
cwpd   pd    0     30f
cwrdy  ready 0     10f
xctop  top   0     sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrtap1 tap   filter1 0   sky130_fd_pr__res_xhigh_po w=0.35 l=50
xrtap2 filter1 filter2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=50
xrtap3 filter2 bufin 0   sky130_fd_pr__res_xhigh_po w=0.35 l=50
xctap  bufin 0     sky130_fd_pr__cap_mim_m3_1 w=26 l=26
cwin   bufin 0     10f
vinj   inn   vref  dc 0 ac 1
iinj   0     inn   dc 0 ac 0
.nodeset v(xcore.va)=0.75 v(xcore.vb)=0.75 v(gate)=0.85 v(top)=0.65 v(xstart.kick)=0 v(xstart.trip)=0 v(xstart.state)=0 v(xstart.sense)=0.95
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

.control
set num_threads=1
op
let vref_mv = v(vref)*1000
echo "figure vref_mv = $&vref_mv"
ac dec 20 10 100meg
let tv = -v(vref)/v(inn)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 100meg
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=10
meas ac crossover_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let pm_deg = 180 + phase_deg
echo "figure dc_gain_db = $&dc_gain_db"
let crossover_khz = crossover_hz/1000
echo "figure crossover_khz = $&crossover_khz"
echo "figure pm_deg = $&pm_deg"
.endc
.end
