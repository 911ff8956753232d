* ==============================================================================
* ramp_unit.spice    cascoded unit current cell with steering pair
* ==============================================================================

.subckt ramp_unit outp outn on vbn vbc vdd vss

* Both inverters pull up fast and pull down through a long device, so each
* switch gate rises before the other falls and the common source never
* collapses, whichever way the unit turns.
xmpi   onb   on    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; fast rise
xmni   onb   on    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.60  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; slow fall
xmpd   ondrv onb   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; fast rise
xmnd   ondrv onb   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.60  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; slow fall

* steering pair
xmsn   outn  ondrv cs    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; gm/ID 13, gm/gds 80, lifts rout
xmsp   outp  onb   cs    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; gm/ID 13, gm/gds 80, lifts rout

* cascode and source
xmc    cs    vbc   x     vss   sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; gm/ID 10, gm/gds 80
xms    x     vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; gm/ID 7, vstar 0.29 V, sigma(I)/I about 3%

.ends ramp_unit
