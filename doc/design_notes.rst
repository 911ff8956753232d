==========================
orogen-ramp design notes
==========================

Each design failure met while the blocks were built is kept here with its cause
and fix, and section 6 records the runs at the crossings. Figures are from
simulations of the block's own bench, made with ``signoff sim`` while the block
was built, at the corner named, on the schematic unless they say extracted.
CI does not repeat them; its figures are in the README.

1 Current array and bias
========================

1.1 Low unit output resistance
------------------------------

The first unit, with a 0.15 um steering switch and a 0.5 um cascode, gave only
1.5 to 2.3 GOhm near OUT = 1.0 to 1.1 V, because the short switch added a gain
of only about 9. The switch was lengthened to 0.5 um and the cascode to 1 um.
The output resistance is now 5 GOhm at 1.02 V at ss_1v62_m40C and above 9 GOhm
at 1.14 V at tt_1v80_27C.

1.2 Unit source drain too high
------------------------------

The first cascode-bias resistor put the unit source drains at 0.45 to 0.52 V
and took headroom from the cascode at ss. It was shortened to 37 kOhm, which
gives about 0.37 V (0.33 V at ss, 0.40 V at ff).

1.3 Unit current low at code 16
-------------------------------

With a 61-cell PMOS diode, code 16 gave 1.683 uA, 1.2 % low. The diode now has
60 cells.

1.4 Slow DC sweeps
------------------

Whole-volt jumps of the bench's select inputs forced gmin stepping at most
points of the array benches' DC sweeps. Under the sign-off start-up file
(ngbehavior=hsa) the sweeps still stepped gmin at nearly every point and did
not finish in 30 minutes. The benches were reworked as quasi-static transients.

1.5 Transient step forced to 0.1 ns
-----------------------------------

A transient of ``tran 0.1n`` alone caps the step at 0.1 ns, about 3,000 points
for every idle 300 ns. Every bench now gives an explicit maximum step.

1.6 Reference present before the supply
---------------------------------------

With REFP and REFN at their final levels from t = 0, 9.6 mA flowed from REFP
into the unpowered VDD through the junctions of the comparator's switches.
The benches ramp the reference with the supply. The datasheet asks the host
for the same order.

1.7 Copied devices with one mismatch draw
-----------------------------------------

Every mirror, trim cell and replica of the first bias was copied with m alone,
so each stage drew the mismatch of one small device, and the untrimmed full
scale spread from -18 % to +49 % over 8 samples at tt_1v80_27C (bias bench).
Each copied device now carries mult beside m. The remaining spread comes from
the six-unit replica (1.8 %), the PMOS mirror (1.1 %) and the NMOS mirror
(0.8 %), and the 8 samples give a sigma of 2.2 % of full scale.

1.8 Trim cells near triode at 1.62 V and -40 C
-----------------------------------------------

The trim bits fed vbc and kept only 0.19 V to 0.3 V across the cells, so the
unit current ran 2.5 % low at ss and code 31 stood 2.7 % above the threshold
at ss, 1.62 V, -40 C with low resistors. The bits now deliver into vbn, where
their switches pin the cell drains near 1.1 V, and a grounded-gate copy
switch gives the diode the same drain voltage. The top headroom there is now
7.5 %.

1.9 Reference mirror in the knee
--------------------------------

A self-cascoded reference mirror left its lower devices at 85 mV of drain
voltage and erred by up to 0.7 %. A 12 kOhm resistor lifts the cascode gates
by 0.12 V, which brings the error within 0.2 % and keeps the IREF node at
0.76 V to 0.88 V over the corners and crossings.

1.10 Replica of other geometry
------------------------------

A replica of larger devices at the same W/L read 15 % low at ss, and one of
stacked unit sources 11 % high at ff (body effect). The replica is six exact
copies of the unit's source and cascode.

1.11 Bias start-up against mirror area
--------------------------------------

PMOS cells of 0.84/4 um, or an NMOS mirror of 256 um2, had not started by
400 ns, because 10 uA and 5 uA charge several picofarads. The diode current
was raised to 7.5 uA with cells of 0.48/2.3 um instead.

1.12 Break before make at turn-on
---------------------------------

Lengthening the first inverter's pull-down did not give the steering pair a
high crossing at turn-on. The gate that must rise (ondrv) starts only once
onb has fallen through the second inverter's threshold, so both gates are low
for a moment, whatever the sizes. The common source of a switching unit dipped
by 200 mV to 410 mV over the corners (array_settle, schematic).


1.13 Divider devices shorter than 16 um
---------------------------------------

The fraction divider's devices were tried at W = 0.42 um and L = 4, 8, 10, 12
and 16 um, each at I_u / 16, in side decks of the bias and the schematic
array with the kit's binned ngspice library (libs.tech/ngspice), not the
continuous models that signoff loads, so their figures compare with each
other and not exactly with signoff's. In 40 draws of that library's mismatch
models at tt (one seed a draw) the 1/2
weight's sigma was 1.18, 1.06, 0.80, 0.72 and 0.64 % of a unit. The common
scale of the eight sources gives 0.5 to 0.6 % of that, so the divider's own
share fell from about 1 % at L = 4 um to 0.3 % at 16 um, much faster than
the area alone would give. Shorter devices also run at a higher current
density and sit lower on their gate line, so with the gate at vbc they lifted
the sources' common drain xd by 70 mV at L = 8 um against 26 mV at 16 um
(tt, operating point). L = 16 um runs at the unit cascode's current density.
With the gate at vbc, xd still sat 26, 51 and 8 mV above the unit source's
drain at tt, ss and ff, which raised the block's scale by 0.6, 1.3 and 0.2 %.
The gate line now follows a tap of rcas 33 mV below vbc. xd then lies within
-28 mV to +27 mV of the unit source's drain, and the block's scale within
-0.7 % to +0.8 % of 7/8 of a unit, at tt, ss and ff and at sf, fs, ss and ff
at 1.62 V and -40 C or 85 C and ff at 1.98 V and -40 C (schematic, operating
point in the side deck with typical resistors). signoff's characterisation
reads the block's scale within -0.21 % to +0.23 % at the crossings and
within 0.1 % at tt (section 6 and the README).

1.14 Divider gates charged from the bias
----------------------------------------

The first divider gate line came from the rcas tap through a 10 kOhm
resistor. Its gates, about 5.6 pF by their charging time, then took the whole
base current for about 0.7 us after the supply ramp (side deck with the
binned library), vbc and vbn sagged, and the units' current was
still low under the first decisions of the search. The run bench at
tt_1v80_27C delivered code 17 in place of 13 and a full scale 11.2 % above
1.0 V, against the 7 % limit (``signoff sim``, schematic), and array_inl read
0.30, 0.48 and 0.18 LSB at trim code 0 at tt, ss and ff, because its levels
started on a bias still settling (extracted array). A follower in the
fraction block now drives the line from the array's supply, with a tail of
24 unit sources (41 uA), and the tap sees one gate. The line settles within
1 mV 380 ns to 416 ns after the supply ramp starts, the units' current is not
disturbed (within 0.11 % of its final value 400 ns after the ramp starts at
tt, ss, ff and fs, side deck with the binned library), and the search delivers codes 13, 8 and 20 again at tt, ss and ff
with full scales of +4.21, +4.15 and +4.27 % (run bench, ``signoff sim``,
schematic). The follower's phase margin is 78.7 to 83.0 degrees with the
divider as its load (divider_buffer bench, schematic).

The line still rises when the search takes its first decision, and the
fraction current on OUTP moves between the bias bench's first two reads of
the full scale (startup_error_pct, 400 ns and 500 ns). It reads -0.50, -0.83
and -0.04 % at tt, ss and ff in the CI run of commit bdc59cd (extracted
array), against -0.10 and -0.24 % at tt and ss before the divider (``signoff
sim`` at commit 48abdd8, extracted array). That first decision, at code 16,
has at least 2.6 % of margin at every corner and crossing (bias bench), and
the search delivers the same codes as before. A tail of 48 unit sources gave
-0.12 % in place of -0.20 % at ss on the schematic, but left the line 15 mV
below vbd, so the tail stays at 24.

1.15 Follower mirror out of headroom
------------------------------------

The follower first had a standard PMOS mirror. At ss, 1.62 V, -40 C the
mirror's diode needed 1.25 V at 20 uA, its node sat 66 mV above the tail and
the input device ran in triode, so the line sat 76 mV below vbd (43 mV with
0.5 um devices). A low-Vt mirror leaves 0.45 V on the input device there, and
the line lies within -11 mV to +9 mV of vbd at the three corners (schematic,
operating point in the side deck with the binned library). The divider_buffer
bench, with signoff's models, reads -11.0 mV to +9.2 mV at the three corners
and -8.6 mV to +7.5 mV at the crossings.

