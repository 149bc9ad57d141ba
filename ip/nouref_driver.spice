* ==============================================================================
* nouref_driver.spice: trim and slope bit driver
* ==============================================================================

* The pins are only gate loads, so a 1.8 V pin level on a 1.98 V supply
* leaves the high-threshold PMOS off and draws leakage only.
.subckt nouref_driver VDD VSS pin bar buf
xmbn bar pin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long, low leakage when hot
xmbp bar pin VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; high VT, off with pin 0.2 V low
xmrn buf bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; restores true phase to rails
xmrp buf bar VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  ; long, low leakage when hot
.ends nouref_driver
