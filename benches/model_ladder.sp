NOUREF model_ladder: trim ladder tap ratio and leakage at one code

* The runner supplies the models, the leaf cells and ip/nouref.spice.

* ------------------------------------------------------------------------------
* Supply, ladder and its feed
* ------------------------------------------------------------------------------
* 1.4 uA is the core's output current at tt. TAP sees only the buffer's gate.
* The first 16 units of the base string read the current that reaches it, so
* the feed less that current is what the taps and wells leak.
.param vlogic = 1.8
.param code   = 16
vsup   sup   0     dc {vdd}
rsup   sup   vdd   10
itop   0     feed  dc 1.4u
vfeed  feed  top   dc 0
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

* The kit's body resistance falls at large voltage across it, so a current
* fed into the string also solves at hundreds of volts. The op starts near
* the working level to keep to the real solution.
.nodeset v(top)=0.6 v(tap)=0.56

* Figures here are differences of nearly equal node voltages.
.option reltol=1e-6

.control
set num_threads=1
op
let tap_ratio = v(tap)/v(top)
let top_mv = v(top)*1000
let base_mv = v(xtrim.base184)*1000
let base_string_mv = (v(xtrim.base184)-v(xtrim.xrb.n1))*1000
let feed_ua = i(vfeed)*1e6
echo "figure tap_ratio = $&tap_ratio"
echo "figure top_mv = $&top_mv"
echo "figure base_mv = $&base_mv"
echo "figure base_string_mv = $&base_string_mv"
echo "figure feed_ua = $&feed_ua"
.endc
.end
