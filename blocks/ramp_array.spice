* ==============================================================================
* ramp_array.spice    64 unit cells, fraction cells and dummies
* ==============================================================================

* The leaf cells are read in here because signoff lists the array alone, and
* its LVS needs their subcircuits.
.include ramp_unit.spice
.include ramp_fraction.spice
.include ramp_divider.spice

.subckt ramp_array outp outn
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47
+ on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63
+ f0 f1 f2 vbn vbc vbd vdd vss

* ------------------------------------------------------------------------------
* Unit cells
* ------------------------------------------------------------------------------
xu0    outp  outn  on0   vbn   vbc   vdd   vss   ramp_unit
xu1    outp  outn  on1   vbn   vbc   vdd   vss   ramp_unit
xu2    outp  outn  on2   vbn   vbc   vdd   vss   ramp_unit
xu3    outp  outn  on3   vbn   vbc   vdd   vss   ramp_unit
xu4    outp  outn  on4   vbn   vbc   vdd   vss   ramp_unit
xu5    outp  outn  on5   vbn   vbc   vdd   vss   ramp_unit
xu6    outp  outn  on6   vbn   vbc   vdd   vss   ramp_unit
xu7    outp  outn  on7   vbn   vbc   vdd   vss   ramp_unit
xu8    outp  outn  on8   vbn   vbc   vdd   vss   ramp_unit
xu9    outp  outn  on9   vbn   vbc   vdd   vss   ramp_unit
xu10   outp  outn  on10  vbn   vbc   vdd   vss   ramp_unit
xu11   outp  outn  on11  vbn   vbc   vdd   vss   ramp_unit
xu12   outp  outn  on12  vbn   vbc   vdd   vss   ramp_unit
xu13   outp  outn  on13  vbn   vbc   vdd   vss   ramp_unit
xu14   outp  outn  on14  vbn   vbc   vdd   vss   ramp_unit
xu15   outp  outn  on15  vbn   vbc   vdd   vss   ramp_unit
xu16   outp  outn  on16  vbn   vbc   vdd   vss   ramp_unit
xu17   outp  outn  on17  vbn   vbc   vdd   vss   ramp_unit
xu18   outp  outn  on18  vbn   vbc   vdd   vss   ramp_unit
xu19   outp  outn  on19  vbn   vbc   vdd   vss   ramp_unit
xu20   outp  outn  on20  vbn   vbc   vdd   vss   ramp_unit
xu21   outp  outn  on21  vbn   vbc   vdd   vss   ramp_unit
xu22   outp  outn  on22  vbn   vbc   vdd   vss   ramp_unit
xu23   outp  outn  on23  vbn   vbc   vdd   vss   ramp_unit
xu24   outp  outn  on24  vbn   vbc   vdd   vss   ramp_unit
xu25   outp  outn  on25  vbn   vbc   vdd   vss   ramp_unit
xu26   outp  outn  on26  vbn   vbc   vdd   vss   ramp_unit
xu27   outp  outn  on27  vbn   vbc   vdd   vss   ramp_unit
xu28   outp  outn  on28  vbn   vbc   vdd   vss   ramp_unit
xu29   outp  outn  on29  vbn   vbc   vdd   vss   ramp_unit
xu30   outp  outn  on30  vbn   vbc   vdd   vss   ramp_unit
xu31   outp  outn  on31  vbn   vbc   vdd   vss   ramp_unit
xu32   outp  outn  on32  vbn   vbc   vdd   vss   ramp_unit
xu33   outp  outn  on33  vbn   vbc   vdd   vss   ramp_unit
xu34   outp  outn  on34  vbn   vbc   vdd   vss   ramp_unit
xu35   outp  outn  on35  vbn   vbc   vdd   vss   ramp_unit
xu36   outp  outn  on36  vbn   vbc   vdd   vss   ramp_unit
xu37   outp  outn  on37  vbn   vbc   vdd   vss   ramp_unit
xu38   outp  outn  on38  vbn   vbc   vdd   vss   ramp_unit
xu39   outp  outn  on39  vbn   vbc   vdd   vss   ramp_unit
xu40   outp  outn  on40  vbn   vbc   vdd   vss   ramp_unit
xu41   outp  outn  on41  vbn   vbc   vdd   vss   ramp_unit
xu42   outp  outn  on42  vbn   vbc   vdd   vss   ramp_unit
xu43   outp  outn  on43  vbn   vbc   vdd   vss   ramp_unit
xu44   outp  outn  on44  vbn   vbc   vdd   vss   ramp_unit
xu45   outp  outn  on45  vbn   vbc   vdd   vss   ramp_unit
xu46   outp  outn  on46  vbn   vbc   vdd   vss   ramp_unit
xu47   outp  outn  on47  vbn   vbc   vdd   vss   ramp_unit
xu48   outp  outn  on48  vbn   vbc   vdd   vss   ramp_unit
xu49   outp  outn  on49  vbn   vbc   vdd   vss   ramp_unit
xu50   outp  outn  on50  vbn   vbc   vdd   vss   ramp_unit
xu51   outp  outn  on51  vbn   vbc   vdd   vss   ramp_unit
xu52   outp  outn  on52  vbn   vbc   vdd   vss   ramp_unit
xu53   outp  outn  on53  vbn   vbc   vdd   vss   ramp_unit
xu54   outp  outn  on54  vbn   vbc   vdd   vss   ramp_unit
xu55   outp  outn  on55  vbn   vbc   vdd   vss   ramp_unit
xu56   outp  outn  on56  vbn   vbc   vdd   vss   ramp_unit
xu57   outp  outn  on57  vbn   vbc   vdd   vss   ramp_unit
xu58   outp  outn  on58  vbn   vbc   vdd   vss   ramp_unit
xu59   outp  outn  on59  vbn   vbc   vdd   vss   ramp_unit
xu60   outp  outn  on60  vbn   vbc   vdd   vss   ramp_unit
xu61   outp  outn  on61  vbn   vbc   vdd   vss   ramp_unit
xu62   outp  outn  on62  vbn   vbc   vdd   vss   ramp_unit
xu63   outp  outn  on63  vbn   vbc   vdd   vss   ramp_unit