2 Shift register and clock
==========================

2.1 Ring with no supply
-----------------------

The first ring bench had every node at 0 V and crawled for 11 minutes. ngspice-45
reads a node named like a parameter (here vdd) as that parameter once it stands
100th or later on an instance line, and the ring's line has 134 nodes. The
same fault left the ring unpowered in the first whole-circuit run, where the
outputs never moved. The supply net is called supply inside ramp_top and in
the ring bench.

2.2 Dead time too short
-----------------------

The first clock generator gave 0.57 ns of dead time at tt, which would fall under
0.5 ns at ff. Two long-channel inverters were added in each feedback path.

2.3 Dead time that depended on the data
---------------------------------------

The dead time varied by about 12 % with the number of units on, because the
transmission gates' gate load changes with the level they pass. The phase
drivers were doubled (NMOS 3 um, PMOS 6 um) and the delay devices set to
0.7 um length. The margin is about 12 % at both ends of the window.

2.4 Six-transistor unit
-----------------------

A unit of two lvt NMOS pass devices and two inverters, with its controls,
passed a high of only 0.90 V to 0.97 V through the slave at ss_1v62_m40C. On
a reset q fell 6.3 ns after the falling edge (15.5 ns on the worst unit), and
at ff_1v98_85C the half-on output inverters drew 175 uW. The master became a
PMOS pass device, which passes a full high on a fill, and the slave got a
weak keeper.

2.5 Keeper with an NMOS master
------------------------------

With an NMOS master and a keeper on the slave, the kept slave high shared
charge onto the next-state node at ss_1v62_m40C, whose pull-down saw only a
0.98 V master high. Both nodes stuck at 0.70 V and 1.14 V and unit 41 never
turned on. This is the second reason for the PMOS master.

2.6 Leaking lvt master
----------------------

An lvt PMOS master leaked each master node up to its neighbour's new value
within PH2 at ff_1v98_85C, so units took their data a cycle early. The master
is standard-Vt, and the data pull-down is long (1 um), so the weak low of
about |Vtp| left after a reset is ignored.

2.7 Wrap wire
-------------

The 80 fF wire from unit 63 to unit 0 slowed unit 63's reset step to 6.4 ns at
ss_1v62_m40C. A two-inverter wrap buffer brought it to 2.8 ns.

2.8 Slow reset step at fs, cold
-------------------------------

At fs_1v62_m40C the slave's high is only about 0.83 V, and the reset step
took 4.7 ns. An lvt pull-down in the output inverter brought it to 3.0 ns.

2.9 Dead time read with the default truncation tolerance
--------------------------------------------------------

With the default truncation tolerance the measured dead time jumped by up to
0.3 ns from run to run of the bench. With trtol=1 it agrees within 0.01 ns
with a run on a 10 ps step.

2.10 Ring with the clock stopped or slow
----------------------------------------

The ring is dynamic, and with CLK low the master node of the first unit past
the fill boundary floats low behind its open PMOS pass device while the unit
before it has just turned on. The pass device's leakage lifts that node until
the next-state gate switches and the unit turns on without a clock edge. The
next unit follows in the same way, so a stopped-low clock lets the fill run
on by itself. With CLK high the masters follow their inputs, every off unit's
slave is held by its keeper, and every on unit's slave is held low by its
lvt pass device against a next-state node that is low as well.

The ring_clock bench (``make ring-clock``, benches/ring_clock.sp) runs the
ring and the clock generator with the shift_register bench's cell loads. It
turns on units 40 to 47 at 20 MHz from a reset with inj40 high, stops CLK low
after the last falling edge or high after the next rising edge, and holds it
for 1 ms. The hold is the time until a cell input moves by a tenth of the
supply, read on a 100 ns step. In every run that lost its state, the same
sample had already crossed half supply. The bench then makes a whole fill from unit 40 at 1 MHz and
reads every unit 50 ns before each rising edge, where CLK has been low for
longest, as the shift_register bench does at 20 MHz. The results are given
below (``signoff sim``, schematic, one run each in ``make ring-clock``).

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Hold, CLK low (us)
     - Hold, CLK high (us)
     - Fill errors at 1 MHz
   * - tt_1v80_27C
     - 536
     - at least 1,000
     - 0
   * - ss_1v62_m40C
     - at least 1,000
     - at least 1,000
     - 0
   * - ff_1v98_85C
     - 3.36
     - at least 1,000
     - 0
   * - ss, 1.62 V, 85 C, passives low
     - 103
     - at least 1,000
     - 0
   * - ff, 1.62 V, 85 C
     - 3.06
     - at least 1,000
     - 0
   * - ff, 1.98 V, 85 C, passives high
     - 3.36
     - at least 1,000
     - 0

The shortest hold with CLK low is 3.06 us, at ff, 1.62 V, 85 C. A 1 MHz clock
at 50 % duty leaves CLK low for 0.5 us a cycle, a sixth of that, so 1 MHz is
stated as the minimum clock. CLK may stay high for the whole millisecond
simulated at every corner and crossing. The bench took 1,113 CPU seconds for
the six runs, about 185 seconds each. Only the ring and clock were run at the
slow clock, and the range search, whose comparator holds its top plates
between the sample and the strobe, was simulated at 20 MHz only.

3 Range comparator
==================

3.1 Output latch hysteresis
---------------------------

A NAND output latch loaded the StrongARM outputs with a gate capacitance that
depended on its stored state, which gave 2.5 mV of offset and 3.7 mV of sigma
(8 samples) in a DC latch test. Equal inverters now buffer both outputs into a
NOR latch, and the tail was narrowed. The nominal latch offset fell to 0.0 mV
and its sigma to 1.9 mV.

3.2 Strobe kickback became offset
---------------------------------

The input pair kicks both top plates by about 20 mV at the strobe. The plates
were driven through unequal resistances and recovered unevenly, which gave
-4.4 mV of offset at tt. Wider Cr switches (4 um and 8 um lvt), 16 um signal
switches and a long tail brought it to -0.4 mV at tt. ss_1v62_m40C still shows
-3.2 mV, inside the budget.

3.3 Weak reset level at ss
--------------------------

A self-biased inverter that set the top plates' reset level did not settle
within the first 100 ns sample at ss_1v62_m40C. A diode-connected NMOS fed by a
switched PMOS source replaced it and gives 0.83 V to 0.86 V.

3.4 Offset sigma with an 8/1 um pair
------------------------------------

With identical mismatch draws an 8/1 um input pair gave 3.9 mV of sigma
referred to FS over 16 samples, above the 3.5 mV that the landing budget
allows. The pair was widened to 12/1 um, which gives 3.2 mV.

3.5 Offset at slow NMOS, cold
-----------------------------

At sf, 1.62 V, -40 C the threshold error reached -5.3 mV (REFN = 0 V) and
-6.1 mV (REFN = 0.3 V), against -0.7 mV at fs (comparator bench, schematic).
At the strobe OUTP sits near VDD and OUTN about 0.5 V lower, so the two PMOS
signal switches differ in resistance, and the strobe kickback recovers
unevenly on the two top plates. Wider Cr switches did not move it, and
doubling the signal switches halved it. Low-threshold signal switches of
32/0.35 um bring it to -0.7 mV and -0.4 mV there, and within 0.81 mV at every
corner and crossing. The offset sigma at tt fell from 3.2 mV to 1.7 mV over
16 samples.

3.6 Threshold error in the search sequence
------------------------------------------

In the run bench at ss_1v62_m40C the search delivered code 9 at +6.00 %
(CI run of commit 31711c2, extracted array), while the bias bench puts the
threshold near code 7.5, so code 8 was due. The decision after code 16 tried code 8, whose full
scale the outputs showed as 1.0378 V, and the comparator judged it below the
1.031 V threshold. The comparator bench took every decision from rest, with
the outputs already at the all-off level. In the search the ring reset swings
each output by about half the full scale from the previous decision's all-on
level, 75 ns before the top plates are released.

The comparator bench now runs each decision after one before it, with the
controller's timing and the host's loads. Full scale is taken from the
settled levels, which are the levels that the host reads. With the block as
it was, the threshold error at ss_1v62_m40C was +9.5 mV after a preceding
all-on level of 0.88 V and +15.2 mV after 1.23 V with REFN = 0 V (+10.8 mV
and +16.1 mV with REFN = 0.3 V), against -0.8 mV from rest (comparator
bench, schematic). Read against the all-off level at the release, as the
bench read full scale before, the same sequence gave +6.7 mV to +11.0 mV.

