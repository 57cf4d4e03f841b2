============
Design notes
============

nippy-tune has two second-order sections with the same pins, the low-pass
``nippy_tune`` and the high-pass ``nippy_tune_hp``. Each synthesizes its
inductor from two differential voltage current conveyors around grounded
resistors and a capacitor, and both use the leaf cells bias, dvcc and r0_bank.
The low-pass section is drawn whole, and every one of its rows runs on the
extraction of its core. The high-pass section simulates the drawn conveyor, bias
cell and R0 bank, and its own passives from their schematics.

Low-pass section
================

The ladder
----------

The 100 ohm source drives n1 (the in pin), a floating inductor (dpfic) joins n1
to out (n2), and C0 and the R0 bank load out. Conveyor 1 senses n1 - n2 across
R1 and puts its Z+ current into c2, where rc and C2 integrate it. Conveyor 2
senses c2 across R3, and its Z- bank draws the inductor current from n1 while
its Z+ bank delivers it to n2. Each bank copies N/2 times its X current, which
with R1 = R3 = R / sqrt 2 and C2 = 2 C0 gives::

   L = 4 R1 R3 C2 / N^2        f0 = N / (4 pi R C0)        Q = R0 N / (2 R)

The code ratio f0(N) / (N f0(1)) rests on mirror ratios, Q on R0 / R, and only
R C0 sets the cutoff. With R1 = R3 = 26.4 kOhm, C0 = 20.2 pF of gate beside the
2 pF load and C2 = 44.6 pF, the cutoff is 97.9 kHz at code 1 and 1449.0 kHz at
code 15 at tt (``make test`` at commit 9686201). R1 and R3 are equal so that
both X loops have the same gain, X pole and compensation (1.25 pF of MIM on each
gate line gn). No capacitor goes on X, whose current the banks would copy as a
phase lead.

Conveyor
--------

Each conveyor (dvcc) holds x - vcm = y1 - y2. Its input stage (dda) has two lvt
8/0.5 pairs, on y1 and y2 and on x and vcm, with split 30 uA tails and 6 kOhm of
degeneration, summed into one lvt 24/1 mirror load cascoded on vbcp. The lvt
pairs leave a tail 0.2 V at 0.85 V input at ss_cold with only 4 um2 of gate on
x. The degeneration keeps half the Gm over at least +-275 mV, enough for the c2
swing (Runs outside CI, Input stage transfer). The mirror cascodes keep the
systematic offset off the supply. The tails stay plain, since a cascode would
lift the input range above the signal's low end at ss_cold.

The X driver (class_ab) is a follower of two units, each an nfet 3/3 and an lvt
pfet 12/2.5 under the same cascodes as the summing units. The input stage drives
the NMOS gates on gn. The PMOS gates sit on gq, which a 12.8 pF MIM (about three
times their capacitance) couples from gn, and which an lvt 0.42/10
pseudo-resistor, about 40 MOhm with its gate on vbq, returns to gp. Above about
300 Hz both halves carry signal, and at DC the PMOS half stays at its bias (Runs
outside CI, Class-AB follower). A floating class-AB control would not fit under
1.62 V (Design review, F12). Because the pseudo-resistor takes about half a
millisecond to settle, an lvt 2/0.35 hold switch ties gq to gp while holdb is
low, in power-down and until 12 to 18 us after pd falls, when the ladder has
settled (Runs outside CI, Bias lines).

The summing network (csn) has a Z+ and a Z- bank of 15 units, grouped 1, 2, 4
and 8 for code0 to code3. A unit copies one of the two output-pair units, both
halves, so a bank carries half the X current per unit of code. The two-unit pair
doubles the loop's gm, which shortens its lag. Units are switched at their
cascode gates, which keeps the load on gn and gq the same at every code. The Z-
path, used by conveyor 2 alone, runs at a quarter of the current into x4 mirrors
(md and nd), because Z- acts only through the 100 ohm source and its gain error
costs little there.

Bias tree
---------

The 10 uA reference enters at ibias through a series switch. The NMOS legs are
cascoded by copies of a DDA input device with the gate on vcm, so the reference
drain follows the tails' drains and a tail carries 2.975 to 3.034 times ibias
(Runs outside CI, Bias lines). gp is a plain lvt 12/2.5 diode at 10 uA, vbq a
4/4 lvt diode from gp at 100 nA, and vbcn and vbcp set 0.3 V across each unit
under its cascode. Both carry 5 pF of MIM, because the units' cascodes couple
into them. The hold line hd is a 5 pF MIM held at vdd while pd is high and
discharged at 0.5 uA after pd falls, until holdb rises.