* ------------------------------------------------------------------------------
* Fraction cells
* ------------------------------------------------------------------------------
xfr    outp  outn  f0    f1    f2    vbn   vbd   vdd   vss   ramp_fraction

* ------------------------------------------------------------------------------
* Dummy ring
* ------------------------------------------------------------------------------
xd0    vss   ramp_dummy
xd1    vss   ramp_dummy
xd2    vss   ramp_dummy
xd3    vss   ramp_dummy
xd4    vss   ramp_dummy
xd5    vss   ramp_dummy
xd6    vss   ramp_dummy
xd7    vss   ramp_dummy
xd8    vss   ramp_dummy
xd9    vss   ramp_dummy
xd10   vss   ramp_dummy
xd11   vss   ramp_dummy
xd12   vss   ramp_dummy
xd13   vss   ramp_dummy
xd14   vss   ramp_dummy
xd15   vss   ramp_dummy
xd16   vss   ramp_dummy
xd17   vss   ramp_dummy
xd18   vss   ramp_dummy
xd19   vss   ramp_dummy
xd20   vss   ramp_dummy
xd21   vss   ramp_dummy
xd22   vss   ramp_dummy
xd23   vss   ramp_dummy
xd24   vss   ramp_dummy
xd25   vss   ramp_dummy
xd26   vss   ramp_dummy
xd27   vss   ramp_dummy
xd28   vss   ramp_dummy
xd29   vss   ramp_dummy
xd30   vss   ramp_dummy
xd31   vss   ramp_dummy
xd32   vss   ramp_dummy
xd33   vss   ramp_dummy
xd34   vss   ramp_dummy
xd35   vss   ramp_dummy

.ends ramp_array

* ------------------------------------------------------------------------------
* Dummy site
* ------------------------------------------------------------------------------
.subckt ramp_dummy vss
xmsn   vss   vss   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; copy of unit switch
xmsp   vss   vss   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; copy of unit switch
xmc    vss   vss   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; copy of unit cascode
xms    vss   vss   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; copy of unit source
.ends ramp_dummy
