==========================
orogen-ramp design notes
==========================

Each design failure met while the blocks were built is kept here with its cause
and fix. Figures are from schematic simulations of the block's own bench, made
with ``signoff sim`` or plain ngspice while the block was built, at the corner
named. CI does not repeat them; its figures are in the README.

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

4 Whole circuit
===============

4.1 Time reversal in the co-simulation
--------------------------------------

With the controller at a 1 ps time precision, ngspice stepped back by a few
picoseconds after some clock edges, and the Icarus interface reported a time
reversal, which voids the run. The controller's precision is now 100 ps, so a
step back shorter than that is taken as the same instant.

4.2 Run time
------------

With a 0.2 ns step ceiling the whole-circuit run took over an hour of CPU. A
2 ns ceiling and the KLU solver bring it to about 20 CPU minutes, since every
clock edge still gets short steps from its breakpoints.

4.3 Inject bus lost in the co-simulation
----------------------------------------

The first whole-circuit pass never turned a unit on, because the d_cosim
interface to Icarus passes only 32 bits a port, and index 40 lay in the upper
half of the 64-bit inject bus. The benches now run the controller through a
wrapper that passes the bus in two 32-bit halves.