While pd is high the ibias switch opens, and vbtail, gp and the cascode lines go
to their off rails. The pdb line runs through dpfic into both conveyors and
takes gn, the mirror gate and md to vdd and nd to vss. Two lvt 4/0.35 park
switches tie out and c2 to vcm, and a wake therefore starts with no inductor
current. The inverters are L = 1 against leakage, and the section draws 0.098 uA
powered down at ff_hot (``make test`` at commit 9686201).

R0 bank and passives
--------------------

R0 is 15 units of 55.2 kOhm, grouped as the Z banks, which puts Q 4% above 0.707
because the conveyors and the source lower it. Each unit's switch is an lvt PMOS
10/0.35 at the vcm end, about 2% of the unit, since an NMOS gate would have only
0.62 V above vcm at 1.62 V.

C0 (667 um of 4 um gate) and C2 (1468 um) are nfet_01v8 gates in inversion
at vcm. In the combined models that signoff loads they move 0.6% over the
corners where a MIM moves 13%, so res_high_po alone spreads the code-1 cutoff,
from 82.0 kHz at ff_hot to 120.4 kHz at ss_cold_rclow (``make test`` at commit
9686201). The kit's discrete models also move the oxide, which puts the band at
about 79.5 to 123.9 kHz (Runs outside CI, Oxide corner). L = 4 keeps each
finger's channel below 0.2 degrees of phase at 2 MHz, by hand.

rc, a res_high_po strip of 2/0.65 in series with C2, leads by the conveyors' net
lag plus the source's term, which both scale with the code. It is centred
between ss_cold and ss_hot, and on the drawn section the code ratio reads
-3.18% at ss_cold and +3.62% at ss_hot (``signoff run`` of the
low-pass configuration at commit fff2e1c).

Layout
------

Each block is a short Magic script in layout/ that places the kit's device
generators and wires them by explicit segments, with the shared procedures in
layout/draw.tcl. ``make layout`` draws the leaves (dvcc, x_resistor,
gate_line_cap, bias, r0_bank, shunt_c0, integrator), then the core
``nippy_tune_core`` and the top ``nippy_tune`` with its LEF abstract, and stops
with the script's name if one of them fails.

The core stacks the two conveyors, conveyor 1 upside down under conveyor 2, so
that both face one channel with their input, bias and Z- pins. The channel holds
a strip of 19 metal3 tracks, one for each net that crosses it, and above it a
row with the R0 bank on the left and the bias cell on the right. A conveyor's
pin drops on metal4 from its own via to its track, and the code lines and pd come
down on metal5 from the top edge through conveyor 2, the row and the strip into
conveyor 1. The ladder's tracks (out, in, c2) sit between quiet ones (vcm, vdd,
vbcn, vbcp), so that no two of them run side by side. The supply spines of the
conveyors are joined across the channel and run to a vss strap along the bottom
edge and a vdd strap along the top.

The drawn conveyor leaves the ground under its 80 x 80 um class-AB MIM free of
devices, so C2 sits under conveyor 1's MIM, next to its Z+ output, and C0 under
conveyor 2's. Their gates carry the ladder's signals while the MIM's bottom
plate is the conveyor's gate line gn, so each cell keeps its gate on metal1 and
covers the array with a vss metal2 sheet (Gate capacitors under the MIMs fed the
gate lines). The bias cell likewise stacks its three 50 x 50 um MIMs over its
own devices. Each gate-line MIM sits beside its conveyor's right edge, where the
class-AB MIM brings gn up to metal4.

The X node leaves each conveyor on metal4 to the left edge, where the X resistor
stands beside the conveyor, and the X port lies 1 um from the sense port xs, so
the top's link is a via and a short piece of metal4. The X nodes carry 13.7 fF of
wiring beyond the conveyor's own and the X resistor's (model bench at tt), against
the 10 fF estimate that the schematics carried, and the X-loop benches open both
loops at the core's ports.

The top is the core with the two links and its pins labelled on the core's own
shapes at the edges: code0 to code3 and pd on metal5 at the top edge, in, out,
vcm and ibias on metal4 at the bottom edge, and vdd and vss as the two straps.
The macro measures 273.0 x 276.2 um, 75,399 um2 (``figures:
nippy_tune.area_um2`` of ``signoff run signoff/nippy_tune_macro.toml`` at
commit fff2e1c).

High-pass section
=================