Cs passes the swing to the top plates, which were held only by minimum lvt
reset and equalize switches of 0.42/0.35 um. Their difference settled with a
time constant of about 16 ns at ss, so at the release the plates still
differed by 7.9 mV after a preceding level of 1.23 V. The charging current of
Cs flows through the same switches, so the outputs were also still 3.8 mV
short of their settled all-off level. Both made the comparator see a smaller
full scale than the host reads later, and the threshold rose with the
preceding level (one decision of the bench's sequence in a scratch deck
that saves the plates, ss_1v62_m40C, schematic).

The equalize switch is now 4/0.35 um, NMOS and PMOS lvt. At ss_1v62_m40C the
plates then differ by 0.1 mV at the release and the outputs are within
1.0 mV of their settled level after a preceding level of 1.23 V (same
scratch deck).
The threshold error in the sequence is given below for the three corners
(comparator bench, schematic), as the worst over the decision from rest and
the two preceding levels that the bench runs. The bench resolves the
threshold to 0.31 mV, so each figure is within 0.16 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - REFN = 0 V (mV)
     - REFN = 0.3 V (mV)
     - From rest, REFN = 0 V (mV)
     - Highest level (V)
   * - tt_1v80_27C
     - -0.47
     - -0.15
     - -0.47
     - 1.196
   * - ss_1v62_m40C
     - -0.78
     - -0.78
     - -0.78
     - 1.233
   * - ff_1v98_85C
     - -0.16
     - -0.16
     - -0.16
     - 1.196

Over 16 mismatch samples at tt_1v80_27C the worst error of each sample has a
sigma of 1.95 mV, from -2.65 mV to +3.60 mV, where each sample's errors after
the two preceding levels lie within 0.32 mV of its error from rest
(comparator bench, schematic). The former bench gave 1.67 mV from rest with
the former block. Since the errors in the sequence lie so close to those from
rest, the mismatch samples now take the decision from rest at the
ground-referred reference alone (4.5), and the spread of that error is
1.745 mV over the 16 samples in the CI runs of commits 045e47a and 17499e1
(comparator bench, schematic). The corners and crossings
still take the whole sequence.

A decision near the threshold follows a trial at most 8 codes away, whose
full scale lies between 0.85 and 1.16 times the threshold, or follows code 16
or rest. The bench runs the decision from rest, after 0.85 times the
threshold, and after the larger of 1.16 times the threshold and the corner's
code-16 level raised by 3 %. That level is estimated from the nominal unit
current at code 16 and the loads that the bench measures, which gives
1.197 V at ss_1v62_m40C (1.194 V in the run bench, extracted array) and
1.283 V at ff, 1.98 V, 85 C, high passives (1.301 V in the bias bench). With
eight levels (rest, 0.5, 0.85, 0.93, 1.0, 1.08 and 1.16 times the threshold,
and the highest level) the error never fell as the level rose. It went from
-0.78 mV from rest to +0.47 mV at ss_1v62_m40C and to +0.76 mV at the ff
crossing (comparator bench with eight levels, schematic). Before
the fix it rose in proportion to the level, +9.5 mV, +12.0 mV and +15.2 mV
after 0.88 V, 1.03 V and 1.23 V at ss_1v62_m40C. The two ends and rest
therefore hold the worst case.

The bench takes 55 transients of 680 ns in place of 23 of 430 ns, and a 2 ns
step ceiling, which moved every threshold by under 0.003 mV against 0.2 ns.
It took 41 s, 46 s and 57 s of user time at tt_1v80_27C, ss_1v62_m40C and
ff_1v98_85C, and 42 s a crossing, on a machine loaded to 3 to 7 on 8 cores,
where the former bench took 28 s at ss_1v62_m40C (20.7 s on a quieter
machine).

3.7 Landings at ss_1v62_m40C
----------------------------

With the wider equalize switch the run bench at ss_1v62_m40C delivers code 8
at +4.09 % (+4.17 % from the delivered code's shown levels) in 37 cycles, the
next whole code above the bias bench's threshold near code 7.5 (run bench,
``signoff sim``, extracted array). The trim bench with REFN = 0 V delivers
code 8 at +4.17 % there. The landing has the least room at this corner, so
``make trim-ss`` runs the trim bench's eight mismatch samples there. They land
as below, between +3.39 % and +4.86 % (trim bench, ``signoff sim``, extracted
array), and each delivered code is the one tried in the confirming
decision.

.. list-table::
   :header-rows: 1

   * - Sample
     - Full scale at code 16 (%)
     - Code delivered
     - Full scale delivered (%)
   * - 1
     - +22.16
     - 7
     - +4.86
   * - 2
     - +17.59
     - 9
     - +4.50
   * - 3
     - +17.70
     - 9
     - +4.50
   * - 4
     - +22.43
     - 6
     - +3.39
   * - 5
     - +22.60
     - 6
     - +3.78
   * - 6
     - +16.00
     - 9
     - +4.46
   * - 7
     - +23.95
     - 6
     - +3.58
   * - 8
     - +24.97
     - 6
     - +4.56

``make trim-ss`` was run again with the final signal switches (3.8). Every
sample landed on the same code at the same full scale within 0.01 %, and the
run with REFN = 0 V delivered code 8 at +4.17 % (trim bench, ``signoff sim``,
extracted array).

With the fraction divider drawn, the extracted netlist's devices changed, and
with them each sample's draw. ``make trim-ss`` then landed the eight samples
between +3.24 % and +4.73 % (codes 5 to 10, full scale at code 16 between
+15.4 % and +25.5 %), each on the code tried in the confirming decision, and
the run with REFN = 0 V delivered code 8 at +4.17 % (trim bench, ``signoff
sim``, extracted array).

3.8 Open signal switches leaking
--------------------------------

The 32/0.35 um lvt signal switches still conduct in weak inversion when they
are open at ff and 85 C, and the floating Cs bottom plates then draw charge
through the loads for microseconds after the full-scale step at the start of a
pass (5.7). With the equalize switch of 3.6 the threshold error no longer
depends on the signal switches' size, so they were changed. The figures below
come from copies of the block with each switch size, comparator bench at sf,
1.62 V, -40 C (``signoff sim --samples 0``, schematic) and array_settle at
ff_1v98_85C (``signoff sim``, extracted array).

.. list-table::
   :header-rows: 1

   * - Signal switch (lvt)
     - Threshold error at sf, REFN = 0 V and 0.3 V (mV)
     - Level 0 after a pass at ff (LSB)
     - Full-scale step at ff (LSB)
   * - 32/0.35 um
     - -0.47 and -0.16
     - 0.131
     - 0.099
   * - 16/0.35 um
     - -0.47 and -0.16
     - 0.155
     - 0.119
   * - 8/0.35 um
     - -0.78 and -0.47
     - 0.118
     - 0.130
   * - 32/0.7 um
     - -0.77 and -0.46
     - 0.024
     - 0.026
   * - 16/0.7 um
     - -0.78 and -0.77
     - 0.015
     - 0.016

A narrower switch at minimum length made the tail worse, while the longer
channel removed most of it, so the leakage is that of the short channel. The
switches are now 16/0.7 um lvt. A standard-Vt switch removed the tail as well,
but it cannot pass the outputs at sf, 1.62 V, -40 C, where the threshold
error reached -55.7 mV (comparator copy, schematic). With 16/0.7 um the
threshold error in the sequence is -0.47 mV, -1.41 mV and -0.47 mV at
tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C (REFN = 0 V) and within 1.41 mV at
every corner and crossing (section 6).

4 Whole circuit
===============

4.1 Time reversal in the co-simulation
--------------------------------------

With the controller at a 1 ps time precision, ngspice stepped back by a few
picoseconds after some clock edges, and the Icarus interface reported a time
reversal, which voids the run. The controller's precision is now 100 ps, so a
step back shorter than that is taken as the same instant.

With the search at trtol 7 (4.2) the steps after a clock edge grew to 0.1 ns
to 0.3 ns, and ngspice stepped back by up to 0.25 ns at seven decisions,
because the controller then saw its clock 0.3 ns after the crossing, through
the input bridge's delay (run and trim benches at tt_1v80_27C and the run
bench at ss_1v62_m40C, ``signoff sim``, extracted array). The input bridge now
passes each crossing on within 1 ps, on the clock's 100 ps edge where
ngspice's steps are short, and the 0.3 ns is the co-simulation's output delay.

4.2 Run time
------------

With a 0.2 ns step ceiling the whole-circuit run took over an hour of CPU. A
2 ns ceiling and the KLU solver brought it to about 20 CPU minutes, since every
clock edge still gets short steps from its breakpoints. With the drawn array
the run took 1,630 CPU seconds at tt_1v80_27C, with 85,597 Newton iterations
over 22,563 timepoints, of which 5,067 were rejected. Four fifths of the
accepted points lay within 2 ns of one of the four clock-phase edges of each
cycle, where all 64 ring units switch together.

