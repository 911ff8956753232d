range comparator threshold in the search sequence, sign and power
* ==============================================================================
* comparator.sp    range comparator threshold in the search sequence
* ==============================================================================

.options reltol=1e-4
.save v(outp) v(outn) v(refp) v(refn) v(cmp_out) v(vdd) i(vmeter)

* ------------------------------------------------------------------------------
* Supply and emulated array output
* ------------------------------------------------------------------------------
vsupply     vdd     0         pwl(0 0 100n {vdd})
vmeter      vdd     vdd_dut   0

xload_p     vdd     outp  0   sky130_fd_pr__res_high_po_1p41  l=20.5
xload_n     vdd     outn  0   sky130_fd_pr__res_high_po_1p41  l=20.5
chost_p     outp    0         1p
chost_n     outn    0         1p
carray_p    outp    0         0.15p   ; array and wiring
carray_n    outn    0         0.15p   ; array and wiring

* Both sinks are rewritten for every decision by the control loop below.
isink_p     outp    0         pwl(0 0 100n 110u)
isink_n     outn    0         pwl(0 0 100n 0.64u)

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
vref_p      refp_source  0    pwl(0 0 100n 1.0)
vref_n      refn_source  0    pwl(0 0 100n 0)
rref_p      refp_source  refp  200   ; as the host of the whole-circuit benches
rref_n      refn_source  refn  200   ; as the host of the whole-circuit benches

* ------------------------------------------------------------------------------
* Controls, rewritten for every decision
* ------------------------------------------------------------------------------
* Shapes from 0 to 1, scaled to the supply
venable     enable_shape  0  pwl(0 0 150.3n 0 150.4n 1)
vsample     sample_shape  0  pwl(0 0 150.3n 0 150.4n 1)
vstrobe     strobe_shape  0  pwl(0 0 600.3n 0 600.4n 1)
benable     enable  0  v = {vdd}*v(enable_shape)
bsample     sample  0  v = {vdd}*v(sample_shape)
bstrobe     strobe  0  v = {vdd}*v(strobe_shape)

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut        outp outn refp refn sample strobe enable cmp_out vdd_dut 0  ramp_comparator

* Reads 1 in a mismatch sample of the kit, 0 at a corner.
vsample_run sample_run 0      dc {MC_MM_SWITCH}
rsample_run sample_run 0      1meg

xmn_next    cmp_next  cmp_out  0    0    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_next    cmp_next  cmp_out  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.control
set noaskquit

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
let ratio        = 1.031
let sign_margin  = 0.020
let wide_margin  = 0.200
let halvings     = 7
let step_ceiling = 2n
let refn_values  = vector(2)
let refn_values[0] = 0
let refn_values[1] = 0.3
let refp_values  = vector(2)
let refp_values[0] = 1.0
let refp_values[1] = 1.3
let errors       = 0
let failed       = 0

