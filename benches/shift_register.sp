shift register ring and clock generator, 64-cycle fill from unit 40
* ==============================================================================
* shift_register.sp    ring fill, preset and reset timing
* ==============================================================================

.include $ROOT/blocks/ramp_shift_register.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The supply node is not called vdd, because ngspice-45 reads a node named like
* a parameter as that parameter from the 100th node of an instance line on.
* Loads have their own supply, so the power figure holds only the ring and clock.
vsupply      supply       0  pwl(0 0 100n {vdd})
vload        load_supply  0  pwl(0 0 100n {vdd})
vlow         low          0  0

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------
* Rising CLK edge n starts at 200 ns + n x 50 ns and controls move 1 ns later.
* Reset to edge 3, preset to edge 5, reset with inj40 to edge 7, then the fill
* runs to edge 71, where reset rises again with the sampling edge.
vclock       clock_source  0  pwl(0 0 25n 0 25.1n {vdd} 49.9n {vdd} 50n 0) r=0 td=175n
rclock       clock_source  clk  50
vreset       reset_source  0  pwl(0 0 100n {vdd} 351n {vdd} 351.1n 0 451n 0 451.1n {vdd}
+                                 551n {vdd} 551.1n 0 3751n 0 3751.1n {vdd})
rreset       reset_source  rst  100
vpreset      preset_source 0  pwl(0 0 351n 0 351.1n {vdd} 451n {vdd} 451.1n 0)
rpreset      preset_source pre  100
vinject      inject_source 0  pwl(0 0 451n 0 451.1n {vdd})
rinject40    inject_source inj40  100
rinject0    low  inj0  100
rinject1    low  inj1  100
rinject2    low  inj2  100
rinject3    low  inj3  100
rinject4    low  inj4  100
rinject5    low  inj5  100
rinject6    low  inj6  100
rinject7    low  inj7  100
rinject8    low  inj8  100
rinject9    low  inj9  100
rinject10   low  inj10 100
rinject11   low  inj11 100
rinject12   low  inj12 100
rinject13   low  inj13 100
rinject14   low  inj14 100
rinject15   low  inj15 100
rinject16   low  inj16 100
rinject17   low  inj17 100
rinject18   low  inj18 100
rinject19   low  inj19 100
rinject20   low  inj20 100
rinject21   low  inj21 100
rinject22   low  inj22 100
rinject23   low  inj23 100
rinject24   low  inj24 100
rinject25   low  inj25 100
rinject26   low  inj26 100
rinject27   low  inj27 100
rinject28   low  inj28 100
rinject29   low  inj29 100
rinject30   low  inj30 100
rinject31   low  inj31 100
rinject32   low  inj32 100
rinject33   low  inj33 100
rinject34   low  inj34 100
rinject35   low  inj35 100
rinject36   low  inj36 100
rinject37   low  inj37 100
rinject38   low  inj38 100
rinject39   low  inj39 100
rinject41   low  inj41 100
rinject42   low  inj42 100
rinject43   low  inj43 100
rinject44   low  inj44 100
rinject45   low  inj45 100
rinject46   low  inj46 100
rinject47   low  inj47 100
rinject48   low  inj48 100
rinject49   low  inj49 100
rinject50   low  inj50 100
rinject51   low  inj51 100
rinject52   low  inj52 100
rinject53   low  inj53 100
rinject54   low  inj54 100
rinject55   low  inj55 100
rinject56   low  inj56 100
rinject57   low  inj57 100
rinject58   low  inj58 100
rinject59   low  inj59 100
rinject60   low  inj60 100
rinject61   low  inj61 100
rinject62   low  inj62 100
rinject63   low  inj63 100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xclock  clk ph1b ph2 supply 0 ramp_clock
xring q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58
+ q59 q60 q61 q62 q63 inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inj8 inj9 inj10
+ inj11 inj12 inj13 inj14 inj15 inj16 inj17 inj18 inj19 inj20 inj21 inj22 inj23
+ inj24 inj25 inj26 inj27 inj28 inj29 inj30 inj31 inj32 inj33 inj34 inj35 inj36
+ inj37 inj38 inj39 inj40 inj41 inj42 inj43 inj44 inj45 inj46 inj47 inj48 inj49
+ inj50 inj51 inj52 inj53 inj54 inj55 inj56 inj57 inj58 inj59 inj60 inj61 inj62
+ inj63 rst pre ph1b ph2 supply 0 ramp_shift_register