The deck changes below were tried at tt_1v80_27C on the same circuit, with the
extracted array and every other block from its schematic, in runs of
``signoff sim`` with ngspice's rusage added to a copy of the deck. The CPU time
and Newton iterations are ngspice's own counts.

.. list-table::
   :header-rows: 1

   * - Change
     - Iterations
     - CPU seconds
     - Effect on the figures
   * - none
     - 85,597
     - 1,630
     -
   * - vntol 1e-5, abstol 1e-11
     -
     - 3 % less
     - none seen
   * - gear integration
     -
     - 32 % more
     -
   * - trtol 14, or itl4 40
     - 85,597
     - 1,583 to 1,592
     - none, the counts did not change
   * - chgtol 1e-13
     - 58,213
     - 1,198
     - under 1e-4 LSB in the steps, 0.04 ns in the step delay
   * - chgtol 1e-12
     - 40,934
     - 657
     - under 0.001 LSB in the steps, 0.001 % in full scale, 0.03 ns in the
       step delay
   * - chgtol 1e-12 with vntol 1e-5 and abstol 1e-11
     - 40,457
     - 767 (busier machine)
     - as chgtol 1e-12
   * - chgtol 1e-12 with a 5 ns step ceiling
     - 37,570
     - 689
     - smallest step 0.0023 LSB higher, from the coarser waveform
   * - chgtol 1e-12 with a 1 ns tstep
     - 41,385
     - 1,345 (machine loaded to 16)
     - none
   * - device bypass (tried on the agree deck)
     - same
     - 20 % less
     - levels moved by up to 0.048 LSB

The run and trim decks now set chgtol to 1e-12 alone. The trim deck fell from
654 to 297 CPU seconds, and its landing moved by 0.001 % of full scale. The
run bench stays above the 10-minute aim, because the phase edges still take
about 20 timepoints each, and no deck option was found that thins them without
moving the figures. With the resized switch driver the run takes 41,368
iterations, as before. ngspice's CPU count doubles on a machine loaded to
about 16 on 8 cores (1,300 seconds for the same run), so the iteration count
is the figure to compare.

The same option was tried on array_inl and array_settle at tt_1v80_27C
(``signoff sim``, extracted array). It
saved 20 % and 15 % of their iterations but moved their figures by
0.0002 LSB and 0.0015 LSB, so those decks keep the default.

The trtol row above changed nothing because ngspice lowers trtol to 1 for the
whole circuit whenever XSPICE devices are present (its log says "Reducing trtol
to 1 for xspice 'A' devices"), and the controller and its bridges are such
devices. Only the control variable xtrtol sets it. Every deck without the
controller runs at the default of 7. The run deck was run at tt_1v80_27C on
the extracted array at several values, and the step delays of the first eight
steps of the pass were compared with a run to 2.65 us on a 0.1 ns step
ceiling with the default chgtol (107,231 iterations, 1,852 CPU seconds):

.. list-table::
   :header-rows: 1

   * - trtol
     - Iterations, whole run
     - Step delays against the 0.1 ns run
   * - 1 (as before)
     - 41,368
     - -0.005 ns to +0.084 ns
   * - 2
     - 33,552
     - -0.16 ns to +0.08 ns
   * - 3
     - 32,462
     - -0.26 ns to -0.03 ns
   * - 7
     - 30,865
     - +0.01 ns to +0.48 ns

The steps, the landing and the power moved by under 0.001 LSB, 0.004 % of full
scale and 0.1 uW at every value. A 0.5 ns step ceiling at trtol 1 (61,583
iterations) moved the step delays by under 0.01 ns and the steps by under
0.0005 LSB. So the step delay needs trtol 1: the switching of the ring and the
unit drivers is resolved only as far as the truncation control asks, and a
looser control places it a fraction of a step early or late. At trtol 1 it
reads up to 0.08 ns late, on the safe side. The search is read from settled
levels.

The run and trim decks now run reset and the search at trtol 7 (xtrtol). The
run deck stops at 2.0875 us, just before the pass, and resumes at trtol 1
(ramp_host.inc). At trtol 7 the search first stepped back past the
controller's time by up to 0.25 ns at seven decisions of every run (see 4.1),
because the input bridge held the controller's 0.3 ns, so that the controller
saw the clock while ngspice took 0.1 ns to 0.3 ns steps. The 0.3 ns is now
the co-simulation's output delay, and the input bridge passes each crossing
on within 1 ps, while ngspice still takes short steps on the clock's 100 ps
edge. At trtol 1 this move alone saved 1.5 % of the iterations and left every
figure within 1e-4 of its value. No step back was reported in the runs that
followed (run bench at the three corners, trim bench with its nine runs,
both in ``signoff sim`` and in the CI run of commit 31711c2).

With these decks the run bench at tt_1v80_27C took 37,010 iterations and
694 CPU seconds by ngspice's count (41,368 and 711 before, each on a machine
loaded to about 2 on 8 cores), and its figures moved from those of the CI run
of commit 9152435 by under 0.001 LSB in the steps, 0.001 % in the landing and
0.007 ns in the step delay. At ss_1v62_m40C and ff_1v98_85C they stayed
within 0.02 ns and 0.001 LSB of that CI run's (``signoff sim``), and the CI
run of commit 31711c2 gave the same figures. The 10-minute aim is still not
met. The pass at trtol 1 now holds two thirds of the run's timepoints, and two
thirds of the cost of an iteration is the extracted array's (the first 1.2 us
with the array left out took a third of the CPU time).

The trim bench (``signoff sim`` at tt_1v80_27C, extracted array) took 3.6
minutes a run against 4.7 with the old deck under the same load. Seven of its
eight mismatch samples at tt_1v80_27C landed on the same code, within
0.005 % of full scale. Sample 4 landed on code 11 at +2.98 % instead of code
12 at +5.14 %, in those runs and in the CI run of commit 31711c2: code 11's
full scale lies within 0.005 % of the comparator's threshold, where the
decision goes either way.

The same comparison with a run on a 0.1 ns step ceiling was made at
ss_1v62_m40C (default chgtol and trtol 1, to 2.65 us, extracted array): the
run deck read the
first eight step delays 0.04 ns to 0.21 ns late, so the step delay printed at
ss errs on the safe side by up to about 0.2 ns.

With the final circuit, the whole of ``make run`` at tt_1v80_27C took 443 s
of user time and 7.4 minutes of wall time on a quiet machine, in a fresh
clone of commit f92d029 with an empty HOME (/usr/bin/time), under the
10-minute aim. An earlier measurement of 597 s at commit 892e0c1 was taken
while other work shared the machine.

4.3 Inject bus lost in the co-simulation
----------------------------------------

The first whole-circuit pass never turned a unit on, because the d_cosim
interface to Icarus passes only 32 bits a port, and index 40 lay in the upper
half of the 64-bit inject bus. The benches now run the controller through a
wrapper that passes the bus in two 32-bit halves.

4.4 Delivered code not measured
-------------------------------

The trim figure was read from the sixth decision, whose trial code is one
below the delivered code when the confirmation fails. The controller now
ends the search by showing the delivered code all off and all on for two
cycles each, and the trim figure is read there (trim_valid 37 cycles after
the reset release).

4.5 CPU time of CI
------------------

The CI run of commit db409d3, which gave all 8 cores to each of the two
configurations, took 302 CPU minutes and 49.1 minutes of wall time. From the
kernel's process accounting of every ngspice run, array_settle took 13.5 to
14.5 CPU minutes a corner and the run bench 12.1 to 12.5. The two
configurations then shared the cores out (6 for signoff/ramp.toml and 2 for
signoff/array.toml on 8 cores), and agree ran its pass at the default
truncation tolerance. The CI runs of commits 8cc4313 and b6a1e29, with the
same circuit and settings, took 235 and 187 CPU minutes and 42.8 and 34.3
minutes of wall time, so these times vary by about a quarter with the
machine's other load.

Those CI figures were first set against runs of ``signoff sim`` in a working
shell, where array_settle took 197 s at tt_1v80_27C, and the
difference was put down to runs slowing each other down. That comparison was
wrong. The ngspice on this machine's PATH is a wrapper that runs a faster
build of ngspice 45 in a working shell and the stock build in an empty
environment, which is what .ci/run has. With the stock build, the run bench
and array_settle took 520 s and 519 s of user time at tt_1v80_27C, run side
by side on an otherwise quiet machine (``signoff sim``, extracted array),
against 115 s for the run bench alone with the faster build. Times measured
in a working shell elsewhere in these notes do not say which build ran them,
so only their ratios carry over to CI; their iteration counts hold for both
builds.

Runs side by side still slow each other down through the memory they share,
and more so the more of them run: a whole-circuit run holds about 1.5 GB.
The settings below were tried after the CI run of b6a1e29, each in a fresh
clone with an empty HOME, timed with /usr/bin/time, with each run's CPU time
from the kernel's process accounting:

