* ==============================================================================
* ramp_shift_register.spice    64-unit thermometer ring with inject
* ==============================================================================

.subckt ramp_shift_register q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33
+ q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52
+ q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 inj0 inj1 inj2 inj3 inj4 inj5
+ inj6 inj7 inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18
+ inj19 inj20 inj21 inj22 inj23 inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ inj32 inj33 inj34 inj35 inj36 inj37 inj38 inj39 inj40 inj41 inj42 inj43 inj44
+ inj45 inj46 inj47 inj48 inj49 inj50 inj51 inj52 inj53 inj54 inj55 inj56 inj57
+ inj58 inj59 inj60 inj61 inj62 inj63 rst pre ph1b ph2 vdd vss

* ------------------------------------------------------------------------------
* Reset lines
* ------------------------------------------------------------------------------
* rst_rail is the return of every unit's data and inject pull-downs, so its
* driver carries up to 64 next-state nodes at once.
xmn_rst1  rst_mid   rst       vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum input inverter
xmp_rst1  rst_mid   rst       vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_rst2  rst_line  rst_mid   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; small stage, restores polarity
xmp_rst2  rst_line  rst_mid   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; small stage, restores polarity
xmn_rst3  rstb      rst_line  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  ; drives 64 pfet gates and 80 fF
xmp_rst3  rstb      rst_line  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  ; drives 64 pfet gates and 80 fF
xmn_rst4  rst_rail  rstb      vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  ; sinks 64 pull-downs, small bounce
xmp_rst4  rst_rail  rstb      vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  ; raises the rail within a phase

* ------------------------------------------------------------------------------
* Preset lines
* ------------------------------------------------------------------------------
xmn_pre1  pre_mid   pre       vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum input inverter
xmp_pre1  pre_mid   pre       vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_pre2  pre_line  pre_mid   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  ; drives 64 nfet gates and 80 fF
xmp_pre2  pre_line  pre_mid   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  ; drives 64 nfet gates and 80 fF
xmn_pre3  preb_rail pre_line  vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  ; pulls the rail low within a phase
xmp_pre3  preb_rail pre_line  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  ; sources 64 pull-ups, small droop

