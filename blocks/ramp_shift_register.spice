* ==============================================================================
* ramp_shift_register.spice    64-unit thermometer ring with inject
* ==============================================================================

.subckt ramp_shift_register q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33
+ q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52
+ q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 inj0 inj1 inj2 inj3 inj4 inj5
+ inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18
+ inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30
+ inj31 inj32 inj33 inj34 inj35 inj36 inj37 inj38 inj39 inj40 inj41 inj42
+ inj43 inj44 inj45 inj46 inj47 inj48 inj49 inj50 inj51 inj52 inj53 inj54
+ inj55 inj56 inj57 inj58 inj59 inj60 inj61 inj62 inj63 rst pre ph1 ph1b ph2
+ ph2b vdd vss

* ------------------------------------------------------------------------------
* Reset and preset lines
* ------------------------------------------------------------------------------
xmn_rst1      rstb      rst       vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum input inverter
xmp_rst1      rstb      rst       vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_rst2      rst_line  rstb      vss vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  ; drives 80 fF line, 64 units
xmp_rst2      rst_line  rstb      vdd vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  ; drives 80 fF line, 64 units
xmn_pre1      preb      pre       vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum input inverter
xmp_pre1      preb      pre       vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_pre2      pre_mid   preb      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; small stage, restores polarity
xmp_pre2      pre_mid   preb      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; small stage, restores polarity
xmn_pre3      preb_line pre_mid   vss vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  ; drives 80 fF line, 64 units
xmp_pre3      preb_line pre_mid   vdd vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  ; drives 80 fF line, 64 units