* ------------------------------------------------------------------------------
* Unit cell input inverters
* ------------------------------------------------------------------------------
xmnload0   load0  q0   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload0   load0  q0   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload1   load1  q1   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload1   load1  q1   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload2   load2  q2   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload2   load2  q2   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload3   load3  q3   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload3   load3  q3   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload4   load4  q4   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload4   load4  q4   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload5   load5  q5   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload5   load5  q5   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload6   load6  q6   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload6   load6  q6   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload7   load7  q7   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload7   load7  q7   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload8   load8  q8   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload8   load8  q8   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload9   load9  q9   0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload9   load9  q9   load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload10  load10 q10  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload10  load10 q10  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload11  load11 q11  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload11  load11 q11  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload12  load12 q12  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload12  load12 q12  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload13  load13 q13  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload13  load13 q13  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload14  load14 q14  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload14  load14 q14  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload15  load15 q15  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload15  load15 q15  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload16  load16 q16  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload16  load16 q16  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload17  load17 q17  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload17  load17 q17  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload18  load18 q18  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload18  load18 q18  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload19  load19 q19  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload19  load19 q19  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload20  load20 q20  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload20  load20 q20  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload21  load21 q21  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload21  load21 q21  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload22  load22 q22  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload22  load22 q22  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload23  load23 q23  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload23  load23 q23  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload24  load24 q24  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload24  load24 q24  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload25  load25 q25  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload25  load25 q25  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload26  load26 q26  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload26  load26 q26  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload27  load27 q27  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload27  load27 q27  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload28  load28 q28  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload28  load28 q28  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload29  load29 q29  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload29  load29 q29  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload30  load30 q30  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload30  load30 q30  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload31  load31 q31  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload31  load31 q31  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload32  load32 q32  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload32  load32 q32  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload33  load33 q33  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload33  load33 q33  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload34  load34 q34  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload34  load34 q34  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload35  load35 q35  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload35  load35 q35  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload36  load36 q36  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload36  load36 q36  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload37  load37 q37  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload37  load37 q37  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload38  load38 q38  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload38  load38 q38  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload39  load39 q39  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload39  load39 q39  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload40  load40 q40  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload40  load40 q40  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload41  load41 q41  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload41  load41 q41  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload42  load42 q42  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload42  load42 q42  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload43  load43 q43  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload43  load43 q43  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload44  load44 q44  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload44  load44 q44  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload45  load45 q45  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload45  load45 q45  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload46  load46 q46  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload46  load46 q46  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload47  load47 q47  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload47  load47 q47  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload48  load48 q48  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload48  load48 q48  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload49  load49 q49  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload49  load49 q49  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload50  load50 q50  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload50  load50 q50  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload51  load51 q51  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload51  load51 q51  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload52  load52 q52  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload52  load52 q52  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload53  load53 q53  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload53  load53 q53  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload54  load54 q54  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload54  load54 q54  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload55  load55 q55  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload55  load55 q55  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload56  load56 q56  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload56  load56 q56  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload57  load57 q57  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload57  load57 q57  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload58  load58 q58  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload58  load58 q58  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload59  load59 q59  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload59  load59 q59  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload60  load60 q60  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload60  load60 q60  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload61  load61 q61  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload61  load61 q61  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload62  load62 q62  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload62  load62 q62  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise
xmnload63  load63 q63  0           0           sky130_fd_pr__nfet_01v8 w=0.42 l=0.60 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cell input inverter, slow fall
xmpload63  load63 q63  load_supply load_supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; cell input inverter, fast rise