.. list-table::
   :header-rows: 1

   * - Commit and setting
     - Wall time
     - CPU time
     - Per run at tt_1v80_27C
   * - b6a1e29: 6 cores for ramp.toml, 2 for array.toml
     - 34.3 min
     - 187 min
     - run 8.3, array_settle 8.5, agree 10.4 CPU min
   * - 0d02cf0: 7 and 1, one ngspice thread a run, agree's circuit beside its
       cell and comparator characterisations
     - 34.1 min
     - 206 min
     - run 10.3, array_settle 9.1, agree 11.2
   * - 045e47a: 8 and 1, the comparator's mismatch samples from rest at the
       ground reference, agree's settling beside its circuit
     - 40.5 min
     - 271 min
     - run 10.9, array_settle 13.5, agree 16.8
   * - 17499e1: 6 and 2 with the bench changes of 045e47a
     - 53.8 min
     - 307 min
     - run 12.2, array_settle 14.9, agree 19.9
   * - b5147d2: as 17499e1, with agree's settling alone after its circuit
       again and one thread set in each configuration
     - 52.0 min
     - 296 min
     - run 11.3, array_settle 14.3, agree 20.0
   * - bdc59cd: as b5147d2, with the fraction divider, its follower and
       the divider_buffer bench
     - 20.1 min
     - 109 min
     - run 5.0, array_settle 4.9, agree 7.1
   * - bde4c71: documents only after bdc59cd, same figures
     - 18.8 min
     - 103 min
     - run 5.1, array_settle 4.8, agree 6.4
   * - e5abf4f: mult beside m on the dump follower and the follower's
       tail, same figures
     - 19.5 min
     - 103 min
     - run 5.1, array_settle 5.2, agree 6.3

In each, signoff started the benches in the order of the rows that use them,
locked rows first, so agree started after the model's 41 runs (18.5, 20.7
and 29.1 minutes into the spec checks of 0d02cf0, 045e47a and 17499e1), and
its whole-circuit run ended the spec check. The last two runs had the setting
of b6a1e29 and still took 58 % to 64 % more CPU time, with every run slower by
about as much. Right after it, the model bench's characterisation deck (one sample
at tt_1v80_27C, extracted array) took 38.2 s alone with the stock build,
against 29.5 s two hours before and 25.1 s four minutes later on the same
machine, so the machine's own speed varied by a third or more, even within
minutes, and they do not rank the settings. The cores stay shared out as in
b6a1e29, the best run measured. What the bench changes save holds at any
setting: the 16 mismatch samples of the comparator bench take 11 transients
instead of 55 (0.13 to 0.2 CPU minutes a run in the last two CI runs, against
0.7 to 0.8 before). agree's settling beside its circuit run was withdrawn
again (7.11).

The CI run of bdc59cd, with a larger circuit (the fraction divider and its
follower) and the setting of b6a1e29, took 20.1 minutes and 109 CPU minutes,
within both aims, and every bench stayed under half of its minutes. Its
per-bench figures were read by polling each ngspice process's CPU time twice
a second, since the process accounting of the earlier runs is not installed
on this machine. The machine was evidently faster that day: the run bench at
tt_1v80_27C took 5.0 CPU minutes against 11.3 in the run of b5147d2. The
aims are met in that run and no longer stand in signoff/pending, but on the
slower days recorded above the same CI took up to 54 minutes and 307 CPU
minutes.

ngspice starts two threads by default. In a test of six shift-register runs
side by side with the faster build, two of them kept the second thread
spinning and took three times the CPU time of the others (255 s and 263 s
against 83 s to 88 s). In the CI runs of b6a1e29 and 0d02cf0 no ngspice run
took more CPU time than wall time, so the second thread cost CI nothing
there, but the two sign-off configurations now ask for one thread for every
run ([spice] init), as the commands' decks did through their .spiceinit.

5 Drawn array
=============

5.1 Bias lines kicked through the layout
----------------------------------------

The first drawing put vbn 0.16 um from OUTP (86 fF of coupling) and the on
bars beside vbc (68 fF). The extracted array gave 4.9 LSB of end-point INL and
1.6 LSB of settling error at tt_1v80_27C. Grounded met1 shields on both sides
of the bias lines, a grounded met2 plate over them and met3 input tracks cut
the couplings to 3 fF (OUTP to vbn) and 2 fF (on to vbn).

5.2 Spacing faults in the first unit
------------------------------------

The ondrv gate pad's li sat 0.085 um from the onb track (li.3), and the input
via pad 0.125 um from the jump track (m1.2). The tracks were moved, and the
PMOS row raised to keep Magic's 0.235 um from a poly contact to P diffusion.

5.3 Blocks without a layout in the array configuration
------------------------------------------------------

In the configuration of the drawn array a listed cell without a layout fails
the row, so array_inl first failed with "no layout yet" for the bias and the
loads. The bench reads both in as its own subcircuits.

5.4 Steering drive on the drawn array
-------------------------------------

The cross-coupled NAND drive (1.12) brought the common-source dip of a
switching unit to 21.6 mV, 24.9 mV and 26.3 mV at tt, ss and ff on the
schematic. On the extracted array the same drive gave 49.3 mV at tt, 51.6 mV
at ss and 48.2 mV at ff, against the 50 mV row. There were two causes.

At the full-scale step the dip came from the on input itself, before the
switch gates moved. The met3 on track of a top-row unit ran over its common
source and OUTP switch gate, and the met1 on line ran 0.17 um from the
common-source jump, so 0.09 fF of on coupled into the common source and
0.17 fF into ondrv. The tracks of the lower rows added 0.11 fF into ondrv.
When a single unit turned on, the common source followed ondrv, which was
still below VDD when onb had already turned the OUTP switch off, because the
drawn gate wiring adds 1.6 fF to ondrv and 1.4 fF to onb, 0.39 fF of it
between the two.

A met2 plate tied to VDD now covers each unit's driver, switches and common
source, and the on tracks start further left, so that the met1 on line ends
short of the common-source jump. The driver PMOS were widened from 0.84 um to
1.26 um and the NAND stacks lengthened from 0.3 um to 0.4 um, so that the
rising gate reaches VDD before the falling gate turns its switch off. The plate
and the wider PMOS alone still gave 34 mV at ss in a run resolved to 10 ps.
The unit grew from 10.52 um by 7.82 um to 10.92 um by 8.24 um, and the array
from 9,779 um2 to 10,666 um2.

The bench read the dip with its 1 ns step ceiling, and a run resolved to 10 ps
showed that this read it up to about 15 mV low (about 40 mV against 24.9 mV
on the schematic at ss). array_settle now places breakpoints every 10 ps for
3 ns after the unit's two edges. With them the dip is 31.1 mV at ss_1v62_m40C
and 36.4 mV at ff_1v98_85C on the extracted array (``signoff sim``), and the
settling error is 0.088 LSB and 0.086 LSB there.

The grid cost the bench about 6,000 Newton iterations in each of its four
transients, and only the 50 ns ramp reads the dip. The settled ramp now delays
the grid past its end. At tt_1v80_27C (``signoff sim``, extracted array) the
bench's wall time fell from 12.1 to 9.5 minutes, the dip and the settling
error did not move, and the hold and full-scale step errors moved by under
1e-4 LSB.

5.5 Full-scale step recovering through the bias
-----------------------------------------------

On the extracted array the full-scale step at the start of a pass read
0.160 LSB of error at ff_1v98_85C, 70 ns after the step (0.060 LSB on the
schematic with estimated wire loads). The step kicks vbc by 10.8 mV and vbn by
8.0 mV, and vbc recovered through the 51 kOhm cascode resistor into vbn with
a time constant of about 22 ns against some 240 fF of drawn wiring on each
line. Moving the step to 1.5 us gave 0.191 LSB, so it was not start-up. The
replica grew from six units to nine and the resistor fell to 34 kOhm, with
the mirror currents scaled to keep the trim law, and the step now reads
0.086 LSB there. A capacitor between vbc and vbn barely helped, because both
lines are kicked alike. The bias power at tt rose from 0.054 mW to 0.059 mW.

5.6 Start-up read as INL
------------------------

array_inl first read its level 0 at 400 ns, 300 ns after the supply ramp,
while the bias was still starting. The extracted array then gave 0.113 LSB
at ss, 1.62 V, -40 C with low resistors, all of it in the first step. The
ramp now starts 900 ns after the supply ramp, and the same crossing gives
0.0024 LSB. Start-up is held by the bias bench (startup_error_pct at 400 ns).

5.7 Level 0 after a full-scale step
-----------------------------------

