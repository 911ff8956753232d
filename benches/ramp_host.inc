* ==============================================================================
* ramp_host.inc    host side of the whole-circuit benches
* ==============================================================================
* The including deck sets the mode, index and fraction bits, the reference and
* the reset release time as parameters. A deck that reads timing from the pass
* sets the control variable fine_from to the time at which the pass starts, in
* a control block ahead of this file (see the run section at the end).

* ------------------------------------------------------------------------------
* Supply, reference current and ADC reference
* ------------------------------------------------------------------------------
vsup  vdd 0 pwl(0 0 100n {vdd})
iiref vdd iref dc 10u
riref vdd iref 100meg
* The reference rises with the supply, as a host's would; a reference present
* before VDD forward-biases the comparator's switch junctions.
vrefp refp_s 0 pwl(0 0 100n {vrefn + vref})
rrefp refp_s refp 200
vrefn refn_s 0 pwl(0 0 100n {vrefn})
rrefn refn_s refn 200

* ------------------------------------------------------------------------------
* Clock, 20 MHz, rising edges at 225 ns + k 50 ns
* ------------------------------------------------------------------------------
vclk  clk_s 0 pulse(0 {vdd} 200n 100p 100p 24.9n 50n)
rclk  clk_s clk 50

* ------------------------------------------------------------------------------
* Host pins of the controller
* ------------------------------------------------------------------------------
vrstn  rst_n  0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})
vstart start  0 dc {vdd}
vm1    mode1  0 dc {vdd * mode_b1}
vm0    mode0  0 dc {vdd * mode_b0}
vsi5   si5    0 dc {vdd * index_b5}
vsi4   si4    0 dc {vdd * index_b4}
vsi3   si3    0 dc {vdd * index_b3}
vsi2   si2    0 dc {vdd * index_b2}
vsi1   si1    0 dc {vdd * index_b1}
vsi0   si0    0 dc {vdd * index_b0}
vsf2   sf2    0 dc {vdd * fraction_b2}
vsf1   sf1    0 dc {vdd * fraction_b1}
vsf0   sf0    0 dc {vdd * fraction_b0}

* ------------------------------------------------------------------------------
* Controller in Icarus through d_cosim
* ------------------------------------------------------------------------------
* The co-simulation's 0.3 ns output delay stands for the controller's clock
* tree and clock-to-output delay. The input bridge passes each crossing on
* within 1 ps, while ngspice still takes short steps on the source's 100 ps
* edge. ngspice may reject a step after the controller has moved on, and Icarus
* cannot go back by more than the controller's 100 ps precision (design
* notes, 4.1). With the 0.3 ns in the input bridge, the search at trtol 7 went
* back by up to 0.25 ns at seven decisions.
aindig [clk rst_n start mode1 mode0 si5 si4 si3 si2 si1 si0 sf2 sf1 sf0 cmp_out]
+ [d_clk d_rst_n d_start d_mode1 d_mode0 d_si5 d_si4 d_si3 d_si2 d_si1 d_si0
+  d_sf2 d_sf1 d_sf0 d_cmp] host_in
.model host_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

actl [d_clk d_rst_n d_start d_mode1 d_mode0 d_si5 d_si4 d_si3 d_si2 d_si1 d_si0
+     d_sf2 d_sf1 d_sf0 d_cmp]
+ [d_reset d_preset
+ d_inj63 d_inj62 d_inj61 d_inj60 d_inj59 d_inj58 d_inj57 d_inj56
+ d_inj55 d_inj54 d_inj53 d_inj52 d_inj51 d_inj50 d_inj49 d_inj48
+ d_inj47 d_inj46 d_inj45 d_inj44 d_inj43 d_inj42 d_inj41 d_inj40
+ d_inj39 d_inj38 d_inj37 d_inj36 d_inj35 d_inj34 d_inj33 d_inj32
+ d_inj31 d_inj30 d_inj29 d_inj28 d_inj27 d_inj26 d_inj25 d_inj24
+ d_inj23 d_inj22 d_inj21 d_inj20 d_inj19 d_inj18 d_inj17 d_inj16
+ d_inj15 d_inj14 d_inj13 d_inj12 d_inj11 d_inj10 d_inj9 d_inj8
+ d_inj7 d_inj6 d_inj5 d_inj4 d_inj3 d_inj2 d_inj1 d_inj0
+  d_f2 d_f1 d_f0 d_t4 d_t3 d_t2 d_t1 d_t0 d_cmp_sample d_cmp_strobe d_cmp_enable
+  d_sample d_busy d_done d_trim_valid d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_fault]
+ null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ramp_controller.vvp"] delay=300p

