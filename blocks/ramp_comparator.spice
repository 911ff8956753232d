* ==============================================================================
* ramp_comparator.spice    switched-capacitor full-scale comparator
* ==============================================================================

.subckt ramp_comparator outp outn refp refn sample strobe enable cmp_out vdd vss

* ------------------------------------------------------------------------------
* Input inverters and phase buffers
* ------------------------------------------------------------------------------
xmn_sample_in   sample_b  sample    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, light load on sample
xmp_sample_in   sample_b  sample    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nmos for balanced edges
xmn_hold        hold      sample_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x, drives seven gates
xmp_hold        hold      sample_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x nmos for balanced edges
xmn_hold_b      hold_b    hold      vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x for sharp switch edges
xmp_hold_b      hold_b    hold      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x nmos for balanced edges

xmn_strobe_in   strobe_b  strobe    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, light load on strobe
xmp_strobe_in   strobe_b  strobe    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nmos for balanced edges
xmn_fire        fire      strobe_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  ; drives tail and four precharge gates
xmp_fire        fire      strobe_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  ; 2x nmos for balanced edges

xmn_enable_in   enable_b  enable    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, enable rarely toggles
xmp_enable_in   enable_b  enable    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nmos, enable rarely toggles

* ------------------------------------------------------------------------------
* Reference swap phases
* ------------------------------------------------------------------------------
* Cr swaps only after the top plates are released, to keep their charge. The
* two swap phases never overlap, because an overlap would short REFP to REFN.
xmn_delay1      delay1    hold      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l adds swap delay
xmp_delay1      delay1    hold      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l adds swap delay
xmn_delay2      delay2    delay1    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l adds swap delay
xmp_delay2      delay2    delay1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l adds swap delay
xmn_delay3      delay3    delay2    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l adds swap delay
xmp_delay3      delay3    delay2    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l adds swap delay
xmn_late        late      delay3    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l adds swap delay
xmp_late        late      delay3    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l adds swap delay
xmn_delay4      delay4    late      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l adds swap delay
xmp_delay4      delay4    late      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l adds swap delay
xmn_later       later     delay4    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l adds swap delay
xmp_later       later     delay4    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26  ; long l adds swap delay

* direct = late and later
xmn_direct_a    direct_b  late      direct_mid  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x for two in series
xmn_direct_b    direct_mid later    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26         ; 2x for two in series
xmp_direct_a    direct_b  late      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26         ; parallel pullup, inverter width
xmp_direct_b    direct_b  later     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26         ; parallel pullup, inverter width
xmn_direct      direct    direct_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26         ; 2x, drives 8 um switch gate
xmp_direct      direct    direct_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94         ; 2x nmos for balanced edges

* cross = neither late nor later
xmp_cross_a     cross_mid late      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94       ; 2x for two in series
xmp_cross_b     cross     later     cross_mid vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x for two in series
xmn_cross_a     cross     late      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       ; minimum, parallel pulldown
xmn_cross_b     cross     later     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       ; minimum, parallel pulldown
xmn_cross_inv   cross_b   cross     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26       ; 2x, drives 16 um switch gate
xmp_cross_inv   cross_b   cross     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94       ; 2x nmos for balanced edges

* ------------------------------------------------------------------------------
* Reset level of the top plates
* ------------------------------------------------------------------------------
* A diode-connected NMOS sets the level about 0.3 V above its threshold, which
* keeps the input pair conducting at every corner. Its source is switched off
* with enable and draws nothing during the passes.
xmp_level       level     enable_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=3    ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long l limits diode current
xmn_level       level     level     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  ; diode sets top plate level

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
* Signal switches, open while enable is low so the host outputs see only
* their junctions. At the strobe OUTP sits near VDD and OUTN about 0.5 V
* lower, so the two switches differ in resistance, and unequal source
* resistance on the two top plates turns the strobe kickback into offset.
* Low-threshold devices keep that difference small at slow NMOS and 1.62 V.
* An open lvt switch at minimum length still conducts at ff and 85 C, and
* the floating Cs plates then draw charge through the loads for microseconds
* after a full-scale step. The 0.7 um length cuts that leakage.
xmp_connect_p   signal_p  enable_b  outp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.7  ad=4.64  as=4.64  pd=32.58 ps=32.58  ; lvt for 1.62 V, long l against leakage
xmp_connect_n   signal_n  enable_b  outn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.7  ad=4.64  as=4.64  pd=32.58 ps=32.58  ; lvt for 1.62 V, long l against leakage

