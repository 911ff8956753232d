* ==============================================================================
* ramp_clock.spice    non-overlapping two-phase clock generator
* ==============================================================================

.subckt ramp_clock clk ph1 ph1b ph2 ph2b vdd vss

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
xmn1   clkb    clk     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, light load on clk
xmp1   clkb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; minimum, light load on clk
xmn2   clkt    clkb    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, drives one nor input
xmp2   clkt    clkb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; minimum, drives one nor input

* ------------------------------------------------------------------------------
* Cross-coupled NOR pair
* ------------------------------------------------------------------------------
xmn3   start1  clkb    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, parallel pulldown
xmn4   start1  back2   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, parallel pulldown
xmp3   stack1  clkb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, light driver load
xmp4   start1  back2   stack1  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, light driver load

xmn5   start2  clkt    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, parallel pulldown
xmn6   start2  back1   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, parallel pulldown
xmp5   stack2  clkt    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, light driver load
xmp6   start2  back1   stack2  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; series pair, light driver load

* ------------------------------------------------------------------------------
* Phase 1 drivers
* ------------------------------------------------------------------------------
xmn7   drive1  start1  vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; taper stage to phase driver
xmp7   drive1  start1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    ; taper stage to phase driver
xmn8   ph1     drive1  vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58    ; 3/6 um drives 64 gates, 80 fF
xmp8   ph1     drive1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58  ; 3/6 um drives 64 gates, 80 fF
xmn9   drive1t drive1  vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; taper stage to phase driver
xmp9   drive1t drive1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    ; taper stage to phase driver
xmn10  ph1b    drive1t vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58    ; 3/6 um drives 64 gates, 80 fF
xmp10  ph1b    drive1t vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58  ; 3/6 um drives 64 gates, 80 fF

* Feedback is taken from ph1b, which moves last, and the two long-channel
* stages set the dead time.
xmn11  delay1a ph1b    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l sets dead time
xmp11  delay1a ph1b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.7  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l sets dead time
xmn12  delay1b delay1a vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l sets dead time
xmp12  delay1b delay1a vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.7  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l sets dead time
xmn13  back1   delay1b vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, drives one nor input
xmp13  back1   delay1b vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; minimum, drives one nor input

* ------------------------------------------------------------------------------
* Phase 2 drivers
* ------------------------------------------------------------------------------
xmn14  drive2  start2  vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; taper stage to phase driver
xmp14  drive2  start2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    ; taper stage to phase driver
xmn15  ph2     drive2  vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58    ; 3/6 um drives 64 gates, 80 fF
xmp15  ph2     drive2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58  ; 3/6 um drives 64 gates, 80 fF
xmn16  drive2t drive2  vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; taper stage to phase driver
xmp16  drive2t drive2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    ; taper stage to phase driver
xmn17  ph2b    drive2t vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58    ; 3/6 um drives 64 gates, 80 fF
xmp17  ph2b    drive2t vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58  ; 3/6 um drives 64 gates, 80 fF

xmn18  delay2a ph2b    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l sets dead time
xmp18  delay2a ph2b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.7  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l sets dead time
xmn19  delay2b delay2a vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l sets dead time
xmp19  delay2b delay2a vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.7  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l sets dead time
xmn20  back2   delay2b vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, drives one nor input
xmp20  back2   delay2b vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; minimum, drives one nor input

.ends ramp_clock