.save v(clk) v(ph1b) v(ph2) v(supply) i(vsupply)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22)
+ v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33)
+ v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44)
+ v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55)
+ v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)

* KLU, and a tight truncation tolerance so that phase edges are resolved to
* about 20 ps. The default tolerance moved the dead time by up to 0.2 ns.
.option klu trtol=1

.control
tran 0.5n 3810n 0 2n

let half      = vecmax(v(supply)) / 2
let low       = vecmax(v(supply)) / 5
let high      = vecmax(v(supply)) * 4 / 5
let period    = 50n
let first     = 200n
let gap_min   = 1
let gap_max   = 0
let low_min   = 1
let delay_max = 0
let hold_min  = 1

* ------------------------------------------------------------------------------
* Dead time
* ------------------------------------------------------------------------------
* PH2 must close before PH1B opens the master, and PH1B must close before PH2
* opens the slave. Each gap is taken at half supply, and again with the nmos
* slave below a fifth of the supply and the pmos master above four fifths,
* where the lvt pass devices are off.
let n = 1
while n <= 71
  let start = first + n * period - 10n
  meas tran ph2_fall when v(ph2)=$&half fall=1 td=$&start
  meas tran ph1b_fall when v(ph1b)=$&half fall=1 td=$&ph2_fall
  meas tran ph1b_rise when v(ph1b)=$&half rise=1 td=$&ph1b_fall
  meas tran ph2_rise when v(ph2)=$&half rise=1 td=$&ph1b_rise
  meas tran ph2_off when v(ph2)=$&low fall=1 td=$&start
  meas tran ph1b_on when v(ph1b)=$&high fall=1 td=$&ph2_off
  meas tran ph1b_off when v(ph1b)=$&high rise=1 td=$&ph1b_on
  meas tran ph2_on when v(ph2)=$&low rise=1 td=$&ph1b_off
  let gap21 = ph1b_fall - ph2_fall
  let gap12 = ph2_rise - ph1b_rise
  let gap_min = gap_min * (gap_min le gap21) + gap21 * (gap21 lt gap_min)
  let gap_min = gap_min * (gap_min le gap12) + gap12 * (gap12 lt gap_min)
  let gap_max = gap_max * (gap_max ge gap21) + gap21 * (gap21 gt gap_max)
  let gap_max = gap_max * (gap_max ge gap12) + gap12 * (gap12 gt gap_max)
  let gap21 = ph1b_on - ph2_off
  let gap12 = ph2_on - ph1b_off
  let low_min = low_min * (low_min le gap21) + gap21 * (gap21 lt low_min)
  let low_min = low_min * (low_min le gap12) + gap12 * (gap12 lt low_min)
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Fill delays
* ------------------------------------------------------------------------------
let n = 7
while n <= 70
  let unit  = 40 + n - 7 - 64 * (n ge 31)
  let start = first + n * period
  meas tran clock_fall when v(clk)=$&half fall=1 td=$&start
  meas tran q_rise when v(q$&unit)=$&half rise=1 td=$&start
  let delay = q_rise - clock_fall
  let delay_max = delay_max * (delay_max ge delay) + delay * (delay gt delay_max)
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Preset and reset delays
* ------------------------------------------------------------------------------
* Reset rises 1 ns after edges 5 and 71 with every unit on, so q must hold
* through the high half of CLK.
let start3   = first + 3 * period
let start5   = first + 5 * period
let start71  = first + 71 * period
let before5  = start5 - 10n
let before71 = start71 - 10n
meas tran clock_fall3 when v(clk)=$&half fall=1 td=$&start3
meas tran clock_rise5 when v(clk)=$&half rise=1 td=$&before5
meas tran clock_fall5 when v(clk)=$&half fall=1 td=$&start5
meas tran clock_rise71 when v(clk)=$&half rise=1 td=$&before71
meas tran clock_fall71 when v(clk)=$&half fall=1 td=$&start71
let u = 0
while u <= 63
  meas tran q_rise when v(q$&u)=$&half rise=1 td=$&start3
  let delay = q_rise - clock_fall3
  let delay_max = delay_max * (delay_max ge delay) + delay * (delay gt delay_max)
  meas tran q_fall when v(q$&u)=$&half fall=1 td=$&start5
  let delay = q_fall - clock_fall5
  let delay_max = delay_max * (delay_max ge delay) + delay * (delay gt delay_max)
  let hold = q_fall - clock_rise5
  let hold_min = hold_min * (hold_min le hold) + hold * (hold lt hold_min)
  meas tran q_fall when v(q$&u)=$&half fall=1 td=$&start71
  let delay = q_fall - clock_fall71
  let delay_max = delay_max * (delay_max ge delay) + delay * (delay gt delay_max)
  let hold = q_fall - clock_rise71
  let hold_min = hold_min * (hold_min le hold) + hold * (hold lt hold_min)
  let u = u + 1
