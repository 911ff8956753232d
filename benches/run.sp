ramp run: reset, range search and one pass at index 40, fraction 5
* ==============================================================================
* run.sp    whole circuit through reset, search and one pass
* ==============================================================================

* ------------------------------------------------------------------------------
* Host settings
* ------------------------------------------------------------------------------
* One-pass mode at index 40 (101000) and fraction 5 (101), so the fill wraps
* past unit 63.
.param mode_b1=1 mode_b0=0
.param index_b5=1 index_b4=0 index_b3=1 index_b2=0 index_b1=0 index_b0=0
.param fraction_b2=1 fraction_b1=0 fraction_b0=1
.param vrefn=0.3 vref=1.0
.param t_release=277n

* The pass starts with trim_valid at 2.1 us. Its timing is read at trtol 1
* from 2.0875 us, between the falling edge at 2.075 us and the rising edge at
* 2.1 us (ramp_host.inc, run section).
.control
set fine_from = 2.0875e-6
.endc

.include $ROOT/blocks/ramp_array.spice
.include $ROOT/blocks/ramp_shift_register.spice
.include $ROOT/blocks/ramp_top.spice
.include $ROOT/benches/ramp_host.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Reset release 277 ns, search and the delivered code's levels from 300 ns to
* 2.1 us, pass from 2.1 us, last level sampled at 5.4 us.
* KLU and a 2 ns step ceiling: a 0.2 ns ceiling took over an hour of CPU for
* the run. Edges still get short steps from their breakpoints.
* chgtol at 1 pC lets the truncation-error control stop chasing the charge of
* femtofarad nodes at every clock edge. It halved the run's Newton
* iterations at tt_1v80_27C, and every figure moved by less than 0.001 LSB,
* 0.001 % of full scale or 0.03 ns. The search runs at trtol 7 and the pass
* at trtol 1 (see above).
.option klu chgtol=1e-12
.tran 0.2n 5.46u 0 2n

.end
