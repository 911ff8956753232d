# orogen-ramp

orogen-ramp is a self-ranging stimulus DAC on SKY130 for the code-density linearity test of a host chip's 8-bit ADC. Sixty-four unit current cells of about 1.7 uA are steered into two 5 kOhm res_high_po loads, so the differential output spans about 1.09 V before the search and about 1.04 V after it (bias and run benches at tt_1v80_27C in the CI run of commit 8cc4313, extracted array). A dynamic shift-register ring turns the cells on one a cycle from a chosen index point, and over 64 passes from 64 index points (cyclic deterministic dynamic element matching) every cell is used equally often, so the averaged ramp is linear whatever the cell mismatch. Three fraction cells of 1/8, 1/4 and 1/2 unit offset each pass, so the levels of a full test fall about half an ADC LSB apart. At power-up the controller trims the bias until the full scale is just above the ADC's input range, measured by a switched-capacitor StrongARM comparator against the host's own reference.

With unit currents from 40 mismatch samples of the extracted array, a real-number model of the IP driven by the same controller estimates the INL of every code of 100 model flash ADCs within 0.429 ADC LSB (the CI run of commit 8cc4313).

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

ramp_top wires the analog blocks. ramp_controller (rtl/) runs the range search and the passes. In the transistor benches it runs in Icarus through ngspice's d_cosim, and its outputs reach the blocks through bridges with 100 ps edges into each block's own input inverters. ramp_model (model/) is a real-number SystemVerilog model of the analog core with the same ports, which the controller drives unchanged in the model and logic benches.

## 2 Setup and use

The project needs ngspice 45 with d_cosim and libvvp, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3.11 or newer, and `signoff`, the sign-off command of this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

Two commands cover normal work. Both install the Python packages that they use (NumPy, pytest, matplotlib and gdstk) and build the controller and the array's GDS first. Where the system Python refuses installs of its own, `make setup` puts the packages in a virtual environment under build/venv, which stands first on PATH for every recipe.

| Command | What it does | Time |
|---|---|---|
| `make run` | The whole circuit at CORNER (tt_1v80_27C unless given): reset, range search and one pass at index 40 and fraction 5, with the ramp and the host timing plotted into build/plots/ under the corner's name | About 7.5 minutes at tt_1v80_27C on a quiet machine (443 CPU seconds and 7.4 minutes of wall time for the whole of `make run` in a fresh clone of commit f92d029 with an empty HOME, measured with /usr/bin/time) |
| `make test` | What CI runs: pytest on the measurement, host and make code, then `signoff run` on signoff/ramp.toml and signoff/array.toml, whole | 34 to 54 minutes on 8 cores and 187 to 307 CPU minutes in a fresh clone with an empty HOME, as the machine's own speed varied (the CI runs of commits b6a1e29 to b5147d2, measured with /usr/bin/time; section 9) |

`make run` prints a line for each row of the run bench. signoff names every row "met on the schematic", and its last line lists the five blocks that stay schematics, because signoff/ramp.toml is of kind models. The array itself is simulated from its extracted layout (capacitance only) in every deck, and every other block from its schematic with junction areas and estimated wire loads. `make run` uses `signoff sim`, so it also prints "Not a sign-off". A corner that signoff/ramp.limits.toml does not define is refused before the last run's folder is touched.

`make help` lists every target. The longer runs below are outside CI, and their results are recorded in the documents named.

| Command | What it does | Recorded in |
|---|---|---|
| `make crossings` | Each block's shortest bench (comparator, shift_register, bias, array_inl) at the seven crossings of benches/crossings.toml | doc/design_notes.rst, section 6 |
| `make refshort` | The search with V(REFP) = V(REFN) | doc/design_review.rst, section 3 |
| `make trim-ss` | The trim bench's 8 mismatch samples at ss_1v62_m40C and its run there with REFN = 0 V, JOBS (2) at a time | doc/design_notes.rst, section 3 |
| `make ring-clock` | The ring and clock with CLK stopped low and high for 1 ms, and a fill at 1 MHz, at the three corners and the three hot crossings, JOBS (2) at a time | doc/design_notes.rst, section 2.10 |
| `make model` | The model's 40 samples, with the INL plot of the worst into build/plots/ | |
| `make figures` | The datasheet's plots in doc/, redrawn from the signoff run that `make test` leaves in build/signoff/ramp (or RUNS=folder) | |
| `make logic` | The controller's self-checking bench and reset test alone, into build/logic | |
| `make flow` | The controller through the stock OpenROAD flow alone, into build/flow | |
| `make layout` | The array's GDS alone, into build/layout | |
| `make gmid` | The gm/ID tables under sizing/ | |

