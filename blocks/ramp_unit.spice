* ==============================================================================
* ramp_unit.spice    cascoded unit current cell with steering pair
* ==============================================================================

.subckt ramp_unit outp outn on vbn vbc vdd vss

* The switch gates come from a cross-coupled NAND pair, so each gate falls
* only after the other has risen and the common source holds, whichever way
* the unit turns.
xmpi   onbar on    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; input inverter, minimum length to keep the load on on small, as wide as the PMOS row it shares
xmni   onbar on    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; input inverter, minimum size
xmpp1  onb   on    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; onb rises as soon as on falls, wide so onb reaches vdd before ondrv falls
xmpp2  onb   ondrv vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; onb rises as soon as ondrv falls, wide to finish the rise of onb
xmnp1  onb   on    sp    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; long for a slow fall of onb against the drawn gate wiring
xmnp2  sp    ondrv vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; onb falls only once ondrv is high, long for a slow fall
xmpn1  ondrv onbar vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; ondrv rises as soon as onbar falls, wide so ondrv reaches vdd before onb falls
xmpn2  ondrv onb   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   ; ondrv rises as soon as onb falls, wide to finish the rise of ondrv
xmnn1  ondrv onbar sn    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; long for a slow fall of ondrv against the drawn gate wiring
xmnn2  sn    onb   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.4   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; ondrv falls only once onb is high, long for a slow fall

* steering pair
xmsn   outn  ondrv cs    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; gm/ID 13, gm/gds 80, lifts rout
xmsp   outp  onb   cs    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; gm/ID 13, gm/gds 80, lifts rout

* cascode and source
xmc    cs    vbc   x     vss   sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; gm/ID 10, gm/gds 80
xms    x     vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; gm/ID 7, vstar 0.29 V, sigma(I)/I about 3%

.ends ramp_unit
