* ==============================================================================
* nouref_buf.spice: unity-gain output buffer
* ==============================================================================

.include nouref_driver.spice

.subckt nouref_buf VDD VSS INP INN OUT PB SETTLED PD

* ------------------------------------------------------------------------------
* Bias from PB
* ------------------------------------------------------------------------------
* Above the crossover the load passes any ripple of VDD - PB straight to VREF,
* and PB carries about -30 dB of it at 1 MHz. The load and tail therefore take
* their gate from bias, PB low-pass filtered towards VDD. Only gates hang on
* bias, so the resistor carries no current and bias sits exactly at PB.
xrpb1   PB     bias1  VSS    sky130_fd_pr__res_xhigh_po   w=0.35  l=50      ; 0.37 Mohm a piece, no DC current to match
xrpb2   bias1  bias2  VSS    sky130_fd_pr__res_xhigh_po   w=0.35  l=50
xrpb3   bias2  bias   VSS    sky130_fd_pr__res_xhigh_po   w=0.35  l=50      ; 1.1 Mohm in all
xcpb    bias   VDD    sky130_fd_pr__cap_mim_m3_1   w=32    l=32      ; 2 pF, pole near 50 kHz with the load gates
xmtail  tail   bias   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=2   l=2    m=4   ad=0.58  as=0.58  pd=4.58   ps=4.58   ; 2 uA tail, 4 PB units
xmload  OUT    bias   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=2   l=2    m=30  ad=0.58  as=0.58  pd=4.58   ps=4.58   ; 15 uA output load, 30 PB units

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------
* INN drives the diode side of the mirror, so INP is the non-inverting input
* once the output stage inverts.
xminn   diode  INN    tail   tail   sky130_fd_pr__pfet_01v8_lvt  w=40  l=1           ad=11.6  as=11.6  pd=80.58  ps=80.58  ; weak inversion, area for offset
xminp   first  INP    tail   tail   sky130_fd_pr__pfet_01v8_lvt  w=40  l=1           ad=11.6  as=11.6  pd=80.58  ps=80.58  ; matched to xminn
xmdiode diode  diode  VSS    VSS    sky130_fd_pr__nfet_01v8      w=40  l=4           ad=11.6  as=11.6  pd=80.58  ps=80.58  ; wide for hot headroom, long for 1/f noise
xmmirr  first  diode  VSS    VSS    sky130_fd_pr__nfet_01v8      w=40  l=4           ad=11.6  as=11.6  pd=80.58  ps=80.58  ; matched to xmdiode

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Keep xmout at l=2 to hold the gate capacitance of node first down. Its VT
* sits above that of the l=4 mirror, so 16 units rather than 12 carry the
* 12 uA at the mirror's VGS and cancel the systematic offset.
xmout   OUT    first  VSS    VSS    sky130_fd_pr__nfet_01v8      w=20  l=2    m=16  ad=5.8   as=5.8   pd=40.58  ps=40.58  ; 12 uA at the mirror VGS

* Until SETTLED rises, some 2 us after the start-up's release, xmwake holds
* first up, so the output stage sinks as soon as PB wakes the load. Released,
* the first stage brings first down to where the output follows TAP. Woken
* from first = 0 V instead, the 15 uA load charged the DAC's capacitance while
* first climbed through its Miller capacitor, and VREF rose 0.2 V past TAP
* before falling back.
xmwake  first  SETTLED wake  VDD    sky130_fd_pr__pfet_01v8      w=0.42 l=1          ad=0.12  as=0.12  pd=1.42   ps=1.42   ; regular VT, no leakage worth counting when hot

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* With PB at VDD, xmwake would still lift first, and the pair would conduct
* backwards from first into its floating tail and on into the mirror, so
* xmwpd opens that path and xmpdo holds VREF at VSS in its place.
xdpd    VDD    VSS    PD     pd_bar pd_buf nouref_driver
xmwpd   wake   pd_buf VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=1          ad=0.29  as=0.29  pd=2.58   ps=2.58   ; in series with xmwake, twice as wide
xmpdo   OUT    pd_buf VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=1          ad=0.29  as=0.29  pd=2.58   ps=2.58   ; empties 20 pF from 0.6 V in about 1 us
xmpdi   INP    pd_buf VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.42 l=1          ad=0.12  as=0.12  pd=1.42   ps=1.42   ; empties the TAP filter's 1.4 pF

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
xcc     first  comp   sky130_fd_pr__cap_mim_m3_1   w=50    l=50      ; 5 pF for 0.5 MHz crossover
xrz1    comp   mid1   VSS    sky130_fd_pr__res_xhigh_po   w=1.41  l=1.41    ; 8.5 kohm puts the zero near the output pole
xrz2    mid1   mid2   VSS    sky130_fd_pr__res_xhigh_po   w=1.41  l=1.41    ; nulling unit 2
xrz3    mid2   mid3   VSS    sky130_fd_pr__res_xhigh_po   w=1.41  l=1.41    ; nulling unit 3
xrz4    mid3   OUT    VSS    sky130_fd_pr__res_xhigh_po   w=1.41  l=1.41    ; nulling unit 4

.ends nouref_buf
