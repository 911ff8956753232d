array_settle: array and bias, one ramp at 20 MHz from index 40
* ==============================================================================
* array_settle.sp    step settling of one ramp at 20 MHz
* ==============================================================================

.include $ROOT/blocks/ramp_array.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* Separate sources for the bias, the array and the bench drivers, so each
* current can be read.
vddb   vddb  0     pwl(0 0 100n {vdd})
vdda   vdda  0     pwl(0 0 100n {vdd})
vddd   vddd  0     pwl(0 0 100n {vdd})
iiref  0     iref  pwl(0 0 100n 10u)
riref  iref  0     100meg

* ------------------------------------------------------------------------------
* Bias at trim code 16
* ------------------------------------------------------------------------------
rt0    t0    0     1k
rt1    t1    0     1k
rt2    t2    0     1k
rt3    t3    0     1k
rt4    t4    vddd  1k
xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vddb  0     ramp_bias

* ------------------------------------------------------------------------------
* Array, fraction code 5, host load
* ------------------------------------------------------------------------------
rf0    f0    vddd  1k
rf1    f1    0     1k
rf2    f2    vddd  1k
xarray outp  outn
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47
+ on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63
+ f0    f1    f2    vbn   vbc   vdda  0     ramp_array
cloadp outp  0     1p
cloadn outn  0     1p

* ------------------------------------------------------------------------------
* Range comparator, pass state
* ------------------------------------------------------------------------------
* Held with enable, sample and strobe low, so only its switches load the outputs.
vrefp  refp  0     pwl(0 0 100n 1.3)
vrefn  refn  0     pwl(0 0 100n 0.3)
rsample sample 0   1k
rstrobe strobe 0   1k
renable enable 0   1k
xcmp   outp  outn  refp  refn  sample strobe enable cmp_out vdda 0 ramp_comparator