## 3 Results

The table below gives the main figures at tt_1v80_27C. Each comes from the CI run of commit 8cc4313, and says whether it was simulated with the extracted array (capacitance only), with every other block from its schematic with junction areas and estimated wire loads, or with the model. The figures at the other corners are in section 9.

| Figure | Limit | tt_1v80_27C | Bench | From |
|---|---|---|---|---|
| Smallest step of the index-40 pass | at least 0.9 LSB | 0.961 LSB | run | extracted array |
| Largest step of the index-40 pass | at most 1.1 LSB | 1.012 LSB | run | extracted array |
| Full scale after the search, above 1.0 V | 1 % to 7 % | +4.17 % | run | extracted array |
| Full scale before the search (code 16) | printed | +9.48 % | run | extracted array |
| Trim code reached | printed | 13 | run | extracted array |
| Cycles from reset release to the final code | at most 40 | 37 | run | extracted array |
| Supply power at 20 MHz, IREF included | at most 1.3 mW | 0.274 mW | run | extracted array |
| Falling CLK edge to a tenth of an output step | at most 4.5 ns | 2.69 ns | run | extracted array |
| Settling error 20 ns after each step | at most 0.1 LSB | 0.070 LSB | array_settle | extracted array |
| Level 0 of a pass, 70 ns after the reset from all on | at most 0.05 LSB | 0.018 LSB | array_settle | extracted array |
| End-point INL, nominal devices | at most 0.1 LSB | 0.0048 LSB | array_inl | extracted array |
| Largest INL_k estimate error, 40 samples, 100 host ADCs | at most 1.0 ADC LSB (stretch 0.5) | 0.429 ADC LSB | model | model |
| The same from a single index point | printed | 2.34 ADC LSB | model | model |
| Averaged-output spread against its closed form, sigma of 40 samples | 0.7 to 1.3 | 0.974 | model | model |
| Model against the running circuit, every sampled level of one pass | at most 0.1 LSB | 0.013 LSB | agree | model and extracted array |
| Trim codes of model and circuit that differ beyond the comparator's uncertainty | 0 | 0 | agree | model and extracted array |
| Controller bench failures and checks | 0 failures, at least 1,000 checks | 0, 143,539 | logic | RTL |
| Unknown controller outputs after reset | 0 | 0 | logic | RTL |
| Controller routing violations, worst setup and hold slack | 0, at least 0 ns | 0, 34.98 ns, 0.146 ns | flow | routed controller |
| Differential output noise, 100 Hz to 10 GHz | printed | 193 uV | noise | estimate from .noise |
| Comparator offset sigma referred to FS, 16 samples, from rest | printed | 1.75 mV (CI run of commit b5147d2) | comparator | schematic |
| Area of the drawn array | printed | 10,666 um2 | array.toml | layout |

The plot below is from the run bench at tt_1v80_27C in the CI run of commit 8cc4313, drawn by doc/plot_ramp.py through `make figures`.

![Range search and one pass](doc/ramp_run.png)

## 4 Calibration

Calibration is the range search that starts every test, and needs no host action beyond a stable reference and IREF before start. The host proceeds as follows.

1. Apply VDD, IREF and the reference (V(REFP) - V(REFN) = 1.0 V, V(REFN) from 0 V to 0.3 V), then release rst_n synchronously.
2. Assert start with mode and, for modes 1 and 2, start_index and start_fraction.
3. Wait for trim_valid, 37 cycles after start. trim_code then holds the code reached, and range_fault tells the host that no code could be trusted (the search ended at code 0, or no code reached the threshold).
4. Convert at every rising edge of clk that follows a cycle with sample high, until done.

