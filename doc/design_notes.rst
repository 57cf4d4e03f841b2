============
Design notes
============

These are the failures met while bringing nippy-tune up on transistors, each
with its cause and the fix that went in. Figures are from ``signoff sim`` on the
schematic at the corner named, unless a note names another run. Runs marked as
probe decks were scratch decks that printed operating points and were not kept.

Model, bias tree and datasheet
==============================

These notes come from the work that added the error model and its block runs,
the cascode bias tree, the wake-up characterization and the datasheet.

Model read 0.9% high at code 15
-------------------------------

The first model bench put f0 at code 15 0.76 to 1.21% above the transistors at
the five corners, while code 1 agreed within 0.1%. An error that grows with
frequency is a phase the model misses, and two were missing. The conveyor block
ran without the 10 fF wire estimate that cells/dpfic.spice puts on each x node,
whose current the banks copy as a lead, and the R0 bank's own capacitance
(0.22 pF at ss_cold) loaded out beside C0 unseen. The block now carries the x
wire estimate, and the model takes the bank's capacitance, the Y pins' input
capacitance and the wire estimates on n1, n2 and c2 as node capacitances. The
error at tt fell from 0.90 to 0.40% (``signoff sim signoff/nippy_tune.toml
model --corner tt``).

Cascoded gp leg upset the wake
------------------------------

The first cascode tree put the gp diode and the vbcn leg's PMOS copy under
cascodes on vbcp, as the Z units are, so that gp saw the copies' Vsd. The wake
characterization then showed the output at ss_cold, input 200 mV below vcm,
10.6 mV from its operating point 40 us after pd fell at code 1, and still
8.8 mV off after 3 ms (make wake-char and the wake_tail run). vbcp sits at vdd
in power-down and takes about 2 us to come down, and until it does both legs
carry no current: gp fell to 0 V and vbcn stayed at 0 V, so the NMOS half of
each X driver was cut off and gn ran up to 1.53 V. The hold switch had tied gq
to gp on the way down. When gp and gn came back, gq was left about 150 mV
below gp, where the PMOS hold switch (gate at vss, source at gp = 0.69 V) is
barely on and the pseudo-resistor needs tens of milliseconds at -40 C. The
quiescent current of conveyor 1's output stage was then far off, and the
output carried its copy error. Both legs are plain again, and at the same
case the output is 0.2 mV from its operating point at 40 us (probe deck, the
wake bench at code 1 and 0.8 V input, ss_cold). The PMOS hold switch's weak
pull-up of gq at slow and cold remains. It does no harm while gp does not move
during the hold, so the bias lines must never move gp on the way up.

Wake tail from an early release of the held gates
--------------------------------------------------

With the plain gp leg the wake characterization still showed a slow tail with
the input below vcm: 1.49 mV from its operating point 40 us after pd fell at
ss_hot (code 5) and 0.40 mV at ss_cold, falling with the pseudo-resistors' time
constant (0.26 mV after 1 ms at ss_hot, 0.30 mV after 3 ms at ss_cold, the
wake_tail run at code 4). The hold line released the quasi-floating gates
about 9 us after pd fell, while the ladder was still settling, so each gate
took a share of gn's last move and kept it. The hold current is now 0.5 uA,
which releases the gates 12 to 18 us after pd falls (bias-lines run), once the
ladder has settled. The same case then reads 0.002 mV at ss_hot and 0.08 mV at ss_cold,
and every code reaches 0.1% of its step within 21 us at ss_cold
(wake_char runs of a scratch copy at ss_hot and ss_cold).

Block decks that printed nothing
--------------------------------

``ac lin 2 1k 1.5meg`` gave ngspice one point, not two, so every figure read
at index 1 failed. Each frequency is now its own ``ac lin 1`` run. A string
test in a control block (``if $band = low``) was never true, so both passes
ran at 1.5 MHz. The loop now counts, and sets the band's name with ``set``. A
``.noise`` run needs an input source with an AC value, and a ``save`` list
ahead of it drops the noise vectors, so the filter deck runs its noise before
it saves anything. The model bench treats any ngspice error line, a non-zero
exit or a figure that was not printed as a failed run.

Moved from the cell files
-------------------------

The cell files now carry sizes and hazards only. The histories that lived there
are in the notes below: Output offset and supply rejection, Leakage of the off
units, Quasi-floating gate settled away from its bias, and Power-down leakage of
the code inverters.