* ------------------------------------------------------------------------------
* Code sequence
* ------------------------------------------------------------------------------
* All on from the supply ramp, the full-scale step to all off at 500 ns with two
* cycles to settle, then one step each 50 ns, read 20 ns after each edge. A
* quasi-static copy of the ramp follows from 3900 ns and gives the settled
* levels, because operating points under the hsa compatibility mode fall back
* to gmin stepping. There each level is held 80 ns and read just before the
* next edge. Every read time is a point of the sequence, so the simulator
* lands on it.
vcode  code  0     pwl(0n 64 500n 64 500.1n 0 570n 0 600n 0 600.1n 1 620n 1 650n 1 650.1n 2 670n 2
+ 700n 2 700.1n 3 720n 3 750n 3 750.1n 4 770n 4 800n 4 800.1n 5 820n 5 850n 5 850.1n 6 870n 6
+ 900n 6 900.1n 7 920n 7 950n 7 950.1n 8 970n 8 1000n 8 1000.1n 9 1020n 9 1050n 9 1050.1n 10
+ 1070n 10 1100n 10 1100.1n 11 1120n 11 1150n 11 1150.1n 12 1170n 12 1200n 12 1200.1n 13 1220n 13
+ 1250n 13 1250.1n 14 1270n 14 1300n 14 1300.1n 15 1320n 15 1350n 15 1350.1n 16 1370n 16 1400n 16
+ 1400.1n 17 1420n 17 1450n 17 1450.1n 18 1470n 18 1500n 18 1500.1n 19 1520n 19 1550n 19 1550.1n 20
+ 1570n 20 1600n 20 1600.1n 21 1620n 21 1650n 21 1650.1n 22 1670n 22 1700n 22 1700.1n 23 1720n 23
+ 1750n 23 1750.1n 24 1770n 24 1800n 24 1800.1n 25 1820n 25 1850n 25 1850.1n 26 1870n 26 1900n 26
+ 1900.1n 27 1920n 27 1950n 27 1950.1n 28 1970n 28 2000n 28 2000.1n 29 2020n 29 2050n 29 2050.1n 30
+ 2070n 30 2100n 30 2100.1n 31 2120n 31 2150n 31 2150.1n 32 2170n 32 2200n 32 2200.1n 33 2220n 33
+ 2250n 33 2250.1n 34 2270n 34 2300n 34 2300.1n 35 2320n 35 2350n 35 2350.1n 36 2370n 36 2400n 36
+ 2400.1n 37 2420n 37 2450n 37 2450.1n 38 2470n 38 2500n 38 2500.1n 39 2520n 39 2550n 39 2550.1n 40
+ 2570n 40 2600n 40 2600.1n 41 2620n 41 2650n 41 2650.1n 42 2670n 42 2700n 42 2700.1n 43 2720n 43
+ 2750n 43 2750.1n 44 2770n 44 2800n 44 2800.1n 45 2820n 45 2850n 45 2850.1n 46 2870n 46 2900n 46
+ 2900.1n 47 2920n 47 2950n 47 2950.1n 48 2970n 48 3000n 48 3000.1n 49 3020n 49 3050n 49 3050.1n 50
+ 3070n 50 3100n 50 3100.1n 51 3120n 51 3150n 51 3150.1n 52 3170n 52 3200n 52 3200.1n 53 3220n 53
+ 3250n 53 3250.1n 54 3270n 54 3300n 54 3300.1n 55 3320n 55 3350n 55 3350.1n 56 3370n 56 3400n 56
+ 3400.1n 57 3420n 57 3450n 57 3450.1n 58 3470n 58 3500n 58 3500.1n 59 3520n 59 3550n 59 3550.1n 60
+ 3570n 60 3600n 60 3600.1n 61 3620n 61 3650n 61 3650.1n 62 3670n 62 3700n 62 3700.1n 63 3720n 63
+ 3750n 63 3750.1n 64 3770n 64 3900n 64 3900.1n 0 4100n 0 4100.1n 1 4180n 1 4180.1n 2 4260n 2
+ 4260.1n 3 4340n 3 4340.1n 4 4420n 4 4420.1n 5 4500n 5 4500.1n 6 4580n 6 4580.1n 7 4660n 7
+ 4660.1n 8 4740n 8 4740.1n 9 4820n 9 4820.1n 10 4900n 10 4900.1n 11 4980n 11 4980.1n 12 5060n 12
+ 5060.1n 13 5140n 13 5140.1n 14 5220n 14 5220.1n 15 5300n 15 5300.1n 16 5380n 16 5380.1n 17
+ 5460n 17 5460.1n 18 5540n 18 5540.1n 19 5620n 19 5620.1n 20 5700n 20 5700.1n 21 5780n 21
+ 5780.1n 22 5860n 22 5860.1n 23 5940n 23 5940.1n 24 6020n 24 6020.1n 25 6100n 25 6100.1n 26
+ 6180n 26 6180.1n 27 6260n 27 6260.1n 28 6340n 28 6340.1n 29 6420n 29 6420.1n 30 6500n 30
+ 6500.1n 31 6580n 31 6580.1n 32 6660n 32 6660.1n 33 6740n 33 6740.1n 34 6820n 34 6820.1n 35
+ 6900n 35 6900.1n 36 6980n 36 6980.1n 37 7060n 37 7060.1n 38 7140n 38 7140.1n 39 7220n 39
+ 7220.1n 40 7300n 40 7300.1n 41 7380n 41 7380.1n 42 7460n 42 7460.1n 43 7540n 43 7540.1n 44
+ 7620n 44 7620.1n 45 7700n 45 7700.1n 46 7780n 46 7780.1n 47 7860n 47 7860.1n 48 7940n 48
+ 7940.1n 49 8020n 49 8020.1n 50 8100n 50 8100.1n 51 8180n 51 8180.1n 52 8260n 52 8260.1n 53
+ 8340n 53 8340.1n 54 8420n 54 8420.1n 55 8500n 55 8500.1n 56 8580n 56 8580.1n 57 8660n 57
+ 8660.1n 58 8740n 58 8740.1n 59 8820n 59 8820.1n 60 8900n 60 8900.1n 61 8980n 61 8980.1n 62
+ 9060n 62 9060.1n 63 9140n 63)

