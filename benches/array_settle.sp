array_settle: array and bias, one ramp at 20 MHz from index 40 at both trim ends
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
* Bias at trim code trim_code
* ------------------------------------------------------------------------------
* The run sets trim_code to each end of the trim in turn, because the unit's
* cascode and source have their least headroom there. In the search's last
* decision the code is one lower (trial_code), as when the confirmation fails
* and the shown code is raised by one.
.param trim_code=0
.param trim_b4={floor(trim_code / 16)}
.param trim_b3={floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param trim_b2={floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_b1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_b0={trim_code - 2 * floor(trim_code / 2)}
.param trial_code={max(trim_code - 1, 0)}
.param trial_b4={floor(trial_code / 16)}
.param trial_b3={floor(trial_code / 8) - 2 * floor(trial_code / 16)}
.param trial_b2={floor(trial_code / 4) - 2 * floor(trial_code / 8)}
.param trial_b1={floor(trial_code / 2) - 2 * floor(trial_code / 4)}
.param trial_b0={trial_code - 2 * floor(trial_code / 2)}
vt0    ts0   0     pwl(0 0 100n {vdd * trim_b0} {again+75n} {vdd * trim_b0} {again+75n+edge} {vdd * trial_b0}
+ {again+225n} {vdd * trial_b0} {again+225n+edge} {vdd * trim_b0})
vt1    ts1   0     pwl(0 0 100n {vdd * trim_b1} {again+75n} {vdd * trim_b1} {again+75n+edge} {vdd * trial_b1}
+ {again+225n} {vdd * trial_b1} {again+225n+edge} {vdd * trim_b1})
vt2    ts2   0     pwl(0 0 100n {vdd * trim_b2} {again+75n} {vdd * trim_b2} {again+75n+edge} {vdd * trial_b2}
+ {again+225n} {vdd * trial_b2} {again+225n+edge} {vdd * trim_b2})
vt3    ts3   0     pwl(0 0 100n {vdd * trim_b3} {again+75n} {vdd * trim_b3} {again+75n+edge} {vdd * trial_b3}
+ {again+225n} {vdd * trial_b3} {again+225n+edge} {vdd * trim_b3})
vt4    ts4   0     pwl(0 0 100n {vdd * trim_b4} {again+75n} {vdd * trim_b4} {again+75n+edge} {vdd * trial_b4}
+ {again+225n} {vdd * trial_b4} {again+225n+edge} {vdd * trim_b4})
rt0    t0    ts0   1k
rt1    t1    ts1   1k
rt2    t2    ts2   1k
rt3    t3    ts3   1k
rt4    t4    ts4   1k
xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vbd   vddb  0     ramp_bias

* ------------------------------------------------------------------------------
* Array, fraction code 5, host load
* ------------------------------------------------------------------------------
* The array stands on one line, so that signoff can rename the probe of unit
* 40 (xarray.xu40.cs) to the flat name of the extracted array.
rf0    f0    vddd  1k
rf1    f1    0     1k
rf2    f2    vddd  1k
xarray outp outn on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 f0 f1 f2 vbn vbc vbd vdda 0 ramp_array
xload  outp  outn  vdda  0     ramp_load
cloadp outp  0     1p
cloadn outn  0     1p

* ------------------------------------------------------------------------------
* Range comparator, pass state
* ------------------------------------------------------------------------------
* Held with sample and strobe low. enable is high only in the search's last
* decision ahead of the shown code (see the code sequence), and otherwise only
* the comparator's open switches load the outputs.
vrefp  refp  0     pwl(0 0 100n 1.3)
vrefn  refn  0     pwl(0 0 100n 0.3)
rsample sample 0   1k
rstrobe strobe 0   1k
venable enables 0  pwl(0 0 {again+75n} 0 {again+75n+edge} {vdd} {again+225n} {vdd} {again+225n+edge} 0)
renable enables enable 1k
xcmp   outp  outn  refp  refn  sample strobe enable cmp_out vdda 0 ramp_comparator

* ------------------------------------------------------------------------------
* Code sequence
* ------------------------------------------------------------------------------
* All on from the supply ramp, the full-scale step to all off at start with two
* periods to settle, then one step a period. Every read time is a point of the
* sequence, so the simulator lands on it. The settled ramp holds all off for
* rest before its first step, so that its level 0 is the settled level.
*
* The fast ramp then goes on as the whole circuit does after level 64. The
* next pass's reset turns every unit off at again, one period after the last
* step, and its level 0 is read 70 ns later. The search's last decision
* follows, all off with enable high and the trial code and then all on, and
* the shown code, all off and all on for two periods each with enable low,
* and a pass's reset once more at again + 450 ns. The settled ramp ends
* before again.
.param start=500n period=50n edge=100p settle=20n rest=0 again=3800n
vcode  code  0     pwl(0 64 {start} 64 {start+edge} 0 {start+rest+period+settle} 0
+ {start+rest+2*period} 0 {start+rest+2*period+edge} 1 {start+rest+2*period+settle} 1
+ {start+rest+3*period} 1 {start+rest+3*period+edge} 2 {start+rest+3*period+settle} 2
+ {start+rest+4*period} 2 {start+rest+4*period+edge} 3 {start+rest+4*period+settle} 3
+ {start+rest+5*period} 3 {start+rest+5*period+edge} 4 {start+rest+5*period+settle} 4
+ {start+rest+6*period} 4 {start+rest+6*period+edge} 5 {start+rest+6*period+settle} 5
+ {start+rest+7*period} 5 {start+rest+7*period+edge} 6 {start+rest+7*period+settle} 6
+ {start+rest+8*period} 6 {start+rest+8*period+edge} 7 {start+rest+8*period+settle} 7
+ {start+rest+9*period} 7 {start+rest+9*period+edge} 8 {start+rest+9*period+settle} 8
+ {start+rest+10*period} 8 {start+rest+10*period+edge} 9 {start+rest+10*period+settle} 9
+ {start+rest+11*period} 9 {start+rest+11*period+edge} 10 {start+rest+11*period+settle} 10
+ {start+rest+12*period} 10 {start+rest+12*period+edge} 11 {start+rest+12*period+settle} 11
+ {start+rest+13*period} 11 {start+rest+13*period+edge} 12 {start+rest+13*period+settle} 12
+ {start+rest+14*period} 12 {start+rest+14*period+edge} 13 {start+rest+14*period+settle} 13
+ {start+rest+15*period} 13 {start+rest+15*period+edge} 14 {start+rest+15*period+settle} 14
+ {start+rest+16*period} 14 {start+rest+16*period+edge} 15 {start+rest+16*period+settle} 15
+ {start+rest+17*period} 15 {start+rest+17*period+edge} 16 {start+rest+17*period+settle} 16
+ {start+rest+18*period} 16 {start+rest+18*period+edge} 17 {start+rest+18*period+settle} 17
+ {start+rest+19*period} 17 {start+rest+19*period+edge} 18 {start+rest+19*period+settle} 18
+ {start+rest+20*period} 18 {start+rest+20*period+edge} 19 {start+rest+20*period+settle} 19
+ {start+rest+21*period} 19 {start+rest+21*period+edge} 20 {start+rest+21*period+settle} 20
+ {start+rest+22*period} 20 {start+rest+22*period+edge} 21 {start+rest+22*period+settle} 21
+ {start+rest+23*period} 21 {start+rest+23*period+edge} 22 {start+rest+23*period+settle} 22
+ {start+rest+24*period} 22 {start+rest+24*period+edge} 23 {start+rest+24*period+settle} 23
+ {start+rest+25*period} 23 {start+rest+25*period+edge} 24 {start+rest+25*period+settle} 24
+ {start+rest+26*period} 24 {start+rest+26*period+edge} 25 {start+rest+26*period+settle} 25
+ {start+rest+27*period} 25 {start+rest+27*period+edge} 26 {start+rest+27*period+settle} 26
+ {start+rest+28*period} 26 {start+rest+28*period+edge} 27 {start+rest+28*period+settle} 27
+ {start+rest+29*period} 27 {start+rest+29*period+edge} 28 {start+rest+29*period+settle} 28
+ {start+rest+30*period} 28 {start+rest+30*period+edge} 29 {start+rest+30*period+settle} 29
+ {start+rest+31*period} 29 {start+rest+31*period+edge} 30 {start+rest+31*period+settle} 30
+ {start+rest+32*period} 30 {start+rest+32*period+edge} 31 {start+rest+32*period+settle} 31
+ {start+rest+33*period} 31 {start+rest+33*period+edge} 32 {start+rest+33*period+settle} 32
+ {start+rest+34*period} 32 {start+rest+34*period+edge} 33 {start+rest+34*period+settle} 33
+ {start+rest+35*period} 33 {start+rest+35*period+edge} 34 {start+rest+35*period+settle} 34
+ {start+rest+36*period} 34 {start+rest+36*period+edge} 35 {start+rest+36*period+settle} 35
+ {start+rest+37*period} 35 {start+rest+37*period+edge} 36 {start+rest+37*period+settle} 36
+ {start+rest+38*period} 36 {start+rest+38*period+edge} 37 {start+rest+38*period+settle} 37
+ {start+rest+39*period} 37 {start+rest+39*period+edge} 38 {start+rest+39*period+settle} 38
+ {start+rest+40*period} 38 {start+rest+40*period+edge} 39 {start+rest+40*period+settle} 39
+ {start+rest+41*period} 39 {start+rest+41*period+edge} 40 {start+rest+41*period+settle} 40
+ {start+rest+42*period} 40 {start+rest+42*period+edge} 41 {start+rest+42*period+settle} 41
+ {start+rest+43*period} 41 {start+rest+43*period+edge} 42 {start+rest+43*period+settle} 42
+ {start+rest+44*period} 42 {start+rest+44*period+edge} 43 {start+rest+44*period+settle} 43
+ {start+rest+45*period} 43 {start+rest+45*period+edge} 44 {start+rest+45*period+settle} 44
+ {start+rest+46*period} 44 {start+rest+46*period+edge} 45 {start+rest+46*period+settle} 45
+ {start+rest+47*period} 45 {start+rest+47*period+edge} 46 {start+rest+47*period+settle} 46
+ {start+rest+48*period} 46 {start+rest+48*period+edge} 47 {start+rest+48*period+settle} 47
+ {start+rest+49*period} 47 {start+rest+49*period+edge} 48 {start+rest+49*period+settle} 48
+ {start+rest+50*period} 48 {start+rest+50*period+edge} 49 {start+rest+50*period+settle} 49
+ {start+rest+51*period} 49 {start+rest+51*period+edge} 50 {start+rest+51*period+settle} 50
+ {start+rest+52*period} 50 {start+rest+52*period+edge} 51 {start+rest+52*period+settle} 51
+ {start+rest+53*period} 51 {start+rest+53*period+edge} 52 {start+rest+53*period+settle} 52
+ {start+rest+54*period} 52 {start+rest+54*period+edge} 53 {start+rest+54*period+settle} 53
+ {start+rest+55*period} 53 {start+rest+55*period+edge} 54 {start+rest+55*period+settle} 54
+ {start+rest+56*period} 54 {start+rest+56*period+edge} 55 {start+rest+56*period+settle} 55
+ {start+rest+57*period} 55 {start+rest+57*period+edge} 56 {start+rest+57*period+settle} 56
+ {start+rest+58*period} 56 {start+rest+58*period+edge} 57 {start+rest+58*period+settle} 57
+ {start+rest+59*period} 57 {start+rest+59*period+edge} 58 {start+rest+59*period+settle} 58
+ {start+rest+60*period} 58 {start+rest+60*period+edge} 59 {start+rest+60*period+settle} 59
+ {start+rest+61*period} 59 {start+rest+61*period+edge} 60 {start+rest+61*period+settle} 60
+ {start+rest+62*period} 60 {start+rest+62*period+edge} 61 {start+rest+62*period+settle} 61
+ {start+rest+63*period} 61 {start+rest+63*period+edge} 62 {start+rest+63*period+settle} 62
+ {start+rest+64*period} 62 {start+rest+64*period+edge} 63 {start+rest+64*period+settle} 63
+ {start+rest+65*period} 63 {start+rest+65*period+edge} 64 {start+rest+65*period+settle} 64
+ {again} 64 {again+edge} 0 {again+100n} 0 {again+100n+edge} 64
+ {again+250n} 64 {again+250n+edge} 0 {again+350n} 0 {again+350n+edge} 64
+ {again+450n} 64 {again+450n+edge} 0)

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

* Breakpoints every 10 ps for 3 ns after unit 40's two switching edges. With
* only the 1 ns step ceiling the bench read the common-source dip up to 15 mV
* low against a run resolved to 10 ps, because the dip lasts a few hundred
* picoseconds. Only the 50 ns ramp reads the dip, so the settled ramp delays
* the grid past its end (grid_delay), which saves it about 40 % of its Newton
* iterations.
.param grid_delay=0
vgrid  grid  0     pwl(0 0 500.00n 0 500.01n 1m 500.02n 0 500.03n 1m 500.04n 0 
+ 500.05n 1m 500.06n 0 500.07n 1m 500.08n 0 500.09n 1m 500.10n 0 500.11n 1m 500.12n 0 
+ 500.13n 1m 500.14n 0 500.15n 1m 500.16n 0 500.17n 1m 500.18n 0 500.19n 1m 500.20n 0 
+ 500.21n 1m 500.22n 0 500.23n 1m 500.24n 0 500.25n 1m 500.26n 0 500.27n 1m 500.28n 0 
+ 500.29n 1m 500.30n 0 500.31n 1m 500.32n 0 500.33n 1m 500.34n 0 500.35n 1m 500.36n 0 
+ 500.37n 1m 500.38n 0 500.39n 1m 500.40n 0 500.41n 1m 500.42n 0 500.43n 1m 500.44n 0 
+ 500.45n 1m 500.46n 0 500.47n 1m 500.48n 0 500.49n 1m 500.50n 0 500.51n 1m 500.52n 0 
+ 500.53n 1m 500.54n 0 500.55n 1m 500.56n 0 500.57n 1m 500.58n 0 500.59n 1m 500.60n 0 
+ 500.61n 1m 500.62n 0 500.63n 1m 500.64n 0 500.65n 1m 500.66n 0 500.67n 1m 500.68n 0 
+ 500.69n 1m 500.70n 0 500.71n 1m 500.72n 0 500.73n 1m 500.74n 0 500.75n 1m 500.76n 0 
+ 500.77n 1m 500.78n 0 500.79n 1m 500.80n 0 500.81n 1m 500.82n 0 500.83n 1m 500.84n 0 
+ 500.85n 1m 500.86n 0 500.87n 1m 500.88n 0 500.89n 1m 500.90n 0 500.91n 1m 500.92n 0 
+ 500.93n 1m 500.94n 0 500.95n 1m 500.96n 0 500.97n 1m 500.98n 0 500.99n 1m 501.00n 0 
+ 501.01n 1m 501.02n 0 501.03n 1m 501.04n 0 501.05n 1m 501.06n 0 501.07n 1m 501.08n 0 
+ 501.09n 1m 501.10n 0 501.11n 1m 501.12n 0 501.13n 1m 501.14n 0 501.15n 1m 501.16n 0 
+ 501.17n 1m 501.18n 0 501.19n 1m 501.20n 0 501.21n 1m 501.22n 0 501.23n 1m 501.24n 0 
+ 501.25n 1m 501.26n 0 501.27n 1m 501.28n 0 501.29n 1m 501.30n 0 501.31n 1m 501.32n 0 
+ 501.33n 1m 501.34n 0 501.35n 1m 501.36n 0 501.37n 1m 501.38n 0 501.39n 1m 501.40n 0 
+ 501.41n 1m 501.42n 0 501.43n 1m 501.44n 0 501.45n 1m 501.46n 0 501.47n 1m 501.48n 0 
+ 501.49n 1m 501.50n 0 501.51n 1m 501.52n 0 501.53n 1m 501.54n 0 501.55n 1m 501.56n 0 
+ 501.57n 1m 501.58n 0 501.59n 1m 501.60n 0 501.61n 1m 501.62n 0 501.63n 1m 501.64n 0 
+ 501.65n 1m 501.66n 0 501.67n 1m 501.68n 0 501.69n 1m 501.70n 0 501.71n 1m 501.72n 0 
+ 501.73n 1m 501.74n 0 501.75n 1m 501.76n 0 501.77n 1m 501.78n 0 501.79n 1m 501.80n 0 
+ 501.81n 1m 501.82n 0 501.83n 1m 501.84n 0 501.85n 1m 501.86n 0 501.87n 1m 501.88n 0 
+ 501.89n 1m 501.90n 0 501.91n 1m 501.92n 0 501.93n 1m 501.94n 0 501.95n 1m 501.96n 0 
+ 501.97n 1m 501.98n 0 501.99n 1m 502.00n 0 502.01n 1m 502.02n 0 502.03n 1m 502.04n 0 
+ 502.05n 1m 502.06n 0 502.07n 1m 502.08n 0 502.09n 1m 502.10n 0 502.11n 1m 502.12n 0 
+ 502.13n 1m 502.14n 0 502.15n 1m 502.16n 0 502.17n 1m 502.18n 0 502.19n 1m 502.20n 0 
+ 502.21n 1m 502.22n 0 502.23n 1m 502.24n 0 502.25n 1m 502.26n 0 502.27n 1m 502.28n 0 
+ 502.29n 1m 502.30n 0 502.31n 1m 502.32n 0 502.33n 1m 502.34n 0 502.35n 1m 502.36n 0 
+ 502.37n 1m 502.38n 0 502.39n 1m 502.40n 0 502.41n 1m 502.42n 0 502.43n 1m 502.44n 0 
+ 502.45n 1m 502.46n 0 502.47n 1m 502.48n 0 502.49n 1m 502.50n 0 502.51n 1m 502.52n 0 
+ 502.53n 1m 502.54n 0 502.55n 1m 502.56n 0 502.57n 1m 502.58n 0 502.59n 1m 502.60n 0 
+ 502.61n 1m 502.62n 0 502.63n 1m 502.64n 0 502.65n 1m 502.66n 0 502.67n 1m 502.68n 0 
+ 502.69n 1m 502.70n 0 502.71n 1m 502.72n 0 502.73n 1m 502.74n 0 502.75n 1m 502.76n 0 
+ 502.77n 1m 502.78n 0 502.79n 1m 502.80n 0 502.81n 1m 502.82n 0 502.83n 1m 502.84n 0 
+ 502.85n 1m 502.86n 0 502.87n 1m 502.88n 0 502.89n 1m 502.90n 0 502.91n 1m 502.92n 0 
+ 502.93n 1m 502.94n 0 502.95n 1m 502.96n 0 502.97n 1m 502.98n 0 502.99n 1m 503.00n 0 
+ 600.00n 0 600.01n 1m 600.02n 0 600.03n 1m 600.04n 0 600.05n 1m 600.06n 0 600.07n 1m 
+ 600.08n 0 600.09n 1m 600.10n 0 600.11n 1m 600.12n 0 600.13n 1m 600.14n 0 600.15n 1m 
+ 600.16n 0 600.17n 1m 600.18n 0 600.19n 1m 600.20n 0 600.21n 1m 600.22n 0 600.23n 1m 
+ 600.24n 0 600.25n 1m 600.26n 0 600.27n 1m 600.28n 0 600.29n 1m 600.30n 0 600.31n 1m 
+ 600.32n 0 600.33n 1m 600.34n 0 600.35n 1m 600.36n 0 600.37n 1m 600.38n 0 600.39n 1m 
+ 600.40n 0 600.41n 1m 600.42n 0 600.43n 1m 600.44n 0 600.45n 1m 600.46n 0 600.47n 1m 
+ 600.48n 0 600.49n 1m 600.50n 0 600.51n 1m 600.52n 0 600.53n 1m 600.54n 0 600.55n 1m 
+ 600.56n 0 600.57n 1m 600.58n 0 600.59n 1m 600.60n 0 600.61n 1m 600.62n 0 600.63n 1m 
+ 600.64n 0 600.65n 1m 600.66n 0 600.67n 1m 600.68n 0 600.69n 1m 600.70n 0 600.71n 1m 
+ 600.72n 0 600.73n 1m 600.74n 0 600.75n 1m 600.76n 0 600.77n 1m 600.78n 0 600.79n 1m 
+ 600.80n 0 600.81n 1m 600.82n 0 600.83n 1m 600.84n 0 600.85n 1m 600.86n 0 600.87n 1m 
+ 600.88n 0 600.89n 1m 600.90n 0 600.91n 1m 600.92n 0 600.93n 1m 600.94n 0 600.95n 1m 
+ 600.96n 0 600.97n 1m 600.98n 0 600.99n 1m 601.00n 0 601.01n 1m 601.02n 0 601.03n 1m 
+ 601.04n 0 601.05n 1m 601.06n 0 601.07n 1m 601.08n 0 601.09n 1m 601.10n 0 601.11n 1m 
+ 601.12n 0 601.13n 1m 601.14n 0 601.15n 1m 601.16n 0 601.17n 1m 601.18n 0 601.19n 1m 
+ 601.20n 0 601.21n 1m 601.22n 0 601.23n 1m 601.24n 0 601.25n 1m 601.26n 0 601.27n 1m 
+ 601.28n 0 601.29n 1m 601.30n 0 601.31n 1m 601.32n 0 601.33n 1m 601.34n 0 601.35n 1m 
+ 601.36n 0 601.37n 1m 601.38n 0 601.39n 1m 601.40n 0 601.41n 1m 601.42n 0 601.43n 1m 
+ 601.44n 0 601.45n 1m 601.46n 0 601.47n 1m 601.48n 0 601.49n 1m 601.50n 0 601.51n 1m 
+ 601.52n 0 601.53n 1m 601.54n 0 601.55n 1m 601.56n 0 601.57n 1m 601.58n 0 601.59n 1m 
+ 601.60n 0 601.61n 1m 601.62n 0 601.63n 1m 601.64n 0 601.65n 1m 601.66n 0 601.67n 1m 
+ 601.68n 0 601.69n 1m 601.70n 0 601.71n 1m 601.72n 0 601.73n 1m 601.74n 0 601.75n 1m 
+ 601.76n 0 601.77n 1m 601.78n 0 601.79n 1m 601.80n 0 601.81n 1m 601.82n 0 601.83n 1m 
+ 601.84n 0 601.85n 1m 601.86n 0 601.87n 1m 601.88n 0 601.89n 1m 601.90n 0 601.91n 1m 
+ 601.92n 0 601.93n 1m 601.94n 0 601.95n 1m 601.96n 0 601.97n 1m 601.98n 0 601.99n 1m 
+ 602.00n 0 602.01n 1m 602.02n 0 602.03n 1m 602.04n 0 602.05n 1m 602.06n 0 602.07n 1m 
+ 602.08n 0 602.09n 1m 602.10n 0 602.11n 1m 602.12n 0 602.13n 1m 602.14n 0 602.15n 1m 
+ 602.16n 0 602.17n 1m 602.18n 0 602.19n 1m 602.20n 0 602.21n 1m 602.22n 0 602.23n 1m 
+ 602.24n 0 602.25n 1m 602.26n 0 602.27n 1m 602.28n 0 602.29n 1m 602.30n 0 602.31n 1m 
+ 602.32n 0 602.33n 1m 602.34n 0 602.35n 1m 602.36n 0 602.37n 1m 602.38n 0 602.39n 1m 
+ 602.40n 0 602.41n 1m 602.42n 0 602.43n 1m 602.44n 0 602.45n 1m 602.46n 0 602.47n 1m 
+ 602.48n 0 602.49n 1m 602.50n 0 602.51n 1m 602.52n 0 602.53n 1m 602.54n 0 602.55n 1m 
+ 602.56n 0 602.57n 1m 602.58n 0 602.59n 1m 602.60n 0 602.61n 1m 602.62n 0 602.63n 1m 
+ 602.64n 0 602.65n 1m 602.66n 0 602.67n 1m 602.68n 0 602.69n 1m 602.70n 0 602.71n 1m 
+ 602.72n 0 602.73n 1m 602.74n 0 602.75n 1m 602.76n 0 602.77n 1m 602.78n 0 602.79n 1m 
+ 602.80n 0 602.81n 1m 602.82n 0 602.83n 1m 602.84n 0 602.85n 1m 602.86n 0 602.87n 1m 
+ 602.88n 0 602.89n 1m 602.90n 0 602.91n 1m 602.92n 0 602.93n 1m 602.94n 0 602.95n 1m 
+ 602.96n 0 602.97n 1m 602.98n 0 602.99n 1m 603.00n 0) td={grid_delay}
rgrid  grid  0     1k

.option method=gear klu
.save v(outp) v(outn) v(vddb) i(vddb) i(vdda) v(xarray.xu40.cs)

.control
set noaskquit
set settle_max = 0
set hold_max = 0
set step_max = 0
set later_max = 0
set pass_zero_max = 0
set show_zero_max = 0
set dip_max = 0
set wrong_max = 0

foreach code 0 31
  alterparam trim_code = $code

* ------------------------------------------------------------------------------
* Ramp at 20 MHz
* ------------------------------------------------------------------------------
* Keep the 1 ns step limit. Against a run with 0.5 ns, a 2 ns limit read the
* worst error 0.0045 LSB low and 5 ns lost its sign (tt_1v80_27C, schematic).
  alterparam period = 50n
  alterparam rest = 0
  alterparam again = 3800n
  alterparam grid_delay = 0
  reset
  tran 0.1n 4330n 0 1n
  set fastplot = $curplot
  let vd = v(outp) - v(outn)
  meas tran supply_v find v(vddb) at=499n
  meas tran bias_a avg i(vddb) from=300n to=499n
  meas tran array_a avg i(vdda) from=300n to=499n
  let ramp = vector(65)
  let k = 0
  while k < 65
    let when = 570e-9 + 50e-9 * k
    meas tran level_v find vd at=$&when
    let ramp[k] = level_v
    let level_v = 1000
    let k = k + 1
  end
  meas tran pass_zero_v find vd at=3870n
  meas tran show_zero_v find vd at=4320n

* ------------------------------------------------------------------------------
* Switching unit
* ------------------------------------------------------------------------------
* Unit 40 turns off in the full-scale step at 500 ns and on in the first step
* at 600 ns. Its common source must not dip while its switch gates cross,
* and the output must not move against the step at 600 ns. The full-scale
* step is left out of the wrong-way figure, because there the gate-drain
* charge of 64 units moves the output 20 mV to 25 mV against the step.
  meas tran cs_off_before find v(xarray.xu40.cs) at=499n
  meas tran cs_off_min min v(xarray.xu40.cs) from=500n to=540n
  meas tran cs_on_before find v(xarray.xu40.cs) at=599n
  meas tran cs_on_min min v(xarray.xu40.cs) from=600n to=640n
  meas tran vd_on_before find vd at=599n
  meas tran vd_on_min min vd from=600n to=620n
  let dip = 1000 * max(cs_off_before - cs_off_min, cs_on_before - cs_on_min)
  let wrong = 1000 * max(vd_on_before - vd_on_min, 0)

* ------------------------------------------------------------------------------
* Settled levels
* ------------------------------------------------------------------------------
* The ramp runs again with an 80 ns period and each level is read just before
* the next edge, because operating points under the hsa compatibility mode fall
* back to gmin stepping. A 160 ns period moved settle_error_lsb by 4e-4 LSB at
* tt_1v80_27C (schematic). Level 0 rests 2 us longer, because the open
* comparator switches leave a tail of about 0.01 LSB 160 ns after the
* full-scale step at ff_1v98_85C, and 0.0007 LSB after 1 us.
  alterparam period = 80n
  alterparam rest = 2000n
  alterparam again = 8000n
  alterparam grid_delay = 1
  reset
  tran 1n 7800n 0 20n
  let vd = v(outp) - v(outn)
  meas tran hold_v find vd at=500n
  let settled = vector(65)
  let k = 0
  while k < 65
    let when = 2660e-9 + 80e-9 * k
    meas tran level_v find vd at=$&when
    let settled[k] = level_v
    let level_v = 1000
    let k = k + 1
  end

* ------------------------------------------------------------------------------
* Figures at this code
* ------------------------------------------------------------------------------
  let fs = settled[64] - settled[0]
  let lsb = fs / 64
  let error = abs({$fastplot}.ramp - settled) / lsb
  let settle_error = maximum(error)
  let step_error = error[0]
  let later_error = maximum(error[1,64])
  let pass_zero = abs({$fastplot}.pass_zero_v - settled[0]) / lsb
  let show_zero = abs({$fastplot}.show_zero_v - settled[0]) / lsb
  let hold_error = abs(hold_v - settled[64]) / lsb
  let bias_power = (-{$fastplot}.bias_a + 10e-6) * {$fastplot}.supply_v * 1e3
  let array_current = -{$fastplot}.array_a * 1e6
  let dip = {$fastplot}.dip
  let wrong = {$fastplot}.wrong
  set full_scale$code = "$&fs"
  set array_current$code = "$&array_current"
  set bias_power$code = "$&bias_power"
  set dip$code = "$&dip"
  set wrong$code = "$&wrong"
  set settle$code = "$&settle_error"
  if settle_error > $settle_max
    set settle_max = "$&settle_error"
  end
  if hold_error > $hold_max
    set hold_max = "$&hold_error"
  end
  if step_error > $step_max
    set step_max = "$&step_error"
  end
  if later_error > $later_max
    set later_max = "$&later_error"
  end
  if pass_zero > $pass_zero_max
    set pass_zero_max = "$&pass_zero"
  end
  if show_zero > $show_zero_max
    set show_zero_max = "$&show_zero"
  end
  if dip > $dip_max
    set dip_max = "$&dip"
  end
  if wrong > $wrong_max
    set wrong_max = "$&wrong"
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "full_scale_code0_v = $full_scale0"
echo "full_scale_code31_v = $full_scale31"
echo "array_current_code31_ua = $array_current31"
echo "bias_power_mw = $bias_power31"
echo "cs_dip_code0_mv = $dip0"
echo "cs_dip_code31_mv = $dip31"
echo "wrong_way_code0_mv = $wrong0"
echo "wrong_way_code31_mv = $wrong31"
echo "settle_error_code0_lsb = $settle0"
echo "settle_error_code31_lsb = $settle31"
echo "hold_error_lsb = $hold_max"
echo "full_scale_step_error_lsb = $step_max"
echo "later_step_error_lsb = $later_max"
echo "level0_after_pass_lsb = $pass_zero_max"
echo "level0_after_show_lsb = $show_zero_max"
let level0_error = max(max($step_max, $pass_zero_max), $show_zero_max)
echo "level0_error_lsb = $&level0_error"
echo "cs_dip_mv = $dip_max"
echo "wrong_way_mv = $wrong_max"
echo "settle_error_lsb = $settle_max"
.endc

.end