``nippy_tune_hp`` is a series capacitor Cs from in to out, with a grounded
inductor (gic) and R0 from out to vcm::

   H(s) = s^2 L Ct / (s^2 L Ct + s L / R0 + 1)
   f0 = N / (4 pi R sqrt(C2 Ct / 2))        Q = R0 sqrt(Ct / L)

Ct is Cs with the load and the parasitics on out, and the passband gain is
Cs / Ct. f0 is the -3 dB point of out/src against the passband gain at five
times the code's nominal cutoff (N x 500 kHz).

Cs is eight 49.76 um MIM squares, about 40 pF by area. It must be a MIM, since a
gate cannot float at vcm, and the passband row sets its size (20 pF would cost
about 0.8 dB before parasitics, by hand). Its bottom plate is on the input side,
where the source drives the plate's estimated 0.6 pF to substrate.

The grounded inductor uses only the two Z+ banks, the precise path. Conveyor 1
senses vcm - out (Y1 on vcm, Y2 on out) into c2, and conveyor 2 senses c2 and
delivers N i(x2) / 2 into out. Both Z- banks are off with zn on vcm, so no bank
returns signal current through the vcm pin. With conveyor 1's Y inputs swapped
the element is a negative inductor. The X resistors and loops are the low-pass
section's.

R0 is two r0_bank cells side by side, 27.6 kOhm / N. With Ct nearly twice the
low-pass C0, R0 is halved and C2 made smaller to suit the larger Ct. The
hp_integrator has C2 as eight 69.4/4 fingers (about 16.9 pF by area) and rc as
res_high_po 2/3.95. In this ladder rc also acts as a conductance N^2 rc / (4 R1
R3) beside R0, which lowers Q at the high codes, and its length centres the code
ratio between ss_cold and ss_hot.

The high-pass cutoff follows 1/(R Ct) far more than the low-pass one. Ct is
mostly the MIM, f0 goes as 1/sqrt(Ct) and Q as sqrt(Ct), and near Q = 0.707 a
high-pass -3 dB point goes as 1/Q. The -3 dB point therefore goes as 1/(R0 Ct).
By hand, the passives alone spread the code-1 cutoff by about x1.775 against the
band's x1.773. We run a nominal Q near 0.8 at tt, where the -3 dB point moves
only as Q^-0.67 (High-pass cutoff at code 1, three attempts).

While pd is high the park switch holds out only weakly against Cs. There is no
series switch at Cs, which would add its resistance to the source's.

Tile fixture
============

Every bench places the section in the tile fixture, which feeds ibias from a
PMOS mirror on vdd so that a reference left flowing in power-down is counted.
vcm is 1.00 V behind 50 ohm, the largest source resistance the macro allows. It
matters, because R0 and the X resistors return their signal current through it
and the conveyors sense vcm (the high-pass conveyor 1 as a Y input). The vcm
window rows run the ac bench at 0.90 and 1.10 V. A bench that runs several
copies of a section gives each its own vcm source and 50 ohm. The code is the
voltage of one source, Vcode, from which four B-sources drive the code pins at
vdd or 0 V through 1 kOhm each, and a deck steps the code with ``alter vcode dc
= N``.

Model
=====

model/ holds each ladder as its nodal equations in s: ``model/ladder.py`` the
low-pass section (nodes n1, n2 and c2) and ``model/highpass.py`` the high-pass
section (in, out, c2 and vcm). Each conveyor is a Y gain and a Z gain, each with
a phase linear in frequency and fitted at 1.5 MHz, an X resistance, and the Z
pins' conductance and capacitance; a bank copies its X current by the weight of
each code bit, measured bit by bit (nominally 1, 2, 4 and 8). Both models
carry vcm as a node behind the fixture's 50 ohm, into which R0 and both X
currents return and which one conveyor of each section senses on a Y input. The
cutoff is the -3 dB point of the solved response, and a right-half-plane pole of
the determinant is reported as an unstable ladder. The command benches (``model/bench.py`` and
``model/bench_hp.py``) run block decks on transistors at the corner: the drawn
conveyor loaded as in the filter, the passives, and for the low-pass section the
Z noise. They build the parameter file from those runs, predict every code, and
compare f0 at code 15 with the transistor filter. The passives block measures
R0 against an ideal vcm of its own, since the model places the 50 ohm apart.

Design failures
===============

Figures come from ``signoff sim`` of the bench and corner named unless a note
names another run. The older notes ran the schematic unless they say otherwise.
The notes on the high-pass section and on the X-loop benches ran the extracted
conveyor, with the rest from schematics, before the high-pass cells were first
committed. Probe decks printed operating points and were not kept.