The smallest step of the pass read 0.958, 0.940 and 0.933 LSB at tt, ss and
ff in the CI run of commit 31711c2. A side copy of the run deck stopped at
2.45 us (ff_1v98_85C, extracted array, LSB taken from array_settle at the
same trim code 20) shows that this is the first step (0.933 LSB), while
steps 2 to 4 read 0.998 LSB to 1.001 LSB. The units turned off at 2.126 us,
and level 0 was sampled 74 ns later and still fell by 0.5 mV (0.031 LSB) in
the next 25 ns.

The slow part of the tail was not in the bias. A copy of array_settle that
holds all off for 2 us after the full-scale step (ff_1v98_85C, trim code 20,
extracted array) read level 0 0.099 LSB high at 70 ns, 0.027 LSB at 100 ns,
0.010 LSB at 150 ns and 0.004 LSB at 300 ns. vbn and vbc were kicked by
2.4 mV and 2.5 mV and were back within 0.023 mV and 0.082 mV by 70 ns, which
accounts for about 0.008 LSB. With the comparator left out of the same copy,
level 0 read 0.0084 LSB at 70 ns and under 1e-4 LSB at 150 ns.

The tail comes from the comparator's Cs bottom plates (signal_p and signal_n),
which float behind the open lvt signal switches during the passes. An open
switch has its gate at VDD and still conducts in weak inversion, most of all
when its output sits near VDD. At the step the plate on the output that rose
lagged it by 209 mV and was back within 1.5 mV after 100 ns, and the plate on
the output that fell stayed 245 mV above its final level and decayed over
microseconds. The charge that the plates draw through the switches passes
through the 5 kOhm loads (outn 1.05 mV low and outp 0.56 mV high at 70 ns,
outp still 0.07 mV high at 300 ns). Two comparator changes were tried in the
same copy. A PMOS that ties each bottom plate to VDD while enable is low
removed the tail (0.0083 LSB at 70 ns) but cut the full scale by 1.4 %,
because each open lvt switch then leaks about 1.5 uA (7.3 mV across 5 kOhm)
from VDD into the low output. Standard-Vt signal switches of the same size
removed the tail (0.0085 LSB at 70 ns) and left the full scale unchanged, but
the lvt devices were chosen for the threshold error at sf, 1.62 V, -40 C
(3.5), so the remedy belongs to the comparator's own design and is not made
here. With those switches the reworked bench below gives 0.013 LSB for level 0
in all three sequences, 0.055 LSB for array_settling and 0.0005 LSB for the
hold error at ff_1v98_85C (``signoff sim``, extracted array, comparator copy
with standard-Vt signal switches).

array_settle had not seen the tail for two reasons. Its settled level 0 was
read 160 ns after the step, where the tail still stood at about 0.01 LSB at
ff, and level 0 followed only a long all-on hold from start-up. The settled
ramp now holds all off for 2 us before its first step, and the fast ramp
goes on after level 64 as the whole circuit does: the next pass's reset one
period after the last step, then the search's last decision (all off with
enable high and a trial code one below the delivered code, then all on) and
the shown code (all off and all on for two periods each, enable low, the
delivered code) before a pass's reset once more. The trial code stands for a
failed confirmation, and its step back moved level 0 by under 1e-5 V at
ff_1v98_85C. Each of the three
level-0 reads lies 70 ns after its reset, 5 ns ahead of the host's sampling
edge. The largest error is printed as level0_error_lsb and held by the row
level0_settling.

The row's limit of 0.05 LSB is half of the 0.1 LSB that the step rows allow.
Level 0's error enters the first step whole, and so does level 1's own
settling residue, because level 0 carries no residue of the same kind to
cancel it. The later steps settle to within 0.060 LSB to 0.088 LSB by 20 ns
(later_step_error_lsb below), and the host samples 25 ns after the edge less
the step delay, so the other half is left to level 1.

The figures of the reworked bench are given below (``signoff sim``,
extracted array, worse trim end). The truly settled level 0 also raised the
array_settling figure at ff from 0.086 LSB to 0.099 LSB, because its
largest error there is level 0's. At tt and ss that figure comes from a later
step and did not move.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level 0, first pass (LSB)
     - After a pass (LSB)
     - After the shown code (LSB)
     - Settling error, later steps (LSB)
     - array_settling (LSB)
   * - tt_1v80_27C
     - 0.017
     - 0.017
     - 0.025
     - 0.071
     - 0.071
   * - ss_1v62_m40C
     - 0.020
     - 0.020
     - 0.020
     - 0.088
     - 0.088
   * - ff_1v98_85C
     - 0.099
     - 0.131
     - 0.085
     - 0.060
     - 0.099

Run side by side at tt_1v80_27C on the same machine, the reworked bench took
248 CPU seconds against 232 for the deck before it (user time of
``signoff sim``). Its runs at the three corners took 202 to 267 seconds under
changing load.

The comparator's signal switches were then lengthened to 16/0.7 um (3.8).
With them level 0 reads 0.018 LSB, 0.020 LSB and 0.022 LSB at tt_1v80_27C,
ss_1v62_m40C and ff_1v98_85C, and array_settling 0.070 LSB, 0.087 LSB and
0.053 LSB there (array_settle, ``signoff sim``, extracted array). The bench
leaves out the fraction code's change one cycle after the first pass's reset.

The run bench at ff_1v98_85C (``signoff sim``, extracted array) gave a
smallest step of 0.933 LSB, as in the CI run of commit 31711c2. A copy of it with the
standard-Vt signal switches gave 0.975 LSB, with level 0 0.047 LSB lower,
and moved the largest step from 1.012 LSB to 1.011 LSB, the landing from
+4.16 % to +4.27 % and the step delay from 2.25 ns to 2.28 ns, at the same
trim code 20.

6 Crossings
===========

Each block's shortest bench was run once at the seven crossings of
benches/crossings.toml (``make crossings``) with the final circuit, on the
schematic, except that array_inl simulates the extracted array. The runs were
made with ``signoff sim`` while the blocks were finished. Every block met its
rows at every crossing.

array_settle is not one of those benches, because it takes about 4 CPU
minutes a run. It was run once at ff, 1.98 V, 85 C with high passives, where
the loads' time constant is longest, with the final comparator (3.8). Level 0
read 0.041 LSB there, within its 0.05 LSB, but the later steps read 0.102 LSB
20 ns after their edges, above the 0.1 LSB of array_settling (``signoff
sim``, extracted array). That crossing stands in signoff/pending. Standard-Vt
signal switches gave 0.105 LSB there (comparator copy), so the comparator is
not the cause.
With the fraction divider drawn, array_settle read 0.102 LSB there again
and level 0 0.045 LSB (``signoff sim``, extracted array).

