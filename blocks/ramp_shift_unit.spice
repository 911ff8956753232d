* ==============================================================================
* ramp_shift_unit.spice    two-phase dynamic thermometer unit
* ==============================================================================

.subckt ramp_shift_unit q d inj rst_rail rstb pre preb_rail ph1b ph2 vdd vss

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------
* The pmos master passes a full high and the nmos slave a full low, which are
* the edges of a fill. Only a reset writes the weak levels. The keeper restores
* the slave's high, and the long pull-down of the next-state gate ignores the
* master's weak low.
xmpass1  master  ph1b    d         vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; standard vt, lvt leaks the master away at ff, 85 C

* ------------------------------------------------------------------------------
* Next state
* ------------------------------------------------------------------------------
* The inverter's pull-down returns to rst_rail and its pull-up to preb_rail, so
* the shared lines disable it during reset and preset, and three devices give
* the overrides. They act between master and slave, so a control that moves
* while PH1 is high reaches q only after the next falling CLK edge.
xmn1     next    master  rst_rail  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  ; long, loses to the pull-up at a weak low
xmp1     next    master  stack     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 2x nmos, series pair
xmp2     stack   inj     preb_rail vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; opens the pull-up on inject
xmn2     next    inj     rst_rail  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; inject, off while rst_rail is high
xmn3     next    pre     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; preset, full low while preb_rail is low
xmp3     next    rstb    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; reset, wins over inject

* ------------------------------------------------------------------------------
* Slave
* ------------------------------------------------------------------------------
xmpass2  slave   ph2     next      vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; lvt, high of a reset at ss, 1.62 V, -40 C
xmn4     q       slave   vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  ; lvt, pulls q down from the weak high
xmp4     q       slave   vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; cell inverter, wire and next unit
xmp5     slave   q       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  ; keeper, loses to the pass device

.ends ramp_shift_unit