Class-AB conveyor at five corners
=================================

These notes come from the rework that made the X driver class AB, moved the
corners from three to five and drew the conveyor.

Quasi-floating gate settled away from its bias
----------------------------------------------

The PMOS half of the X driver takes its signal from gn through the 12.8 pF
coupling capacitor, and its DC level from gp through a pseudo-resistor. With a
minimum pfet_01v8 as the pseudo-resistor (gate on gp, so Vsg = 0) and an lvt
NMOS hold switch, gq settled 0.14 V below gp at tt and 0.5 V below at ff_hot
(probe deck), because the switch's drain leakage was larger than the
pseudo-resistor's conduction. Each output PMOS then ran at 18 to 37 uA, and the
X loops fell to 12 MHz at the hot corners, which put the code ratio at 9 to 11%.
A PMOS hold switch turned the error round: gq sat 0.4 V above gp at ss_cold and
the PMOS half was off.

The pseudo-resistor's gate now sits on vbq, the gate of a 4/4 lvt diode that
the bias cell runs at 100 nA from gp. The 0.42/10 pseudo-resistor then conducts
about 1 nA worth, gq sits within 0.4 mV of gp at all five corners, and the
coupling stays at 0.74 to 0.82 of gn above a few hundred hertz. The hold switch
is a PMOS, on while holdb is low.

Hold switch released too early
------------------------------

The pseudo-resistor's time constant is near half a millisecond, so gq must be
held at gp until gp has settled after power-down. The hold line is released by
1 uA from the reference discharging a 5 pF MIM through a switch, a few
microseconds after pd falls, and the wake row reads 0.008 to 0.15 mV.

Conveyor 1 limited by its X pole
--------------------------------

With R1 = R and R3 = R/2, conveyor 1's X node (R1 with about 80 fF) put a pole
near 48 MHz at ss_cold, and its phase margin was 48 degrees at code 15 with
5 pF on gn1. A resistor in series with that capacitor, to cancel the pole with
a zero, only raised the loop's unity gain and took the margin to 36 degrees.
R1 and R3 are now equal at R / sqrt 2 (26.4 kOhm), which keeps R1 R3 C2 and
so L, gives both loops the same gain and X pole, and lets both take the same
1.25 pF on their gate lines. The c2 swing grows by sqrt 2, which the 6 kOhm
degeneration covers (half Gm over at least +-275 mV in the dda_transfer run).

Phase margin lower at code 15
-----------------------------

Both loops lost 5 to 8 degrees from code 1 to code 15. Every unit's cascode
couples its source swing into its gate line, and at code 15 the gate lines of
the units that were on carried that into vbcn and vbcp, which also bias the
output pair's cascodes. A 5 pF MIM on each line in the bias cell halves the
loss. What remains follows the gate lines' capacitance, which is lower with the
units on (an off unit's copy sits in triode with more gate capacitance).

Code ratio spread and the MIM capacitors
----------------------------------------

The X loops' lag at the code-15 cutoff is f0 / f_u for each loop. From ss_cold
to ss_hot f_u falls to about half (temperature and the passives) while the MIM
corners and the resistors raise f0 by 1.7, so the lag tripled while rc's lead,
a ratio of passives, stood still. With MIM for C0 and C2 the code ratio spanned
-0.4% to +7.3%. The cutoff's own spread was x1.88 at code 1 (76.0 to 142.9 kHz
at ff_hot and ss_cold_rclow) against the band's x1.773.

C0 and C2 are now nfet_01v8 gates in inversion, biased at vcm. In the kit's
models their capacitance moves 0.6% over the five corners where the MIM moves
13%, and about 1% over the output swing. Only res_high_po then spreads the
cutoff, x1.45, and the code-1 cutoff reads 81.2 to 120.9 kHz. The lag spread
shrinks with it, and the code ratio spans -3.2% to +3.2% before rc was
recentred. Note that the kit's corners may not carry the whole oxide-thickness
tolerance of a gate capacitor. L = 4 um keeps each finger's channel resistance
below 0.2 degrees of phase at 2 MHz.

Lead that follows the lag
-------------------------