The comparator's threshold error referred to full scale in the search
sequence (3.6) is given below with REFN = 0 V and 0.3 V, as the worst over
the decision from rest and the two preceding levels. Its sign was right at
the threshold +-20 mV after every preceding level at every crossing. These
runs were made with the final block, after the equalize switch was widened
(3.6) and the signal switches were lengthened (3.8), and each figure is
within 0.16 mV (comparator bench, ``signoff sim --samples 0``, schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - REFN = 0 V (mV)
     - REFN = 0.3 V (mV)
   * - ss, 1.62 V, -40 C, passives low
     - -0.46
     - -0.46
   * - ss, 1.62 V, 85 C, passives low
     - -0.47
     - -0.15
   * - ff, 1.62 V, 85 C
     - -0.47
     - -0.16
   * - ff, 1.98 V, -40 C, passives high
     - -0.78
     - -0.78
   * - ff, 1.98 V, 85 C, passives high
     - -0.78
     - -1.09
   * - sf, 1.62 V, -40 C
     - -0.78
     - -0.77
   * - fs, 1.62 V, -40 C
     - -0.78
     - -0.46

The ring and clock (shift_register bench) made no fill, preset or reset error
at any crossing. Their timing is given below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Dead time (ns)
     - CLK to q, worst (ns)
     - Hold after reset (ns)
   * - ss, 1.62 V, -40 C, passives low
     - 1.15 to 1.33
     - 2.76
     - 27.6
   * - ss, 1.62 V, 85 C, passives low
     - 1.19 to 1.24
     - 2.38
     - 27.3
   * - ff, 1.62 V, 85 C
     - 0.87 to 0.93
     - 1.60
     - 26.4
   * - ff, 1.98 V, -40 C, passives high
     - 0.55 to 0.57
     - 1.07
     - 25.9
   * - ff, 1.98 V, 85 C, passives high
     - 0.60 to 0.67
     - 1.24
     - 26.0
   * - sf, 1.62 V, -40 C
     - 1.01 to 1.22
     - 1.89
     - 26.7
   * - fs, 1.62 V, -40 C
     - 0.94 to 1.09
     - 3.02
     - 27.9

The bias (bias bench) gives the untrimmed error at code 16, the code that the
search reaches with nominal devices, and the IREF headroom at both ends of the
trim.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Untrimmed (%)
     - Code
     - Top headroom (%)
     - Bottom headroom (%)
     - IREF node (V)
   * - ss, 1.62 V, -40 C, passives low
     - -10.3
     - 26
     - 7.2
     - 54.4
     - 0.88
   * - ss, 1.62 V, 85 C, passives low
     - -5.1
     - 22
     - 12.3
     - 45.9
     - 0.84
   * - ff, 1.62 V, 85 C
     - -3.1
     - 20
     - 14.2
     - 43.0
     - 0.78
   * - ff, 1.98 V, -40 C, passives high
     - +22.2
     - 7
     - 32.0
     - 13.4
     - 0.86
   * - ff, 1.98 V, 85 C, passives high
     - +30.1
     - 4
     - 36.1
     - 6.6
     - 0.82
   * - sf, 1.62 V, -40 C
     - +6.2
     - 15
     - 21.7
     - 30.3
     - 0.83
   * - fs, 1.62 V, -40 C
     - +5.7
     - 15
     - 21.3
     - 31.2
     - 0.91

The extracted array's end-point INL (array_inl bench, worse trim end) is
given below. It was run again after the switch driver was resized (5.4), and
again with the fraction divider drawn, when the bias bench above gave the
same codes and headroom to the first decimal.

.. list-table::
   :header-rows: 1

   * - Crossing
     - INL (LSB)
   * - ss, 1.62 V, -40 C, passives low
     - 0.0030
   * - ss, 1.62 V, 85 C, passives low
     - 0.0023
   * - ff, 1.62 V, 85 C
     - 0.0030
   * - ff, 1.98 V, -40 C, passives high
     - 0.0079
   * - ff, 1.98 V, 85 C, passives high
     - 0.0075
   * - sf, 1.62 V, -40 C
     - 0.0055
   * - fs, 1.62 V, -40 C
     - 0.0045

The fraction divider's weights come from the model bench's characterisation
(extracted array, nominal devices), and the divider's gate-line follower from
the divider_buffer bench (schematic). The weights lie within 0.12 % of a unit
of 1/8, 1/4 and 1/2 at every crossing, the follower's phase margin is at
least 77.5 degrees, and its line settles within 1 mV by 419 ns after the
supply ramp starts. The model's INL estimate error with nominal devices lies
between 0.501 and 0.519 ADC LSB.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Largest weight error (% of a unit)
     - Block scale (%)
     - Phase margin (degrees)
     - Line start-up (ns)
   * - ss, 1.62 V, -40 C, passives low
     - 0.046
     - +0.13
     - 82.4
     - 412
   * - ss, 1.62 V, 85 C, passives low
     - 0.041
     - -0.03
     - 83.0
     - 419
   * - ff, 1.62 V, 85 C
     - 0.017
     - +0.04
     - 80.0
     - 385
   * - ff, 1.98 V, -40 C, passives high
     - 0.044
     - -0.06
     - 77.5
     - 383
   * - ff, 1.98 V, 85 C, passives high
     - 0.063
     - -0.10
     - 77.5
     - 382
   * - sf, 1.62 V, -40 C
     - 0.120
     - -0.21
     - 81.3
     - 406
   * - fs, 1.62 V, -40 C
     - 0.091
     - +0.23
     - 80.7
     - 394

7 Model and host
================

7.1 Slow operating points for the transistor ramp
-------------------------------------------------

The first agree deck stepped the thermometer count in a .dc sweep with the
real loads. Nearly every level fell back to gmin stepping, and the 65 levels
took 13,631 Newton iterations and 149 CPU seconds at tt_1v80_27C (extracted
array). A transient staircase that holds each level gives the same levels in
about a third of the time, so agree used it until it ran the whole circuit
(7.4). The characterisation keeps .dc sweeps, because with both outputs held
by sources they converge in about 36 iterations a point.

7.2 Unsettled levels in the comparison
--------------------------------------

With a 10 ns hold, a level still moved by up to 0.019 LSB in the last 3 ns
before it was read, and agree gave 0.029 LSB to 0.032 LSB over the corners,
mostly from settling (agree bench, ``signoff sim``, extracted array against
the model). The hold was raised to 25 ns, until agree ran the whole circuit
(7.4).

7.3 Fraction cells below their weights
--------------------------------------

The characterisation at tt_1v80_27C gives fraction currents of 0.1105, 0.2267
and 0.4733 of a unit in place of 1/8, 1/4 and 1/2 (extracted array). The
series source devices do not divide exactly, because the upper devices' sources
sit above ground and body effect lowers their current. The largest gap between
levels within a step is then 0.19 of a unit (0.76 ADC LSB) against 0.125. With
nominal devices every index point gives the same levels, nothing dithers them,
and the model's INL estimate error is 0.73 ADC LSB. A ramp of ideal weights
and the same full scale gives 0.51 ADC LSB in the same Python code. With
mismatch the index points dither the levels, and the 40 samples give 0.17 ADC
LSB to 0.43 ADC LSB (model bench, ``signoff sim``). The cells are kept as they
are, and the row model_inl_error_nominal holds the nominal figure under
1.0 ADC LSB.

The worst sample of the CI run of commit 31711c2 (0.439 ADC LSB, sample 33, model) shows where the
error comes from. The levels are uniform over the range to within 1 % in
bins of 13 codes, but codes 1 and 254 received only 0.66 and 0.50 of the mean
density, because near the ends of the ramp the index points barely dither the
levels and those codes fall on the widest fraction gap. The end-point fit
then spreads the two missing widths along the whole estimate as a tilt of
up to 0.4 ADC LSB, with the four-code ripple of the fraction gaps on top.
Fraction cells at their exact weights would remove both.

The fraction block is now a current divider (blocks/ramp_divider.spice):
eight exact unit sources feed 128 equal devices, and the three steering
pairs take 8, 4 and 2 of them (1.13 to 1.15). With nominal devices the
weights lie within 0.017 % of a unit of 1/8, 1/4 and 1/2 at tt_1v80_27C, and
the model's INL estimate error is 0.513 ADC LSB. Over the 40 samples the
weights' sigma is 0.23, 0.38 and 0.79 % of a unit, the block's scale sigma is
1.43 %, and the INL estimate error lies between 0.105 and 0.202 ADC LSB
(model bench, ``signoff sim``, schematic, run again after the dump follower
and the follower's tail got mult beside m, which moved the scale sigma from
1.42 % and nothing else at this precision). The CI figures, on the extracted
array, are in the README. The two worst samples have scale
errors of -3.99 % and -3.65 %, 2.8 and 2.6 sigma, and across the samples the
error follows the scale error (correlation 0.70), as the independent
calculation in the architecture's section 9 predicts (about 0.23 ADC
LSB at 4 %).

7.4 Agreement judged on operating points
----------------------------------------

The first agree bench forced a transistor staircase to the model's trim code,
drove it from ideal sources that held each level 25 ns from rest, and gave the
model's comparator no threshold error. It printed 0.0078 LSB, 0.0091 LSB and
0.0064 LSB at tt, ss and ff in the CI run of commit 31711c2, while the run
bench's sampled pass in the same CI run differed from the model by 0.087 LSB,
0.655 LSB and 0.083 LSB, and at ss the model's search delivered code 8
against the circuit's 9.

agree now runs the whole circuit through reset, the search and one pass at
index 17 and F = 2, with the run deck's host, solver settings and 40-minute
limit, and runs the model through the same controller with parameters
characterised at the same corner. The model keeps the circuit's delivered
code from the end of its own search (the +hold_trim argument of the model
testbench), and every sampled level is compared in LSB of the circuit's own
full scale. Both codes are printed with the margin (full scale less
1.031 V(REF)) and the decision at each strobe. The project's row
model_code_agreement counts a different code as a failure when, at the first
decision on which the two searches split, the circuit's margin lies further
from the comparator's characterised threshold error than its uncertainty
(7.8).

The bench gives the figures below (``signoff sim``, extracted array).

.. list-table::
   :header-rows: 1

   * - Corner
     - Circuit code
     - Model code
     - Largest error (LSB)
     - At count
     - Level 0 (LSB)
   * - tt_1v80_27C
     - 13
     - 13
     - 0.0111
     - 0
     - -0.0111
   * - ss_1v62_m40C
     - 9
     - 9
     - 0.0197
     - 2
     - -0.0007
   * - ff_1v98_85C
     - 20
     - 20
     - 0.0142
     - 54
     - -0.0027

The bench took 313 s, 322 s and 299 s of user time at tt, ss and ff in runs of
``signoff sim`` on a machine loaded to about 3 to 5 on 8 cores. At tt the
settle deck took 73 s, the comparator deck 29 s and the cell characterisation
21 s of it, and the circuit run the rest.

