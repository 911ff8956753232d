# orogen-ramp

orogen-ramp is a self-ranging stimulus DAC on SKY130 for the code-density linearity test of a host chip's 8-bit ADC. Sixty-four unit current cells of about 1.7 uA are steered into two 5 kOhm res_high_po loads, so the differential output spans about 1.09 V before the search and about 1.04 V after it (bias and run benches at tt_1v80_27C). A dynamic shift-register ring turns the cells on one a cycle from a chosen index point, and over 64 passes from 64 index points (cyclic deterministic dynamic element matching) every cell is used equally often, so the averaged ramp is linear whatever the cell mismatch. Three fraction cells of 1/8, 1/4 and 1/2 unit offset each pass, so the levels of a full test fall half an ADC LSB apart. At power-up the controller trims the bias until the full scale is just above the ADC's input range, measured by a switched-capacitor StrongARM comparator against the host's own reference.

## 1 Block diagram

```
          IREF  trim[4:0]
            |      |
       +----v------v----+  vbn, vbc   +------------------------------+     +-------------+
       |   ramp_bias    |------------>|  ramp_array (drawn)          |-----|  ramp_load  |
       +----------------+             |  64 ramp_unit, 36 dummies,   |     |  2 x 5 kOhm |
                                      |  3 ramp_fraction             |     +-------------+
 CLK ->+----------------+  ph1b, ph2  +--------------^---------------+----+---> OUTP
       |   ramp_clock   |----+                       | q[63:0]       ----|-+-> OUTN
       +----------------+    |        +--------------+---------------+    | |
                             +------->|  ramp_shift_register         |  +-v-v-------------+
 sr_reset, sr_preset ---------------->|  64 ramp_shift_unit          |  | ramp_comparator |--> cmp_out
 sr_inject[63:0] -------------------->|                              |  | Cs, Cr,         |<-- REFP, REFN
                                      +------------------------------+  | StrongARM       |
                                                                        +-----------------+
```

ramp_top wires the analog blocks. ramp_controller runs the range search and the passes; in the benches it runs in Icarus through ngspice's d_cosim, and its outputs reach the blocks through bridges with 100 ps edges into each block's own input inverters.

## 2 Results

The table below gives the main figures at tt_1v80_27C. Each comes from the CI run of the configuration named, and says whether the array in it was the extracted layout (capacitance only) or the schematic. Every other block is simulated from its schematic with junction areas and estimated wire loads. The figures at the other corners and the rows still open are in section 8.

| Figure | Limit | tt_1v80_27C | Bench | Array |
|---|---|---|---|---|
| Smallest step of the index-40 pass | at least 0.9 LSB | 0.959 LSB | run | extracted |
| Largest step of the index-40 pass | at most 1.1 LSB | 1.011 LSB | run | extracted |
| Full scale after the search, above 1.0 V | 1 % to 7 % | +4.15 % | run | extracted |
| Full scale before the search (code 16) | printed | +9.48 % | run | extracted |
| Trim code reached | printed | 13 | run | extracted |
| Cycles from reset release to the final code | at most 40 | 37 | run | extracted |
| Supply power at 20 MHz, IREF included | at most 1.3 mW | 0.273 mW | run | extracted |
| Falling CLK edge to a tenth of an output step | at most 4.5 ns | 2.57 ns | run | extracted |
| Settling error 20 ns after each step (70 ns after the full-scale step) | at most 0.1 LSB | 0.069 LSB | array_settle | extracted |
| End-point INL, nominal devices | at most 0.1 LSB | 0.0048 LSB | array_inl | extracted |
| End-point INL of the drawn array, signoff/array.toml | at most 0.1 LSB | 0.0048 LSB | array_inl | extracted |
| Comparator threshold error referred to FS, REFN = 0 V | +-10 mV | -0.22 mV | comparator | none |
| Comparator offset sigma referred to FS, 16 samples | printed | 1.67 mV | comparator | none |
| Area of the drawn array | printed | 9,779 um2 | array.toml | drawn |

The plot below is from the run bench at tt_1v80_27C in the last CI run, with the extracted array, drawn by doc/plot_ramp.py as `make run` draws it.

![Range search and one pass](doc/ramp_run.png)

## 3 Use

Two commands cover normal work. Both install the Python packages that they use (NumPy, pytest, matplotlib and gdstk) and build the controller and the array's GDS first.