* ------------------------------------------------------------------------------
* Cell drivers
* ------------------------------------------------------------------------------
* Cell i sits at ring position (i - 40) mod 64 and its select falls (cell on)
* as code passes it, with the 100 ps edge of code. Each on input sees the
* shift-register output inverter.
bsel0   sel0   0     v = v(vddd) * min(max(24 - v(code) + 1, 0), 1)
xdp0    on0    sel0   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn0    on0    sel0   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel1   sel1   0     v = v(vddd) * min(max(25 - v(code) + 1, 0), 1)
xdp1    on1    sel1   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn1    on1    sel1   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel2   sel2   0     v = v(vddd) * min(max(26 - v(code) + 1, 0), 1)
xdp2    on2    sel2   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn2    on2    sel2   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel3   sel3   0     v = v(vddd) * min(max(27 - v(code) + 1, 0), 1)
xdp3    on3    sel3   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn3    on3    sel3   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel4   sel4   0     v = v(vddd) * min(max(28 - v(code) + 1, 0), 1)
xdp4    on4    sel4   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn4    on4    sel4   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel5   sel5   0     v = v(vddd) * min(max(29 - v(code) + 1, 0), 1)
xdp5    on5    sel5   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn5    on5    sel5   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel6   sel6   0     v = v(vddd) * min(max(30 - v(code) + 1, 0), 1)
xdp6    on6    sel6   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn6    on6    sel6   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel7   sel7   0     v = v(vddd) * min(max(31 - v(code) + 1, 0), 1)
xdp7    on7    sel7   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn7    on7    sel7   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel8   sel8   0     v = v(vddd) * min(max(32 - v(code) + 1, 0), 1)
xdp8    on8    sel8   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn8    on8    sel8   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel9   sel9   0     v = v(vddd) * min(max(33 - v(code) + 1, 0), 1)
xdp9    on9    sel9   vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn9    on9    sel9   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel10  sel10  0     v = v(vddd) * min(max(34 - v(code) + 1, 0), 1)
xdp10   on10   sel10  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn10   on10   sel10  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel11  sel11  0     v = v(vddd) * min(max(35 - v(code) + 1, 0), 1)
xdp11   on11   sel11  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn11   on11   sel11  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel12  sel12  0     v = v(vddd) * min(max(36 - v(code) + 1, 0), 1)
xdp12   on12   sel12  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn12   on12   sel12  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel13  sel13  0     v = v(vddd) * min(max(37 - v(code) + 1, 0), 1)
xdp13   on13   sel13  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn13   on13   sel13  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel14  sel14  0     v = v(vddd) * min(max(38 - v(code) + 1, 0), 1)
xdp14   on14   sel14  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn14   on14   sel14  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel15  sel15  0     v = v(vddd) * min(max(39 - v(code) + 1, 0), 1)
xdp15   on15   sel15  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn15   on15   sel15  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel16  sel16  0     v = v(vddd) * min(max(40 - v(code) + 1, 0), 1)
xdp16   on16   sel16  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn16   on16   sel16  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel17  sel17  0     v = v(vddd) * min(max(41 - v(code) + 1, 0), 1)
xdp17   on17   sel17  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn17   on17   sel17  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel18  sel18  0     v = v(vddd) * min(max(42 - v(code) + 1, 0), 1)
xdp18   on18   sel18  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn18   on18   sel18  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel19  sel19  0     v = v(vddd) * min(max(43 - v(code) + 1, 0), 1)
xdp19   on19   sel19  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn19   on19   sel19  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel20  sel20  0     v = v(vddd) * min(max(44 - v(code) + 1, 0), 1)
xdp20   on20   sel20  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn20   on20   sel20  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel21  sel21  0     v = v(vddd) * min(max(45 - v(code) + 1, 0), 1)
xdp21   on21   sel21  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn21   on21   sel21  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel22  sel22  0     v = v(vddd) * min(max(46 - v(code) + 1, 0), 1)
xdp22   on22   sel22  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn22   on22   sel22  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel23  sel23  0     v = v(vddd) * min(max(47 - v(code) + 1, 0), 1)
xdp23   on23   sel23  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn23   on23   sel23  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel24  sel24  0     v = v(vddd) * min(max(48 - v(code) + 1, 0), 1)
xdp24   on24   sel24  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn24   on24   sel24  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel25  sel25  0     v = v(vddd) * min(max(49 - v(code) + 1, 0), 1)
xdp25   on25   sel25  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn25   on25   sel25  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel26  sel26  0     v = v(vddd) * min(max(50 - v(code) + 1, 0), 1)
xdp26   on26   sel26  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn26   on26   sel26  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel27  sel27  0     v = v(vddd) * min(max(51 - v(code) + 1, 0), 1)
xdp27   on27   sel27  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn27   on27   sel27  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel28  sel28  0     v = v(vddd) * min(max(52 - v(code) + 1, 0), 1)
xdp28   on28   sel28  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn28   on28   sel28  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel29  sel29  0     v = v(vddd) * min(max(53 - v(code) + 1, 0), 1)
xdp29   on29   sel29  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn29   on29   sel29  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel30  sel30  0     v = v(vddd) * min(max(54 - v(code) + 1, 0), 1)
xdp30   on30   sel30  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn30   on30   sel30  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel31  sel31  0     v = v(vddd) * min(max(55 - v(code) + 1, 0), 1)
xdp31   on31   sel31  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn31   on31   sel31  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel32  sel32  0     v = v(vddd) * min(max(56 - v(code) + 1, 0), 1)
xdp32   on32   sel32  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn32   on32   sel32  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel33  sel33  0     v = v(vddd) * min(max(57 - v(code) + 1, 0), 1)
xdp33   on33   sel33  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn33   on33   sel33  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel34  sel34  0     v = v(vddd) * min(max(58 - v(code) + 1, 0), 1)
xdp34   on34   sel34  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn34   on34   sel34  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel35  sel35  0     v = v(vddd) * min(max(59 - v(code) + 1, 0), 1)
xdp35   on35   sel35  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn35   on35   sel35  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel36  sel36  0     v = v(vddd) * min(max(60 - v(code) + 1, 0), 1)
xdp36   on36   sel36  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn36   on36   sel36  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel37  sel37  0     v = v(vddd) * min(max(61 - v(code) + 1, 0), 1)
xdp37   on37   sel37  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn37   on37   sel37  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel38  sel38  0     v = v(vddd) * min(max(62 - v(code) + 1, 0), 1)
xdp38   on38   sel38  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn38   on38   sel38  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel39  sel39  0     v = v(vddd) * min(max(63 - v(code) + 1, 0), 1)
xdp39   on39   sel39  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn39   on39   sel39  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel40  sel40  0     v = v(vddd) * min(max(0 - v(code) + 1, 0), 1)
xdp40   on40   sel40  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn40   on40   sel40  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel41  sel41  0     v = v(vddd) * min(max(1 - v(code) + 1, 0), 1)
xdp41   on41   sel41  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn41   on41   sel41  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel42  sel42  0     v = v(vddd) * min(max(2 - v(code) + 1, 0), 1)
xdp42   on42   sel42  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn42   on42   sel42  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel43  sel43  0     v = v(vddd) * min(max(3 - v(code) + 1, 0), 1)
xdp43   on43   sel43  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn43   on43   sel43  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel44  sel44  0     v = v(vddd) * min(max(4 - v(code) + 1, 0), 1)
xdp44   on44   sel44  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn44   on44   sel44  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel45  sel45  0     v = v(vddd) * min(max(5 - v(code) + 1, 0), 1)
xdp45   on45   sel45  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn45   on45   sel45  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel46  sel46  0     v = v(vddd) * min(max(6 - v(code) + 1, 0), 1)
xdp46   on46   sel46  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn46   on46   sel46  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel47  sel47  0     v = v(vddd) * min(max(7 - v(code) + 1, 0), 1)
xdp47   on47   sel47  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn47   on47   sel47  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel48  sel48  0     v = v(vddd) * min(max(8 - v(code) + 1, 0), 1)
xdp48   on48   sel48  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn48   on48   sel48  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel49  sel49  0     v = v(vddd) * min(max(9 - v(code) + 1, 0), 1)
xdp49   on49   sel49  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn49   on49   sel49  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel50  sel50  0     v = v(vddd) * min(max(10 - v(code) + 1, 0), 1)
xdp50   on50   sel50  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn50   on50   sel50  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel51  sel51  0     v = v(vddd) * min(max(11 - v(code) + 1, 0), 1)
xdp51   on51   sel51  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn51   on51   sel51  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel52  sel52  0     v = v(vddd) * min(max(12 - v(code) + 1, 0), 1)
xdp52   on52   sel52  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn52   on52   sel52  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel53  sel53  0     v = v(vddd) * min(max(13 - v(code) + 1, 0), 1)
xdp53   on53   sel53  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn53   on53   sel53  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel54  sel54  0     v = v(vddd) * min(max(14 - v(code) + 1, 0), 1)
xdp54   on54   sel54  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn54   on54   sel54  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel55  sel55  0     v = v(vddd) * min(max(15 - v(code) + 1, 0), 1)
xdp55   on55   sel55  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn55   on55   sel55  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel56  sel56  0     v = v(vddd) * min(max(16 - v(code) + 1, 0), 1)
xdp56   on56   sel56  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn56   on56   sel56  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel57  sel57  0     v = v(vddd) * min(max(17 - v(code) + 1, 0), 1)
xdp57   on57   sel57  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn57   on57   sel57  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel58  sel58  0     v = v(vddd) * min(max(18 - v(code) + 1, 0), 1)
xdp58   on58   sel58  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn58   on58   sel58  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel59  sel59  0     v = v(vddd) * min(max(19 - v(code) + 1, 0), 1)
xdp59   on59   sel59  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn59   on59   sel59  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel60  sel60  0     v = v(vddd) * min(max(20 - v(code) + 1, 0), 1)
xdp60   on60   sel60  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn60   on60   sel60  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel61  sel61  0     v = v(vddd) * min(max(21 - v(code) + 1, 0), 1)
xdp61   on61   sel61  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn61   on61   sel61  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel62  sel62  0     v = v(vddd) * min(max(22 - v(code) + 1, 0), 1)
xdp62   on62   sel62  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn62   on62   sel62  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel63  sel63  0     v = v(vddd) * min(max(23 - v(code) + 1, 0), 1)
xdp63   on63   sel63  vddd  vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn63   on63   sel63  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

