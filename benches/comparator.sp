range comparator trip point, sign and power
* ==============================================================================
* comparator.sp    range comparator trip point and sign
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

* Both sinks are rewritten for every decision by the control loop below.
isink_p     outp    0         pwl(0 0 100n 110u 276n 110u 277n 0.85u)
isink_n     outn    0         pwl(0 0 100n 0.64u 276n 0.64u 277n 109.7u)

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
vref_p      refp_source  0    pwl(0 0 100n 1.0)
vref_n      refn_source  0    pwl(0 0 100n 0)
rref_p      refp_source  refp  50
rref_n      refn_source  refn  50

* ------------------------------------------------------------------------------
* Controls, one decision
* ------------------------------------------------------------------------------
* Clock rising edges at 150, 200, 250, 300, 350 and 400 ns, and every control
* moves 1 ns after its edge.
venable     enable_source  0  pwl(0 0 151n 0 151.1n {vdd})
vsample     sample_source  0  pwl(0 0 151n 0 151.1n {vdd} 251n {vdd} 251.1n 0)
vstrobe     strobe_source  0  pwl(0 0 351n 0 351.1n {vdd} 401n {vdd} 401.1n 0)
renable     enable_source  enable  100
rsample     sample_source  sample  100
rstrobe     strobe_source  strobe  100

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut        outp outn refp refn sample strobe enable cmp_out vdd_dut 0  ramp_comparator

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
let halvings     = 8
let refn_values  = vector(2)
let refn_values[0] = 0
let refn_values[1] = 0.3
let refp_values  = vector(2)
let refp_values[0] = 1.0
let refp_values[1] = 1.3
let offsets      = vector(2)
let above        = vector(2)
let below        = vector(2)
let errors       = 0
let failed       = 0

* The sink gain of the load pair is found from one decision, because FS is
* linear in the unit current and every later target is set from it.
let gain_k       = 128*5k
let fs_target    = 1.031
let reference    = 0

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* Steps per reference: -1 finds the sink gain (first reference only), 0 and 1
* are the sign checks, 2 widens the bracket when a sign check fails, and the
* rest halve the bracket.
let last = 3 + halvings
let step = -1
while reference < 2
  let refn_value = refn_values[reference]
  let refp_value = refp_values[reference]
  alter @vref_p[pwl] = [ 0 0 100n $&refp_value ]
  alter @vref_n[pwl] = [ 0 0 100n $&refn_value ]
  let threshold = ratio*(refp_value - refn_value)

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

    let unit = fs_target/gain_k
    let sink_p_off = 64.5*unit
    let sink_p_on  = 0.5*unit
    let sink_n_off = 0.375*unit
    let sink_n_on  = 64.375*unit
    alter @isink_p[pwl] = [ 0 0 100n $&sink_p_off 276n $&sink_p_off 277n $&sink_p_on ]
    alter @isink_n[pwl] = [ 0 0 100n $&sink_n_off 276n $&sink_n_off 277n $&sink_n_on ]

    let measured = vector(7) - 99
    tran 0.2n 430n
    let vd = v(outp) - v(outn)
    let vr = v(refp) - v(refn)
    meas tran vd_off find vd at=249n > /dev/null
    meas tran vd_on find vd at=349n > /dev/null
    meas tran vr_on find vr at=349n > /dev/null
    meas tran supply find v(vdd) at=349n > /dev/null
    meas tran cmp_read find v(cmp_out) at=399n > /dev/null
    meas tran cmp_after find v(cmp_out) at=429n > /dev/null
    meas tran current avg i(vmeter) from=151n to=401n > /dev/null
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
    let fs = measured[1] - measured[0]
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
    echo "decision: reference $&reference step $&step fs $&fs threshold $&threshold cmp_out $&decision"

    let next = step + 1
    if step = -1
      let gain_k = fs/unit
      let power = measured[6]*supply_level
    end
    if step = 0
      let above[reference] = decision
      let fs_high = fs
    end
    if step = 1
      let below[reference] = 1 - decision
      let fs_low = fs
      let next = 3
      if above[reference] = 0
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

  let offsets[reference] = 1000*((fs_low + fs_high)/2 - threshold)
  let reference = reference + 1
  let step = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failed = 1
  echo "error: the trip point was not bracketed"
  quit 1
end
let offset_ground = offsets[0]
let offset_mid = offsets[1]
let sign_above = above[0]*above[1]
let sign_below = below[0]*below[1]
let power_uw = 1e6*power
echo "offset_mv = $&offset_ground"
echo "offset_mid_mv = $&offset_mid"
echo "sign_above = $&sign_above"
echo "sign_below = $&sign_below"
echo "decision_errors = $&errors"
echo "power_uw = $&power_uw"
.endc

.end