| Command | What it does |
|---|---|
| `make run` | Runs the whole circuit at tt_1v80_27C (reset, range search, one pass at index 40 and fraction 5) and plots the ramp to doc/ramp_run.png, in about 30 minutes (the run bench took 30.8 minutes at tt_1v80_27C in the last CI run, on a machine loaded to about 10 on 8 cores) |
| `make test` | What CI runs: pytest on the measurement code, then `signoff run` on signoff/ramp.toml and signoff/array.toml, whole |

The project needs ngspice 45 with d_cosim and libvvp, Icarus Verilog 13, Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. While a row stands in signoff/pending, `signoff run` ends with SIGNOFF OPEN.

Longer runs are make targets outside CI, with their results recorded in the documents named.

| Command | What it does | Recorded in |
|---|---|---|
| `make crossings` | Each block's shortest bench (comparator, shift_register, bias, array_inl) at the seven crossings of benches/crossings.toml | doc/design_notes.rst, section 6 |
| `make refshort` | The search with V(REFP) = V(REFN) | doc/design_review.rst, section 3 |
| `make layout` | The array's GDS alone, into build/layout | |
| `make gmid` | The gm/ID tables under sizing/ | |

## 4 Ports

The analog core, ramp_top, has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IREF | input | Reference current sunk by the IP, 10 uA; the node sits at 0.78 V to 0.91 V over the three corners (bias bench, CI run) |
| REFP, REFN | input | Host ADC reference, V(REFP) - V(REFN) = 1.0 V, V(REFN) from 0 V to 0.3 V, rising with or after VDD |
| OUTP, OUTN | output | Differential stimulus, 1 pF each, common mode 1.54 V at tt_1v80_27C (run bench) |
| CLK | input | 20 MHz clock |
| sr_reset, sr_preset | input | All units off, all units on |
| sr_inject[63:0] | input | One-hot index point, held for the whole pass |
| fraction[2:0] | input | Fraction code F |
| trim[4:0] | input | Bias trim code |
| cmp_sample, cmp_strobe | input | Top plates held, StrongARM clock |
| cmp_enable | input | Comparator connected to OUTP and OUTN, high during the search only |
| cmp_out | output | Latched decision, 1 when the full scale reaches 1.031 V(REF) |

The controller adds the host ports below.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | input | Clock and active-low reset, released synchronously |
| start | input | Starts the range search, then the test |
| mode[1:0] | input | 0 full test, 1 one index (8 fraction codes), 2 one pass, 3 range search alone |
| start_index[5:0], start_fraction[2:0] | input | Index point and fraction code of modes 1 and 2 |
| sample | output | High in the cycle before each rising edge at which the host converts |
| busy, done | output | Test under way, test finished |
| trim_valid, trim_code[4:0], range_fault | output | Search finished, code reached, search ended at code 0 or no code reached the threshold |

## 5 Operation