* Cs is two unit plates and Cr one plate 3.1% longer, both with the top plate
* (c0) on the latch side. Equal widths hold 2 Cr / Cs within 0.03% over the
* edge-bias corners.
xcs_p1          top_p     signal_p  sky130_fd_pr__cap_mim_m3_1  w=10 l=10        ; unit plate, two form cs
xcs_p2          top_p     signal_p  sky130_fd_pr__cap_mim_m3_1  w=10 l=10        ; unit plate, two form cs
xcs_n1          top_n     signal_n  sky130_fd_pr__cap_mim_m3_1  w=10 l=10        ; unit plate, two form cs
xcs_n2          top_n     signal_n  sky130_fd_pr__cap_mim_m3_1  w=10 l=10        ; unit plate, two form cs
xcr_p           top_p     bottom_p  sky130_fd_pr__cap_mim_m3_1  w=10 l=10.31465  ; 3.1% longer sets 2 cr / cs
xcr_n           top_n     bottom_n  sky130_fd_pr__cap_mim_m3_1  w=10 l=10.31465  ; 3.1% longer sets 2 cr / cs

cw_top_p        top_p     vss  5f    ; estimated wire load until the block is drawn
cw_top_n        top_n     vss  5f    ; estimated wire load until the block is drawn

* Top plate reset and equalize
* The ring reset swings OUTP and OUTN by about half the full scale in opposite
* directions 75 ns before the release, and Cs passes the swing to the plates.
* The equalize switch is wide so that their difference settles well within
* that time. Its channel charge splits evenly between the two plates.
xmn_reset_p     top_p     hold      level  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum lvt, low charge injection
xmp_reset_p     top_p     hold_b    level  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum lvt, low charge injection
xmn_reset_n     top_n     hold      level  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum lvt, low charge injection
xmp_reset_n     top_n     hold_b    level  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum lvt, low charge injection
xmn_equalize    top_p     hold      top_n  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 ad=1.16  as=1.16  pd=8.58 ps=8.58  ; wide, settles the reset swing
xmp_equalize    top_p     hold_b    top_n  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35 ad=1.16  as=1.16  pd=8.58 ps=8.58  ; wide, settles the reset swing

* Cr bottom plates
xmn_bottom_pp   bottom_p  direct    refp  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   ; wide lvt for low on-resistance
xmp_bottom_pp   bottom_p  direct_b  refp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58  ; 2x nmos for hole mobility
xmn_bottom_pn   bottom_p  cross     refn  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   ; wide lvt for low on-resistance
xmp_bottom_pn   bottom_p  cross_b   refn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58  ; 2x nmos for hole mobility
xmn_bottom_nn   bottom_n  direct    refn  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   ; wide lvt for low on-resistance
xmp_bottom_nn   bottom_n  direct_b  refn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58  ; 2x nmos for hole mobility
xmn_bottom_np   bottom_n  cross     refp  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   ; wide lvt for low on-resistance
xmp_bottom_np   bottom_n  cross_b   refp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58  ; 2x nmos for hole mobility

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* The tail is long so that the common-mode kick of the input pair at the
* strobe is slow against the settling of the top plates.
xmn_tail        tail      fire      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42   ; long l slows common-mode kick
xmn_input_p     drain_p   top_p     tail    vss  sky130_fd_pr__nfet_01v8  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58  ; 12/1 um area for low offset
xmn_input_n     drain_n   top_n     tail    vss  sky130_fd_pr__nfet_01v8  w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58  ; 12/1 um area for low offset
xmn_latch_p     latch_p   latch_n   drain_p vss  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; l 0.5 for latch matching
xmn_latch_n     latch_n   latch_p   drain_n vss  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; l 0.5 for latch matching
xmp_latch_p     latch_p   latch_n   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; l 0.5 for latch matching
xmp_latch_n     latch_n   latch_p   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; l 0.5 for latch matching
xmp_precharge1  latch_p   fire      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   ; small, adds little latch capacitance
xmp_precharge2  latch_n   fire      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   ; small, adds little latch capacitance
xmp_precharge3  drain_p   fire      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   ; small, adds little latch capacitance
xmp_precharge4  drain_n   fire      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   ; small, adds little latch capacitance

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Equal inverters load the StrongARM outputs, because the input capacitance
* of a NAND latch depends on its stored state and gives a hysteresis offset.
xmn_set_in      set       latch_p   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, equal load on latch
xmp_set_in      set       latch_p   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nmos, equal load on latch
xmn_clear_in    clear     latch_n   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, equal load on latch
xmp_clear_in    clear     latch_n   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nmos, equal load on latch

* state = not (clear or state_b), state_b = not (set or state)
xmn_state_a     state     clear     vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, parallel pulldown
xmn_state_b     state     state_b   vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, parallel pulldown
xmp_state_a     state_mid clear     vdd        vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x for two in series
xmp_state_b     state     state_b   state_mid  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x for two in series
xmn_state_b_a   state_b   set       vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, parallel pulldown
xmn_state_b_b   state_b   state     vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, parallel pulldown
xmp_state_b_a   state_b_mid set     vdd        vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x for two in series
xmp_state_b_b   state_b   state     state_b_mid vdd sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x for two in series

xmn_out         cmp_out   state_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x, drives cmp_out line
xmp_out         cmp_out   state_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x nmos for balanced edges
xmn_out_dummy   spare     state     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; dummy, equal load on state
xmp_out_dummy   spare     state     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; dummy, equal load on state

.ends ramp_comparator
