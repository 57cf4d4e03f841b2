Design notes
============

These are the failures met while bringing the first cut of nippy-tune up on
transistors, each with its cause and the fix that went in. Figures are from
``signoff sim`` on the schematic, at the corner named.

X driver is class A
-------------------

A Monticelli class-AB control needs two floating transistors between the
output gates, and the PMOS one is biased from a stack of two PMOS source-gate
voltages below vdd. With pfet_01v8_lvt that stack is 1.7 V at slow and -40 C,
against a 1.62 V supply, so it does not fit. A quasi-floating-gate control
would fit, but it puts the PMOS copies into the signal path, and PMOS units
that match to 1.2% load the gate line with about 3.5 pF, which would cut the X
loops' bandwidth by more than half. We therefore drive only the NMOS half
(standard nfet_01v8, 3/3) from the input stage and keep the PMOS half as a
fixed 10 uA source on the gp bias line. The X node can then source at most
10 uA. By hand, the largest X current in any bench is 7.6 uA (conveyor 2 in the
wake test, 200 mV across 26.4 kOhm copied back through R3). The class-AB follower of the specification stays on the pending list.

Input pairs in triode with an lvt X driver
------------------------------------------

With nfet_01v8_lvt as the X driver, gn sits at about 0.72 V at slow and cold,
and the input transistor on the output side of the mirror reaches triode once
its gate passes about 1.1 V. The driver and the units were changed to
nfet_01v8, which puts gn near 0.9 V, keeps the pairs saturated up to 1.2 V
and matches better (3.4 against 5.5 mV um).

Units ran 5% low
----------------

The first summing network copied the X current with a gain of 0.952 at
typical. The output pair drove X directly, at a drain voltage near 1.0 V,
while the units' drains sat at their cascodes' sources near 0.35 V. The output
pair now has the units' own cascodes, and the gain is 1.008.

Code 15 cutoff 7% low
---------------------

With rc at 363 ohm the synthesized inductor led by 10.2 degrees at 1.45 MHz,
and the code-15 cutoff came out 6.7% below 15 times the code-1 cutoff. The
conveyors' net lag was only about 6 degrees, because the summing network's own
lead of about 1 degree a conveyor offsets part of the loop lag. rc went to
191 ohm and then, after the loops were made faster, to 144 ohm.

Code ratio spread over corners
------------------------------

The lag of each X loop at the cutoff is f0 / f_u. Going from slow and cold
to fast and hot, f0 rises by 1.5 and f_u falls by 0.7, while the phase lead of rc is
a ratio of passives and stays fixed. With X loops of 28 and 14 MHz at typical,
the ratio error went from -3.6% (slow, cold) to +6.6% (fast, hot). The
degeneration went from 10 to 5 and then 3 kOhm, the tails from 20 to 30 uA and
the input pairs from 16/1 to 8/0.5, and the compensation moved from every X
driver to conveyor 1 alone. Conveyor 2, whose loop has half the gain, now
reaches 31 MHz at typical and 23 MHz at fast and hot, and the ratio error
spans -3.0% to +3.9%. The rest of the spread is the loops' own speed against
the passives, which a bias current that tracked the resistors would remove.

X-loop margin read 11 degrees high
----------------------------------

The first X-loop bench took the current-injection ratio Ti with the wrong
sign. The error vanishes when the sense side draws no current, but the input
stage's gate on x does draw some at 40 MHz, and the bench read 64 degrees at
slow and cold where the loop had 53. The known-answer test of the bench, a
loop with 1 kOhm on its sense side, showed it. The margin was also wrapped
into 0 to 360 degrees, so an unstable loop would have read as the stable one.
Both are fixed in the bench.

Conveyor 1 phase margin
-----------------------

Speeding the loops took conveyor 1 (with R1 = 2 R3, twice conveyor 2's loop
gain) to 43 degrees at slow and cold, as the first bench read it. Two causes were found: the 32/2 mirror
load of the input stage put a pole at about 110 MHz, and conveyor 1 had no
more compensation than conveyor 2. The mirror went to 24/1, and the driver's
gate line gn became a port of the conveyor so that a capacitor sits on
conveyor 1's gn only. After the bench fix above and the 3 kOhm degeneration,
that capacitor is 1.9 pF and the margin is 61 degrees at slow and cold.

Power-down drew 296 uA
----------------------

Power-down first pulled gn to vss. The input pairs' gates stay at vcm, so the
output-side transistor conducted backwards from its source into the clamped
gn, fed by the mirror through the degeneration resistor: 140 uA a conveyor.
In power-down gn is now pulled to vdd and the mirror gate to vdd. With the
cascodes off, the driver and the units carry nothing even with gn high.

Power-down leakage of the code inverters
----------------------------------------

At fast, 85 C and 1.98 V the remaining 1.24 uA was mostly the twenty static
code inverters, sized at L = 0.15 um, each leaking about 50 nA. They are now
sized at L = 1 um, and the power-down current is 0.31 uA.

Q below 0.707
-------------

At typical, code 1 showed Q = 0.685 and code 15 Q = 0.636, from the -90 degree
frequency and the gain there. Lowering C0 by 3.7% to raise the cutoff did not
move the -3 dB point at all, because near Q = 0.707 the lower Q cancels the
higher natural frequency. The R0 unit went up instead, to 27.6 kOhm with the
wider switches below, and the code-1 cutoff went from 93.9 to 96.6 kHz at
typical.

R0 switches
-----------

The 12/0.35 switch of each R0 unit measured 3.3% of its unit at typical and
3.9% at slow and cold, above the 3% that the peaking budget allows. It is now
20/0.35: 2.0% and 2.3%. The lower R0 took the code-1 cutoff to 95.4 kHz,
which the unit's 1.3% increase restored.

Z- gain at slow and cold
------------------------

The Z- units keep Mn's W/L at a fraction of its area, and at 1/1 they copied
only 0.70 of the X current at slow and cold. At 1.5/1.5 they copy 0.82 to 0.97.
Z- acts only through the 100 ohm source, so this moves the code-15 cutoff by
a few tenths of a percent.