rc was tried as a triode MOSFET whose gate sat one replica Vgs from vcm, so that
its conductance followed a device gm. An NMOS needs vcm plus an lvt Vgs, 1.66 V
at ss_cold, which a 1.62 V supply cannot give. A PMOS puts its gate near 0.15 V
at ss_cold, where the replica's current sink fell into triode, and the phase lead grew
when cold instead of hot: the code ratio read -8.0% at ss_cold. rc stayed a
res_high_po. A metal rc, for its 0.32%/K, does no better, because the corners
move metal by 15% too and pair high resistance with cold: 148 ohm at ss_cold
against 99 ohm at ss_hot for the same strip.

Output offset and supply rejection
----------------------------------

With the input at vcm the output read -35 mV at ff_hot and +10 mV at ss_cold,
and supply rejection was near -29 dB. Both came from the input stage. The
mirror load's diode sits at vdd less its Vsg while the output sits at the X
driver's gate level, so the output device saw a different Vds, and the DDA's
gain of about 20 turned that into 45 mV of offset per volt of mismatch (a DC run
of the DDA alone with its output held at 0.6 to 1.2 V). The mirror is now
cascoded on vbcp, with both mirror devices at 0.3 V. Cascoding the input pairs
too, on vbcn, took the offset to 9 mV and the rejection to -36 to -40 dB at tt
and ss_cold, but vbcn leaves too little room: at ss_hot the input devices
reached triode and the loops fell to 10 MHz, and at ff_hot the output-side
cascode reached triode and the code-1 cutoff fell to 69.6 kHz. Only the mirror
cascode was kept. The rejection figures are in Runs outside CI.

Leakage of the off units
------------------------

After the mirror cascode the offset at ff_hot still ran from +32 mV at code 1
to -21 mV at code 15, as a + b (15 - N) / N. The PMOS cascode of each off unit
was an lvt device at Vsg = 0 and leaked about 75 nA into the output at fast and
hot. Every PMOS cascode is now a standard pfet_01v8, and the offset stays within
-15.5 to +4.9 mV over codes and corners on the extracted conveyor (Runs outside
CI).

Wake bench read a railed ladder as settled
------------------------------------------

The wake bench took its settled value from the last point of the run. With
conveyor 2's Z outputs swapped back (the planted fault) the ladder runs to
0.23 to 0.57 V and stays there, which read as settled within 2 mV at tt and
ff_hot. The settled value is now the active operating point, and the fault
reads 11 to 1324 mV at four of the five corners. At tt the faulty ladder's own
operating point is the railed state, so that corner alone does not see it.

Cutoff at code 1, three attempts
--------------------------------

The code-1 band of 75 to 133 kHz was expected to be out of reach, because the
MIM and res_high_po alone span x1.815 between ff_hot and ss_cold_rclow. Three
attempts were run, each on the schematic with the ac bench at both corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ff_hot (kHz)
     - ss_cold_rclow (kHz)
   * - 1
     - class-AB conveyor, half-weight banks, C0 and C2 halved (MIM)
     - 75.97
     - 142.9
   * - 2
     - R1 = R3 = R / sqrt 2, equal compensation
     - 75.46
     - 142.0
   * - 3
     - C0 and C2 as nfet gates, centred at 98 kHz at tt
     - 81.21
     - 120.9

The third meets the band with about 8% in hand at each end, so the row is met
and not out of reach.

Supply budget
-------------

The branches below were measured at tt, code 15, input at vcm, from the drain
currents of an operating point on the schematic conveyor (probe deck). They add
up to 797 uA from vdd, and the supply row, which also counts the 10 uA of the
ibias pin, reads 798 uA on the extracted conveyor.

.. list-table::
   :header-rows: 1

   * - Branch
     - uA
   * - Input stages, two conveyors, 117 each
     - 234
   * - Output pairs' PMOS halves, 19 each
     - 39
   * - Z+ banks, 15 units of 9.6 uA, two conveyors
     - 289
   * - Conveyor 2's Z- path: NMOS copies into md (33), its x4 outputs (133),
       PMOS copies into nd (39)
     - 205
   * - Bias cell and the rest
     - 30
   * - Total from vdd
     - 797

Every Z- unit copying both halves at full current would have drawn about 450 uA
in that path, which would have taken the total past 1 mA.

First cut
=========

X driver is class A
-------------------

This note is history: the class-AB follower above replaced the class-A driver.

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
