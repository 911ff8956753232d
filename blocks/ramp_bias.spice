* ==============================================================================
* ramp_bias.spice    reference mirror, 5-bit range trim, cascode bias
* ==============================================================================

.subckt ramp_bias iref t0 t1 t2 t3 t4 vbn vbc vdd vss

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
xmnr   iref  iref  vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=4   ; gm/ID 9, IREF node 0.72 V to 0.82 V
xmnm   vp    iref  vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=2   ; 5 uA into the trim mirror
* The diode is 60 trim cells, so code 16 gives 6 units of current to the
* replica, 1.707 uA a unit before mirror errors.
xmpr   vp    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=60  ; gm/ID 15, small gate load

* ------------------------------------------------------------------------------
* Trim current cells
* ------------------------------------------------------------------------------
* The base is 93 cells and bit i is 2^(i+1) cells, so t = (93 + 2 code) / 124.
* Off bits are dumped to vss to keep every cell in saturation.
xmp5   db    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=93  ; 93 base cells, same as diode cell
xmsb   vbc   vss   db    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; always on, matches the bit switches

xmp0   d0    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=2   ; bit 0, 2 cells
xmso0  vbc   tb0   d0    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, steers bit into vbc
xmsd0  vss   ts0   d0    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, dumps off bit to vss
xmp1   d1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=4   ; bit 1, 4 cells
xmso1  vbc   tb1   d1    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, steers bit into vbc
xmsd1  vss   ts1   d1    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, dumps off bit to vss
xmp2   d2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=8   ; bit 2, 8 cells
xmso2  vbc   tb2   d2    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, steers bit into vbc
xmsd2  vss   ts2   d2    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, dumps off bit to vss
xmp3   d3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=16  ; bit 3, 16 cells
xmso3  vbc   tb3   d3    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, steers bit into vbc
xmsd3  vss   ts3   d3    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, dumps off bit to vss
xmp4   d4    vp    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=32  ; bit 4, 32 cells
xmso4  vbc   tb4   d4    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, steers bit into vbc
xmsd4  vss   ts4   d4    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42        ; minimum, dumps off bit to vss

* ------------------------------------------------------------------------------
* Cascode bias and unit replica
* ------------------------------------------------------------------------------
* The trim current drops about 0.4 V across rcas, which sets vbc and so the
* drain voltage of every unit source, without a branch of its own.
xrcas  vbc   vbn   vss   sky130_fd_pr__res_high_po  w=0.35  l=36  ; 37 kOhm, unit source drains near 0.37 V
xmcr   vbn   vbc   xr    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=6   ; unit cascode
xmsr   xr    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=6   ; six unit sources, gm about 72 uS

.ends ramp_bias
