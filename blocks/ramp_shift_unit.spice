* ==============================================================================
* ramp_shift_unit.spice    two-phase dynamic thermometer unit
* ==============================================================================

.subckt ramp_shift_unit q qb db injb rst preb ph1 ph1b ph2 ph2b vdd vss

* ------------------------------------------------------------------------------
* Next state
* ------------------------------------------------------------------------------
* The reset, preset and inject terms sit ahead of the master transmission gate,
* so a control that moves while PH1 is high cannot reach q before the next PH2.
xmn1  next     preb  stack1  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, loads shared preb line
xmn2  stack1   rst   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, loads shared rst line
xmn3  stack1   injb  stack2  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, light load on injb
xmn4  stack2   db    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, light load on floating qb
xmp1  next     preb  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, loads shared preb line
xmp2  next     rst   stack3  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, loads shared rst line
xmp3  stack3   injb  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, light load on injb
xmp4  stack3   db    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, light load on floating qb

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------
xmn5  next     ph1   master  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, 64 loads per phase
xmp5  next     ph1b  master  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, 64 loads per phase
xmn6  masterb  master  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, drives qb through slave
xmp6  masterb  master  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nmos for balanced edges

* ------------------------------------------------------------------------------
* Slave
* ------------------------------------------------------------------------------
xmn7  masterb  ph2   qb      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, 64 loads per phase
xmp7  masterb  ph2b  qb      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, 64 loads per phase
xmn8  q        qb    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one cell inverter load
xmp8  q        qb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nmos for balanced edges

.ends ramp_shift_unit
