ring and clock with a stopped clock and a slow fill
* ==============================================================================
* ring_clock.sp    ring hold with CLK stopped, fill at the slowest clock
* ==============================================================================

.include $ROOT/blocks/ramp_shift_register.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The supply node is not called vdd, because ngspice-45 reads a node named like
* a parameter as that parameter from the 100th node of an instance line on.
vsupply      supply       0  pwl(0 0 100n {vdd})
vload        load_supply  0  pwl(0 0 100n {vdd})
vlow         low          0  0

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------
* Rising CLK edge n is at 200 ns + n period and falls half a period later.
* Reset is released 1 ns after edge 3 with inj40 high, as at the start of a
* pass, so unit 40 turns on at falling edge 3 and unit 40 + m at edge 3 + m.
* At 20 MHz CLK stops low after falling edge 10 or high after rising edge 11
* (stop_high). The edges are written out, because a repeating source that
* runs on behind a mask keeps its breakpoints through the whole hold. The
* slow clock starts only in the fill (fill = 1).
.param period=50n stop_high=0 fill=0
vstoplow     clock_low     0  pwl(0 0 200n 0 200.1n {vdd} 224.9n {vdd} 225n 0 250n 0 250.1n {vdd}
+ 274.9n {vdd} 275n 0 300n 0 300.1n {vdd} 324.9n {vdd} 325n 0 350n 0 350.1n {vdd}
+ 374.9n {vdd} 375n 0 400n 0 400.1n {vdd} 424.9n {vdd} 425n 0 450n 0 450.1n {vdd}
+ 474.9n {vdd} 475n 0 500n 0 500.1n {vdd} 524.9n {vdd} 525n 0 550n 0 550.1n {vdd}
+ 574.9n {vdd} 575n 0 600n 0 600.1n {vdd} 624.9n {vdd} 625n 0 650n 0 650.1n {vdd}
+ 674.9n {vdd} 675n 0 700n 0 700.1n {vdd} 724.9n {vdd} 725n 0)
vstophigh    clock_high    0  pwl(0 0 200n 0 200.1n {vdd} 224.9n {vdd} 225n 0 250n 0 250.1n {vdd}
+ 274.9n {vdd} 275n 0 300n 0 300.1n {vdd} 324.9n {vdd} 325n 0 350n 0 350.1n {vdd}
+ 374.9n {vdd} 375n 0 400n 0 400.1n {vdd} 424.9n {vdd} 425n 0 450n 0 450.1n {vdd}
+ 474.9n {vdd} 475n 0 500n 0 500.1n {vdd} 524.9n {vdd} 525n 0 550n 0 550.1n {vdd}
+ 574.9n {vdd} 575n 0 600n 0 600.1n {vdd} 624.9n {vdd} 625n 0 650n 0 650.1n {vdd}
+ 674.9n {vdd} 675n 0 700n 0 700.1n {vdd} 724.9n {vdd} 725n 0 750n 0 750.1n {vdd})
vfill        clock_fill    0  pwl(0 0 {period/2} 0 {period/2+100p} {vdd} {period-100p} {vdd} {period} 0) r=0 td={200n-period/2+(1-fill)*1}
bclock       clock_source  0  v = (1 - fill) * ((1 - stop_high) * v(clock_low) + stop_high * v(clock_high)) + fill * v(clock_fill)
rclock       clock_source  clk  50
vreset       reset_source  0  pwl(0 0 100n {vdd} {200n+3*period+1n} {vdd} {200n+3*period+1.1n} 0)
rreset       reset_source  rst  100
rpreset      low  pre  100
vinject      inject_source 0  pwl(0 0 {200n+3*period+1n} 0 {200n+3*period+1.1n} {vdd})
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

.save v(clk) v(supply)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)

.option klu

.control
set noaskquit

