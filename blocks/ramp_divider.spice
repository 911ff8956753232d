* ==============================================================================
* ramp_divider.spice    fraction current divider and its gate line buffer
* ==============================================================================

* ------------------------------------------------------------------------------
* Source and divider
* ------------------------------------------------------------------------------
* Eight exact unit sources feed 128 equal devices of I_u / 16 on one source
* node. Identical parallel devices divide exactly, where stacked sources lost
* 5 % to 12 % to body effect. At L = 16 the divider device runs at the unit
* cascode's current density, and with vdiv 33 mV below vbc, xd sits at the
* unit source's drain at tt, and within 30 mV of it at the corners and
* crossings.
.subckt ramp_divider cs2 cs1 cs0 vdiv vbn vdd vss
xms    xd    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=8    mult=8     ; eight unit sources, block scale sigma 1.7 %
xmd2   cs2   vdiv  xd    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=16    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=8    mult=8     ; half, 8 of 128, weight sigma 0.9 % of a unit
xmd1   cs1   vdiv  xd    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=16    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=4    mult=4     ; quarter, 4 of 128
xmd0   cs0   vdiv  xd    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=16    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=2    mult=2     ; eighth, 2 of 128
xmd16  dump  vdiv  xd    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=16    ad=0.1218  as=0.1218  pd=1.42  ps=1.42                     ; sixteenth, dumped until the fine mode
xmdd   dump  vdiv  xd    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=16    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=113  mult=113   ; the remaining 113

* The dump follower carries 7.1 I_u in 14 copies of the steering switch, the
* half cell's current density, so the dumped drains sit at the half cell's
* common source.
xmdf   vdd   vdd   dump  vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=14   mult=14    ; 14 unit switches
.ends ramp_divider

* ------------------------------------------------------------------------------
* Divider gate buffer
* ------------------------------------------------------------------------------
* The 5.6 pF of divider gates get a line of their own, driven by a follower
* of vbd, a tap of the cascode bias. Charged from the bias itself, they took
* the base current for 0.7 us after the supply ramp, and the units' current
* sagged under the first decisions of the search. The feedback input has a
* pin of its own so that a bench can open the loop.
.subckt ramp_divider_buffer in out feedback vbn vdd vss
xmbt   tail  vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=24   mult=24    ; 24 unit sources, 41 uA, slews the line in 0.2 us
xmbi   mir   in    tail  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=20   mult=20    ; input pair, moderate inversion
xmbo   out   feedback tail vss sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=20   mult=20    ; input pair
* lvt mirror: a standard PMOS diode took 1.25 V at ss, 1.62 V, -40 C and left
* the input pair in triode, with 76 mV of offset.
xmbd   mir   mir   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.26  l=1     ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=16   mult=16    ; mirror diode
xmbm   out   mir   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.26  l=1     ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=16   mult=16    ; mirror output
.ends ramp_divider_buffer