.option method=gear klu
.save v(outp) v(outn) v(vddb) i(vddb) i(vdda)

.control
set noaskquit

* ------------------------------------------------------------------------------
* Ramp and settled levels
* ------------------------------------------------------------------------------
tran 1n 9140n 0 20n
let vd = v(outp) - v(outn)
meas tran supply_v find v(vddb) at=499n
meas tran bias_a avg i(vddb) from=300n to=499n
meas tran array_a avg i(vdda) from=300n to=499n
meas tran hold_v find vd at=500n

let ramp = vector(65)
let k = 0
while k < 65
  let when = 570e-9 + 50e-9 * k
  meas tran level_v find vd at=$&when
  let ramp[k] = level_v
  let level_v = 1000
  let k = k + 1
end

let settled = vector(65)
let k = 0
while k < 64
  let when = 4100e-9 + 80e-9 * k
  meas tran level_v find vd at=$&when
  let settled[k] = level_v
  let level_v = 1000
  let k = k + 1
end
meas tran level_v find vd at=3900n
let settled[64] = level_v

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let fs = settled[64] - settled[0]
let lsb = fs / 64
let error = abs(ramp - settled) / lsb
let settle_error = maximum(error)
let full_scale_error = error[0]
let hold_error = abs(hold_v - settled[64]) / lsb
let bias_power = (-bias_a + 10e-6) * supply_v * 1e3
let array_current = -array_a * 1e6
echo "full_scale_v = $&fs"
echo "array_current_ua = $&array_current"
echo "bias_power_mw = $&bias_power"
echo "hold_error_lsb = $&hold_error"
echo "full_scale_step_error_lsb = $&full_scale_error"
echo "settle_error_lsb = $&settle_error"
.endc

.end
