bias: full scale and trim headroom at codes 0, 16 and 31
* ==============================================================================
* bias.sp    full scale and trim headroom of the bias
* ==============================================================================

.include $ROOT/blocks/ramp_array.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The bias has a supply of its own, so its current can be read.
vddb   vddb  0     pwl(0 0 100n {vdd})
vdda   vdda  0     pwl(0 0 100n {vdd})
vddd   vddd  0     pwl(0 0 100n {vdd})
iiref  0     iref  pwl(0 0 100n 10u)
riref  iref  0     100meg

* ------------------------------------------------------------------------------
* Trim code 16, 0, 31, then 16 again
* ------------------------------------------------------------------------------
* The first pair of levels falls where the range search takes its first
* decision after the supply ramp, so it shows the start-up.
vcode4 code4 0     pwl(0 0 100n {vdd} 500n {vdd} 501n 0 1100n 0 1101n {vdd})
vcode0 code0 0     pwl(0 0 1100n 0 1101n {vdd} 1700n {vdd} 1701n 0)
rt0    t0    code0 1k
rt1    t1    code0 1k
rt2    t2    code0 1k
rt3    t3    code0 1k
rt4    t4    code4 1k
xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vbd   vddb  0     ramp_bias

* ------------------------------------------------------------------------------
* Array, fraction code 0, host load
* ------------------------------------------------------------------------------
* Every unit turns at once. Full scale is the all-on level less the all-off
* level at the same code. Every read time is a point of a source, so the
* simulator lands on it.
von    onsrc 0     pwl(0 0 400n 0 401n {vdd} 600n {vdd} 800n {vdd} 801n 0 1200n 0 1400n 0 1401n {vdd}
+ 1800n {vdd} 2000n {vdd} 2001n 0)
ron    on    onsrc 1k
rf0    f0    0     1k
rf1    f1    0     1k
rf2    f2    0     1k
xarray outp  outn
+ on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on
+ on on on on on on on on on on on on on on on on
+ f0    f1    f2    vbn   vbc   vbd   vdda  0     ramp_array
xload  outp  outn  vdda  0     ramp_load
cloadp outp  0     1p
cloadn outn  0     1p

.option method=gear klu
.save v(outp) v(outn) v(iref) v(vddb) i(vddb)

.control
set noaskquit

* Keep the 5 ns step limit. At 20 ns, Gear rang for 100 ns after a code step
* and read 0.2 % of full scale of settling error that a 2 ns limit did not
* show (ff_1v98_85C, schematic).
tran 1n 2300n 0 5n
let vd = v(outp) - v(outn)

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
meas tran start_off_v find vd at=400n
meas tran start_on_v  find vd at=500n
meas tran early0_v    find vd at=600n
meas tran on0_v       find vd at=800n
meas tran off0_v      find vd at=1100n
meas tran early31_v   find vd at=1200n
meas tran off31_v     find vd at=1400n
meas tran on31_v      find vd at=1700n
meas tran early16_v   find vd at=1800n
meas tran on16_v      find vd at=2000n
meas tran off16_v     find vd at=2300n
meas tran iref_v      find v(iref) at=2000n
meas tran supply_v    find v(vddb) at=2000n
meas tran bias_a      avg i(vddb) from=1800n to=2000n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Headroom assumes that full scale follows IREF in proportion. The threshold
* is 1.031 times the 1.0 V target. Trim settling is the largest change of a
* level from 100 ns to 300 ns after a code change, in percent of full scale.
let fs0  = on0_v - off0_v
let fs16 = on16_v - off16_v
let fs31 = on31_v - off31_v
let fs_start = start_on_v - start_off_v
let error16 = (fs16 - 1.0) * 100
let start_error = (fs_start - fs16) / fs16 * 100
let settle0 = abs(early0_v - on0_v)
let settle31 = abs(early31_v - off31_v)
let settle16 = abs(early16_v - on16_v)
let settle = 100 * max(max(settle0, settle31), settle16) / fs16
let top = (1 - 1.031 / fs31) * 100
let bottom = (1.031 / fs0 - 1) * 100
let code = 31 * (1.031 - fs0) / (fs31 - fs0)
let power = (-bias_a + 10e-6) * supply_v * 1e3
echo "full_scale_code0_v = $&fs0"
echo "full_scale_code16_v = $&fs16"
echo "full_scale_code31_v = $&fs31"
echo "fs_error_untrimmed_pct = $&error16"
echo "startup_error_pct = $&start_error"
echo "trim_settle_error_pct = $&settle"
echo "iref_v = $&iref_v"
echo "headroom_top_pct = $&top"
echo "headroom_bottom_pct = $&bottom"
echo "threshold_code = $&code"
echo "bias_power_mw = $&power"
.endc

.end
