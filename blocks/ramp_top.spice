* ==============================================================================
* ramp_top.spice    analog core of the ramp DAC
* ==============================================================================

.subckt ramp_top supply vss iref refp refn outp outn clk sr_reset sr_preset
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7
+ inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15
+ inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23
+ inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ inj32 inj33 inj34 inj35 inj36 inj37 inj38 inj39
+ inj40 inj41 inj42 inj43 inj44 inj45 inj46 inj47
+ inj48 inj49 inj50 inj51 inj52 inj53 inj54 inj55
+ inj56 inj57 inj58 inj59 inj60 inj61 inj62 inj63
+ f0 f1 f2 t0 t1 t2 t3 t4 cmp_sample cmp_strobe cmp_enable cmp_out

* ------------------------------------------------------------------------------
* Clock phases and thermometer ring
* ------------------------------------------------------------------------------
* The supply net is not called vdd here. ngspice-45 reads a node named like a
* parameter as that parameter once it stands 100th or later on an instance
* line, which left the ring unpowered.
xclock clk ph1b ph2 supply vss ramp_clock

xring
+ q0 q1 q2 q3 q4 q5 q6 q7
+ q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55
+ q56 q57 q58 q59 q60 q61 q62 q63
+ inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7
+ inj8 inj9 inj10 inj11 inj12 inj13 inj14 inj15
+ inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23
+ inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31
+ inj32 inj33 inj34 inj35 inj36 inj37 inj38 inj39
+ inj40 inj41 inj42 inj43 inj44 inj45 inj46 inj47
+ inj48 inj49 inj50 inj51 inj52 inj53 inj54 inj55
+ inj56 inj57 inj58 inj59 inj60 inj61 inj62 inj63
+ sr_reset sr_preset ph1b ph2 supply vss ramp_shift_register

* ------------------------------------------------------------------------------
* Current array and its bias
* ------------------------------------------------------------------------------
xarray outp outn
+ q0 q1 q2 q3 q4 q5 q6 q7
+ q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55
+ q56 q57 q58 q59 q60 q61 q62 q63
+ f0 f1 f2 vbn vbc vbd supply vss ramp_array

xload outp outn supply vss ramp_load

xbias iref t0 t1 t2 t3 t4 vbn vbc vbd supply vss ramp_bias

* ------------------------------------------------------------------------------
* Range comparator
* ------------------------------------------------------------------------------
xcmp outp outn refp refn cmp_sample cmp_strobe cmp_enable cmp_out supply vss ramp_comparator

.ends ramp_top