end

* ------------------------------------------------------------------------------
* Power over the fill
* ------------------------------------------------------------------------------
let fill_start = first + 7 * period
let fill_end   = first + 71 * period
meas tran supply_current avg i(vsupply) from=$&fill_start to=$&fill_end
let power = -supply_current * 2 * half

let dead_time_min_ns     = gap_min * 1e9
let dead_time_max_ns     = gap_max * 1e9
let dead_time_off_min_ns = low_min * 1e9
let q_delay_max_ns       = delay_max * 1e9
let hold_after_reset_ns  = hold_min * 1e9
let power_uw             = power * 1e6
echo "dead_time_min_ns = $&dead_time_min_ns"
echo "dead_time_max_ns = $&dead_time_max_ns"
echo "dead_time_off_min_ns = $&dead_time_off_min_ns"
echo "q_delay_max_ns = $&q_delay_max_ns"
echo "hold_after_reset_ns = $&hold_after_reset_ns"
echo "power_uw = $&power_uw"

* ------------------------------------------------------------------------------
* States before each rising edge
* ------------------------------------------------------------------------------
* Samples sit 1 ns before the rising edge on the 0.5 ns grid of linearize. The
* new plot does not see the vectors above, so the threshold goes across as text.
* A q between a third and two thirds of the supply counts as an error both ways.
set threshold = "$&half"
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
let half   = $threshold
let above  = half * 4 / 3
let below  = half * 2 / 3
let step   = 0.5n
let period = 50n
let first  = 200n
let fill_errors   = 0
let preset_errors = 0
let reset_errors  = 0
let u = 0
while u <= 63
  let offset = u - 40 + 64 * (u lt 40)
  let n = 2
  while n <= 72
    let index = (first + n * period - 1n) / step
    let high  = v(q$&u)[index] gt above
    let lowq  = v(q$&u)[index] lt below
    if n ge 8
      if n le 71
        let expect = offset lt (n - 7)
        let fill_errors = fill_errors + (high ne expect) + (lowq eq expect)
      end
    end
    if n ge 4
      if n le 5
        let preset_errors = preset_errors + (high eq 0)
      end
    end
    if n le 3
      let reset_errors = reset_errors + (lowq eq 0)
    end
    if n ge 6
      if n le 7
        let reset_errors = reset_errors + (lowq eq 0)
      end
    end
    if n eq 72
      let reset_errors = reset_errors + (lowq eq 0)
    end
    let n = n + 1
  end
  let u = u + 1
end

echo "fill_errors = $&fill_errors"
echo "preset_errors = $&preset_errors"
echo "reset_errors = $&reset_errors"
rusage time tranpoints
.endc

.end