* 100 ps edges into the blocks' own input inverters
aoutdig [d_reset d_preset
+ d_inj63 d_inj62 d_inj61 d_inj60 d_inj59 d_inj58 d_inj57 d_inj56
+ d_inj55 d_inj54 d_inj53 d_inj52 d_inj51 d_inj50 d_inj49 d_inj48
+ d_inj47 d_inj46 d_inj45 d_inj44 d_inj43 d_inj42 d_inj41 d_inj40
+ d_inj39 d_inj38 d_inj37 d_inj36 d_inj35 d_inj34 d_inj33 d_inj32
+ d_inj31 d_inj30 d_inj29 d_inj28 d_inj27 d_inj26 d_inj25 d_inj24
+ d_inj23 d_inj22 d_inj21 d_inj20 d_inj19 d_inj18 d_inj17 d_inj16
+ d_inj15 d_inj14 d_inj13 d_inj12 d_inj11 d_inj10 d_inj9 d_inj8
+ d_inj7 d_inj6 d_inj5 d_inj4 d_inj3 d_inj2 d_inj1 d_inj0
+  d_f2 d_f1 d_f0 d_t4 d_t3 d_t2 d_t1 d_t0 d_cmp_sample d_cmp_strobe d_cmp_enable
+  d_sample d_busy d_done d_trim_valid d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_fault]
+ [sr_reset sr_preset
+ inj63 inj62 inj61 inj60 inj59 inj58 inj57 inj56
+ inj55 inj54 inj53 inj52 inj51 inj50 inj49 inj48
+ inj47 inj46 inj45 inj44 inj43 inj42 inj41 inj40
+ inj39 inj38 inj37 inj36 inj35 inj34 inj33 inj32
+ inj31 inj30 inj29 inj28 inj27 inj26 inj25 inj24
+ inj23 inj22 inj21 inj20 inj19 inj18 inj17 inj16
+ inj15 inj14 inj13 inj12 inj11 inj10 inj9 inj8
+ inj7 inj6 inj5 inj4 inj3 inj2 inj1 inj0
+  f2 f1 f0 t4 t3 t2 t1 t0 cmp_sample cmp_strobe cmp_enable
+  sample busy done trim_valid tc4 tc3 tc2 tc1 tc0 fault] host_out
.model host_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* Analog core and the host ADC's inputs
* ------------------------------------------------------------------------------
xcore vdd 0 iref refp refn outp outn clk sr_reset sr_preset
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7
+ inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15
+ inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23
+ inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ inj32 inj33 inj34 inj35 inj36 inj37 inj38 inj39
+ inj40 inj41 inj42 inj43 inj44 inj45 inj46 inj47
+ inj48 inj49 inj50 inj51 inj52 inj53 inj54 inj55
+ inj56 inj57 inj58 inj59 inj60 inj61 inj62 inj63
+ f0 f1 f2 t0 t1 t2 t3 t4 cmp_sample cmp_strobe cmp_enable cmp_out ramp_top
cloadp outp 0 1p
cloadn outn 0 1p

* ------------------------------------------------------------------------------
* Waveforms for ramp_levels.py
* ------------------------------------------------------------------------------
.save v(outp) v(outn) v(clk) v(rst_n) v(sample) v(trim_valid) v(cmp_sample)
+ v(cmp_strobe) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(fault) v(refp) v(refn)
+ v(t4) v(t3) v(t2) v(t1) v(t0) i(vsup)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* The controller and its bridges are XSPICE devices, and with them ngspice
* lowers the truncation-error tolerance trtol of the whole circuit from its
* default of 7 to 1. Reset and the range search are read from settled levels,
* so they run at 7, the default of every deck without the controller. The
* pass from fine_from runs at 1, because the step delay needs the switching of
* the ring and the unit drivers resolved: against runs on a 0.1 ns step, trtol
* 7 read it up to 0.48 ns late at tt, and trtol 1 reads it up to 0.08 ns late
* at tt and 0.21 ns late at ss (design notes, 4.2).
set xtrtol=7
if $?fine_from
  stop when time > $fine_from
  run
  delete all
  unset xtrtol
  resume
else
  run
end
wrdata ramp_wave.txt v(outp) v(outn) v(clk) v(rst_n) v(sample) v(trim_valid)
+ v(cmp_sample) v(cmp_strobe) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(fault)
+ v(refp) v(refn) v(t4) v(t3) v(t2) v(t1) v(t0) i(vsup)
echo "run_done = 1"
.endc