* ------------------------------------------------------------------------------
* Clock stopped low, then high
* ------------------------------------------------------------------------------
* Eight units (40 to 47) are on after falling edge 10 at 725 ns. CLK stops
* there, or after rising edge 11 at 750 ns, and is held for 1 ms. A unit
* has lost its state once a cell input moves by a tenth of the supply (on
* below nine tenths, off above one tenth), and has turned over once it crosses
* half supply. Neither time is printed as more than the 1 ms held.
set window = 1e-3
foreach level 0 1
  alterparam period = 50n
  alterparam fill = 0
  alterparam stop_high = $level
  if $level eq 0
    set edge = 725e-9
  else
    set edge = 750e-9
  end
  reset
  tran 1n 1.001m 0 100n
  let half  = vecmax(v(supply)) / 2
  let tenth = vecmax(v(supply)) / 10
  let after = time gt ($edge + 10n)
  let worst_off = time * 0
  let worst_on  = time * 0 + 2 * half
  let u = 0
  while u <= 63
    let on = (u ge 40) * (u le 47)
    if on
      let worst_on = worst_on + (v(q$&u) - worst_on) * (v(q$&u) lt worst_on)
    else
      let worst_off = worst_off + (v(q$&u) - worst_off) * (v(q$&u) gt worst_off)
    end
    let u = u + 1
  end
  let moved = after * (((worst_off gt tenth) + (worst_on lt (2 * half - tenth))) gt 0)
  let turned = after * (((worst_off gt half) + (worst_on lt half)) gt 0)
  let moved_at = vecmin(time * moved + (1 - moved))
  let turned_at = vecmin(time * turned + (1 - turned))
  let last = $edge + $window
  let moved_at = moved_at * (moved_at lt last) + last * (moved_at ge last)
  let turned_at = turned_at * (turned_at lt last) + last * (turned_at ge last)
  let moved_us = (moved_at - $edge) * 1e6
  let turned_us = (turned_at - $edge) * 1e6

* the eight units on and the rest off just after the last edge
  let settled = (time gt ($edge + 5n)) * (time lt ($edge + 10n))
  let on_before = vecmin(worst_on * settled + 2 * half * (1 - settled))
  let off_before = vecmax(worst_off * settled)
  let wrong_start = (on_before lt (half * 4 / 3)) + (off_before gt (half * 2 / 3))
  set moved$level = "$&moved_us"
  set turned$level = "$&turned_us"
  set wrong$level = "$&wrong_start"
  destroy all
end

* ------------------------------------------------------------------------------
* Slow fill
* ------------------------------------------------------------------------------
* A whole fill from unit 40 at fill_period, with every state read 50 ns
* before each rising edge, where CLK has been low for longest. A q between a
* third and two thirds of the supply counts as an error both ways.
set fill_period = 1e-6
alterparam period = $fill_period
alterparam fill = 1
alterparam stop_high = 0
reset
let fill_end = 200n + 68 * $fill_period
tran 50n $&fill_end 0 50n
let half = vecmax(v(supply)) / 2
set threshold = "$&half"
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
let half   = $threshold
let period = $fill_period
let above  = half * 4 / 3
let below  = half * 2 / 3
let fill_errors = 0
let u = 0
while u <= 63
  let offset = u - 40 + 64 * (u lt 40)
  let n = 1
  while n <= 67
    let index = floor((150n + n * period) / 50n + 0.5)
    let high  = v(q$&u)[index] gt above
    let lowq  = v(q$&u)[index] lt below
    let expect = offset lt (n - 3)
    let fill_errors = fill_errors + (high ne expect) + (lowq eq expect)
    let n = n + 1
  end
  let u = u + 1
end
let fill_frequency_mhz = 1e-6 / period

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "hold_low_us = $moved0"
echo "turn_low_us = $turned0"
echo "hold_high_us = $moved1"
echo "turn_high_us = $turned1"
let wrong_total = $wrong0 + $wrong1
echo "stop_state_errors = $&wrong_total"
echo "fill_frequency_mhz = $&fill_frequency_mhz"
echo "fill_errors = $&fill_errors"
rusage time tranpoints
.endc

.end
