* ==============================================================================
* ramp_bias.spice    reference mirror, 5-bit range trim, cascode bias
* ==============================================================================

.subckt ramp_bias iref t0 t1 t2 t3 t4 vbn vbc vbd vdd vss

* ------------------------------------------------------------------------------
* Trim input buffers
* ------------------------------------------------------------------------------
xmpa0  tb0   t0    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmna0  tb0   t0    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, light trim input load
xmpb0  ts0   tb0   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmnb0  ts0   tb0   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, drives one switch gate
xmpa1  tb1   t1    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmna1  tb1   t1    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, light trim input load
xmpb1  ts1   tb1   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmnb1  ts1   tb1   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, drives one switch gate
xmpa2  tb2   t2    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmna2  tb2   t2    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, light trim input load
xmpb2  ts2   tb2   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmnb2  ts2   tb2   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, drives one switch gate
xmpa3  tb3   t3    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmna3  tb3   t3    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, light trim input load
xmpb3  ts3   tb3   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmnb3  ts3   tb3   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, drives one switch gate
xmpa4  tb4   t4    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmna4  tb4   t4    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, light trim input load
xmpb4  ts4   tb4   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  ; 2x nfet width, balanced edges
xmnb4  ts4   tb4   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; minimum, drives one switch gate

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* The cascode gates sit 0.12 V above the mirror gates, so the lower devices
* stay out of the knee and both sides hold the same drain voltage whatever vp
* does.
xrref  iref  ng    vss   sky130_fd_pr__res_high_po  w=0.35  l=11.6  ; 12 kOhm
xmnrc  ng    iref  nr    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58  ps=2.58  m=26  mult=26   ; W/L 16x the lower device, small gate load
xmnr   nr    ng    vss   vss   sky130_fd_pr__nfet_01v8  w=0.5   l=4     ad=0.145   as=0.145   pd=1.58  ps=1.58  m=26  mult=26   ; 52 um2, under 64 for start-up
xmnmc  vp    iref  nm    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58  ps=2.58  m=9   mult=9    ; 9/26 of xmnrc
xmnm   nm    ng    vss   vss   sky130_fd_pr__nfet_01v8  w=0.5   l=4     ad=0.145   as=0.145   pd=1.58  ps=1.58  m=9   mult=9    ; 9/26 of xmnr, 3.46 uA into the trim mirror

* ------------------------------------------------------------------------------
* Trim current cells
* ------------------------------------------------------------------------------
* Every cell is 0.48/2.3 at about 124 nA. The base is 93 cells and bit i is
* 2^(i+1), so t = (93 + 2 code) / 124. The diode is 28 cells, which gives
* the nine-unit replica 1.69 uA a unit at t = 1 and centres the crossings in
* the trim range. The bits deliver into vbn, where their grounded-gate
* switches pin the cell drains near 1.1 V at ss, and xmsp puts the diode's
* drain there too. Only the base drives vbc. Its cells see about 0.35 V at
* 1.62 V and -40 C.
xmpr   dr    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.48  l=2.3   ad=0.1392  as=0.1392  pd=1.54  ps=1.54  m=28  mult=28   ; diode, 3.46 uA
xmsp   vp    vss   dr    vdd   sky130_fd_pr__pfet_01v8  w=3.9   l=0.15  ad=1.131   as=1.131   pd=8.38  ps=8.38                     ; grounded gate, as the bit switches
xmp5   vbc   vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.48  l=2.3   ad=0.1392  as=0.1392  pd=1.54  ps=1.54  m=93  mult=93   ; base, through rcas

xmp0   d0    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.48  l=2.3   ad=0.1392  as=0.1392  pd=1.54  ps=1.54  m=2   mult=2    ; bit 0
xmso0  vbn   tb0   d0    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42                     ; steers the bit into vbn
xmsd0  vss   ts0   d0    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42                     ; dumps the bit to vss
xmp1   d1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.48  l=2.3   ad=0.1392  as=0.1392  pd=1.54  ps=1.54  m=4   mult=4    ; bit 1
xmso1  vbn   tb1   d1    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42                     ; steers the bit into vbn
xmsd1  vss   ts1   d1    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42                     ; dumps the bit to vss
xmp2   d2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.48  l=2.3   ad=0.1392  as=0.1392  pd=1.54  ps=1.54  m=8   mult=8    ; bit 2
xmso2  vbn   tb2   d2    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42                     ; steers the bit into vbn
xmsd2  vss   ts2   d2    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42                     ; dumps the bit to vss
xmp3   d3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.48  l=2.3   ad=0.1392  as=0.1392  pd=1.54  ps=1.54  m=16  mult=16   ; bit 3
xmso3  vbn   tb3   d3    vdd   sky130_fd_pr__pfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98                     ; steers the bit into vbn
xmsd3  vss   ts3   d3    vdd   sky130_fd_pr__pfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98                     ; dumps the bit to vss
xmp4   d4    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.48  l=2.3   ad=0.1392  as=0.1392  pd=1.54  ps=1.54  m=32  mult=32   ; bit 4
xmso4  vbn   tb4   d4    vdd   sky130_fd_pr__pfet_01v8  w=1.4   l=0.15  ad=0.406   as=0.406   pd=3.38  ps=3.38                     ; steers the bit into vbn
xmsd4  vss   ts4   d4    vdd   sky130_fd_pr__pfet_01v8  w=1.4   l=0.15  ad=0.406   as=0.406   pd=3.38  ps=3.38                     ; dumps the bit to vss

* ------------------------------------------------------------------------------
* Unit replica
* ------------------------------------------------------------------------------
* Exact copies of the unit devices. A replica of larger devices at the same
* W/L read 15 % low at ss, and one of stacked units 11 % high at ff.
xmcr   vbn   vbc   xr    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=9   mult=9    ; nine unit cascodes
xmsr   xr    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=9   mult=9    ; nine unit sources

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* The base current alone crosses rcas, so vbc sits about 0.39 V above vbn at
* every code and the unit source drains near 0.37 V. The full-scale step
* kicks vbc and vbn by about 10 mV, and vbc recovers through rcas into vbn
* against some 240 fF of drawn wiring on each. Keep rcas at 34 kOhm and the
* replica at nine units, because with 51 kOhm and six units that recovery
* took about 22 ns and left 0.16 LSB at the 70 ns read of the extracted
* array at ff_1v98_85C. vbd, a tap 33 mV below vbc, sets the fraction
* divider's gate line through a buffer in the array, and loads rcas with a
* gate alone.
xrcasa vbc   vbd   vss   sky130_fd_pr__res_high_po  w=0.35  l=2.0    ; 2.9 kOhm of rcas, 33 mV at tt
xrcasb vbd   vbn   vss   sky130_fd_pr__res_high_po  w=0.35  l=29.68  ; the other 29.8 kOhm

.ends ramp_bias
