* ==============================================================================
* ramp_load.spice    output load resistors
* ==============================================================================

.subckt ramp_load outp outn vdd vss
xrlp   vdd   outp  vss   sky130_fd_pr__res_high_po_1p41  l=20.5  ; 5 kOhm, 1.41 um wide for matching
xrln   vdd   outn  vss   sky130_fd_pr__res_high_po_1p41  l=20.5  ; 5 kOhm, 1.41 um wide for matching
.ends ramp_load