7.5 Reference current fed two ways
----------------------------------

With settling in the model (7.6), agree still read 0.061 LSB at count 2 at
tt_1v80_27C, and its error fell from +0.046 LSB at count 0 to -0.059 LSB at
count 64, because the model's full scale was 0.164 % below the circuit's. The
characterisation fed IREF with its 100 MOhm resistor to ground, which takes
about 8 nA from the 10 uA, while the whole-circuit decks tie it to VDD, which
adds about 10 nA. The characterisation now feeds IREF as the whole-circuit
decks do, and the full scales agree within 0.017 % at the three corners
(agree bench, ``signoff sim``, extracted array). The 0.061 LSB comes from
agree's decks run outside signoff on the bench's header and netlist. The
block benches array_inl, array_settle, bias and noise still tie the resistor
to ground, which stands in signoff/pending.

7.6 Sampled levels behind their static values
---------------------------------------------

The host samples each level 25 ns after the falling clock edge that makes its
step. At tt_1v80_27C the circuit's sampled levels lie 0.028 LSB to 0.030 LSB
below the same levels 26.5 ns later, when their steps have settled (agree's
circuit deck, extracted array). The model's outputs now follow each step of
its static levels after a delay, with a first-order fast mode and the slow
mode of 7.7. A transient of its own (the settle deck of benches/ramp_settle.py)
gives the fast mode. It holds the array, bias, loads, 1 pF host loads and the
comparator at the circuit's delivered code, with the stepping cell driven by
a ring unit from the clock generator, so that the ring's delay is included,
and the other cells by inverters from 100 ps edges. The step is taken at
mid-scale. The time constant comes from the residues 20 ns and 30 ns after
the falling clock edge and the delay from the residue at 25 ns, which the
model therefore gives exactly.

The table below gives the fitted modes (agree bench, ``signoff sim``,
extracted array).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode (ns)
     - Delay (ns)
     - Unit step left at sampling (LSB)
     - Slow mode (% of the step, ns)
     - Held, floating (ns)
   * - tt_1v80_27C
     - 6.59
     - 1.44
     - 0.028
     - 0.62, 19.7
     - 9.81, 6.59
   * - ss_1v62_m40C
     - 7.23
     - 2.11
     - 0.042
     - 0.62, 20.4
     - 12.04, 7.23
   * - ff_1v98_85C
     - 5.81
     - 1.22
     - 0.017
     - 0.79, 33.1
     - 5.81, 5.81

Without the comparator the unit step leaves 0.027 LSB in place of 0.028 LSB at
tt. On one circuit run at tt, the static model read 0.039 LSB (count 4), the
fast mode alone 0.020 LSB (count 0), and both modes 0.011 LSB (agree's decks
run outside signoff, extracted array). The largest remaining errors sit at
counts 2, 4 and 9 (0.008 LSB to 0.020 LSB at tt and ss), whose steps (cells
18, 20 and 25 in this pass) settle more slowly than the mid-scale step of the
characterisation, and at ff near count 54 (0.014 LSB), where the model lies
above the circuit.

7.7 Level 0 after the full-scale fall
-------------------------------------

The full-scale fall leaves a slow mode beside the fast one, and its size
depends on what the outputs did before. At ff_1v98_85C a fall from an all-on
level held for 300 ns leaves 0.102 LSB at the sampling of level 0, 75 ns
later, while the same fall in the sequence that ends a search (all on, 100 ns
off, 100 ns on, then off) leaves 0.054 LSB (settle deck run outside signoff,
extracted array). The model's modes are linear and do not give that
difference. Characterised from the long-held fall, the model's level 0 stood
0.047 LSB above the circuit's at ff and its search margins 1.5 mV to 3.1 mV
below the circuit's (agree bench, ``signoff sim``). The settle deck now makes
the fall in the search's own sequence, and the slow mode is fitted through its
residues 75 ns and 125 ns after the fall. Level 0 then agrees within 0.011
LSB, 0.001 LSB and 0.003 LSB at tt, ss and ff (agree bench, ``signoff sim``).
Every later pass of a full test starts from the top of the previous ramp,
whose fall leaves the larger tail.

7.8 Comparator threshold in the search sequence
-----------------------------------------------

The model's comparator had no threshold error, and at ss_1v62_m40C the
circuit's second decision (code 8, after code 16) decided 0 at a margin of
+6.8 mV, so the circuit landed on code 9 and the model on 8. agree now
characterises the comparator alone in the search's own sequence. Its outputs
are driven through the characterised load resistors and 1.15 pF from sources
that step as the ring does, and staircases of decisions 1 mV of full scale
apart, from -15 mV to +15 mV around 1.031 V(REF), run three ways: in a row,
and each after a decision at a full scale 15 % above or below the threshold.
The threshold error is taken as a line in the full scale of the decision
before, through the mean of the three staircases' thresholds, and the
uncertainty is the largest distance of a staircase's threshold from that line
plus its half-step. The model takes the line, and its first decision of a
search the value at the threshold.

At ss the three thresholds are 7.5 mV, 9.5 mV and 5.5 mV (agree bench,
``signoff sim``), so the second decision sees 9.6 mV after code 16 and the
model decides 0 there, as the circuit did. With a constant error of 7.5 mV it
had decided 1 at its margin of 7.9 mV (agree's decks run outside signoff on
the same circuit run). At tt and ff every staircase gives 0.5 mV. A run of the
comparator deck on a 0.5 ns step gave the same thresholds at ss. A 2 ns step
gave 7.5 mV with 2.5 mV of uncertainty at ss and 0.3 mV with 5.2 mV at ff, so
the deck runs on a 1 ns step.

7.9 Search levels loaded by the comparator
------------------------------------------

While the comparator is connected, its capacitors load the outputs. At
ss_1v62_m40C the circuit's all-off level before the second release still moved
by 10.8 mV in its last 20 ns, and with the pass's time constant the model's
margin at that strobe was 3.5 mV above the circuit's (agree bench, ``signoff
sim``). The settle deck therefore ends with two decisions with the comparator
connected: a rise read at its strobe, with the top plates floating, and a fall
read at its release, with them held. The model's fast mode takes these time
constants while cmp_enable is high, and never one below the pass's. The
margins then agree with the circuit's within 0.5 mV, 1.3 mV and 1.5 mV at tt,
ss and ff (agree bench, ``signoff sim``). At ff the held time constant equals
the pass's, and the model's margins stay 0.8 mV to 1.4 mV below the circuit's
at every strobe. The first strobe there follows a rise from a long-held
all-off level and reads 0.77 mV low, close to the 0.87 mV that the slow mode,
fitted on a fall, leaves of a rise at the strobe, so the slow mode probably
overstates the tail of a rise at ff.

7.10 Model bench without settling
---------------------------------

The model bench gives the model no settling and no comparator error. Every
level of a pass lags by the same share of its own step, which moves the whole
ramp and not its code density, and the settle and comparator decks would add
about 100 CPU seconds to each of its 41 runs, which take 31 s each. The bench
moves only through the characterisation's reference current (7.5). In a run of
``signoff sim`` at tt_1v80_27C the largest INL estimate error of the 40
samples is 0.429 ADC LSB (0.439 in the CI run of commit 31711c2), the nominal
0.756 ADC LSB (0.728), and the averaged-output spread 0.974 (0.974).

7.11 Settling characterised beside the circuit run
--------------------------------------------------

agree characterises the settling at the code that the circuit's search
delivers, so that deck waits for the whole-circuit run, and agree's whole
chain ended the spec check in CI (4.5). For the CI run of commit 045e47a,
agree ran the model's search with levels that settle at once, from the cell
and comparator characterisations made beside the circuit run, and
characterised the settling at the code that it delivered while the circuit
still ran, with a second characterisation had the circuit's code differed. In
``signoff sim`` at the three corners (extracted array with the other blocks'
schematics and the model) the first code was the circuit's (13, 8 and 20), model_agreement read 0.0133, 0.018 and 0.0147 LSB as before, and
agree took 110 s of wall time at tt_1v80_27C against 127 s (faster build,
4.5).

In CI it cost more than it saved. Two runs of the array's size side by side
in each of agree's three slots slowed each other down: agree took 16.8 and
19.9 CPU minutes a run at tt_1v80_27C in the CI runs of 045e47a and 17499e1,
over half of its 40 minutes in the second, against 11.2 in that of 0d02cf0,
which ran only the small cell and comparator characterisations beside the
circuit. The machine was slower in those runs too (4.5), so the share of
each cause was not known. agree is back to the structure of 0d02cf0: the
settling deck runs alone after the circuit run, at the circuit's code. In the
CI run of commit b5147d2, with that structure, agree still took 20.0 to 20.6
CPU minutes a run, so the machine's speed, not the settling beside the
circuit, made most of the difference.