* ------------------------------------------------------------------------------
* Inject inputs
* ------------------------------------------------------------------------------
xmn_inj0      injb0     inj0      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj0      injb0     inj0      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj1      injb1     inj1      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj1      injb1     inj1      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj2      injb2     inj2      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj2      injb2     inj2      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj3      injb3     inj3      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj3      injb3     inj3      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj4      injb4     inj4      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj4      injb4     inj4      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj5      injb5     inj5      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj5      injb5     inj5      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj6      injb6     inj6      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj6      injb6     inj6      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj7      injb7     inj7      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj7      injb7     inj7      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj8      injb8     inj8      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj8      injb8     inj8      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj9      injb9     inj9      vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj9      injb9     inj9      vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj10     injb10    inj10     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj10     injb10    inj10     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj11     injb11    inj11     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj11     injb11    inj11     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj12     injb12    inj12     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj12     injb12    inj12     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj13     injb13    inj13     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj13     injb13    inj13     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj14     injb14    inj14     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj14     injb14    inj14     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj15     injb15    inj15     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj15     injb15    inj15     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj16     injb16    inj16     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj16     injb16    inj16     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj17     injb17    inj17     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj17     injb17    inj17     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj18     injb18    inj18     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj18     injb18    inj18     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj19     injb19    inj19     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj19     injb19    inj19     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj20     injb20    inj20     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj20     injb20    inj20     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj21     injb21    inj21     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj21     injb21    inj21     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj22     injb22    inj22     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj22     injb22    inj22     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj23     injb23    inj23     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj23     injb23    inj23     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj24     injb24    inj24     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj24     injb24    inj24     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj25     injb25    inj25     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj25     injb25    inj25     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj26     injb26    inj26     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj26     injb26    inj26     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj27     injb27    inj27     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj27     injb27    inj27     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj28     injb28    inj28     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj28     injb28    inj28     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj29     injb29    inj29     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj29     injb29    inj29     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj30     injb30    inj30     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj30     injb30    inj30     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj31     injb31    inj31     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj31     injb31    inj31     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj32     injb32    inj32     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj32     injb32    inj32     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj33     injb33    inj33     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj33     injb33    inj33     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj34     injb34    inj34     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj34     injb34    inj34     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj35     injb35    inj35     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj35     injb35    inj35     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj36     injb36    inj36     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj36     injb36    inj36     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj37     injb37    inj37     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj37     injb37    inj37     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj38     injb38    inj38     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj38     injb38    inj38     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj39     injb39    inj39     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj39     injb39    inj39     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj40     injb40    inj40     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj40     injb40    inj40     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj41     injb41    inj41     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj41     injb41    inj41     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj42     injb42    inj42     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj42     injb42    inj42     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj43     injb43    inj43     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj43     injb43    inj43     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj44     injb44    inj44     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj44     injb44    inj44     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj45     injb45    inj45     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj45     injb45    inj45     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj46     injb46    inj46     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj46     injb46    inj46     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj47     injb47    inj47     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj47     injb47    inj47     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj48     injb48    inj48     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj48     injb48    inj48     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj49     injb49    inj49     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj49     injb49    inj49     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj50     injb50    inj50     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj50     injb50    inj50     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj51     injb51    inj51     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj51     injb51    inj51     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj52     injb52    inj52     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj52     injb52    inj52     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj53     injb53    inj53     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj53     injb53    inj53     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj54     injb54    inj54     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj54     injb54    inj54     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj55     injb55    inj55     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj55     injb55    inj55     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj56     injb56    inj56     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj56     injb56    inj56     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj57     injb57    inj57     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj57     injb57    inj57     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj58     injb58    inj58     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj58     injb58    inj58     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj59     injb59    inj59     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj59     injb59    inj59     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj60     injb60    inj60     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj60     injb60    inj60     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj61     injb61    inj61     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj61     injb61    inj61     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj62     injb62    inj62     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj62     injb62    inj62     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_inj63     injb63    inj63     vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, one unit gate pair
xmp_inj63     injb63    inj63     vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* Each unit takes the slave node qb of the unit before it, because its
* next-state gate wants the data inverted. qb floats on its own capacitance
* while PH2 is low, when the next master samples it, so it drives gates only.
xunit0   q0   qb0   qb63  injb0   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit1   q1   qb1   qb0   injb1   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit2   q2   qb2   qb1   injb2   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit3   q3   qb3   qb2   injb3   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit4   q4   qb4   qb3   injb4   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit5   q5   qb5   qb4   injb5   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit6   q6   qb6   qb5   injb6   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit7   q7   qb7   qb6   injb7   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit8   q8   qb8   qb7   injb8   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit9   q9   qb9   qb8   injb9   rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit10  q10  qb10  qb9   injb10  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit11  q11  qb11  qb10  injb11  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit12  q12  qb12  qb11  injb12  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit13  q13  qb13  qb12  injb13  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit14  q14  qb14  qb13  injb14  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit15  q15  qb15  qb14  injb15  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit16  q16  qb16  qb15  injb16  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit17  q17  qb17  qb16  injb17  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit18  q18  qb18  qb17  injb18  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit19  q19  qb19  qb18  injb19  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit20  q20  qb20  qb19  injb20  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit21  q21  qb21  qb20  injb21  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit22  q22  qb22  qb21  injb22  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit23  q23  qb23  qb22  injb23  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit24  q24  qb24  qb23  injb24  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit25  q25  qb25  qb24  injb25  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit26  q26  qb26  qb25  injb26  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit27  q27  qb27  qb26  injb27  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit28  q28  qb28  qb27  injb28  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit29  q29  qb29  qb28  injb29  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit30  q30  qb30  qb29  injb30  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit31  q31  qb31  qb30  injb31  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit32  q32  qb32  qb31  injb32  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit33  q33  qb33  qb32  injb33  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit34  q34  qb34  qb33  injb34  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit35  q35  qb35  qb34  injb35  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit36  q36  qb36  qb35  injb36  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit37  q37  qb37  qb36  injb37  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit38  q38  qb38  qb37  injb38  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit39  q39  qb39  qb38  injb39  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit40  q40  qb40  qb39  injb40  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit41  q41  qb41  qb40  injb41  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit42  q42  qb42  qb41  injb42  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit43  q43  qb43  qb42  injb43  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit44  q44  qb44  qb43  injb44  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit45  q45  qb45  qb44  injb45  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit46  q46  qb46  qb45  injb46  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit47  q47  qb47  qb46  injb47  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit48  q48  qb48  qb47  injb48  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit49  q49  qb49  qb48  injb49  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit50  q50  qb50  qb49  injb50  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit51  q51  qb51  qb50  injb51  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit52  q52  qb52  qb51  injb52  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit53  q53  qb53  qb52  injb53  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit54  q54  qb54  qb53  injb54  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit55  q55  qb55  qb54  injb55  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit56  q56  qb56  qb55  injb56  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit57  q57  qb57  qb56  injb57  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit58  q58  qb58  qb57  injb58  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit59  q59  qb59  qb58  injb59  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit60  q60  qb60  qb59  injb60  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit61  q61  qb61  qb60  injb61  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit62  q62  qb62  qb61  injb62  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit
xunit63  q63  qb63  qb62  injb63  rst_line preb_line ph1 ph1b ph2 ph2b vdd vss ramp_shift_unit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimated wire loads until the ring is drawn, q lines included up to the
* unit cells' input inverters
cw_ph1        ph1        vss  80f  ; estimated phase line wire
cw_ph1b       ph1b       vss  80f  ; estimated phase line wire
cw_ph2        ph2        vss  80f  ; estimated phase line wire
cw_ph2b       ph2b       vss  80f  ; estimated phase line wire
cw_rst_line   rst_line   vss  80f  ; estimated reset line wire
cw_preb_line  preb_line  vss  80f  ; estimated preset line wire
cw_q0        q0        vss  15f    ; estimated q wire to cell
cw_q1        q1        vss  15f    ; estimated q wire to cell
cw_q2        q2        vss  15f    ; estimated q wire to cell
cw_q3        q3        vss  15f    ; estimated q wire to cell
cw_q4        q4        vss  15f    ; estimated q wire to cell
cw_q5        q5        vss  15f    ; estimated q wire to cell
cw_q6        q6        vss  15f    ; estimated q wire to cell
cw_q7        q7        vss  15f    ; estimated q wire to cell
cw_q8        q8        vss  15f    ; estimated q wire to cell
cw_q9        q9        vss  15f    ; estimated q wire to cell
cw_q10       q10       vss  15f    ; estimated q wire to cell
cw_q11       q11       vss  15f    ; estimated q wire to cell
cw_q12       q12       vss  15f    ; estimated q wire to cell
cw_q13       q13       vss  15f    ; estimated q wire to cell
cw_q14       q14       vss  15f    ; estimated q wire to cell
cw_q15       q15       vss  15f    ; estimated q wire to cell
cw_q16       q16       vss  15f    ; estimated q wire to cell
cw_q17       q17       vss  15f    ; estimated q wire to cell
cw_q18       q18       vss  15f    ; estimated q wire to cell
cw_q19       q19       vss  15f    ; estimated q wire to cell
cw_q20       q20       vss  15f    ; estimated q wire to cell
cw_q21       q21       vss  15f    ; estimated q wire to cell
cw_q22       q22       vss  15f    ; estimated q wire to cell
cw_q23       q23       vss  15f    ; estimated q wire to cell
cw_q24       q24       vss  15f    ; estimated q wire to cell
cw_q25       q25       vss  15f    ; estimated q wire to cell
cw_q26       q26       vss  15f    ; estimated q wire to cell
cw_q27       q27       vss  15f    ; estimated q wire to cell
cw_q28       q28       vss  15f    ; estimated q wire to cell
cw_q29       q29       vss  15f    ; estimated q wire to cell
cw_q30       q30       vss  15f    ; estimated q wire to cell
cw_q31       q31       vss  15f    ; estimated q wire to cell
cw_q32       q32       vss  15f    ; estimated q wire to cell
cw_q33       q33       vss  15f    ; estimated q wire to cell
cw_q34       q34       vss  15f    ; estimated q wire to cell
cw_q35       q35       vss  15f    ; estimated q wire to cell
cw_q36       q36       vss  15f    ; estimated q wire to cell
cw_q37       q37       vss  15f    ; estimated q wire to cell
cw_q38       q38       vss  15f    ; estimated q wire to cell
cw_q39       q39       vss  15f    ; estimated q wire to cell
cw_q40       q40       vss  15f    ; estimated q wire to cell
cw_q41       q41       vss  15f    ; estimated q wire to cell
cw_q42       q42       vss  15f    ; estimated q wire to cell
cw_q43       q43       vss  15f    ; estimated q wire to cell
cw_q44       q44       vss  15f    ; estimated q wire to cell
cw_q45       q45       vss  15f    ; estimated q wire to cell
cw_q46       q46       vss  15f    ; estimated q wire to cell
cw_q47       q47       vss  15f    ; estimated q wire to cell
cw_q48       q48       vss  15f    ; estimated q wire to cell
cw_q49       q49       vss  15f    ; estimated q wire to cell
cw_q50       q50       vss  15f    ; estimated q wire to cell
cw_q51       q51       vss  15f    ; estimated q wire to cell
cw_q52       q52       vss  15f    ; estimated q wire to cell
cw_q53       q53       vss  15f    ; estimated q wire to cell
cw_q54       q54       vss  15f    ; estimated q wire to cell
cw_q55       q55       vss  15f    ; estimated q wire to cell
cw_q56       q56       vss  15f    ; estimated q wire to cell
cw_q57       q57       vss  15f    ; estimated q wire to cell
cw_q58       q58       vss  15f    ; estimated q wire to cell
cw_q59       q59       vss  15f    ; estimated q wire to cell
cw_q60       q60       vss  15f    ; estimated q wire to cell
cw_q61       q61       vss  15f    ; estimated q wire to cell
cw_q62       q62       vss  15f    ; estimated q wire to cell
cw_q63       q63       vss  15f    ; estimated q wire to cell

.ends ramp_shift_register