The search compares the full scale itself with 1.031 V(REF), so it lands 3.1 % above the ADC's range, less the comparator's threshold error, plus at most one trim step (1.4 % to 2.0 % of full scale). Each decision of the search follows the ring reset from the previous decision's all-on level, which swings both outputs by about half the full scale 75 ns before the comparator's top plates are released. A wide equalize switch between the top plates lets that swing settle before the release (design notes, 3.6). The table below gives the trim code reached with nominal devices. The corner codes come from the run bench in the CI run of commit 8cc4313, and the crossing codes from the bias bench (`make crossings`, extracted array as drawn before the switch driver was resized), as the next whole code above the threshold. The bias and the cells' current devices are unchanged since those crossing runs, and the comparator's threshold error at the crossings is within 1.41 mV with the final block (design notes, section 6), well under the full scale of a trim step.

| Condition | Code reached | Source |
|---|---|---|
| tt_1v80_27C | 13 | run bench, CI run |
| ss_1v62_m40C (passives high) | 8 | run bench, CI run |
| ff_1v98_85C (passives low) | 20 | run bench, CI run |
| ss, 1.62 V, -40 C, passives low | 26 | bias bench |
| ss, 1.62 V, 85 C, passives low | 22 | bias bench |
| ff, 1.62 V, 85 C | 20 | bias bench |
| ff, 1.98 V, -40 C, passives high | 7 | bias bench |
| ff, 1.98 V, 85 C, passives high | 4 | bias bench |
| sf, 1.62 V, -40 C | 15 | bias bench |
| fs, 1.62 V, -40 C | 15 | bias bench |

The trim leaves at least 6.6 % of IREF headroom at either end at every corner and crossing (bias bench with the extracted array, in the CI run of commit 8cc4313 and in the runs of `make crossings`). Over 8 mismatch samples at tt_1v80_27C the search lands between +3.01 % and +5.10 % (trim bench, the CI run of commit 8cc4313, extracted array), and the trim headroom is at least 21.4 % at the top and 23.7 % at the bottom (bias bench, CI run of commit 8cc4313, extracted array).

The comparator is not trimmed. Its threshold error referred to full scale, taken in the search's own sequence from rest and after the lowest and highest preceding all-on level that the search can present, is -0.47 mV, -1.41 mV and -0.47 mV at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C with REFN = 0 V, and within 1.41 mV at every corner and crossing with nominal devices. Its offset sigma over 16 samples at tt_1v80_27C, each deciding from rest at the ground-referred reference, is 1.75 mV (comparator bench, the CI runs of commits 17499e1 and b5147d2, schematic); taken as the worst error in the sequence it was 1.88 mV in the CI run of commit 8cc4313, since each sample's errors in the sequence lie within 0.32 mV of its error from rest (design notes, 3.6). Over 8 mismatch samples at ss_1v62_m40C, where the landing has the least room, the search lands between +3.39 % and +4.87 % (`make trim-ss`, trim bench, extracted array, design notes 3.7).

## 5 Layout and area

The unit array is drawn by layout/ramp_array.py with gdstk and built by `make layout`. Sixty-four units sit on a 10.92 um by 8.24 um pitch inside a ring of 36 dummies, with the three fraction cells in a row below. The order that maps ring position to array site is chosen from the largest end-point INL over all 64 rotations of the cyclic sequence under a gradient of 1 LSB a pitch in x and in y. The order drawn gives 4.50 LSB, against 64.00 LSB for row-major and for snake order, whose gradients turn periodic along the sequence. vbn and vbc run between grounded met1 shields under a grounded met2 plate, each unit's driver, switches and common source lie under a met2 plate tied to VDD, and every on input has its own met3 track to the edge.

The drawn array covers 10,666 um2. It passes DRC in the kit's KLayout deck and Magic's rules and matches its schematic in LVS (signoff/array.toml, CI run of commit 8cc4313). The loads, the bias, the ring, the clock and the comparator are not drawn yet. Their area is estimated at about 6,000 um2, by counting their devices at the drawn array's density of about 4.6 um2 a device and adding the comparator's six MIM plates (about 620 um2), so the IP should fit in about 17,000 um2 once drawn. This is a hand estimate, not a drawing. The VSS drop along the array's rails is estimated by hand at about 0.1 mV at 137 uA (met1 at 0.125 Ohm a square, rails only), under the 0.3 mV that the linearity budget allows.