* ------------------------------------------------------------------------------
* Timing of the search
* ------------------------------------------------------------------------------
* Rising CLK edges at 150 ns + k 50 ns. Each control moves 0.3 ns after its
* edge, over 100 ps, as the controller's outputs do through their bridges.
* The ring acts on the falling edge: the sinks start to step 3.5 ns after it
* and take 1 ns, so the outputs pass a tenth of their step near the 4.5 ns
* that the step delay may take.
*
*   decision before   hold 150 ns, release 250 ns, all on 275 ns, strobe 350 ns
*   decision read     hold 400 ns, ring reset 425 ns, release 500 ns,
*                     all on 525 ns, strobe 600 ns, cmp_out read at 649.5 ns
*
* The first decision of the search has no decision before it. Its outputs sit
* all off from the supply ramp, and its top plates are held for four cycles
* (two of the controller's hold state and two of the decision) from 300 ns.
let edge       = 0.3n
let rise       = 0.1n
let step_start = 3.5n
let step_time  = 1n

* ------------------------------------------------------------------------------
* Preceding all-on levels
* ------------------------------------------------------------------------------
* Full scale shown by the decision before, in V, 0 for the first decision.
* A decision near the threshold follows a trial at most 8 codes away, whose
* full scale lies between 0.85 and 1.16 times the threshold, or follows code
* 16. The highest level is the larger of 1.16 times the threshold and the
* corner's code-16 level (nominal unit current into the loads found here),
* raised by 3 % for the bias's own error at code 16.
let level_count = 3
let levels      = vector(3)
let offsets     = vector(6)
let above       = vector(6)
let below       = vector(6)

* A mismatch sample serves only the offset's spread, which the devices set,
* so it takes the decision from rest at the ground-referred reference alone.
* The sequence's own error is held at the corners and crossings. This keeps
* the 16 samples to 11 transients each instead of 55.
let reference_count = 2
let sample_run = @vsample_run[dc]
if sample_run > 0.5
  let level_count = 1
  let reference_count = 1
end
let unit_code16 = 1.69u*(0.75 + 0.5*16/31)

* The sink gain of the load pair is found from one decision from rest,
* because FS is linear in the unit current and every later target is set
* from it.
let gain_k      = 128*5k
let fs_target   = 1.031
let reference   = 0
let level_index = 0
let calibrating = 1

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* Steps per reference and level: -1 finds the sink gain (once, from rest), 0
* and 1 are the sign checks, 2 widens the bracket when a sign check fails,
* and the rest halve the bracket.
let last = 3 + halvings
while reference < reference_count
  let refn_value = refn_values[reference]
  let refp_value = refp_values[reference]
  alter @vref_p[pwl] = [ 0 0 100n $&refp_value ]
  alter @vref_n[pwl] = [ 0 0 100n $&refn_value ]

  while level_index < level_count
    let slot = reference*level_count + level_index
    let threshold = ratio*(refp_value - refn_value)
    let step = 0
    if calibrating = 1
      let level = 0
      let step = -1
    else
      let level = levels[level_index]
    end

    while step < last
      if step = 0
        let fs_target = threshold + sign_margin
      end
      if step = 1
        let fs_target = threshold - sign_margin
      end
      if step = 2
        let fs_target = wide_target
      end
      if step > 2
        let fs_target = (fs_low + fs_high)/2
      end

      * Sinks and controls
      let unit = fs_target/gain_k
      let off_p = 64.5*unit
      let on_p  = 0.5*unit
      let off_n = 0.375*unit
      let on_n  = 64.375*unit
      let t_on  = 525n + step_start
      let t_on_end = t_on + step_time
      if level > 0
        * After a decision at the preceding level
        let unit_before  = level/gain_k
        let before_off_p = 64.5*unit_before
        let before_on_p  = 0.5*unit_before
        let before_off_n = 0.375*unit_before
        let before_on_n  = 64.375*unit_before
        let t_before = 275n + step_start
        let t_before_end = t_before + step_time
        let t_reset  = 425n + step_start
        let t_reset_end = t_reset + step_time
        alter @isink_p[pwl] = [ 0 0 100n $&before_off_p $&t_before $&before_off_p $&t_before_end $&before_on_p $&t_reset $&before_on_p $&t_reset_end $&off_p $&t_on $&off_p $&t_on_end $&on_p ]
        alter @isink_n[pwl] = [ 0 0 100n $&before_off_n $&t_before $&before_off_n $&t_before_end $&before_on_n $&t_reset $&before_on_n $&t_reset_end $&off_n $&t_on $&off_n $&t_on_end $&on_n ]
        let t1 = 150n + edge
        let t2 = t1 + rise
        let t3 = 250n + edge
        let t4 = t3 + rise
        let t5 = 400n + edge
        let t6 = t5 + rise
        let t7 = 500n + edge
        let t8 = t7 + rise
        alter @venable[pwl] = [ 0 0 $&t1 0 $&t2 1 ]
        alter @vsample[pwl] = [ 0 0 $&t1 0 $&t2 1 $&t3 1 $&t4 0 $&t5 0 $&t6 1 $&t7 1 $&t8 0 ]
        let t1 = 350n + edge
        let t2 = t1 + rise
        let t3 = 400n + edge
        let t4 = t3 + rise
        let t5 = 600n + edge
        let t6 = t5 + rise
        let t7 = 650n + edge
        let t8 = t7 + rise
        alter @vstrobe[pwl] = [ 0 0 $&t1 0 $&t2 1 $&t3 1 $&t4 0 $&t5 0 $&t6 1 $&t7 1 $&t8 0 ]
      else
        * From rest
        alter @isink_p[pwl] = [ 0 0 100n $&off_p $&t_on $&off_p $&t_on_end $&on_p ]
        alter @isink_n[pwl] = [ 0 0 100n $&off_n $&t_on $&off_n $&t_on_end $&on_n ]
        let t1 = 300n + edge
        let t2 = t1 + rise
        let t7 = 500n + edge
        let t8 = t7 + rise
        alter @venable[pwl] = [ 0 0 $&t1 0 $&t2 1 ]
        alter @vsample[pwl] = [ 0 0 $&t1 0 $&t2 1 $&t7 1 $&t8 0 ]
        let t5 = 600n + edge
        let t6 = t5 + rise
        let t7 = 650n + edge
        let t8 = t7 + rise
        alter @vstrobe[pwl] = [ 0 0 $&t5 0 $&t6 1 $&t7 1 $&t8 0 ]
      end

      * The 2 ns step ceiling moved every threshold by under 0.003 mV against
      * 0.2 ns at ss_1v62_m40C, because every edge is a source breakpoint.
      let measured = vector(7) - 99
      tran $&step_ceiling 680n
      let vd = v(outp) - v(outn)
      let vr = v(refp) - v(refn)
      meas tran vd_off find vd at=499n > /dev/null
      meas tran vd_on find vd at=599n > /dev/null
      meas tran vr_on find vr at=599n > /dev/null
      meas tran supply find v(vdd) at=599n > /dev/null
      meas tran cmp_read find v(cmp_out) at=649.5n > /dev/null
      meas tran cmp_after find v(cmp_out) at=679n > /dev/null
      meas tran current avg i(vmeter) from=400.3n to=650.3n > /dev/null
      let measured[0] = vd_off
      let measured[1] = vd_on
      let measured[2] = vr_on
      let measured[3] = supply
      let measured[4] = cmp_read
      let measured[5] = cmp_after
      let measured[6] = current
      destroy all

      let supply_level = measured[3]
      let cmp_level    = measured[4]
      let cmp_late     = measured[5]
      * FS is read from settled levels. In the sequence the all-off level is
      * still settling at the release, which is part of the error sought, so it
      * is taken from the decision from rest and scaled by the sink current.
      if step = -1
        let off_gain = measured[0]/unit
      end
      let fs = measured[1] - off_gain*unit
      let threshold = ratio*measured[2]
      let decision = 0
      if cmp_level > 0.5*supply_level
        let decision = 1
      end
      if cmp_level > 0.2*supply_level
        if cmp_level < 0.8*supply_level
          let errors = errors + 1
        end
      end
      if abs(cmp_late - cmp_level) > 0.2*supply_level
        let errors = errors + 1
      end
      echo "decision: reference $&reference level $&level step $&step fs $&fs threshold $&threshold cmp_out $&decision"

      let next = step + 1
      if step = -1
        let next = last
        let gain_k = fs/unit
        let power = measured[6]*supply_level
        let code16 = gain_k*unit_code16
        let levels[0] = 0
        let levels[1] = 0.85*threshold
        let levels[2] = 1.03*code16
        if levels[2] < 1.16*threshold
          let levels[2] = 1.16*threshold
        end
      end
      if step = 0
        let above[slot] = decision
        let fs_high = fs
      end
      if step = 1
        let below[slot] = 1 - decision
        let fs_low = fs
        let next = 3
        if above[slot] = 0
          if decision = 0
            let fs_low = fs_high
            let wide_target = threshold + wide_margin
            let next = 2
          else
            let failed = 1
            let next = last
          end
        else
          if decision = 1
            let fs_high = fs
            let wide_target = threshold - wide_margin
            let next = 2
          end
        end
      end
      if step = 2
        if fs > threshold
          let fs_high = fs
          if decision = 0
            let failed = 1
            let next = last
          end
        else
          let fs_low = fs
          if decision = 1
            let failed = 1
            let next = last
          end
        end
      end
      if step > 2
        if decision = 1
          let fs_high = fs
        else
          let fs_low = fs
        end
      end
      let step = next
    end

    if calibrating = 1
      let calibrating = 0
    else
      let offsets[slot] = 1000*((fs_low + fs_high)/2 - threshold)
      let offset_here = offsets[slot]
      echo "in sequence: reference $&reference level $&level offset_mv $&offset_here"
      let level_index = level_index + 1
    end
  end
  let reference = reference + 1
  let level_index = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Each figure is the threshold error of largest size over the levels taken.
* A mismatch sample prints no mid-reference figure, since it takes none.
if failed = 1
  echo "error: the trip point was not bracketed"
  quit 1
end
let offset_ground = offsets[0]
let offset_mid = offsets[level_count]
let sign_above = 1
let sign_below = 1
let index = 0
while index < level_count
  if abs(offsets[index]) > abs(offset_ground)
    let offset_ground = offsets[index]
  end
  let sign_above = sign_above*above[index]
  let sign_below = sign_below*below[index]
  if reference_count > 1
    if abs(offsets[level_count + index]) > abs(offset_mid)
      let offset_mid = offsets[level_count + index]
    end
    let sign_above = sign_above*above[level_count + index]
    let sign_below = sign_below*below[level_count + index]
  end
  let index = index + 1
end
let power_uw = 1e6*power
echo "offset_mv = $&offset_ground"
if reference_count > 1
  echo "offset_mid_mv = $&offset_mid"
end
echo "sign_above = $&sign_above"
echo "sign_below = $&sign_below"
echo "decision_errors = $&errors"
echo "power_uw = $&power_uw"
.endc

.end