Input pairs in triode and units 5% low
--------------------------------------

With an nfet_01v8_lvt X driver gn sat near 0.72 V at slow and cold, and the
input device on the mirror's output side reached triode above about 1.1 V. An
nfet_01v8 driver puts gn near 0.9 V, keeps the pairs saturated up to 1.2 V and
matches better (3.4 against 5.5 mV um). The first units copied the X current
with a gain of 0.952 at tt, because the output pair drove X at a drain voltage
near 1.0 V while the units' drains sat near 0.35 V. With cascodes like the
units' on the pair the gain is 1.008.

Quasi-floating gate settled away from its bias
----------------------------------------------

With a minimum pfet_01v8 pseudo-resistor (gate on gp, Vsg = 0) and an lvt NMOS
hold switch, the switch's leakage beat the pseudo-resistor and gq settled 0.14 V
below gp at tt and 0.5 V below at ff_hot (probe deck). The output PMOS ran at 18
to 37 uA and the code ratio read 9 to 11%. A PMOS hold switch alone put gq 0.4 V
above gp at ss_cold. With the pseudo-resistor's gate on vbq and a PMOS switch,
gq sits within 0.4 mV of gp at all five corners and couples 0.74 to 0.82 of gn
above a few hundred hertz (probe deck).

Conveyor 1 phase margin
-----------------------

With R1 = 2 R3 conveyor 1 had twice conveyor 2's loop gain and read 43 degrees
at slow and cold. Its 32/2 mirror load put a pole near 110 MHz. The mirror went
to 24/1, and gn became a port so that a capacitor can sit on one gate line
(61 degrees with 1.9 pF on gn1 in the first cut). Later, with R3 = R / 2, the X
pole (R1 with about 80 fF) sat near 48 MHz at ss_cold, for 48 degrees at
code 15, and a resistor in series with the gate-line capacitor only raised the
unity gain (36 degrees). R1 = R3 = R / sqrt 2 keeps L and makes the loops alike.
The c2 swing grows by sqrt 2, which the 6 kOhm degeneration covers.

Phase margin lower at code 15
-----------------------------

Both loops lost 5 to 8 degrees from code 1 to code 15. Each unit's cascode
couples its source swing into its gate line, and at code 15 the switched lines
carried it into vbcn and vbcp, which also bias the output pair's cascodes. The
5 pF MIM on each line halves the loss. The rest follows the gate lines'
capacitance, which is lower with the units on, since an off unit's copy sits in
triode.

Code ratio spread over corners
------------------------------

Each X loop lags by f0 / f_u at the cutoff, while rc's lead is a ratio of
passives. In the first cut f0 rose by 1.5 and f_u fell by 0.7 from slow and cold
to fast and hot, and the code ratio ran from -3.6% to +6.6% until less
degeneration (10 to 3 kOhm), 30 uA tails and 8/0.5 input pairs took it to -3.0%
to +3.9%. With MIM for C0 and C2, f_u later halved from ss_cold to ss_hot while
the passives raised f0 by 1.7, and the code ratio spanned -0.4% to +7.3% (code 1
spread x1.88, 76.0 to 142.9 kHz). With gates for C0 and C2 only res_high_po
spreads the cutoff (x1.45), and the code ratio spanned -3.2% to +3.2% before rc
was recentred.

Lead that follows the lag
-------------------------

rc was tried as a triode MOSFET with its gate one replica Vgs from vcm. An NMOS
needs 1.66 V at ss_cold, above the supply. A PMOS puts its gate near 0.15 V at
ss_cold, where the replica's sink fell into triode and the lead grew when cold
instead of hot (code ratio -8.0% at ss_cold). A metal rc, for its 0.32%/K, does
no better, because the corners move metal by 15% and pair high resistance with
cold (148 ohm at ss_cold against 99 ohm at ss_hot). rc stayed a res_high_po.

Output offset, supply rejection and off-unit leakage
----------------------------------------------------

With the input at vcm the output read -35 mV at ff_hot and +10 mV at ss_cold,
and supply rejection was near -29 dB. The mirror's two devices saw different
Vds, which the stage's gain of about 20 made into 45 mV of offset per volt (a DC
run of the DDA alone). The mirror is now cascoded on vbcp. Input cascodes on
vbcn took the offset to 9 mV and the rejection to -36 to -40 dB at tt and
ss_cold, but slowed the loops to 10 MHz at ss_hot and put the code-1 cutoff at
69.6 kHz at ff_hot through devices in triode, so they were not kept (Runs
outside CI, Supply rejection).