![Drawn array](doc/ramp_array.png)

## 6 Host interface

The controller's host ports are listed below.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | input | 20 MHz clock and active-low reset, released synchronously |
| start | input | Starts the range search, then the test |
| mode[1:0] | input | 0 full test (64 index points x 8 fraction codes), 1 one index (8 fraction codes), 2 one pass, 3 range search alone |
| start_index[5:0], start_fraction[2:0] | input | Index point and fraction code of modes 1 and 2 |
| sample | output | High in the cycle before each rising edge at which the host converts |
| busy, done | output | Test under way, test finished |
| trim_valid, trim_code[4:0], range_fault | output | Search finished, code reached, search ended at code 0 or no code reached the threshold |

The analog core, ramp_top, has the ports below. Its control inputs come from the controller.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IREF | input | Reference current sunk by the IP, 10 uA; the node sits at 0.78 V to 0.91 V over the three corners (bias bench, CI run of commit 8cc4313, extracted array) |
| REFP, REFN | input | Host ADC reference, V(REFP) - V(REFN) = 1.0 V, V(REFN) from 0 V to 0.3 V, rising with or after VDD |
| OUTP, OUTN | output | Differential stimulus, 1 pF each, common mode 1.54 V at tt_1v80_27C (run bench, CI run of commit 8cc4313, extracted array) |
| CLK | input | 20 MHz clock |
| sr_reset, sr_preset | input | All units off, all units on |
| sr_inject[63:0] | input | One-hot index point, held for the whole pass |
| fraction[2:0] | input | Fraction code F |
| trim[4:0] | input | Bias trim code |
| cmp_sample, cmp_strobe | input | Top plates held, StrongARM clock |
| cmp_enable | input | Comparator connected to OUTP and OUTN, high during the search only |
| cmp_out | output | Latched decision, 1 when the full scale reaches 1.031 V(REF) |

