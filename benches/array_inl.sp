array_inl: end-point INL of the array at both trim ends
* ==============================================================================
* array_inl.sp    end-point INL of four ramps, nominal devices
* ==============================================================================

.include $ROOT/blocks/ramp_array.spice
.include $ROOT/blocks/ramp_bias.spice
.include $ROOT/blocks/ramp_load.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd    vdd   0     pwl(0 0 100n {vdd})
iiref  0     iref  pwl(0 0 100n 10u)
riref  iref  0     100meg

* ------------------------------------------------------------------------------
* Bias at trim code trim_code
* ------------------------------------------------------------------------------
* The run sets trim_code to each end of the trim in turn, because the unit's
* cascode and source have their least headroom there.
.param trim_code=0
.param trim_b4={floor(trim_code / 16)}
.param trim_b3={floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param trim_b2={floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_b1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_b0={trim_code - 2 * floor(trim_code / 2)}
vt0    ts0   0     pwl(0 0 100n {vdd * trim_b0})
vt1    ts1   0     pwl(0 0 100n {vdd * trim_b1})
vt2    ts2   0     pwl(0 0 100n {vdd * trim_b2})
vt3    ts3   0     pwl(0 0 100n {vdd * trim_b3})
vt4    ts4   0     pwl(0 0 100n {vdd * trim_b4})
rt0    t0    ts0   1k
rt1    t1    ts1   1k
rt2    t2    ts2   1k
rt3    t3    ts3   1k
rt4    t4    ts4   1k
xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vbd   vdd   0     ramp_bias

* ------------------------------------------------------------------------------
* Array, fraction code 5, host load
* ------------------------------------------------------------------------------
rf0    f0    vdd   1k
rf1    f1    0     1k
rf2    f2    vdd   1k
xarray outp outn on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 f0 f1 f2 vbn vbc vbd vdd 0 ramp_array
xload  outp  outn  vdd   0     ramp_load
cloadp outp  0     1p
cloadn outn  0     1p

* ------------------------------------------------------------------------------
* Code sequence
* ------------------------------------------------------------------------------
* Quasi-static ramp, because operating points under the hsa compatibility mode
* fall back to gmin stepping at nearly every point. Each level is held 80 ns
* (13 tau of the 1 pF loads) and read just before the next edge. Doubling the
* hold moved the INL of index 40 by 9e-4 LSB at tt_1v80_27C and by 2e-3 LSB at
* ss_1v62_m40C (schematic). The sequence starts 900 ns after the supply ramp,
* because a first level read at 300 ns still held the bias's start-up, which
* the bias bench covers, and the extracted array read it as 0.11 LSB of INL at
* ss, 1.62 V, -40 C with low resistors.
vcode  code  0     pwl(0n 0 400n 0 400.1n 1 480n 1 480.1n 2 560n 2 560.1n 3 640n 3 640.1n 4 720n 4
+ 720.1n 5 800n 5 800.1n 6 880n 6 880.1n 7 960n 7 960.1n 8 1040n 8 1040.1n 9 1120n 9 1120.1n 10
+ 1200n 10 1200.1n 11 1280n 11 1280.1n 12 1360n 12 1360.1n 13 1440n 13 1440.1n 14 1520n 14
+ 1520.1n 15 1600n 15 1600.1n 16 1680n 16 1680.1n 17 1760n 17 1760.1n 18 1840n 18 1840.1n 19
+ 1920n 19 1920.1n 20 2000n 20 2000.1n 21 2080n 21 2080.1n 22 2160n 22 2160.1n 23 2240n 23
+ 2240.1n 24 2320n 24 2320.1n 25 2400n 25 2400.1n 26 2480n 26 2480.1n 27 2560n 27 2560.1n 28
+ 2640n 28 2640.1n 29 2720n 29 2720.1n 30 2800n 30 2800.1n 31 2880n 31 2880.1n 32 2960n 32
+ 2960.1n 33 3040n 33 3040.1n 34 3120n 34 3120.1n 35 3200n 35 3200.1n 36 3280n 36 3280.1n 37
+ 3360n 37 3360.1n 38 3440n 38 3440.1n 39 3520n 39 3520.1n 40 3600n 40 3600.1n 41 3680n 41
+ 3680.1n 42 3760n 42 3760.1n 43 3840n 43 3840.1n 44 3920n 44 3920.1n 45 4000n 45 4000.1n 46
+ 4080n 46 4080.1n 47 4160n 47 4160.1n 48 4240n 48 4240.1n 49 4320n 49 4320.1n 50 4400n 50
+ 4400.1n 51 4480n 51 4480.1n 52 4560n 52 4560.1n 53 4640n 53 4640.1n 54 4720n 54 4720.1n 55
+ 4800n 55 4800.1n 56 4880n 56 4880.1n 57 4960n 57 4960.1n 58 5040n 58 5040.1n 59 5120n 59
+ 5120.1n 60 5200n 60 5200.1n 61 5280n 61 5280.1n 62 5360n 62 5360.1n 63 5440n 63 5440.1n 64
+ 5520n 64) td=600n
vindex index 0     0

* ------------------------------------------------------------------------------
* Cell drivers
* ------------------------------------------------------------------------------
* Each on input sees the shift-register output inverter. Cell i sits at ring
* position (i - index) mod 64 and turns on as code passes it, with a 100 ps
* edge.
bsel0   sel0   0     v = v(vdd) * min(max(0 - v(index) + 64 * (v(index) > 0.5) - v(code) + 1, 0), 1)
xdp0    on0    sel0   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn0    on0    sel0   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel1   sel1   0     v = v(vdd) * min(max(1 - v(index) + 64 * (v(index) > 1.5) - v(code) + 1, 0), 1)
xdp1    on1    sel1   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn1    on1    sel1   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel2   sel2   0     v = v(vdd) * min(max(2 - v(index) + 64 * (v(index) > 2.5) - v(code) + 1, 0), 1)
xdp2    on2    sel2   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn2    on2    sel2   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel3   sel3   0     v = v(vdd) * min(max(3 - v(index) + 64 * (v(index) > 3.5) - v(code) + 1, 0), 1)
xdp3    on3    sel3   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn3    on3    sel3   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel4   sel4   0     v = v(vdd) * min(max(4 - v(index) + 64 * (v(index) > 4.5) - v(code) + 1, 0), 1)
xdp4    on4    sel4   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn4    on4    sel4   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel5   sel5   0     v = v(vdd) * min(max(5 - v(index) + 64 * (v(index) > 5.5) - v(code) + 1, 0), 1)
xdp5    on5    sel5   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn5    on5    sel5   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel6   sel6   0     v = v(vdd) * min(max(6 - v(index) + 64 * (v(index) > 6.5) - v(code) + 1, 0), 1)
xdp6    on6    sel6   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn6    on6    sel6   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel7   sel7   0     v = v(vdd) * min(max(7 - v(index) + 64 * (v(index) > 7.5) - v(code) + 1, 0), 1)
xdp7    on7    sel7   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn7    on7    sel7   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel8   sel8   0     v = v(vdd) * min(max(8 - v(index) + 64 * (v(index) > 8.5) - v(code) + 1, 0), 1)
xdp8    on8    sel8   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn8    on8    sel8   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel9   sel9   0     v = v(vdd) * min(max(9 - v(index) + 64 * (v(index) > 9.5) - v(code) + 1, 0), 1)
xdp9    on9    sel9   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn9    on9    sel9   0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel10  sel10  0     v = v(vdd) * min(max(10 - v(index) + 64 * (v(index) > 10.5) - v(code) + 1, 0), 1)
xdp10   on10   sel10  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn10   on10   sel10  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel11  sel11  0     v = v(vdd) * min(max(11 - v(index) + 64 * (v(index) > 11.5) - v(code) + 1, 0), 1)
xdp11   on11   sel11  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn11   on11   sel11  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel12  sel12  0     v = v(vdd) * min(max(12 - v(index) + 64 * (v(index) > 12.5) - v(code) + 1, 0), 1)
xdp12   on12   sel12  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn12   on12   sel12  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel13  sel13  0     v = v(vdd) * min(max(13 - v(index) + 64 * (v(index) > 13.5) - v(code) + 1, 0), 1)
xdp13   on13   sel13  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn13   on13   sel13  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel14  sel14  0     v = v(vdd) * min(max(14 - v(index) + 64 * (v(index) > 14.5) - v(code) + 1, 0), 1)
xdp14   on14   sel14  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn14   on14   sel14  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel15  sel15  0     v = v(vdd) * min(max(15 - v(index) + 64 * (v(index) > 15.5) - v(code) + 1, 0), 1)
xdp15   on15   sel15  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn15   on15   sel15  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel16  sel16  0     v = v(vdd) * min(max(16 - v(index) + 64 * (v(index) > 16.5) - v(code) + 1, 0), 1)
xdp16   on16   sel16  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn16   on16   sel16  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel17  sel17  0     v = v(vdd) * min(max(17 - v(index) + 64 * (v(index) > 17.5) - v(code) + 1, 0), 1)
xdp17   on17   sel17  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn17   on17   sel17  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel18  sel18  0     v = v(vdd) * min(max(18 - v(index) + 64 * (v(index) > 18.5) - v(code) + 1, 0), 1)
xdp18   on18   sel18  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn18   on18   sel18  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel19  sel19  0     v = v(vdd) * min(max(19 - v(index) + 64 * (v(index) > 19.5) - v(code) + 1, 0), 1)
xdp19   on19   sel19  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn19   on19   sel19  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel20  sel20  0     v = v(vdd) * min(max(20 - v(index) + 64 * (v(index) > 20.5) - v(code) + 1, 0), 1)
xdp20   on20   sel20  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn20   on20   sel20  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel21  sel21  0     v = v(vdd) * min(max(21 - v(index) + 64 * (v(index) > 21.5) - v(code) + 1, 0), 1)
xdp21   on21   sel21  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn21   on21   sel21  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel22  sel22  0     v = v(vdd) * min(max(22 - v(index) + 64 * (v(index) > 22.5) - v(code) + 1, 0), 1)
xdp22   on22   sel22  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn22   on22   sel22  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel23  sel23  0     v = v(vdd) * min(max(23 - v(index) + 64 * (v(index) > 23.5) - v(code) + 1, 0), 1)
xdp23   on23   sel23  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn23   on23   sel23  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel24  sel24  0     v = v(vdd) * min(max(24 - v(index) + 64 * (v(index) > 24.5) - v(code) + 1, 0), 1)
xdp24   on24   sel24  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn24   on24   sel24  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel25  sel25  0     v = v(vdd) * min(max(25 - v(index) + 64 * (v(index) > 25.5) - v(code) + 1, 0), 1)
xdp25   on25   sel25  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn25   on25   sel25  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel26  sel26  0     v = v(vdd) * min(max(26 - v(index) + 64 * (v(index) > 26.5) - v(code) + 1, 0), 1)
xdp26   on26   sel26  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn26   on26   sel26  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel27  sel27  0     v = v(vdd) * min(max(27 - v(index) + 64 * (v(index) > 27.5) - v(code) + 1, 0), 1)
xdp27   on27   sel27  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn27   on27   sel27  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel28  sel28  0     v = v(vdd) * min(max(28 - v(index) + 64 * (v(index) > 28.5) - v(code) + 1, 0), 1)
xdp28   on28   sel28  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn28   on28   sel28  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel29  sel29  0     v = v(vdd) * min(max(29 - v(index) + 64 * (v(index) > 29.5) - v(code) + 1, 0), 1)
xdp29   on29   sel29  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn29   on29   sel29  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel30  sel30  0     v = v(vdd) * min(max(30 - v(index) + 64 * (v(index) > 30.5) - v(code) + 1, 0), 1)
xdp30   on30   sel30  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn30   on30   sel30  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel31  sel31  0     v = v(vdd) * min(max(31 - v(index) + 64 * (v(index) > 31.5) - v(code) + 1, 0), 1)
xdp31   on31   sel31  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn31   on31   sel31  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel32  sel32  0     v = v(vdd) * min(max(32 - v(index) + 64 * (v(index) > 32.5) - v(code) + 1, 0), 1)
xdp32   on32   sel32  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn32   on32   sel32  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel33  sel33  0     v = v(vdd) * min(max(33 - v(index) + 64 * (v(index) > 33.5) - v(code) + 1, 0), 1)
xdp33   on33   sel33  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn33   on33   sel33  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel34  sel34  0     v = v(vdd) * min(max(34 - v(index) + 64 * (v(index) > 34.5) - v(code) + 1, 0), 1)
xdp34   on34   sel34  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn34   on34   sel34  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel35  sel35  0     v = v(vdd) * min(max(35 - v(index) + 64 * (v(index) > 35.5) - v(code) + 1, 0), 1)
xdp35   on35   sel35  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn35   on35   sel35  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel36  sel36  0     v = v(vdd) * min(max(36 - v(index) + 64 * (v(index) > 36.5) - v(code) + 1, 0), 1)
xdp36   on36   sel36  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn36   on36   sel36  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel37  sel37  0     v = v(vdd) * min(max(37 - v(index) + 64 * (v(index) > 37.5) - v(code) + 1, 0), 1)
xdp37   on37   sel37  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn37   on37   sel37  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel38  sel38  0     v = v(vdd) * min(max(38 - v(index) + 64 * (v(index) > 38.5) - v(code) + 1, 0), 1)
xdp38   on38   sel38  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn38   on38   sel38  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel39  sel39  0     v = v(vdd) * min(max(39 - v(index) + 64 * (v(index) > 39.5) - v(code) + 1, 0), 1)
xdp39   on39   sel39  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn39   on39   sel39  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel40  sel40  0     v = v(vdd) * min(max(40 - v(index) + 64 * (v(index) > 40.5) - v(code) + 1, 0), 1)
xdp40   on40   sel40  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn40   on40   sel40  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel41  sel41  0     v = v(vdd) * min(max(41 - v(index) + 64 * (v(index) > 41.5) - v(code) + 1, 0), 1)
xdp41   on41   sel41  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn41   on41   sel41  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel42  sel42  0     v = v(vdd) * min(max(42 - v(index) + 64 * (v(index) > 42.5) - v(code) + 1, 0), 1)
xdp42   on42   sel42  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn42   on42   sel42  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel43  sel43  0     v = v(vdd) * min(max(43 - v(index) + 64 * (v(index) > 43.5) - v(code) + 1, 0), 1)
xdp43   on43   sel43  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn43   on43   sel43  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel44  sel44  0     v = v(vdd) * min(max(44 - v(index) + 64 * (v(index) > 44.5) - v(code) + 1, 0), 1)
xdp44   on44   sel44  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn44   on44   sel44  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel45  sel45  0     v = v(vdd) * min(max(45 - v(index) + 64 * (v(index) > 45.5) - v(code) + 1, 0), 1)
xdp45   on45   sel45  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn45   on45   sel45  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel46  sel46  0     v = v(vdd) * min(max(46 - v(index) + 64 * (v(index) > 46.5) - v(code) + 1, 0), 1)
xdp46   on46   sel46  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn46   on46   sel46  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel47  sel47  0     v = v(vdd) * min(max(47 - v(index) + 64 * (v(index) > 47.5) - v(code) + 1, 0), 1)
xdp47   on47   sel47  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn47   on47   sel47  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel48  sel48  0     v = v(vdd) * min(max(48 - v(index) + 64 * (v(index) > 48.5) - v(code) + 1, 0), 1)
xdp48   on48   sel48  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn48   on48   sel48  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel49  sel49  0     v = v(vdd) * min(max(49 - v(index) + 64 * (v(index) > 49.5) - v(code) + 1, 0), 1)
xdp49   on49   sel49  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn49   on49   sel49  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel50  sel50  0     v = v(vdd) * min(max(50 - v(index) + 64 * (v(index) > 50.5) - v(code) + 1, 0), 1)
xdp50   on50   sel50  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn50   on50   sel50  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel51  sel51  0     v = v(vdd) * min(max(51 - v(index) + 64 * (v(index) > 51.5) - v(code) + 1, 0), 1)
xdp51   on51   sel51  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn51   on51   sel51  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel52  sel52  0     v = v(vdd) * min(max(52 - v(index) + 64 * (v(index) > 52.5) - v(code) + 1, 0), 1)
xdp52   on52   sel52  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn52   on52   sel52  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel53  sel53  0     v = v(vdd) * min(max(53 - v(index) + 64 * (v(index) > 53.5) - v(code) + 1, 0), 1)
xdp53   on53   sel53  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn53   on53   sel53  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel54  sel54  0     v = v(vdd) * min(max(54 - v(index) + 64 * (v(index) > 54.5) - v(code) + 1, 0), 1)
xdp54   on54   sel54  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn54   on54   sel54  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel55  sel55  0     v = v(vdd) * min(max(55 - v(index) + 64 * (v(index) > 55.5) - v(code) + 1, 0), 1)
xdp55   on55   sel55  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn55   on55   sel55  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel56  sel56  0     v = v(vdd) * min(max(56 - v(index) + 64 * (v(index) > 56.5) - v(code) + 1, 0), 1)
xdp56   on56   sel56  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn56   on56   sel56  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel57  sel57  0     v = v(vdd) * min(max(57 - v(index) + 64 * (v(index) > 57.5) - v(code) + 1, 0), 1)
xdp57   on57   sel57  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn57   on57   sel57  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel58  sel58  0     v = v(vdd) * min(max(58 - v(index) + 64 * (v(index) > 58.5) - v(code) + 1, 0), 1)
xdp58   on58   sel58  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn58   on58   sel58  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel59  sel59  0     v = v(vdd) * min(max(59 - v(index) + 64 * (v(index) > 59.5) - v(code) + 1, 0), 1)
xdp59   on59   sel59  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn59   on59   sel59  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel60  sel60  0     v = v(vdd) * min(max(60 - v(index) + 64 * (v(index) > 60.5) - v(code) + 1, 0), 1)
xdp60   on60   sel60  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn60   on60   sel60  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel61  sel61  0     v = v(vdd) * min(max(61 - v(index) + 64 * (v(index) > 61.5) - v(code) + 1, 0), 1)
xdp61   on61   sel61  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn61   on61   sel61  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel62  sel62  0     v = v(vdd) * min(max(62 - v(index) + 64 * (v(index) > 62.5) - v(code) + 1, 0), 1)
xdp62   on62   sel62  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn62   on62   sel62  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
bsel63  sel63  0     v = v(vdd) * min(max(63 - v(index) + 64 * (v(index) > 63.5) - v(code) + 1, 0), 1)
xdp63   on63   sel63  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdn63   on63   sel63  0     0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Gear with a 20 ns step limit. A limit of 40 ns or more left up to 6e-3 LSB
* of integration error in the levels at tt_1v80_27C (schematic).
.option method=gear klu
.save v(outp) v(outn) i(vdd)

.control
set noaskquit
set inl_max = 0
set fs_min = 10
set fs_max = 0

* ------------------------------------------------------------------------------
* Ramps at both trim ends
* ------------------------------------------------------------------------------
* Index 0 fills without a wrap and index 40 wraps past unit 63. With nominal
* devices and capacitance-only extraction the settled levels do not depend on
* the index: with both index points at both codes, the INL differed by at most
* 0.0004 LSB between them, and index 0 at code 0 was the worst at all three
* corners (signoff sim, extracted array). So code 0 runs at index 0 and code
* 31 at index 40, which halves the bench.
foreach code 0 31
  alterparam trim_code = $code
  reset
  if $code = 0
    set index = 0
  else
    set index = 40
  end
  alter vindex $index
  tran 1n 6140n 0 20n
  let vd = v(outp) - v(outn)
  let level = vector(65)
  let k = 0
  while k < 65
    let when = 1000e-9 + 80e-9 * k
    meas tran level_v find vd at=$&when
    let level[k] = level_v
    let level_v = 1000
    let k = k + 1
  end
  let fs = level[64] - level[0]
  let lsb = fs / 64
  let line = level[0] + lsb * vector(65)
  let inl = abs(level - line) / lsb
  let inl_ramp = maximum(inl)
  if $code = 0
    echo "inl_code0_lsb_index$index = $&inl_ramp"
  else
    echo "inl_code31_lsb_index$index = $&inl_ramp"
  end
  if inl_ramp > $inl_max
    set inl_max = "$&inl_ramp"
  end
  if fs < $fs_min
    set fs_min = "$&fs"
  end
  if fs > $fs_max
    set fs_max = "$&fs"
  end
  meas tran supply_a find i(vdd) at=6120n
  let supply_ua = -supply_a * 1e6
  set supply_all_on = "$&supply_ua"
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "full_scale_min_v = $fs_min"
echo "full_scale_max_v = $fs_max"
echo "supply_all_on_code31_ua = $supply_all_on"
echo "inl_max_lsb = $inl_max"
.endc

.end