The offset at ff_hot then still ran from +32 mV at code 1 to -21 mV at code 15,
as a + b (15 - N) / N, because each off unit's lvt PMOS cascode leaked about
75 nA into the output at Vsg = 0. With standard PMOS cascodes the offset stays
within -15.5 to +5.3 mV over codes and corners on the extracted conveyor (Runs
outside CI, Output offset).

Supply budget
-------------

An operating point at tt, code 15, input at vcm, on the schematic conveyor
(probe deck) gives these branches, 797 uA from vdd in all. The supply row, which
also counts ibias, reads 805 uA on the extracted conveyor (``make test`` at
commit 9686201).

=======================================================  ====
Branch                                                    uA
=======================================================  ====
Input stages, two conveyors, 117 each                     234
Output pairs' PMOS halves, 19 each                         39
Z+ banks, 15 units of 9.6 uA, two conveyors               289
Conveyor 2's Z- path (md 33, its x4 outputs 133, nd 39)   205
Bias cell and the rest                                     30
=======================================================  ====

Z- units copying both halves at full current would draw about 450 uA in that
path and take the total past 1 mA. The first Z- units, at 1/1, copied only 0.70
of the X current at slow and cold (0.82 to 0.97 at 1.5/1.5), which moved the
code-15 cutoff by a few tenths of a percent.

Power-down current
------------------

Power-down first pulled gn to vss. With the input pairs' gates at vcm the
output-side device conducted backwards into gn, 140 uA a conveyor and 296 uA in
all. gn and the mirror gate now go to vdd, and with the cascodes off nothing
flows. At fast, 85 C and 1.98 V the remaining 1.24 uA was mostly the twenty code
inverters at L = 0.15 um, about 50 nA each, and at L = 1 um it fell to 0.31 uA.

Cascoded gp leg upset the wake
------------------------------

The first cascode tree put the gp diode and vbcn's PMOS copy under cascodes on
vbcp, which sits at vdd in power-down and takes about 2 us to come down. Until
then gp fell to 0 V with gq held to it, and when the lines came back gq was left
about 150 mV below gp, where the hold switch is barely on. At ss_cold, code 1,
input 200 mV below vcm, the output was 10.6 mV off 40 us after pd fell and
8.8 mV off after 3 ms (make wake-char and the wake_tail run). With both legs
plain it reads 0.2 mV at 40 us (probe deck). Because the hold switch pulls gq up
only weakly at slow and cold, the bias lines must not move gp on the way up.

Hold switch released too early
------------------------------

At 1 uA the hold line released gq about 9 us after pd fell, while the ladder
still settled, and each gate kept a share of gn's last move. With the input
below vcm the output was 1.49 mV off 40 us after pd fell at ss_hot, code 5, and
0.40 mV at ss_cold (make wake-char). The hold current is now 0.5 uA, from a
0.42/2.1 copy of the reference, which releases the gates 12 to 18 us after pd
falls (Runs outside CI, Bias lines). The same case then reads 0.002 mV at ss_hot
and 0.08 mV at ss_cold, and every code reaches 0.1% of its step within 22.3 us
(Runs outside CI, Wake-up characterization).

Wake bench read a railed ladder as settled
------------------------------------------

The wake bench took its settled value from the run's last point. With
conveyor 2's Z outputs swapped back (the planted fault) the ladder runs to 0.23
to 0.57 V and stays there, which read as settled within 2 mV at tt and ff_hot.
The settled value is now the active operating point, and the fault reads 11 to
1324 mV at four of the five corners. At tt the operating point of the faulty
ladder is the railed state, so that corner alone does not see it.

High-pass sign fault passes the wake row
----------------------------------------

The planted fault that swaps the grounded inductor's Y inputs, a negative
inductor, does not fail the high-pass wake row. The output latches at about
1.21 V, which is also the operating point that the wake bench takes as settled.
The code ratio catches it (49.8% at tt in the high-pass ac bench), and the
fault's configuration entry names that row.

Q below 0.707 and the R0 switches
---------------------------------

The first cut showed Q = 0.685 at code 1 and 0.636 at code 15 at tt. Lowering C0
by 3.7% did not move the -3 dB point, because near Q = 0.707 the lower Q cancels
the higher natural frequency. The R0 unit went up instead, to 27.6 kOhm, and the
code-1 cutoff from 93.9 to 96.6 kHz. The unit's 12/0.35 switch measured 3.3% of
the unit at tt and 3.9% at slow and cold, above the 3% that the peaking budget
allows, and 2.0% and 2.3% at 20/0.35. Since the banks went to half weight the
unit is 55.2 kOhm and keeps that share with 10/0.35.

