divider_buffer: fraction divider gate buffer, loop gain and start-up
* ==============================================================================
* divider_buffer.sp    loop gain and start-up of the divider gate buffer
* ==============================================================================

.include $ROOT/blocks/ramp_divider.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* IREF returns to VDD, as in the whole-circuit decks.
vdd    vdd   0     dc {vdd} pwl(0 0 100n {vdd})
iiref  vdd   iref  dc 10u pwl(0 0 100n 10u)
riref  vdd   iref  100meg

* ------------------------------------------------------------------------------
* Bias at trim code 16
* ------------------------------------------------------------------------------
vtrim  thigh 0     dc {vdd} pwl(0 0 100n {vdd})
rt0    t0    0     1k
rt1    t1    0     1k
rt2    t2    0     1k
rt3    t3    0     1k
rt4    t4    thigh 1k
xbias  iref  t0    t1    t2    t3    t4    vbn   vbc   vbd   vdd   0     ramp_bias

* ------------------------------------------------------------------------------
* Buffer and its load
* ------------------------------------------------------------------------------
* The loop is closed through lbreak for the operating point and the start-up,
* and opened for AC, where inject drives the feedback input through cbreak.
* The sources ramp from zero in the transient and stand at their DC values
* for the loop gain.
* The divider's drains sit on VDD in place of the steering common sources.
xbuf   vbd   line  feedback vbn vdd  0     ramp_divider_buffer
lbreak line  feedback 1p
cbreak feedback inject 1a
vinj   inject 0    dc 0 ac 1
xdiv   vdd   vdd   vdd   line  vbn   vdd   0     ramp_divider

.option klu

.control
set noaskquit

* ------------------------------------------------------------------------------
* Start-up from the supply ramp, loop closed
* ------------------------------------------------------------------------------
tran 1n 2000n 0 5n
meas tran line_final find v(line) at=2000n
meas tran ref_final find v(vbd) at=2000n
let near = line_final - 1e-3
meas tran startup_t when v(line) = near rise=last
let startup = startup_t * 1e9
let offset = (line_final - ref_final) * 1e3
echo "startup_ns = $&startup"
echo "offset_mv = $&offset"

* ------------------------------------------------------------------------------
* Loop gain, loop opened
* ------------------------------------------------------------------------------
alter lbreak = 1g
alter cbreak = 1
op
ac dec 40 1 10g
let loop = -v(line) / v(feedback)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac unity_hz when loop_db = 0
meas ac phase_deg find loop_deg when loop_db = 0
let margin = 180 + phase_deg
echo "phase_margin_deg = $&margin"
.endc

.end