* ------------------------------------------------------------------------------
* Wrap buffer
* ------------------------------------------------------------------------------
* The wrap runs back along the ring, so q63 drives it through a buffer and
* keeps the edge of every other q.
xmn_wrap1 wrapb     q63       vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, light load on q63
xmp_wrap1 wrapb     q63       vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nfet width, balanced edges
xmn_wrap2 wrap      wrapb     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; drives 80 fF of wrap wire
xmp_wrap2 wrap      wrapb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; drives 80 fF of wrap wire

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* Each inject line meets one gate pair, the load of an input inverter, so it
* is taken straight from the controller.
xunit0   q0   wrap inj0   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit1   q1   q0   inj1   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit2   q2   q1   inj2   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit3   q3   q2   inj3   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit4   q4   q3   inj4   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit5   q5   q4   inj5   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit6   q6   q5   inj6   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit7   q7   q6   inj7   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit8   q8   q7   inj8   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit9   q9   q8   inj9   rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit10  q10  q9   inj10  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit11  q11  q10  inj11  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit12  q12  q11  inj12  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit13  q13  q12  inj13  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit14  q14  q13  inj14  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit15  q15  q14  inj15  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit16  q16  q15  inj16  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit17  q17  q16  inj17  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit18  q18  q17  inj18  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit19  q19  q18  inj19  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit20  q20  q19  inj20  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit21  q21  q20  inj21  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit22  q22  q21  inj22  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit23  q23  q22  inj23  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit24  q24  q23  inj24  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit25  q25  q24  inj25  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit26  q26  q25  inj26  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit27  q27  q26  inj27  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit28  q28  q27  inj28  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit29  q29  q28  inj29  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit30  q30  q29  inj30  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit31  q31  q30  inj31  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit32  q32  q31  inj32  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit33  q33  q32  inj33  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit34  q34  q33  inj34  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit35  q35  q34  inj35  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit36  q36  q35  inj36  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit37  q37  q36  inj37  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit38  q38  q37  inj38  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit39  q39  q38  inj39  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit40  q40  q39  inj40  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit41  q41  q40  inj41  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit42  q42  q41  inj42  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit43  q43  q42  inj43  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit44  q44  q43  inj44  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit45  q45  q44  inj45  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit46  q46  q45  inj46  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit47  q47  q46  inj47  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit48  q48  q47  inj48  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit49  q49  q48  inj49  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit50  q50  q49  inj50  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit51  q51  q50  inj51  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit52  q52  q51  inj52  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit53  q53  q52  inj53  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit54  q54  q53  inj54  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit55  q55  q54  inj55  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit56  q56  q55  inj56  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit57  q57  q56  inj57  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit58  q58  q57  inj58  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit59  q59  q58  inj59  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit60  q60  q59  inj60  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit61  q61  q60  inj61  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit62  q62  q61  inj62  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit
xunit63  q63  q62  inj63  rst_rail rstb pre_line preb_rail ph1b ph2 vdd vss ramp_shift_unit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimated until the ring is drawn. q lines run to the unit cells' input
* inverters.
cw_ph1b       ph1b       vss  80f   ; phase line along the ring
cw_ph2        ph2        vss  80f   ; phase line along the ring
cw_rst_rail   rst_rail   vss  80f   ; reset rail along the ring
cw_rstb       rstb       vss  80f   ; reset line along the ring
cw_pre_line   pre_line   vss  80f   ; preset line along the ring
cw_preb_rail  preb_rail  vss  80f   ; preset rail along the ring
cw_wrap       wrap       vss  80f   ; wrap to unit 0, length of the ring
cw_q0         q0         vss  15f   ; q wire to cell
cw_q1         q1         vss  15f   ; q wire to cell
cw_q2         q2         vss  15f   ; q wire to cell
cw_q3         q3         vss  15f   ; q wire to cell
cw_q4         q4         vss  15f   ; q wire to cell
cw_q5         q5         vss  15f   ; q wire to cell
cw_q6         q6         vss  15f   ; q wire to cell
cw_q7         q7         vss  15f   ; q wire to cell
cw_q8         q8         vss  15f   ; q wire to cell
cw_q9         q9         vss  15f   ; q wire to cell
cw_q10        q10        vss  15f   ; q wire to cell
cw_q11        q11        vss  15f   ; q wire to cell
cw_q12        q12        vss  15f   ; q wire to cell
cw_q13        q13        vss  15f   ; q wire to cell
cw_q14        q14        vss  15f   ; q wire to cell
cw_q15        q15        vss  15f   ; q wire to cell
cw_q16        q16        vss  15f   ; q wire to cell
cw_q17        q17        vss  15f   ; q wire to cell
cw_q18        q18        vss  15f   ; q wire to cell
cw_q19        q19        vss  15f   ; q wire to cell
cw_q20        q20        vss  15f   ; q wire to cell
cw_q21        q21        vss  15f   ; q wire to cell
cw_q22        q22        vss  15f   ; q wire to cell
cw_q23        q23        vss  15f   ; q wire to cell
cw_q24        q24        vss  15f   ; q wire to cell
cw_q25        q25        vss  15f   ; q wire to cell
cw_q26        q26        vss  15f   ; q wire to cell
cw_q27        q27        vss  15f   ; q wire to cell
cw_q28        q28        vss  15f   ; q wire to cell
cw_q29        q29        vss  15f   ; q wire to cell
cw_q30        q30        vss  15f   ; q wire to cell
cw_q31        q31        vss  15f   ; q wire to cell
cw_q32        q32        vss  15f   ; q wire to cell
cw_q33        q33        vss  15f   ; q wire to cell
cw_q34        q34        vss  15f   ; q wire to cell
cw_q35        q35        vss  15f   ; q wire to cell
cw_q36        q36        vss  15f   ; q wire to cell
cw_q37        q37        vss  15f   ; q wire to cell
cw_q38        q38        vss  15f   ; q wire to cell
cw_q39        q39        vss  15f   ; q wire to cell
cw_q40        q40        vss  15f   ; q wire to cell
cw_q41        q41        vss  15f   ; q wire to cell
cw_q42        q42        vss  15f   ; q wire to cell
cw_q43        q43        vss  15f   ; q wire to cell
cw_q44        q44        vss  15f   ; q wire to cell
cw_q45        q45        vss  15f   ; q wire to cell
cw_q46        q46        vss  15f   ; q wire to cell
cw_q47        q47        vss  15f   ; q wire to cell
cw_q48        q48        vss  15f   ; q wire to cell
cw_q49        q49        vss  15f   ; q wire to cell
cw_q50        q50        vss  15f   ; q wire to cell
cw_q51        q51        vss  15f   ; q wire to cell
cw_q52        q52        vss  15f   ; q wire to cell
cw_q53        q53        vss  15f   ; q wire to cell
cw_q54        q54        vss  15f   ; q wire to cell
cw_q55        q55        vss  15f   ; q wire to cell
cw_q56        q56        vss  15f   ; q wire to cell
cw_q57        q57        vss  15f   ; q wire to cell
cw_q58        q58        vss  15f   ; q wire to cell
cw_q59        q59        vss  15f   ; q wire to cell
cw_q60        q60        vss  15f   ; q wire to cell
cw_q61        q61        vss  15f   ; q wire to cell
cw_q62        q62        vss  15f   ; q wire to cell
cw_q63        q63        vss  15f   ; q wire to cell

.ends ramp_shift_register