Cutoff at code 1, three attempts
--------------------------------

The band of 75 to 133 kHz was expected to be out of reach, because the MIM and
res_high_po alone span x1.815 between ff_hot and ss_cold_rclow. Each attempt ran
the ac bench at both corners (figures in kHz). The third met the band with about
8% in hand at each end.

===  ============================================  ======  =============
No.  Change                                        ff_hot  ss_cold_rclow
===  ============================================  ======  =============
1    class-AB conveyor, half-weight banks, C0 and  75.97   142.9
     C2 halved (MIM)
2    R1 = R3 = R / sqrt 2, equal compensation      75.46   142.0
3    C0 and C2 as nfet gates, centred at 98 kHz    81.21   120.9
     at tt
===  ============================================  ======  =============

Oxide-corner run read the resistors low
---------------------------------------

The kit's discrete models, which the oxide-corner run uses, give res_high_po
317.4 ohm per square at tt against 325 in the combined models that signoff
loads. That run's code-1 cutoff therefore reads 2.2% higher for the resistor
alone. The share of the oxide comes from a probe of one X resistor and one C0
gate in both libraries (Runs outside CI, Oxide corner).

High-pass cutoff at code 1, three attempts
------------------------------------------

Each attempt ran the high-pass ac bench at ff_hot and ss_cold_rclow (figures in
kHz, band 75 to 133 kHz).

===  ============================================  ======  =============
No.  Change                                        ff_hot  ss_cold_rclow
===  ============================================  ======  =============
1    Q of 0.707, R0 27.6 kOhm / N, C2 ten 73.4/4   76.09   133.83
     fingers (about 22 pF), Cs eight 48.4 um
     squares, rc 2/3
2    nominal Q about 0.80 at tt, C2 eight 68.2/4   76.78   133.28
     fingers (about 16.6 pF), Cs eight 49.3 um
     squares
3    centred 1.3% lower (C2 fingers 69.1, Cs       75.87   131.72
     49.65 um), rc 2/3.95
===  ============================================  ======  =============

The first read 99.71 kHz at tt, 82.14 at ss_cold and 127.06 at ss_hot, with at
most 0.11 dB of peaking and a code ratio of 1.1 to 3.8%. It missed at
ss_cold_rclow by 0.6%, with a spread of x1.759. Near Q = 0.85 the -3 dB point
moves with Q to the power -0.67 instead of -1, which cuts the MIM's share, so
the second raised Q. It peaked 0.215 dB at tt and 0.43 dB at ff_hot and ss_cold
and spread x1.736, but still missed by 0.2%, and its code ratio read -4.8% at
ss_hot and +1.7% at ss_cold. The third also lengthened rc, which lowers Q at the
high codes, and centred the code ratio at +3.2% at ss_cold and -3.0% at ss_hot.
It met the band.

With vcm at 1.10 V it then read 132.68 kHz at ss_cold_rclow, only 0.2% inside
the band, because the R0 switches (lvt PMOS at vcm) conduct better there and
lower Q. Centred 0.4% lower again (C2 fingers 69.4, Cs 49.76 um) the section
reads 75.55 kHz at ff_hot and 131.17 kHz at ss_cold_rclow with vcm at 1.00 V.

X-loop benches read 0.06 degrees once vcm had a source resistance
-----------------------------------------------------------------

The X-loop benches run four copies of the section (two loops, voltage and
current injection), which shared the fixture's vcm. Behind 50 ohm each copy's
injected current moved vcm for the others, the two injections no longer saw the
same circuit, and the margin read 0.06 to 0.6 degrees at tt (0.42 degrees at
ss_hot in the bench of the drawn conveyor). Each copy now has its own vcm source
and 50 ohm, and the high-pass section reads 60.7 degrees at ss_cold and the
low-pass 64.5 degrees at tt. The model's conveyor block, which runs five copies,
had the same coupling and gave a negative X resistance, and got the same fix.

High-pass model read 1% high at code 15
---------------------------------------

