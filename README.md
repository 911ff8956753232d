# orogen-ramp

orogen-ramp is a self-ranging stimulus DAC on SKY130 for the code-density linearity test of a host chip's 8-bit ADC. Sixty-four unit current cells of about 1.7 uA are steered into two 5 kOhm res_high_po loads, so the differential output spans about 1.09 V before the search and about 1.04 V after it (bias and run benches at tt_1v80_27C in the CI run of commit bdc59cd, extracted array). A dynamic shift-register ring turns the cells on one a cycle from a chosen index point, and over 64 passes from 64 index points (cyclic deterministic dynamic element matching) every cell is used equally often, so the averaged ramp is linear whatever the cell mismatch. Three fraction cells of 1/8, 1/4 and 1/2 unit, taken from a current divider of eight exact unit sources, offset each pass, so the levels of a full test fall about half an ADC LSB apart. At power-up the controller trims the bias until the full scale is just above the ADC's input range, measured by a switched-capacitor StrongARM comparator against the host's own reference.

With unit currents from 40 mismatch samples of the extracted array, a real-number model of the IP driven by the same controller estimates the INL of every code of 100 model flash ADCs within 0.233 ADC LSB (the CI run of commit bdc59cd).

## 1 Block diagram

```
          IREF  trim[4:0]
            |      |
       +----v------v----+  vbn, vbc,  +------------------------------+     +-------------+
       |   ramp_bias    |  vbd ------>|  ramp_array (drawn)          |-----|  ramp_load  |
       +----------------+             |  64 ramp_unit, 36 dummies,   |     |  2 x 5 kOhm |
                                      |  ramp_fraction, ramp_divider |     +-------------+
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
| `make test` | What CI runs: pytest on the measurement, host and make code, then `signoff run` on signoff/ramp.toml and signoff/array.toml, whole | 20 to 54 minutes on 8 cores and 109 to 307 CPU minutes in a fresh clone with an empty HOME, as the machine's own speed varied (the CI runs of commits b6a1e29 to bdc59cd, measured with /usr/bin/time; section 9) |

`make run` prints a line for each row of the run bench. signoff names every row "met on the schematic", and its last line lists the five blocks that stay schematics, because signoff/ramp.toml is of kind models. The array itself is simulated from its extracted layout (capacitance only) in every deck, and every other block from its schematic with junction areas and estimated wire loads. `make run` uses `signoff sim`, so it also prints "Not a sign-off". A corner that signoff/ramp.limits.toml does not define is refused before the last run's folder is touched.

`make help` lists every target. The longer runs below are outside CI, and their results are recorded in the documents named.

| Command | What it does | Recorded in |
|---|---|---|
| `make crossings` | Each block's shortest bench (comparator, shift_register, bias, array_inl, divider_buffer) and the model bench's characterisation at the seven crossings of benches/crossings.toml | doc/design_notes.rst, section 6 |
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

The table below gives the main figures at tt_1v80_27C. Each comes from the CI run of commit bdc59cd, and says whether it was simulated with the extracted array (capacitance only), with every other block from its schematic with junction areas and estimated wire loads, or with the model. The figures at the other corners are in section 9.

| Figure | Limit | tt_1v80_27C | Bench | From |
|---|---|---|---|---|
| Smallest step of the index-40 pass | at least 0.9 LSB | 0.959 LSB | run | extracted array |
| Largest step of the index-40 pass | at most 1.1 LSB | 1.013 LSB | run | extracted array |
| Full scale after the search, above 1.0 V | 1 % to 7 % | +4.17 % | run | extracted array |
| Full scale before the search (code 16) | printed | +9.48 % | run | extracted array |
| Trim code reached | printed | 13 | run | extracted array |
| Cycles from reset release to the final code | at most 40 | 37 | run | extracted array |
| Supply power at 20 MHz, IREF included | at most 1.3 mW | 0.365 mW | run | extracted array |
| Falling CLK edge to a tenth of an output step | at most 4.5 ns | 2.70 ns | run | extracted array |
| Settling error 20 ns after each step | at most 0.1 LSB | 0.071 LSB | array_settle | extracted array |
| Level 0 of a pass, 70 ns after the reset from all on | at most 0.05 LSB | 0.021 LSB | array_settle | extracted array |
| End-point INL, nominal devices | at most 0.1 LSB | 0.0048 LSB | array_inl | extracted array |
| Largest INL_k estimate error, 40 samples, 100 host ADCs | at most 1.0 ADC LSB (stretch 0.5) | 0.233 ADC LSB | model | model |
| The same from a single index point | printed | 2.18 ADC LSB | model | model |
| Averaged-output spread against its closed form, sigma of 40 samples | 0.7 to 1.3 | 1.024 | model | model |
| Fraction weights against the mean unit, largest error, nominal devices | at most 1 % of a unit | 0.022 % | agree | extracted array |
| Sigma of the 1/2 weight and of the fraction block's scale, 40 samples | at most 1 % of a unit and 2 % | 0.87 %, 1.68 % | model | extracted array |
| Phase margin of the divider's gate-line follower | at least 60 degrees | 79.7 degrees | divider_buffer | schematic |
| Model against the running circuit, every sampled level of one pass | at most 0.1 LSB | 0.013 LSB | agree | model and extracted array |
| Trim codes of model and circuit that differ beyond the comparator's uncertainty | 0 | 0 | agree | model and extracted array |
| Controller bench failures and checks | 0 failures, at least 1,000 checks | 0, 143,539 | logic | RTL |
| Unknown controller outputs after reset | 0 | 0 | logic | RTL |
| Controller routing violations, worst setup and hold slack | 0, at least 0 ns | 0, 34.98 ns, 0.146 ns | flow | routed controller |
| Differential output noise, 100 Hz to 10 GHz | printed | 194 uV | noise | estimate from .noise |
| Comparator offset sigma referred to FS, 16 samples, from rest | printed | 1.75 mV | comparator | schematic |
| Area of the drawn array | printed | 13,413 um2 | array.toml | layout |

The plot below is from the run bench at tt_1v80_27C in the CI run of commit bdc59cd, drawn by doc/plot_ramp.py through `make figures`.

![Range search and one pass](doc/ramp_run.png)

## 4 Calibration

Calibration is the range search that starts every test, and needs no host action beyond a stable reference and IREF before start. The host proceeds as follows.

1. Apply VDD, IREF and the reference (V(REFP) - V(REFN) = 1.0 V, V(REFN) from 0 V to 0.3 V), then release rst_n synchronously.
2. Assert start with mode and, for modes 1 and 2, start_index and start_fraction.
3. Wait for trim_valid, 37 cycles after start. trim_code then holds the code reached, and range_fault tells the host that no code could be trusted (the search ended at code 0, or no code reached the threshold).
4. Convert at every rising edge of clk that follows a cycle with sample high, until done.

The search compares the full scale itself with 1.031 V(REF), so it lands 3.1 % above the ADC's range, less the comparator's threshold error, plus at most one trim step (1.4 % to 2.0 % of full scale). Each decision of the search follows the ring reset from the previous decision's all-on level, which swings both outputs by about half the full scale 75 ns before the comparator's top plates are released. A wide equalize switch between the top plates lets that swing settle before the release (design notes, 3.6). The table below gives the trim code reached with nominal devices. The corner codes come from the run bench in the CI run of commit bdc59cd, and the crossing codes from the bias bench (`make crossings`, extracted array with the fraction divider), as the next whole code above the threshold. The comparator's threshold error at the crossings is within 1.41 mV with the final block (design notes, section 6), well under the full scale of a trim step.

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

The trim leaves at least 6.6 % of IREF headroom at either end at every corner and crossing (bias bench with the extracted array, in the CI run of commit bdc59cd and in the runs of `make crossings`). Over 8 mismatch samples at tt_1v80_27C the search lands between +3.20 % and +4.51 % (trim bench, the CI run of commit bdc59cd, extracted array), and the trim headroom is at least 21.1 % at the top and 22.5 % at the bottom (bias bench, the same run).

The comparator is not trimmed. Its threshold error referred to full scale, taken in the search's own sequence from rest and after the lowest and highest preceding all-on level that the search can present, is -0.47 mV, -1.41 mV and -0.47 mV at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C with REFN = 0 V, and within 1.41 mV at every corner and crossing with nominal devices. Its offset sigma over 16 samples at tt_1v80_27C, each deciding from rest at the ground-referred reference, is 1.75 mV (comparator bench, the CI runs of commits 17499e1, b5147d2 and bdc59cd, schematic); taken as the worst error in the sequence it was 1.88 mV in the CI run of commit 8cc4313, since each sample's errors in the sequence lie within 0.32 mV of its error from rest (design notes, 3.6). Over 8 mismatch samples at ss_1v62_m40C, where the landing has the least room, the search lands between +3.24 % and +4.73 % (`make trim-ss` with the fraction divider drawn, trim bench, extracted array, design notes 3.7).

## 5 Layout and area

The unit array is drawn by layout/ramp_array.py with gdstk and built by `make layout`. Sixty-four units sit on a 10.92 um by 8.24 um pitch inside a ring of 36 dummies. Below the ring, one row holds the three fraction cells' drivers and steering pairs between the two halves of the dump follower, and under it lies the fraction divider: 128 upright devices of 0.42/16 um at a 0.69 um pitch under one common gate, with a dummy at each end, and the eight source devices in a strip beneath them. The 8, 4 and 2 devices of the three cells sit in the middle of the divider in a common-centroid order with dump devices between them, and each steering pair's common source drops straight into a drain of its own group. The gate line's follower lies left of the divider, with its input pair and its low-Vt mirror each interleaved about a common centroid. The order that maps ring position to array site is chosen from the largest end-point INL over all 64 rotations of the cyclic sequence under a gradient of 1 LSB a pitch in x and in y. The order drawn gives 4.50 LSB, against 64.00 LSB for row-major and for snake order, whose gradients turn periodic along the sequence. vbn and vbc run between grounded met1 shields under a grounded met2 plate, each unit's driver, switches and common source lie under a met2 plate tied to VDD, and every on input has its own met3 track to the edge.

The drawn array covers 13,413 um2 (119.5 um by 112.2 um). It passes DRC in the kit's KLayout deck and Magic's rules and matches its schematic in LVS (signoff/array.toml, CI run of commit bdc59cd). The loads, the bias, the ring, the clock and the comparator are not drawn yet. Their area is estimated at about 6,000 um2, by counting their devices at the unit array's density of about 4.6 um2 a device and adding the comparator's six MIM plates (about 620 um2), so the IP should fit in about 19,500 um2 once drawn. This is a hand estimate, not a drawing. The VSS drop along the unit rows' rails is estimated by hand at about 0.1 mV at 137 uA (met1 at 0.125 Ohm a square, rails only), under the 0.3 mV that the linearity budget allows. The divider's 13.6 uA and the follower's 41 uA (schematic operating point at tt_1v80_27C) return through the rails below the ring and the side spines, not along the unit rows.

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
| IREF | input | Reference current sunk by the IP, 10 uA; the node sits at 0.78 V to 0.91 V over the three corners (bias bench, CI run of commit bdc59cd, extracted array) |
| REFP, REFN | input | Host ADC reference, V(REFP) - V(REFN) = 1.0 V, V(REFN) from 0 V to 0.3 V, rising with or after VDD |
| OUTP, OUTN | output | Differential stimulus, 1 pF each, common mode 1.54 V at tt_1v80_27C (run bench, CI run of commit bdc59cd, extracted array) |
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

The diagram below shows the search and the start of the pass from the run bench at tt_1v80_27C in the CI run of commit bdc59cd (extracted array), drawn by doc/plot_timing.py through `make figures`.

![Search and one pass](doc/ramp_timing.png)

## 7 Output noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise is an estimate from .noise of one held level (array at count 32, trim code 16, 1 pF loads), integrated from 100 Hz to 10 GHz (noise bench). It is 194 uV rms differential at tt_1v80_27C, 193 uV at ss_1v62_m40C and 197 uV at ff_1v98_85C (CI run of commit bdc59cd, extracted array), against an ADC LSB of 3.91 mV. The density at 1 MHz is 39.7 nV/sqrt(Hz) at tt_1v80_27C.

## 8 Code-density test on the model

The model bench proves the IP's main figure. For each of 40 mismatch samples at tt_1v80_27C it characterises the extracted array, bias and loads by operating points (benches/ramp_cells.py): every unit and fraction cell's current with both outputs held at VDD - 0.27 V and IREF fed from VDD as in the whole-circuit benches, the trim law from code 0 and each trim bit alone, the cells' output conductance, and both loads. model/ramp_model.sv takes these as its parameters, and the controller runs a full test on it in Icarus (benches/model_test.sv). The host is model/host_adc.py: 100 resistor-string flash ADCs of 8 bits, each with 2 % resistor and 0.2 LSB comparator-offset sigma from a fixed seed, whose end-point code-density histograms of the 33,280 levels give the INL of every code, compared with each ADC's own INL from its thresholds.

The results are in the table below (the CI run of commit bdc59cd, extracted array).

| Figure | Result | Limit |
|---|---|---|
| Largest INL_k estimate error over the 40 samples | 0.090 to 0.233 ADC LSB | at most 1.0 (stretch 0.5) |
| The same with nominal devices | 0.513 ADC LSB | at most 1.0 |
| The same from index point 0 alone | 0.96 to 2.18 ADC LSB | printed |
| Averaged-output deviation at p = 16, s = 2, over its closed-form sigma | sigma 1.024 over the 40 samples | 0.7 to 1.3 |
| Unit current sigma | 3.17 % to 4.63 % | printed |
| Sigma of the 1/8, 1/4 and 1/2 weights against the mean unit (% of a unit) | 0.24, 0.47 and 0.87 | at most 1 each |
| Sigma of the fraction block's scale, the three weights' sum against 7/8 of the mean unit | 1.68 % | at most 2 |

A single index point leaves each code with about two levels and keeps the cells' mismatch in the ramp, so its error is several times that of the full test. With nominal devices every index point gives the same levels, and nothing but the eight fraction codes spreads them within a step, so the nominal error is larger than that of a mismatched sample, where the index points dither the levels. The fraction cells take 8, 4 and 2 of the divider's 128 equal devices, which are fed by eight exact copies of the unit source, so their weights are set by matching alone. Their largest error against the mean unit with nominal devices is 0.022, 0.073 and 0.037 % of a unit at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C (agree), and at most 0.12 % at the crossings (model bench, `make crossings`). The nominal error of 0.513 ADC LSB is that of an independent calculation with exact weights (about 0.50, architecture section 9). Over the 40 samples the error follows the block's scale error (correlation 0.81): the worst sample, sample 4, has a scale 4.99 % low, three sigma, and reads 0.233 ADC LSB, where the same calculation gives about 0.23 at 4 % and 0.14 with exact weights. The stacked unit sources that the divider replaced came out at 0.884, 0.907 and 0.947 of their weights and gave 0.429 ADC LSB over 40 samples and 0.756 with nominal devices (design notes, 7.3). The plot below shows the INL and its estimate for the worst host ADC of the worst sample, drawn by doc/plot_model.py.

![INL estimate error](doc/ramp_model_inl.png)

The agree bench compares the model with the running circuit (design notes, 7.4 to 7.10). It runs the whole circuit through reset, the search and one pass at index 17 and F = 2, and the model through the same controller held at the circuit's delivered code, with parameters characterised at the same corner: the cells, the settling of the loaded outputs with the comparator connected and disconnected, and the comparator's threshold error in the search sequence (benches/ramp_settle.py). The table below gives its figures from the CI run of commit bdc59cd.

| Figure | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| Trim code of the circuit | 13 | 8 | 20 | printed |
| Trim code of the model | 13 | 8 | 20 | no split beyond the comparator's uncertainty |
| Largest difference of the decision margins at the six strobes (mV) | 0.52 | 0.29 | 0.24 | printed |
| Largest level difference over the pass (LSB) | 0.013 | 0.017 | 0.014 | at most 0.1 |
| Level 0 difference, model less circuit (LSB) | -0.004 | -0.002 | -0.014 | printed |
| Largest fraction weight error, nominal devices (% of a unit) | 0.022 | 0.073 | 0.037 | at most 1 |

The model's static operating points alone had sat 0.07 LSB to 0.08 LSB above the running circuit. Most of that was the characterisation's IREF resistor, which was tied to ground while the whole-circuit benches tie it to VDD, and the rest is the settling of each level up to its sampling edge, which the model now gives each level.

## 9 Verification status

CI runs two configurations, whole. signoff/ramp.toml holds every row of the specification and the project's own rows at tt_1v80_27C, ss_1v62_m40C (resistors and capacitors high) and ff_1v98_85C (low), with 8 mismatch samples for the trim and trim-headroom rows, 16 for the comparator offset and 40 for the model. It simulates the extracted array (capacitance only) in every deck and command, and every other block from its schematic. signoff's own table calls these rows schematic, because the configuration is of kind models. signoff/array.toml holds the drawn array alone to DRC, LVS and its end-point INL at the same corners. signoff/pending lists no row of the specification and no part. It holds the project's unmet aims with their figures (array_settling at one crossing, and the block benches' IREF return), and CI prints it.

Every figure in the table below comes from the CI run of commit bdc59cd (signoff/ramp.toml), with the extracted array, except the divider follower's, which has no array in its bench.

| Figure | Limit | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|---|
| Smallest step (LSB) | at least 0.9 | 0.959 | 0.939 | 0.972 |
| Largest step (LSB) | at most 1.1 | 1.013 | 1.015 | 1.012 |
| Full scale after the search (%) | 1 to 7 | 4.17 | 4.09 | 4.24 |
| Full scale before the search (%) | printed | 9.48 | 19.45 | -1.96 |
| Trim code | printed | 13 | 8 | 20 |
| Cycles to the final code | at most 40 | 37 | 37 | 37 |
| Supply power (mW) | at most 1.3 at tt | 0.365 | 0.304 | 0.476 |
| Edge to a tenth of a step (ns) | at most 4.5 | 2.70 | 3.75 | 2.29 |
| Level movement within 3 ns after sampling (LSB) | at most 0.1 | 0.013 | 0.019 | 0.009 |
| Settling error (LSB) | at most 0.1 | 0.071 | 0.087 | 0.054 |
| Level 0 of a pass, 70 ns after the reset (LSB) | at most 0.05 | 0.021 | 0.022 | 0.025 |
| Common-source dip of a switching unit (mV) | at most 50 | 33.1 | 31.1 | 36.4 |
| End-point INL (LSB) | at most 0.1 | 0.0048 | 0.0077 | 0.0032 |
| Model against the running circuit, one pass (LSB) | at most 0.1 | 0.013 | 0.017 | 0.014 |
| Trim codes of model and circuit that differ beyond the uncertainty | 0 | 0 | 0 | 0 |
| Output noise, estimate from .noise (uV rms) | printed | 194 | 193 | 197 |
| Trim headroom, top and bottom (%) | at least 5 | 23.9, 26.8 | 30.3, 16.2 | 15.0, 41.7 |
| Bias power with IREF (mW) | at most 0.06 at tt | 0.059 | 0.053 | 0.065 |
| Level change 100 ns to 300 ns after a trim step (%) | at most 0.2 | 0.069 | 0.099 | 0.063 |
| Dead time between PH2 and PH1B (ns) | 0.5 to 1.5 | 0.82 to 0.84 | 1.15 to 1.33 | 0.60 to 0.67 |
| Hold of q after a reset with the sampling edge (ns) | at least 25 | 26.4 | 27.6 | 26.0 |
| Ring fill, preset and reset errors | 0 | 0 | 0 | 0 |
| Comparator threshold error in the search sequence, REFN = 0 V (mV of FS) | +-8 | -0.47 | -1.41 | -0.47 |
| Comparator threshold error in the search sequence, REFN = 0.3 V (mV of FS) | +-8 | -0.47 | -1.09 | -0.46 |
| Comparator sign at threshold +-20 mV | right | right | right | right |
| Fraction weights, largest error against the mean unit (% of a unit) | at most 1 | 0.022 | 0.073 | 0.037 |
| Divider follower's phase margin (degrees, schematic) | at least 60 | 79.7 | 83.0 | 78.7 |
| Supply ramp start to the divider line within 1 mV (ns, schematic) | at most 500 | 397 | 416 | 380 |

The four planted faults are caught in the CI run of commit bdc59cd: unit 37 drawn with its steering drains swapped fails array_inl (1.97 LSB), the 1/2 fraction cell drawn with its steering drains unconnected fails model_inl_error_nominal (1.79 ADC LSB), the index point advancing by two fails logic_failures (signoff/ramp.toml), and the missing contact on the half fraction cell's OUTP drain fails LVS (signoff/array.toml).

Before the corners were closed, each block's shortest bench was run at seven crossings of the specification's ranges (`make crossings`): ss at 1.62 V and -40 C with low passives, ss at 1.62 V and 85 C with low passives, ff at 1.62 V and 85 C, ff at 1.98 V and -40 C with high passives, ff at 1.98 V and 85 C with high passives, and sf and fs at 1.62 V and -40 C. Every block met its rows there. With the fraction divider drawn, bias, array_inl, divider_buffer and the model bench's characterisation were run there again, and met their rows; the fraction weights lie within 0.12 % of a unit at every crossing. array_settle, which is not among those benches, was run at the crossing ff, 1.98 V, 85 C with high passives, where the loads' time constant is longest, and read 0.102 LSB against the 0.1 LSB of array_settling, before the divider and with it, so that crossing stands in signoff/pending. doc/design_notes.rst, section 6, gives each figure with its run.

The CI run of commit bdc59cd, the last of the code, took 1,206 s of wall time on 8 cores (20.1 minutes) and 109 CPU minutes (the user time of the whole .ci/run, /usr/bin/time) in a fresh clone with an empty HOME, within the aims of 30 minutes and 180 CPU minutes. The CI run of commit bde4c71, which changed only the documents, took 18.8 minutes and 103 CPU minutes, and that of e5abf4f, with mult beside m on the dump follower and the follower's tail, 19.5 minutes and 103 CPU minutes, every bench under half of its minutes; both gave the same figures. In the run of bdc59cd, signoff/ramp.toml took 1,062 s in its spec check and 116 s in its faults check, which runs after it, with 6 cores, and signoff/array.toml ran beside it on 2. The same CI, with a smaller circuit and the same sharing of the cores, took 34.3 minutes and 187 CPU minutes at commit b6a1e29 and 52.0 minutes and 296 CPU minutes at commit b5147d2, on this machine on slower days. Its own speed varies: one day the model bench's characterisation deck (one sample at tt_1v80_27C, extracted array, stock ngspice) took 38.2 s alone, 29.5 s two hours before and 25.1 s four minutes later (design notes, 4.5). CI runs the stock build of ngspice, which took 520 s of user time on the run bench at tt_1v80_27C beside one other run on such a day, against 115 s alone for the faster build that this machine's working shell runs, so times from a working shell do not carry over.

The table below gives each bench's CPU time in the run of bdc59cd. It was read by polling the user and system time of every ngspice process twice a second and matching each process to its run folder by its working directory, so a run shorter than half a second can be missed (the divider_buffer runs take about a second). Every bench stayed under half of its minutes (run and agree 40, array_settle 30, shift_register 20, model 10, the others 30). The flow's stages took 85 s of wall time by its own log. The polled processes add up to 108 CPU minutes, against the 109 of the whole run.

| Bench | Runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| agree | 3 corners | 7.1 to 7.5 | 22.0 |
| model | 40 samples, 1 nominal, 1 nominal under the fault | 0.3 to 1.2 | 17.8 |
| array_settle | 3 corners | 4.9 to 5.4 | 15.2 |
| trim | 8 samples at tt, 1 at ss with REFN = 0 V | 1.6 to 1.9 | 15.1 |
| run | 3 corners | 4.8 to 5.0 | 14.7 |
| array_inl | 3 corners, 3 under the fault, 3 in signoff/array.toml | 0.9 to 1.1 | 8.9 |
| shift_register | 3 corners | 2.4 to 2.5 | 7.3 |
| bias | 3 corners, 8 samples | 0.2 | 2.2 |
| comparator | 3 corners, 16 samples | 0.05 to 0.4 | 2.1 |
| noise | 3 corners | 0.06 to 0.09 | 0.2 |
| divider_buffer | 3 corners | under 0.01 | under 0.1 |

## 10 Files

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| blocks/ | SPICE subcircuits, one file a block (the fraction divider and its follower share one) |
| benches/ | ngspice decks, the shared host part of the whole-circuit decks, the level measurement, the model, agreement, logic and flow commands and their testbenches, and the crossing corners |
| model/ | The real-number model and the host ADC code |
| flow/ | The controller's OpenROAD flow settings and constraints |
| layout/ | The array's gdstk script and its plot |
| rtl/ | The controller |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| sizing/ | gm/ID table generator and its tables |
| tests/ | pytest cases, test inputs and planted faults |
| doc/ | Design review, design notes and the datasheet plots |