The shift register's master samples while CLK is high and its slave drives the cells while CLK is low, so the output steps just after each falling edge and settles for the rest of the cycle before the host converts on the rising edge. The clock generator drives only PH1B (the master's PMOS pass devices) and PH2 (the slave's NMOS pass devices), with 0.5 ns to 1.5 ns between them.

CLK runs at 20 MHz in normal use and may run as slowly as 1 MHz at 50 % duty. Only its low phase is limited, because the ring's master nodes are dynamic while CLK is low. With CLK held low, the first unit past the fill boundary turns on by itself 3.06 us after the falling edge at ff, 1.62 V, 85 C (3.36 us at ff_1v98_85C, 103 us at ss, 1.62 V, 85 C and 536 us at tt_1v80_27C), and the units after it follow, so the pass runs ahead of the clock. A low phase must therefore end within 0.5 us, a sixth of the shortest hold. CLK may be held high for any time, and the ring held its state for the whole millisecond simulated at every corner and hot crossing. A fill at 1 MHz made no error at the three corners and the three hot crossings (`make ring-clock`, schematic, design notes 2.10). The range search was simulated at 20 MHz only, so the clock must not be slowed before trim_valid rises.

Levels converted after the clock stopped low are invalid. Every pass starts with a ring reset, so the passes after it are not affected, and the host discards the interrupted pass and repeats it in one-pass mode (mode 2 with the same start_index and start_fraction), or pulses rst_n and starts the test again.

From start, two cycles hold all units off at trim code 16. The range search then makes six decisions of five cycles each. A decision sets the trial code with all units off for two cycles while the comparator's top plates are held (cmp_sample), then releases the top plates, turns all units on and swaps the reference capacitors, and strobes the StrongARM two cycles later. Five decisions find the smallest code whose full scale reaches the threshold by successive approximation, and the sixth confirms it. If the confirmation fails, the code is raised by one. The delivered code is then shown all off for two cycles and all on for two, with the comparator disconnected, and trim_valid rises.

The passes follow. Each takes 66 cycles: two with all units off, then one more unit on each cycle from the index point, wrapping past unit 63. sample marks the 65 settled levels, and the level converted after the n-th sample of a pass has n - 1 units on. A new pass's reset and fraction code act only after the host has converted level 64 of the pass before. A full test runs index 0 to 63 for each fraction code 0 to 7, 33,280 levels in 33,828 cycles from start (1.69 ms at 20 MHz).

The diagram below shows the search and the start of the pass from the run bench at tt_1v80_27C in the CI run of commit 8cc4313 (extracted array), drawn by doc/plot_timing.py through `make figures`.

![Search and one pass](doc/ramp_timing.png)

## 7 Output noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an estimate from .noise of one held level (array at count 32, trim code 16, 1 pF loads), integrated from 100 Hz to 10 GHz (noise bench). It is 193 uV rms differential at tt_1v80_27C, 192 uV at ss_1v62_m40C and 195 uV at ff_1v98_85C (CI run of commit 8cc4313, extracted array), against an ADC LSB of 3.91 mV. The density at 1 MHz is 39.6 nV/sqrt(Hz) at tt_1v80_27C.

## 8 Code-density test on the model

The model bench proves the IP's main figure. For each of 40 mismatch samples at tt_1v80_27C it characterises the extracted array, bias and loads by operating points (benches/ramp_cells.py): every unit and fraction cell's current with both outputs held at VDD - 0.27 V and IREF fed from VDD as in the whole-circuit benches, the trim law from code 0 and each trim bit alone, the cells' output conductance, and both loads. model/ramp_model.sv takes these as its parameters, and the controller runs a full test on it in Icarus (benches/model_test.sv). The host is model/host_adc.py: 100 resistor-string flash ADCs of 8 bits, each with 2 % resistor and 0.2 LSB comparator-offset sigma from a fixed seed, whose end-point code-density histograms of the 33,280 levels give the INL of every code, compared with each ADC's own INL from its thresholds.

The results are in the table below (the CI run of commit 8cc4313).

| Figure | Result | Limit |
|---|---|---|
| Largest INL_k estimate error over the 40 samples | 0.173 to 0.429 ADC LSB | at most 1.0 (stretch 0.5) |
| The same with nominal devices | 0.756 ADC LSB | at most 1.0 |
| The same from index point 0 alone | 1.15 to 2.34 ADC LSB | printed |
| Averaged-output deviation at p = 16, s = 2, over its closed-form sigma | sigma 0.974 over the 40 samples | 0.7 to 1.3 |
| Unit current sigma | 3.24 % to 4.76 % | printed |

A single index point leaves each code with about two levels and keeps the cells' mismatch in the ramp, so its error is several times that of the full test. The fraction cells come out at 0.884, 0.907 and 0.947 of their weights (design notes, section 7.3), which is why the nominal error is larger than that of a mismatched sample, where the index points dither the levels. The plot below shows the INL and its estimate for the worst host ADC of the worst sample, drawn by doc/plot_model.py.

![INL estimate error](doc/ramp_model_inl.png)

The agree bench compares the model with the running circuit (design notes, 7.4 to 7.10). It runs the whole circuit through reset, the search and one pass at index 17 and F = 2, and the model through the same controller held at the circuit's delivered code, with parameters characterised at the same corner: the cells, the settling of the loaded outputs with the comparator connected and disconnected, and the comparator's threshold error in the search sequence (benches/ramp_settle.py). The table below gives its figures from the CI run of commit 8cc4313.

| Figure | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| Trim code of the circuit | 13 | 8 | 20 | printed |
| Trim code of the model | 13 | 8 | 20 | no split beyond the comparator's uncertainty |
| Largest difference of the decision margins at the six strobes (mV) | 0.53 | 0.25 | 0.20 | printed |
| Largest level difference over the pass (LSB) | 0.013 | 0.018 | 0.015 | at most 0.1 |
| Level 0 difference, model less circuit (LSB) | -0.003 | -0.000 | -0.015 | printed |

The model's static operating points alone had sat 0.07 LSB to 0.08 LSB above the running circuit. Most of that was the characterisation's IREF resistor, which was tied to ground while the whole-circuit benches tie it to VDD, and the rest is the settling of each level up to its sampling edge, which the model now gives each level.

## 9 Verification status

CI runs two configurations, whole. signoff/ramp.toml holds every row of the specification and the project's own rows at tt_1v80_27C, ss_1v62_m40C (resistors and capacitors high) and ff_1v98_85C (low), with 8 mismatch samples for the trim and trim-headroom rows, 16 for the comparator offset and 40 for the model. It simulates the extracted array (capacitance only) in every deck and command, and every other block from its schematic. signoff's own table calls these rows schematic, because the configuration is of kind models. signoff/array.toml holds the drawn array alone to DRC, LVS and its end-point INL at the same corners. signoff/pending lists no row of the specification and no part. It holds the project's unmet aims with their figures (CI time and CPU time, two benches' CPU time, array_settling at one crossing, and the block benches' IREF return), and CI prints it.

Every figure in the table below comes from the CI run of commit 8cc4313 (signoff/ramp.toml), with the extracted array.

| Figure | Limit | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|---|
| Smallest step (LSB) | at least 0.9 | 0.961 | 0.941 | 0.973 |
| Largest step (LSB) | at most 1.1 | 1.012 | 1.014 | 1.011 |
| Full scale after the search (%) | 1 to 7 | 4.17 | 4.09 | 4.24 |
| Full scale before the search (%) | printed | 9.48 | 19.44 | -1.97 |
| Trim code | printed | 13 | 8 | 20 |
| Cycles to the final code | at most 40 | 37 | 37 | 37 |
| Supply power (mW) | at most 1.3 at tt | 0.274 | 0.229 | 0.362 |
| Edge to a tenth of a step (ns) | at most 4.5 | 2.69 | 3.73 | 2.28 |
| Level movement within 3 ns after sampling (LSB) | at most 0.1 | 0.013 | 0.019 | 0.009 |
| Settling error (LSB) | at most 0.1 | 0.070 | 0.087 | 0.053 |
| Level 0 of a pass, 70 ns after the reset (LSB) | at most 0.05 | 0.018 | 0.020 | 0.022 |
| Common-source dip of a switching unit (mV) | at most 50 | 33.1 | 31.1 | 36.4 |
| End-point INL (LSB) | at most 0.1 | 0.0048 | 0.0077 | 0.0031 |
| Model against the running circuit, one pass (LSB) | at most 0.1 | 0.013 | 0.018 | 0.015 |
| Trim codes of model and circuit that differ beyond the uncertainty | 0 | 0 | 0 | 0 |
| Output noise, estimate from .noise (uV rms) | printed | 193 | 192 | 195 |
| Trim headroom, top and bottom (%) | at least 5 | 23.9, 26.8 | 30.3, 16.2 | 15.0, 41.7 |
| Bias power with IREF (mW) | at most 0.06 at tt | 0.059 | 0.053 | 0.065 |
| Level change 100 ns to 300 ns after a trim step (%) | at most 0.2 | 0.064 | 0.090 | 0.058 |
| Dead time between PH2 and PH1B (ns) | 0.5 to 1.5 | 0.82 to 0.84 | 1.15 to 1.33 | 0.60 to 0.67 |
| Hold of q after a reset with the sampling edge (ns) | at least 25 | 26.4 | 27.6 | 26.0 |
| Ring fill, preset and reset errors | 0 | 0 | 0 | 0 |
| Comparator threshold error in the search sequence, REFN = 0 V (mV of FS) | +-8 | -0.47 | -1.41 | -0.47 |
| Comparator threshold error in the search sequence, REFN = 0.3 V (mV of FS) | +-8 | -0.47 | -1.09 | -0.46 |
| Comparator sign at threshold +-20 mV | right | right | right | right |

The four planted faults are caught in the CI run of commit 8cc4313: unit 37 drawn with its steering drains swapped fails array_inl, the 1/2 fraction cell drawn with its drains unconnected fails model_inl_error_nominal, the index point advancing by two fails logic_failures (signoff/ramp.toml), and the missing via on the half fraction cell's output fails LVS (signoff/array.toml).

Before the corners were closed, each block's shortest bench was run at seven crossings of the specification's ranges (`make crossings`): ss at 1.62 V and -40 C with low passives, ss at 1.62 V and 85 C with low passives, ff at 1.62 V and 85 C, ff at 1.98 V and -40 C with high passives, ff at 1.98 V and 85 C with high passives, and sf and fs at 1.62 V and -40 C. Every block met its rows there. array_settle, which is not among those benches, was run at the crossing ff, 1.98 V, 85 C with high passives, where the loads' time constant is longest, and read 0.102 LSB against the 0.1 LSB of array_settling, so that crossing stands in signoff/pending. doc/design_notes.rst, section 6, gives each figure with its run.

The CI run of commit b5147d2, the last of the code, took 3,121 s of wall time on 8 cores (52.0 minutes) and 296 CPU minutes (the user time of the whole .ci/run, /usr/bin/time) in a fresh clone with an empty HOME, against the aims of 30 minutes and 180 CPU minutes; that of 17499e1 took 53.8 minutes and 307 CPU minutes. With the same sharing of the cores (6 for signoff/ramp.toml and 2 for signoff/array.toml, which ran beside it), the CI run of commit b6a1e29 had taken 34.3 minutes and 187 CPU minutes, and the same circuit took 42.8 and 235 at commit 8cc4313. These runs were on one machine whose own speed varied: right after the run of 17499e1, the model bench's characterisation deck (one sample at tt_1v80_27C, extracted array, stock ngspice) took 38.2 s alone against 29.5 s two hours before and 25.1 s four minutes later. Both aims are missed and stand in signoff/pending, with the settings tried in design notes, 4.5. In the run of b5147d2, signoff/ramp.toml took 2,772 s in its spec check and 278 s in its faults check, which runs after it. CI runs the stock build of ngspice, which took 520 s of user time on the run bench at tt_1v80_27C beside one other run, against 115 s alone for the faster build that this machine's working shell runs (design notes, 4.5), so times from a working shell do not carry over.

The table below gives each bench's CPU time in the run of b5147d2, from the kernel's process accounting of every ngspice process, matched to its run folder by its start and end. Against half of each bench's minutes (run and agree 40, array_settle 30, shift_register 20, model 10, the others 30), agree at 20.0 to 20.6 and array_settle at 14.0 to 15.3 CPU minutes a run went over in this run, where they took 10.4 to 10.8 and 8.3 to 8.6 in the run of b6a1e29, and every other bench stayed under; signoff/pending holds the two. The flow took 7.6 CPU minutes on two threads against its 20, and the model and logic runs in Icarus 3.6 CPU minutes in all. The comparator's mismatch samples take 11 transients each, against 55 at a corner.

| Bench | Runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| agree | 3 corners | 20.0 to 20.6 | 61.1 |
| model | 40 samples, 1 nominal, 1 nominal under the fault | 0.5 to 2.8 | 44.1 |
| array_settle | 3 corners | 14.0 to 15.3 | 43.6 |
| trim | 8 samples at tt, 1 at ss with REFN = 0 V | 3.4 to 5.2 | 36.1 |
| run | 3 corners | 11.0 to 11.3 | 33.4 |
| array_inl | 3 corners, 3 under the fault, 3 in signoff/array.toml | 2.2 to 3.8 | 26.0 |
| shift_register | 3 corners | 7.9 to 8.3 | 24.4 |
| comparator | 3 corners, 16 samples | 0.1 to 1.7 | 7.0 |
| bias | 3 corners, 8 samples | 0.5 to 0.6 | 6.0 |
| noise | 3 corners | 0.2 to 0.3 | 0.8 |
| flow | 1, on two threads | 7.6 | 7.6 |
| Total of ngspice and the flow | | | 290.2 |

## 10 Files

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a block |
| benches/ | ngspice decks, the shared host part of the whole-circuit decks, the level measurement, the model, agreement, logic and flow commands and their testbenches, and the crossing corners |
| model/ | The real-number model and the host ADC code |
| flow/ | The controller's OpenROAD flow settings and constraints |
| layout/ | The array's gdstk script and its plot |
| rtl/ | The controller |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| sizing/ | gm/ID table generator and its tables |
| tests/ | pytest cases, test inputs and planted faults |
| doc/ | Design review, design notes and the datasheet plots |