The high-pass model read 0.97% high at tt and 1.27% at ss_hot at code 15 until
it counted the 50 ohm vcm source. R0 and both X resistors return their current
through it and conveyor 1 senses vcm directly, and an ideal vcm moves the
transistor filter's code-15 cutoff from 1493 to 1514 kHz. The model now carries
vcm as a node with 50 ohm, and its passives block measures the R0 pair against
an ideal vcm. The error is then 0.02 to 0.36% at tt, ss_hot and ff_hot (model
bench).

Model read 0.9% high at code 15
-------------------------------

The first low-pass model bench put f0 at code 15 0.76 to 1.21% above the
transistors while code 1 agreed within 0.1%, the sign of a missed phase. The
conveyor block lacked the 10 fF wire estimate on x, whose current the banks copy
as a lead, and the capacitance of the R0 bank (0.22 pF at ss_cold) loaded out
unseen. With these two, the Y pins' capacitance and the wire estimates on n1, n2
and c2 in the model, the error at tt fell from 0.90 to 0.40% (model bench), and
it was at most 0.67% over the corners with an ideal vcm in the benches.

Low-pass model read 0.8% high once vcm had 50 ohm
-------------------------------------------------

When the benches came to feed vcm through 50 ohm, the low-pass model's error at
code 15 rose to 0.42 to 0.80% (worst at ss_hot; Runs outside CI, Model at every
code, at commit 62df544), because the model had no vcm node: R0 and both X
currents return through that 50 ohm, and conveyor 2 senses vcm on Y2. Its
passives block also measured R0 through the fixture's vcm, which put the 50 ohm
into the unit resistance as if it scaled with the code. The model now carries
vcm as a node with 50 ohm, as the high-pass model does, and the block measures
R0 against an ideal vcm. The error is then 0.20 to 0.58% over the five corners
(Runs outside CI, Model at every code).

Block decks that printed nothing
--------------------------------

``ac lin 2 1k 1.5meg`` gave ngspice one point, not two. Each frequency is now a
separate ``ac lin 1`` run. A string test in a control block (``if $band = low``)
was never true. The loop now counts and sets the band's name with ``set``. A
``save`` list ahead of a ``.noise`` run drops the noise vectors, so the filter
deck runs its noise first, from a source with an AC value. The model bench
treats any ngspice error line, a non-zero exit or a missing figure as a failed
run.

CI took 39 minutes
------------------

``.ci/run`` took 39 minutes on 8 cores at commit 6f9cd62, against 30 aimed at.
The benches that step the codes (ac, mismatch, X loop, model) spent most of
each step outside the AC sweep: at ss_cold one code took about 0.47 s to reset
the circuit after ``alterparam``, 0.62 s for the operating point (about 350
Newton iterations, of which the first 100 were a failed direct attempt before
gmin stepping) and 0.23 s for the sweep (a probe of one mismatch sample, timed
by ngspice's own ``rusage``, not kept). Halving the AC points saved about 5%.
The fixture now holds the code as the voltage of one source, Vcode, from which
four B-sources decode the bits, so that ``alter vcode dc = N`` changes the code
without a reset (``alterparam code`` with a reset, which the review of the
landed design asked for, still works, but costs the reset at every code), and
the AC decks set ``.option noopiter``, which goes straight to gmin stepping. One
mismatch sample went from 22.3 to 12.7 s with the same figures to about 1e-8.
KLU took it to 10.6 s, but from the previous code's operating point it failed to
find the next one in 23 of the 120 samples of the model's conveyor block with
mismatch at ss_cold and ss_cold_rclow (``make model-histogram`` at commit
9686201). All 23 converge with the Sparse solver (each deck rerun without the
option), so the decks keep Sparse. The noise deck sets Sparse itself, since KLU
gives wrong ``.noise`` results. ``.ci/run`` took 798 s on 8 cores at commit
9686201 with KLU set, and 748 s at ab5528a and 896 s at 4d8866a with Sparse, so
the solver's share is within the spread between runs. Against
``make test`` at commit 9d224db, the results table at ef2ef3b moved in the
high-pass X-loop margin alone, from 60.684 to 60.674 degrees at ss_cold, within
the operating point's tolerance, besides the low-pass model row, which the
model's vcm node changed (Low-pass model read 0.8% high once vcm had 50 ohm).

Gate capacitors under the MIMs fed the gate lines
-------------------------------------------------

The first drawing of C0 and C2 tied each cell's rows of gate fingers together
with metal2 risers over every finger, right under the conveyor's MIM, whose
bottom plate is that conveyor's gate line gn. In the core's extraction c2b
coupled 269 fF into gn1 and out 106 fF into gn2, which feeds the ladder's state
and output back into the X loops at every code. It read as a lead: the code
ratio fell by about 0.7% at every corner, to -4.03% at ss_cold, and the model,
which treats the wiring as loads to ground, read 1.58% high at code 15 at tt
(``signoff sim`` of the ac and model benches on the core's extraction; that
drawing was never committed). Before the coupling was found, rc
was narrowed to 2.3/0.65 (268 ohm) to centre the ratio again, which gave -3.21%
at ss_cold and +3.00% at ss_hot. The cells now keep their gates on metal1,
joined by metal1 trunks at the row ends, under a vss metal2 sheet over the whole
array. The coupling is 2 to 3 fF (a wrapper cell with a metal3 plate over each
leaf, extracted). The code ratio came back to -1.02% at tt and -3.18% at ss_cold,
on the core's extraction (``signoff sim`` of the ac bench on the tree that became
commit fff2e1c), against -1.31% and -3.34% from the schematics with their
estimates (``signoff sim`` of the ac bench at commit 7565323), so rc is 2/0.65 again, and the model
agrees within 0.03% at tt.
The sheet adds about 115 fF (C2) and 65 fF (C0) from gn to vss, which the
gate lines' 1.25 pF MIMs dwarf. The sheet fills about 99% of each cell's metal2,
which the kit's density rule m2.pd.1d would refuse in a finished tile. The
project runs no density check, since the macro is not a finished tile.