The shift register's master samples while CLK is high and its slave drives the cells while CLK is low, so the output steps just after each falling edge and settles for the rest of the cycle before the host samples on the rising edge. The clock generator drives only PH1B (the master's PMOS pass devices) and PH2 (the slave's NMOS pass devices), with 0.5 ns to 1.5 ns between them.

From reset, two cycles hold all units off at trim code 16. The range search then makes six decisions of five cycles each. A decision sets the trial code with all units off for two cycles while the comparator's top plates are held, then releases the top plates, turns all units on and swaps the reference capacitors, and strobes the StrongARM two cycles later. The top plates then hold Cs FS - 2 Cr V(REF), so the decision compares the full scale itself with 1.031 V(REF). Five decisions find the smallest code whose full scale reaches the threshold by successive approximation, and the sixth confirms it. If the confirmation fails, the code is raised by one. The delivered code is then shown all off for two cycles and all on for two, with the comparator disconnected, and trim_valid rises 37 cycles after the reset release. range_fault is raised when the search ends at code 0 or when no code reaches the threshold.

The passes follow. Each takes 66 cycles: two with all units off, then one more unit on each cycle from the index point, wrapping past unit 63. sample marks the 65 settled levels. A new pass's reset and fraction code act only after the host has sampled level 64 of the pass before.

## 6 Calibration

Calibration is the search itself and needs no host action beyond a stable reference and IREF before start. The host reads trim_code once trim_valid is high, and range_fault tells it that no code could be trusted. The table below gives the trim code reached with nominal devices. The corner codes come from the CI run's run bench, and the crossing codes from the bias bench (`make crossings`, schematic), as the next whole code above the threshold.

| Condition | Code reached | Source |
|---|---|---|
| tt_1v80_27C | 13 | run bench, CI run |
| ss_1v62_m40C (passives high) | 9 | run bench, CI run |
| ff_1v98_85C (passives low) | 20 | run bench, CI run |
| ss, 1.62 V, -40 C, passives low | 26 | bias bench |
| ss, 1.62 V, 85 C, passives low | 22 | bias bench |
| ff, 1.62 V, 85 C | 20 | bias bench |
| ff, 1.98 V, -40 C, passives high | 7 | bias bench |
| ff, 1.98 V, 85 C, passives high | 4 | bias bench |
| sf, 1.62 V, -40 C | 15 | bias bench |
| fs, 1.62 V, -40 C | 15 | bias bench |

The trim leaves at least 6.6 % of IREF headroom at either end at every corner and crossing (bias bench). Over 8 mismatch samples at tt_1v80_27C the untrimmed full scale lies between +7.2 % and +13.8 %, and the search lands between +3.12 % and +4.96 % (trim bench, CI run). Over the same 8 samples the trim headroom is at least 20.6 % at the top and 23.1 % at the bottom (bias bench, CI run).

The comparator is not trimmed. Its threshold error referred to full scale is within +-0.81 mV over the corners and crossings with nominal devices, and its offset sigma over 16 samples at tt_1v80_27C is 1.67 mV (comparator bench).

## 7 Layout

The unit array is drawn by layout/ramp_array.py with gdstk and built by `make layout`. Sixty-four units sit on a 10.52 um by 7.82 um pitch inside a ring of 36 dummies, with the three fraction cells in a row below. The order that maps ring position to array site is chosen from the largest end-point INL over all 64 rotations of the cyclic sequence under a gradient of 1 LSB a pitch in x and in y. The order drawn gives 4.50 LSB, against 64.00 LSB for row-major and for snake order, whose gradients turn periodic along the sequence. vbn and vbc run between grounded met1 shields under a grounded met2 plate, and every on input has its own met3 track to the edge.

The drawn array (signoff/array.toml) covers 9,779 um2 and carries 1,888 fF of extracted wiring capacitance in all. It passes DRC in the kit's KLayout deck and Magic's rules and matches its schematic in LVS (CI run). The loads, the bias, the ring, the clock and the comparator are not drawn yet. Their area is estimated at about 6,000 um2, by counting their devices at the drawn array's density of about 4.6 um2 a device and adding the comparator's six MIM plates (about 620 um2), so the IP should fit in about 16,000 um2 once drawn. This is a hand estimate, not a drawing. The VSS drop along the array's rails is estimated by hand at about 0.1 mV at 137 uA (met1 at 0.125 Ohm a square, rails only), under the 0.3 mV that the linearity budget allows.

![Drawn array](doc/ramp_array.png)

## 8 Verification status

CI runs two configurations, whole. signoff/ramp.toml holds every row of the specification and the project's own rows at tt_1v80_27C, ss_1v62_m40C (resistors and capacitors high) and ff_1v98_85C (low), with 8 mismatch samples for the trim and trim-headroom rows and 16 for the comparator offset. It simulates the extracted array (capacitance only) in every deck and every other block from its schematic. signoff/array.toml holds the drawn array alone to DRC, LVS and its end-point INL at the same corners. Rows not met yet, and every part not built yet, stand in signoff/pending with their reasons, which CI prints.

Every figure in the table below comes from the CI run of signoff/ramp.toml, with the extracted array.

| Figure | Limit | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|---|
| Smallest step (LSB) | at least 0.9 | 0.959 | 0.942 | 0.934 |
| Largest step (LSB) | at most 1.1 | 1.011 | 1.011 | 1.011 |
| Full scale after the search (%) | 1 to 7 | 4.15 | 6.01 | 4.16 |
| Full scale before the search (%) | printed | 9.48 | 19.44 | -1.98 |
| Trim code | printed | 13 | 9 | 20 |
| Cycles to the final code | at most 40 | 37 | 37 | 37 |
| Supply power (mW) | at most 1.3 at tt | 0.273 | 0.232 | 0.351 |
| Edge to a tenth of a step (ns) | at most 4.5 | 2.57 | 3.37 | 2.18 |
| Level movement within 3 ns after sampling (LSB) | at most 0.1 | 0.013 | 0.018 | 0.010 |
| Settling error (LSB) | at most 0.1 | 0.069 | 0.086 | 0.086 |
| Common-source dip of a switching unit (mV) | at most 50 | 49.3 | 51.6 | 48.2 |
| End-point INL (LSB) | at most 0.1 | 0.0048 | 0.0065 | 0.0030 |
| Trim headroom, top and bottom (%) | at least 5 | 23.9, 26.8 | 30.3, 16.2 | 15.0, 41.7 |
| Bias power with IREF (mW) | at most 0.06 at tt | 0.059 | 0.053 | 0.065 |
| Dead time between PH2 and PH1B (ns) | 0.5 to 1.5 | 0.82 to 0.84 | 1.15 to 1.33 | 0.60 to 0.67 |
| Hold of q after a reset with the sampling edge (ns) | at least 25 | 26.4 | 27.6 | 26.0 |
| Ring fill, preset and reset errors | 0 | 0 | 0 | 0 |
| Comparator threshold error, REFN = 0 V (mV of FS) | +-10 | -0.22 | -0.80 | 0.24 |
| Comparator threshold error, REFN = 0.3 V (mV of FS) | +-10 | -0.22 | -0.63 | 0.08 |
| Comparator sign at threshold +-20 mV | right | right | right | right |

With mismatch (8 samples at tt_1v80_27C, loads, bias and comparator included) the search lands between +3.12 % and +4.96 %, and the trim keeps at least 20.6 % of IREF headroom at the top and 23.1 % at the bottom. With a ground-referred reference (REFN = 0 V, REFP = 1.0 V) at ss_1v62_m40C it lands at +6.09 %. The planted faults are caught: unit 37 drawn with its steering drains swapped fails array_inl in the faults check of signoff/ramp.toml (1.97 LSB at every corner in a separate extracted run made while the fault was aimed at the layout script; the CI report gives no figure), and the missing via on the half fraction cell's output fails LVS in the faults check of signoff/array.toml (CI run).

The table uses the extracted array in every row, as the run folders' netlists show; signoff's own table calls these rows schematic, because the configuration is of kind models and every other block is a schematic.

Before the corners were closed, each block's shortest bench was run at seven crossings of the specification's ranges (`make crossings`): ss at 1.62 V and -40 C with low passives, ss at 1.62 V and 85 C with low passives, ff at 1.62 V and 85 C, ff at 1.98 V and -40 C with high passives, ff at 1.98 V and 85 C with high passives, and sf and fs at 1.62 V and -40 C. Every block met its rows there. doc/design_notes.rst, section 6, gives each figure with its run.

The rows still open are the model, agreement, controller-logic and flow rows, because those parts are not built yet, and the switching unit's common-source dip on the extracted array (section 2 of doc/design_review.rst, case R4). signoff/pending lists them with the model and the two planted faults to come, so `signoff run signoff/ramp.toml` ends with SIGNOFF OPEN.

The last CI run took 2,984 s of wall time on 8 cores (49.7 minutes), against the 30-minute aim. signoff/ramp.toml took 2,575 s in its spec check and 355 s in its faults check, and signoff/array.toml ran beside it (spec check 440 s). The report gives no time for each bench, so the table below takes each run's wall time from its run folder, on a machine loaded to about 10 on 8 cores. Each run uses one thread, so CPU time is at most these figures.

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| run | 3 corners | 30.5 to 31.4 | 93 |
| trim | 8 samples at tt, 1 at ss with REFN = 0 V | 12.4 to 13.9 | 109 |
| comparator | 3 corners, 16 samples | 0.7 to 1.2 | 18 |
| array_settle | 3 corners | 7.7 to 9.7 | 27 |
| array_inl | 3 corners, 3 under the fault, 3 in signoff/array.toml | 2.6 to 5.2 | 37 |
| shift_register | 3 corners | 6.0 to 6.2 | 18 |
| bias | 3 corners, 8 samples | 0.3 to 0.4 | 4 |
| Total | | | about 306 |

The run bench is over half of its 40-minute limit, and case R3 of doc/design_review.rst stays open for it.

## 9 Files

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a block |
| benches/ | ngspice decks, the shared host part of the whole-circuit decks, the level measurement and the crossing corners |
| layout/ | The array's gdstk script and its plot |
| rtl/ | The controller |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| sizing/ | gm/ID table generator and its tables |
| tests/ | pytest cases, test inputs and planted faults |
| doc/ | Design review, design notes and the datasheet plots |
