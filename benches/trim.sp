ramp trim: reset and range search
* ==============================================================================
* trim.sp    whole circuit through reset and the range search
* ==============================================================================

* ------------------------------------------------------------------------------
* Host settings
* ------------------------------------------------------------------------------
* Range-only mode, so the controller stops after the search.
.param mode_b1=1 mode_b0=1
.param index_b5=0 index_b4=0 index_b3=0 index_b2=0 index_b1=0 index_b0=0
.param fraction_b2=0 fraction_b1=0 fraction_b0=0
.param vrefn=0.3 vref=1.0
.param t_release=277n

.include $ROOT/blocks/ramp_array.spice
.include $ROOT/blocks/ramp_shift_register.spice
.include $ROOT/blocks/ramp_top.spice
.include $ROOT/benches/ramp_host.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Reset release 277 ns, search from 300 ns, delivered code shown from 1.9 us,
* code valid at 2.1 us.
* KLU and a 2 ns step ceiling: a 0.2 ns ceiling took over an hour of CPU for
* the run. Edges still get short steps from their breakpoints.
* chgtol at 1 pC, as in the run deck: it took the search at tt_1v80_27C from
* 654 to 297 CPU seconds and moved the landing by 0.001 % of full scale.
* The search reads settled levels only, so it runs at trtol 7 throughout
* (ramp_host.inc, run section).
.option klu chgtol=1e-12
.tran 0.2n 2.16u 0 2n

.end