Via4 drawn at its cut size left metal5 open
-------------------------------------------

The first core drew each via4 as a 0.8 um square, the size of the cut. Magic's
via4 is the area that metal4 overlaps, and it places a 0.8 um cut only in an area
of 1.18 um, so the GDS held no via4 at all and LVS found the code lines, pd and
the Z+ risers open. ``via4`` in layout/draw.tcl now paints 1.18 um.

LEF pins stopped at the first contact
-------------------------------------

With point labels on the supply straps, ``lef write -hide`` gave vdd and vss as
the few um of strap between the label and the first via2, and put the rest of
each strap in OBS. The top now labels each strap over its whole length, so the
LEF pins are the straps.

Kit models stop at w = 100 um
-----------------------------

A gate capacitor written as one device of its total width (491 um a row) has no
model bin, and ngspice stops with "could not find a valid modelname". The C0 and
C2 schematics give each row's finger width with m set to its finger count. m is
on the kit's nfet, never on a subcircuit of the project.

X-loop margin rose on the drawn section
---------------------------------------

Of the rows that the drawn section moved against the results table at commit
7565323 (``make test`` at ef2ef3b), where everything but the conveyors came from
schematics with wire estimates, the X-loop margin moved most: 59.2 to 62.1 degrees at ss_cold, which
takes the margin in hand from 4.2 to 7.1 degrees. The gate lines gn carry more
than the schematics gave them, 0.51 pF of wiring on conveyor 1's and 0.22 pF on
conveyor 2's beyond the conveyor's own and the gate-line MIM's (model bench at
tt, from the core's extraction), most of it the vss sheets over C2 and C0 under
the conveyors' MIMs. With 1.25 pF of MIM and the output pair's gates already on
each line, that lowers each loop's unity gain at code 15 at ss_cold from 35.2 to
32.5 MHz (conveyor 1) and from 36.0 to 35.1 MHz (conveyor 2), and the margin
rises as the dominant pole moves down. The X nodes carry 13.7 fF of wiring
against the 10 fF estimate, which at the review's 0.27 degrees a fF costs about
1 degree of that. The slower loops
lag a little more at the cutoff, so the code ratio moved toward positive: -3.34%
to -3.18% at ss_cold and up to +3.62% at ss_hot, now the worst corner.

CI took 26 minutes on the drawn section
---------------------------------------

With every row on the section's extraction, ``make test`` took 1560 s on 8 cores
(``.ci/run`` at commit 13fda61), against under 25 minutes aimed at. The signoff
runs kept the cores busy (169 minutes of CPU in 26), so the time was the work:
each of the section's runs carries the core's 2,565 extracted capacitors, and the
transient benches stepped at 20 ns (tran), 1 ns (the high-pass tran) and 50 ns
(wake). Running the four configurations at once took 1877 s at commit 130b9c9,
so they run in turn again. The tran benches now step at 100 ns and 4 ns and the
wake benches at 100 ns, which read the same figures (the decks give the
comparisons) in a quarter (tran) and about three quarters (wake) of the time.
``make test`` then took 1278 s and ``.ci/run`` 21 min 24 s on 8 cores at commit
071c6c5.
