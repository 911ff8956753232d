ramp noise: output noise of the array at mid-scale
* ==============================================================================
* noise.sp    output noise of array, bias and loads
* ==============================================================================

.include $ROOT/blocks/ramp_array.spice
.include $ROOT/blocks/ramp_bias.spice
.include $ROOT/blocks/ramp_load.spice

* ------------------------------------------------------------------------------
* Supplies, reference and trim code 16
* ------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
iiref  0     iref  dc 10u ac 0
riref  iref  0     100meg
rt0    t0    0     1k
rt1    t1    0     1k
rt2    t2    0     1k
rt3    t3    0     1k
rt4    t4    vdd   1k
xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vbd   vdd   0     ramp_bias

* ------------------------------------------------------------------------------
* Array at count 32, fraction code 0, host load
* ------------------------------------------------------------------------------
ron0   on0   vdd   1k
ron1   on1   vdd   1k
ron2   on2   vdd   1k
ron3   on3   vdd   1k
ron4   on4   vdd   1k
ron5   on5   vdd   1k
ron6   on6   vdd   1k
ron7   on7   vdd   1k
ron8   on8   vdd   1k
ron9   on9   vdd   1k
ron10  on10  vdd   1k
ron11  on11  vdd   1k
ron12  on12  vdd   1k
ron13  on13  vdd   1k
ron14  on14  vdd   1k
ron15  on15  vdd   1k
ron16  on16  vdd   1k
ron17  on17  vdd   1k
ron18  on18  vdd   1k
ron19  on19  vdd   1k
ron20  on20  vdd   1k
ron21  on21  vdd   1k
ron22  on22  vdd   1k
ron23  on23  vdd   1k
ron24  on24  vdd   1k
ron25  on25  vdd   1k
ron26  on26  vdd   1k
ron27  on27  vdd   1k
ron28  on28  vdd   1k
ron29  on29  vdd   1k
ron30  on30  vdd   1k
ron31  on31  vdd   1k
ron32  on32  0     1k
ron33  on33  0     1k
ron34  on34  0     1k
ron35  on35  0     1k
ron36  on36  0     1k
ron37  on37  0     1k
ron38  on38  0     1k
ron39  on39  0     1k
ron40  on40  0     1k
ron41  on41  0     1k
ron42  on42  0     1k
ron43  on43  0     1k
ron44  on44  0     1k
ron45  on45  0     1k
ron46  on46  0     1k
ron47  on47  0     1k
ron48  on48  0     1k
ron49  on49  0     1k
ron50  on50  0     1k
ron51  on51  0     1k
ron52  on52  0     1k
ron53  on53  0     1k
ron54  on54  0     1k
ron55  on55  0     1k
ron56  on56  0     1k
ron57  on57  0     1k
ron58  on58  0     1k
ron59  on59  0     1k
ron60  on60  0     1k
ron61  on61  0     1k
ron62  on62  0     1k
ron63  on63  0     1k
rf0    f0    0     1k
rf1    f1    0     1k
rf2    f2    0     1k
xarray outp outn on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 f0 f1 f2 vbn vbc vbd vdd 0 ramp_array
xload  outp  outn  vdd   0     ramp_load
cloadp outp  0     1p
cloadn outn  0     1p

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is the stationary noise of
* one held level. The band runs from 100 Hz, about a sixth of the full test's
* repetition rate, to 10 GHz, far above the output pole.
.control
noise v(outp, outn) iiref dec 20 100 10g
setplot noise2
let vn_uv = onoise_total * 1e6
print vn_uv
setplot noise1
let density_nv = onoise_spectrum[80] * 1e9
print density_nv
echo "noise_done = 1"
.endc

.end
