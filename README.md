# orogen-ramp

orogen-ramp is a self-ranging stimulus DAC on SKY130 for the code-density linearity test of a host chip's 8-bit ADC. Sixty-four unit current cells of about 1.7 uA are steered into two 5 kOhm res_high_po loads, so the differential output spans about 1.03 V. A dynamic shift-register ring turns the cells on one a cycle from a chosen index point, and over 64 passes from 64 index points (cyclic deterministic dynamic element matching) every cell is used equally often, so the averaged ramp is linear whatever the cell mismatch. Three fraction cells of 1/8, 1/4 and 1/2 unit offset each pass, so the levels of a full test fall half an ADC LSB apart. At power-up the controller trims the bias until the full scale is just above the ADC's input range, measured by a switched-capacitor StrongARM comparator against the host's own reference.

## 1 Block diagram

```
          IREF  trim[4:0]
            |      |
       +----v------v----+  vbn, vbc   +------------------------------+
       |   ramp_bias    |------------>|  ramp_array                  |----+---> OUTP
       +----------------+             |  64 ramp_unit, dummies,      |----|-+-> OUTN
                                      |  ramp_fraction, 2 x 5 kOhm   |    | |
 CLK ->+----------------+  ph1, ph2   +--------------^---------------+    | |
       |   ramp_clock   |----+                       | q[63:0]            | |
       +----------------+    |        +--------------+---------------+  +-v-v-------------+
                             +------->|  ramp_shift_register         |  | ramp_comparator |--> cmp_out
 sr_reset, sr_preset ---------------->|  64 ramp_shift_unit          |  | Cs, Cr,         |<-- REFP, REFN
 sr_inject[63:0] -------------------->|                              |  | StrongARM       |
                                      +------------------------------+  +-----------------+
```

ramp_top wires the analog blocks. ramp_controller runs the range search and the passes; in the benches it runs in Icarus through ngspice's d_cosim, and its outputs reach the blocks through bridges with 100 ps edges into each block's own input inverters.

## 2 Results

The table below gives the main figures at tt_1v80_27C. Each comes from the CI run of the configuration signoff/ramp.toml, a schematic simulation of the bench named with estimated wire loads and no extracted layout. The figures at the other corners and the rows still open are in section 6.

| Figure | Limit | tt_1v80_27C | Bench |
|---|---|---|---|
| Smallest step of the index-40 pass | at least 0.9 LSB | 0.988 LSB | run |
| Largest step of the index-40 pass | at most 1.1 LSB | 1.000 LSB | run |
| Full scale after the search, above 1.0 V | 1 % to 7 % | +4.40 % | run |
| Full scale before the search (code 16) | printed | +9.53 % | run |
| Trim code reached | printed | 13 | run |
| Cycles from reset release to the final code | at most 40 | 33 | run |
| Supply power at 20 MHz, IREF included | at most 1.3 mW | 0.280 mW | run |
| Falling CLK edge to a tenth of an output step | at most 4.5 ns | 2.05 ns | run |
| Settling error 20 ns after each step | at most 0.1 LSB | 0.025 LSB | array_settle |
| End-point INL, nominal devices | at most 0.1 LSB | 0.001 LSB | array_inl |
| Comparator threshold error referred to FS, REFN = 0 V | +-10 mV | -0.38 mV | comparator |
| Comparator offset sigma referred to FS, 16 samples | printed | 3.22 mV | comparator |

The plot below is from the run bench at tt_1v80_27C, run by `make run` on the schematic.

![Range search and one pass](doc/ramp_run.png)

## 3 Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make run` | Builds the controller, runs the whole circuit at tt_1v80_27C (reset, range search, one pass at index 40 and fraction 5) and plots the ramp to doc/ramp_run.png |
| `make test` | What CI runs: pytest on the measurement code, then `signoff run signoff/ramp.toml`, whole |

The project needs ngspice 45 with d_cosim and libvvp, Icarus Verilog 13, the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest (matplotlib for `make run`), and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. While a row stands in signoff/pending, `signoff run` ends with SIGNOFF OPEN.

Longer runs are make targets outside CI, with their results recorded in the documents named: `make refshort` (the search with V(REFP) = V(REFN), recorded in doc/design_review.rst) and `make gmid` (the gm/ID tables under sizing/).

## 4 Ports

The analog core, ramp_top, has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IREF | input | Reference current sunk by the IP, 10 uA; the node sat at 0.72 V to 0.82 V over the corners in the array benches (schematic) |
| REFP, REFN | input | Host ADC reference, V(REFP) - V(REFN) = 1.0 V, V(REFN) from 0 V to 0.3 V, rising with or after VDD |
| OUTP, OUTN | output | Differential stimulus, 1 pF each, common mode near VDD - 0.26 V |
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

The shift register's master samples while CLK is high and its slave drives the cells while CLK is low, so the output steps just after each falling edge and settles for the rest of the cycle before the host samples on the rising edge.

