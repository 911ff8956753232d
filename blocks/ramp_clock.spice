* ==============================================================================
* ramp_clock.spice    non-overlapping two-phase clock generator
* ==============================================================================

.subckt ramp_clock clk ph1b ph2 vdd vss

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
xmn1   clkb    clk     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum, light load on clk
xmp1   clkb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; minimum, light load on clk
xmn2   clkt    clkb    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum, drives one nor input
xmp2   clkt    clkb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; minimum, drives one nor input

* ------------------------------------------------------------------------------
* Cross-coupled NOR pair
* ------------------------------------------------------------------------------
xmn3   start1  clkb    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum, parallel pulldown
xmn4   start1  back2   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum, parallel pulldown
xmp3   stack1  clkb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; series pair, light driver load
xmp4   start1  back2   stack1  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; series pair, light driver load

xmn5   start2  clkt    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum, parallel pulldown
xmn6   start2  back1   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum, parallel pulldown
xmp5   stack2  clkt    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; series pair, light driver load
xmp6   start2  back1   stack2  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; series pair, light driver load

* ------------------------------------------------------------------------------
* Phase 1 driver
* ------------------------------------------------------------------------------
* PH1 is driven inverted for the ring's pmos master pass devices.
xmn7   drive1  start1  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; taper stage to phase driver
xmp7   drive1  start1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; taper stage to phase driver
xmn8   drive1t drive1  vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; taper stage to phase driver
xmp8   drive1t drive1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    ; taper stage to phase driver
xmn9   ph1b    drive1t vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58    ; 3/6 um drives 64 pass gates, 80 fF
xmp9   ph1b    drive1t vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58  ; 3/6 um drives 64 pass gates, 80 fF

* The feedback is taken from the phase line itself, so the other phase starts
* only once this one has moved at the ring. The long-channel stages set the
* dead time.
xmn10  back1   ph1b    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=2.6   ad=0.122 as=0.122 pd=1.42 ps=1.42    ; longer, path has two stages fewer
xmp10  back1   ph1b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=2.6   ad=0.244 as=0.244 pd=2.26 ps=2.26    ; longer, path has two stages fewer

* ------------------------------------------------------------------------------
* Phase 2 driver
* ------------------------------------------------------------------------------
xmn11  drive2  start2  vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; taper stage to phase driver
xmp11  drive2  start2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    ; taper stage to phase driver
xmn12  ph2     drive2  vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58    ; 3/6 um drives 64 pass gates, 80 fF
xmp12  ph2     drive2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58  ; 3/6 um drives 64 pass gates, 80 fF

xmn13  delay2  ph2     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1.5   ad=0.122 as=0.122 pd=1.42 ps=1.42    ; long l sets dead time
xmp13  delay2  ph2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=1.5   ad=0.244 as=0.244 pd=2.26 ps=2.26    ; long l sets dead time
xmn14  back2   delay2  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; minimum, drives one nor input
xmp14  back2   delay2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; minimum, drives one nor input

.ends ramp_clock