From reset, two cycles hold all units off at trim code 16. The range search then makes six decisions of five cycles each. A decision sets the trial code with all units off for two cycles while the comparator's top plates are held, then releases the top plates, turns all units on and swaps the reference capacitors, and strobes the StrongARM two cycles later. The top plates then hold Cs FS - 2 Cr V(REF), so the decision compares the full scale itself with 1.031 V(REF). Five decisions find the smallest code whose full scale reaches the threshold by successive approximation, and the sixth confirms it; if the confirmation fails the code is raised by one. range_fault is raised when the search ends at code 0 or when no code reaches the threshold. trim_valid rises 33 cycles after the reset release.

The passes follow. Each takes 66 cycles: two with all units off, then one more unit on each cycle from the index point, wrapping past unit 63. sample marks the 65 settled levels. A new pass's reset and fraction code act only after the host has sampled level 64 of the pass before.

Calibration is the search itself and needs no host action beyond a stable reference and IREF before start. The trim code reached at each corner is printed by the run bench (section 6), and the comparator's untrimmed offset is in sections 2 and 6. The area is not given yet, because no block is drawn.

## 6 Verification status

CI runs the configuration signoff/ramp.toml, whole, at tt_1v80_27C, ss_1v62_m40C (resistors and capacitors high) and ff_1v98_85C (low), with 8 mismatch samples for the trim row and 16 for the comparator offset. Rows not met yet, and every part not built yet, stand in signoff/pending with their reasons, which CI prints.

Every figure in the table below comes from the CI run of this configuration (`signoff run signoff/ramp.toml`, schematic with estimated wire loads). The search lands between +4.1 % and +5.2 % at the three corners. With mismatch (8 samples at tt_1v80_27C, loads and comparator included) it lands between +1.53 % and +4.77 %, so the low side of the 1 % to 7 % window is the tighter one.

| Figure | Limit | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|---|
| Smallest step (LSB) | at least 0.9 | 0.988 | 0.979 | 0.987 |
| Largest step (LSB) | at most 1.1 | 1.000 | 1.000 | 1.000 |
| Full scale after the search (%) | 1 to 7 | 4.40 | 5.20 | 4.08 |
| Full scale before the search (%) | printed | 9.53 | 13.96 | 0.95 |
| Trim code | printed | 13 | 11 | 18 |
| Cycles to the final code | at most 40 | 33 | 33 | 33 |
| Edge to a tenth of a step (ns) | at most 4.5 | 2.05 | 2.80 | 1.69 |
| Level movement within 3 ns after sampling (LSB) | at most 0.1 | 0.005 | 0.008 | 0.003 |
| Settling error at 20 ns (LSB) | at most 0.1 | 0.025 | 0.036 | 0.019 |
| End-point INL (LSB) | at most 0.1 | 0.0010 | 0.0021 | 0.00004 |
| Comparator threshold error, REFN = 0 V (mV of FS) | +-10 | -0.38 | -3.23 | 0.09 |
| Comparator threshold error, REFN = 0.3 V (mV of FS) | +-10 | -0.37 | -3.38 | 0.09 |
| Comparator sign at threshold +-20 mV | right | right | right | right |

The search with a ground-referred reference (REFN = 0 V, REFP = 1.0 V) at ss_1v62_m40C lands at +5.04 %. The planted fault (unit 37 with its steering drains swapped) raises array_inl to 1.97 LSB at every corner, so the faults check catches it.

The rows still open are the model, agreement, controller-logic and flow rows, because those parts are not built yet. signoff/pending lists them with the drawn array, the three planted faults to come and the crossing runs, so `signoff run` ends with SIGNOFF OPEN.

The last CI run took 1,920 s of wall time on 8 cores (32.0 minutes), of which the spec check took 1,753 s and the faults check 152 s by the report. The report gives no time for each bench, so the table below takes each run's time from its run folder. Each run uses one thread, so these are close to CPU times.

| Bench | Runs | Minutes a run | CPU minutes |
|---|---|---|---|
| run | 3 corners | 24.0 to 25.9 | 75 |
| trim | 8 samples at tt, 1 at ss with REFN = 0 V | 9.0 to 10.0 | 84 |
| comparator | 3 corners, 16 samples | 0.7 to 1.0 | 17 |
| array_settle | 3 corners | 2.4 to 2.6 | 8 |
| array_inl | 3 corners, and 3 more under the fault | 2.5 to 2.8 | 16 |
| Total | | | about 200 |

The shift_register bench has no row and is not run in CI. Run alone on the schematic while the ring was built (`signoff sim signoff/ramp.toml shift_register --corner CORNER`) it took about 12 CPU minutes a corner and gave no fill, preset or reset error at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C, a dead time of 0.60 ns to 1.35 ns over those corners and 0.56 ns at ff, 1.98 V, -40 C, and a CLK-to-q delay of at most 2.1 ns at ss.

## 7 Files

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a block |
| benches/ | ngspice decks, the shared host part of the whole-circuit decks and the level measurement |
| rtl/ | The controller |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| sizing/ | gm/ID table generator and its tables |
| tests/ | pytest cases, test inputs and planted faults |
| doc/ | Design review, design notes and the datasheet plots |
