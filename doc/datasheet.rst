=====================
nippy-tune datasheet
=====================

nippy-tune is a hard macro for SKY130 with two second-order filter sections
for the filter tiles of a field-programmable analog array: a Butterworth
low-pass section (``nippy_tune``) and its matching high-pass section
(``nippy_tune_hp``), with the same pins. Under a 4-bit code the cutoff steps
from about 97 kHz at code 1 to 1.44 MHz (low-pass) or 1.49 MHz (high-pass) at
code 15 at tt, in steps of one code's cutoff. Nothing is trimmed.

Both sections synthesize their inductor from two differential voltage current
conveyors around grounded resistors and a capacitor. Each conveyor copies half
its X current to its outputs per unit of code, which gives an inductance
L = 4 R1 R3 C2 / N^2, so the ratio of cutoff to code rests on current mirror
ratios and Q on resistor and capacitor ratios. In the low-pass section the
inductor floats between the input and the output, and with R1 = R3 = R / sqrt 2
and C2 = 2 C0 the cutoff is f0 = N / (4 pi R C0) and Q = R0 N / (2 R). C0 and C2
are nfet gates, so its cutoff spreads with the resistors (res_high_po) alone. In
the high-pass section the inductor is grounded at vcm, a series MIM Cs feeds
the output, and H(s) = s^2 L Cs / (s^2 L Ct + s L / R0 + 1) with Ct the whole
capacitance on out. Its cutoff follows the MIM too. The termination R0 of each
section is a bank of unit resistors switched by the same code, so it scales as
1/N and Q holds at every code. The design is described in the README and in
doc/design_notes.rst.

Every figure below is untrimmed, with a 100 ohm source, a 2 pF load, the input
biased at vcm and vcm fed through 50 ohm, and says where it comes from: the
model, or the transistors. The specification table comes from ``make test`` at
commit 071c6c5, where every low-pass row runs on the flat extraction of the drawn
section (capacitance only) and every high-pass row on the extracted conveyor,
bias cell and R0 banks with the section's own passives from their schematics.
The code tables come from ``make test`` at commit 9d224db, and the other tables
and plots from the runs kept outside CI, made with the make target named beside
each. Those runs date from before the low-pass section was drawn whole, when
every conveyor was the drawn conveyor's extracted netlist and the bias cell,
the R0 banks and the passives came from their schematics with wire estimates.
Runs outside CI (doc/outside_ci.rst) describes each run with its commit.
The five corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - low

Pins
====

Both sections have the same pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - in
     - input
     - filter input, through at most 100 ohm. The low-pass section passes DC,
       so the input must be biased at vcm. The high-pass section is AC-coupled
       through Cs, and its input's DC level does not reach the output.
   * - out
     - output
     - filter output, parked at vcm while pd is high
   * - vcm
     - input
     - common-mode reference, driven by the tile (it also biases the bias
       cell's cascodes and takes the park switches' and R0's current)
   * - ibias
     - input
     - 10 uA reference current, sunk by the macro from a PMOS mirror on vdd;
       opened while pd is high
   * - pd
     - input
     - power-down, active high: bias off, ibias open, out and the integrator
       node parked at vcm. Driven rail to rail by logic on the macro's own
       vdd. Held high while vdd ramps and released once vdd is steady, since
       the wake-up figures run from pd falling.
   * - code0 to code3
     - input
     - cutoff code N, code0 the LSB, driven rail to rail by logic on the
       macro's own vdd. Code 0 is valid only while pd is high.

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - vcm
     - 0.90
     - 1.00
     - 1.10
     - V
   * - Source resistance of vcm, to 2 MHz
     -
     -
     - 50
     - ohm
   * - ibias
     -
     - 10
     -
     - uA
   * - Source resistance at in
     -
     - 100
     - 100
     - ohm
   * - Load at out, capacitive only
     - 2
     - 2
     - 2
     - pF
   * - code and pd, driven rail to rail by logic on the macro's own vdd
     -
     - 0 or vdd
     -
     - V

Every row of the specification is held at vcm = 1.00 V, and the code-1 band,
code ratio and peaking also at 0.90 and 1.10 V (Common-mode window below). The
benches feed vcm from 50 ohm, the most the tile's vcm buffer may present,
because R0 and the X resistors return their signal current there and the
high-pass section's conveyor 1 senses vcm directly. The output must see no
resistive load, since R0 sets Q. The load is part of C0 and Ct, so a smaller
load raises the cutoff, and without it the high-pass code-1 cutoff leaves the
specification's band at ss_cold_rclow. The pins run of Runs outside CI gives
what the tile must provide at these pins:

.. include:: tables/pins_currents.rst

The vcm pin carries a few microamperes of DC either way (-4.1 to +7.5 uA) and
up to 52 uA peak at 1.5 MHz with a 300 mVpp input at code 15, mostly R0's
current. The low-pass input pin draws 6 to 43 uA of DC, conveyor 2's Z- bank
balance, which the driving stage must sink at vcm. The high-pass input draws
none.

.. include:: tables/pins_ibias.rst

The ibias pin sits at 0.65 to 1.16 V, so the tile's current source must hold
10 uA with 0.46 V across it at 1.62 V, slow and cold. The tile's PMOS mirror of
the benches gives 9.78 uA there.

.. include:: tables/pins_thresholds.rst

The table gives only the input inverters' switching points. With the code pins
high at 0.7 vdd the low-pass section fails at ff_hot, and with them low at
0.3 vdd the powered-down current exceeds 2 uA at ff_hot. The output resistance
of each section, with the input source at AC ground:

.. include:: tables/pins_zout.rst

Code tables
===========

f0 is the -3 dB frequency at tt from each section's ac bench (``make test`` at
commit 9d224db). For the low-pass section it is taken against the gain at
1 kHz, and for the high-pass section against the passband gain at N x 500 kHz.
R0 is each section's termination, nominal.

.. list-table::
   :header-rows: 1

   * - Code
     - Low-pass f0 (kHz)
     - Low-pass R0 (kOhm)
     - High-pass f0 (kHz)
     - High-pass R0 (kOhm)
   * - 1
     - 97.9
     - 55.2
     - 98.0
     - 27.60
   * - 2
     - 195.6
     - 27.6
     - 196.1
     - 13.80
   * - 3
     - 293.2
     - 18.4
     - 294.2
     - 9.20
   * - 4
     - 390.5
     - 13.8
     - 392.6
     - 6.90
   * - 5
     - 487.7
     - 11.0
     - 490.9
     - 5.52
   * - 6
     - 584.7
     - 9.2
     - 589.5
     - 4.60
   * - 7
     - 681.6
     - 7.9
     - 688.9
     - 3.94
   * - 8
     - 778.3
     - 6.9
     - 788.1
     - 3.45
   * - 9
     - 874.5
     - 6.1
     - 887.4
     - 3.07
   * - 10
     - 970.8
     - 5.5
     - 987.3
     - 2.76
   * - 11
     - 1066.9
     - 5.0
     - 1087.7
     - 2.51
   * - 12
     - 1162.7
     - 4.6
     - 1188.2
     - 2.30
   * - 13
     - 1258.3
     - 4.2
     - 1289.1
     - 2.12
   * - 14
     - 1354.1
     - 3.9
     - 1391.5
     - 1.97
   * - 15
     - 1449.0
     - 3.7
     - 1493.0
     - 1.84

Changing the code
=================

To change the code, assert pd, write the new code and release pd. The output is
parked at vcm while pd is high, and after pd falls it settles as the wake-up
sections show. The code pins have no timing requirement of their own beyond
this sequence: the code must be steady before pd falls, and the wake-up time
runs from pd falling. The code0 run in Runs outside CI simulates this sequence
from code 0 to code 1 in the low-pass section. A code change with pd low was not
simulated. With code 0 and pd low nothing holds the output or the integrator
node, which drift to levels that depend on the corner while the macro still
draws supply current, so code 0 is valid only while pd is high.

Specification
=============

Every row of the specification, from ``make test`` (``signoff run`` of
``signoff/nippy_tune.toml`` and ``signoff/nippy_tune_hp.toml``). Each worst
figure is over the five corners, and the mismatch rows run 40 fixed-seed
samples at ss_cold and at ss_cold_rclow. Source "extracted section" means
transistors on the flat extraction of the drawn low-pass section. The last
three rows of each section are the project's own common-mode window rows.

.. include:: tables/results_table.rst

Both sections miss the code ratio's 2% stretch row, and the low-pass section
misses the noise stretch row (60 uVrms). The drawn conveyor's own
configuration, ``signoff run signoff/dvcc.toml``, checks zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match and an X-loop phase
margin of at least 55 degrees for one conveyor loaded as in the low-pass
filter. The low-pass macro's own configuration, ``signoff run
signoff/nippy_tune_macro.toml``, checks the same for the whole top, with its
LEF, and holds the code ratio on the top's extraction at the five corners.

Common-mode window
==================

C0 and C2 are gate capacitors, whose capacitance rides on Vgs - Vth, and the R0
switches are PMOS devices at vcm, so the cutoff follows vcm. With vcm at 0.90
and 1.10 V the code-1 cutoff stays within 80.8 to 124.3 kHz (low-pass) and
75.5 to 132.2 kHz (high-pass), the code ratio within 3.45% and 3.21%, and the
peaking within 0.11 and 0.53 dB over the five corners (the last three rows of
each section above). The vcm window is therefore 0.90 to 1.10 V. The
high-pass section's code-1 band has 0.6% in hand at each end of it.

Cutoff band and the oxide corner
================================

The specification tables come from the kit's combined models, which hold the
gate oxide thickness fixed over the process corners. ``make -j7
oxide-corner`` runs each section's ac bench on the kit's discrete models, whose
oxide moves with the process corner, at the five corners and at sf and fs under
ss_hot's conditions:

.. include:: tables/oxide_corner.rst

On the discrete models the low-pass code-1 cutoff spans 83.1 kHz (ff_hot) to
121.8 kHz (ss_cold_rclow), and the high-pass one 77.9 kHz (ff_hot) to 128.5 kHz
(ss_cold_rclow), both within the specification's 75 to 133 kHz. Part of the
shift against the combined models is the resistors and not the oxide: the
discrete library's res_high_po reads 2.3% below the combined one at tt. With
the combined resistors and the oxide alone, the low-pass band is about 79.5 to
123.9 kHz (Runs outside CI, Oxide corner). The high-pass section feels the
oxide only through C2 inside L, so its band moves less. The worst code ratio on
the discrete models is 4.84% (low-pass) and 4.28% (high-pass), both at fs_hot.

Low-pass section
================

Frequency response
------------------

The response for every code at tt (``make outside-ci``, the response run):

.. image:: response.png

The cutoff's error against N times the code-1 cutoff (the code ratio), and
against N times 98 kHz, at the five corners, from the ac bench of ``signoff
run`` of the low-pass configuration at commit fff2e1c, on the drawn section's
extraction:

.. image:: f0_error.png

The code ratio is at most 3.62% (ss_hot). The absolute cutoff follows
the res_high_po resistors: at code 1 it spans 81.0 kHz (ff_hot) to 119.0 kHz
(ss_cold_rclow). The response run, made before the section was drawn whole,
gives the rest of this paragraph. The gain at ten times f0, against the gain at 1 kHz, is
-41.2 dB at code 1, -40.7 dB at code 4 and -36.8 dB at code 15 at tt. At
code 15 the passband gain is about 0.2 dB below code 1's, because the 100 ohm
source divides with R0 (3.7 kOhm at code 15). Far above the cutoff the
response has a notch, near 5 MHz at code 1, and comes back to about -70 dB at
30 MHz.

.. include:: tables/response.rst


Step response
-------------

A 100 mV input step at codes 1, 4 and 15 (``make outside-ci``, the step run):

.. image:: step.png

.. include:: tables/step.rst

The overshoot is 4 to 6% and the output settles to 1% within 12.2 us at code
1, 3.0 us at code 4 and 0.8 us at code 15.


Power-down and wake-up
----------------------

While pd is high the bias is off, ibias is open, and out and the integrator
node are held at vcm. The supply current powered down is in the specification
table. After pd falls, the bias lines settle within a few microseconds, the
quasi-floating gates are held at their bias for 12 to 18 us, and the ladder
settles from the parked state. The wake-up was run at every code, with the input
200 mV above and below vcm, at the five corners (``make -j5 wake-char``):

.. image:: wake_up.png

.. include:: tables/wake_char.rst

Every code settles to within 2 mV of its final value within 14.6 us of pd
falling, and to within 0.1% of its step within 22.3 us, at every corner and
both input levels. The error from 40 us on is at most 0.10 mV. The output parks
at vcm within 0.4 us of pd rising. A residue under 0.1 mV then decays with the
pseudo-resistors' time constant, which is milliseconds at -40 C (the wake_tail
run in Runs outside CI).

In either section pd must be held high while vdd ramps and released once vdd is
steady, because the wake-up figures run from pd falling. With pd low through
the ramp, the output is not within 2 mV of its settled value 40 us after the
ramp at ss_cold.


DC input range and output offset
--------------------------------

The filter passes DC, with a gain of 0.992 to 0.999 from the input pin at vcm
(code 4). The input range is where that gain stays within 1% of its value at
vcm (``make outside-ci``, the dc_range run). The follower is class A at DC, so
the range above vcm is the narrower one at four of the five corners, down to
151 mV at ss_hot. Below vcm it is at least 227 mV (ss_cold).

.. include:: tables/dc_range.rst

Output offset, output less vcm with the input at vcm, in mV (``make
outside-ci``, the offset run):

.. include:: tables/offset.rst


Supply rejection
----------------

Gain from vdd to out in dB, with the ripple also on ibias and on the high code
pins (``make outside-ci``, the psrr run):

.. include:: tables/psrr.rst


Supply current
--------------

Current into vdd and ibias in uA at every code, input at vcm (``make
outside-ci``, the supply_codes run):

.. include:: tables/supply_codes.rst


Noise
-----

The integrated output noise to 1.5 MHz at code 15 is a ``.noise`` estimate.
The model bench of ``make -j5 model-codes`` splits it by contributor from the
conveyors' own ``.noise`` block runs, beside the transistors' figure:

.. include:: tables/model_noise.rst

The stretch row of 60 uVrms is missed at every corner, with 124.8 to 188.3
uVrms on the drawn section's extraction (``signoff run`` at commit fff2e1c).
The largest contributor at every corner is conveyor 1's Z+ current noise, which
acts as a series voltage R1 i / N in the inductor, and reaches the output with
the banks' gain. The model's total agrees with the transistors within 3%.


Mismatch
--------

The CI mismatch row draws every device. Beyond it, ``make -j2
model-histogram`` fits each summing bank's unit mismatch at both slow and cold
corners and puts 4000 draws of the banks through the model:

.. image:: ratio_histogram_ss_cold.png

.. include:: tables/histogram.rst

At ss_cold, where the code ratio is 3.28% without mismatch, 99.95% of the draws
stay within the 5% row. At ss_cold_rclow all do. The CI row's own 40 samples
draw every device and all meet the ratio and peaking rows at both corners.


High-pass section
=================

The specification rows of the high-pass section are in the specification
table above. The cutoff at code 1 spans 75.6 kHz (ff_hot) to 131.2 kHz
(ss_cold_rclow), the code ratio stays within 3.2% and the peaking within
0.43 dB, which the nominal Q of about 0.8 puts there on purpose (README, High-pass
section). The passband gain Cs / Ct reads -0.56 to -0.69 dB at 2 MHz, code 4,
and the THD there -85.8 dBc at worst for 300 mVpp. The section draws 603 uA at
code 15 at tt, less than the low-pass section because both Z- banks are off.

Frequency response
------------------

The response for every code at tt (``make -j5 outside-ci-hp``, the hp_response
run):

.. image:: hp_response.png

.. include:: tables/hp_response.rst

The passband gain falls from -0.54 dB at code 1 to -0.82 dB at code 15 at tt,
read at five times each code's cutoff, because the 100 ohm source and Ct form a
pole near 37 MHz.

Power-down, wake-up and feed-through
------------------------------------

While pd is high the bias is off and out and the integrator node are parked at
vcm, as in the low-pass section. The park switch (about 3 kOhm) and the R0
banks, whose switches follow the code and not pd, hold out against Cs only
weakly, so a live input reaches out, less so at high codes. Gain from the source to
out in dB while pd is high (``make -j5 outside-ci-hp``, the hp_feedthrough
run):

.. include:: tables/hp_feedthrough.rst

At 2 MHz the input comes through within 1.7 to 7.2 dB, so a tile that needs a
quiet output in power-down must stop its input or open the path ahead of the
macro. The input's DC level never reaches out, since Cs keeps it, and the wake
row reads at most 0.079 mV from 40 us after pd falls (ss_cold_rclow).

Output offset and large signals
-------------------------------

The output sits at vcm plus conveyor 1's offset whatever the input's DC level.
Output less vcm in mV, with the input at vcm (``make -j5 outside-ci-hp``, the
hp_offset run):

.. include:: tables/hp_offset.rst

With 600 mVpp at 2 MHz, code 4 (``make -j5 outside-ci-hp``, the tran run with
tone 0.3):

.. include:: tables/hp_tran_600mv.rst

Crossings
---------

The shortest benches at the crossings of the specified ranges (``make -j6
crossings-hp``, with the schematic conveyor):

.. include:: tables/crossings_hp.rst

Every crossing meets the rows, with the code-1 cutoff at 77.6 kHz (ss at 85 C
with the passives high) to 129.3 kHz (ff at -40 C with the passives low).

Area and layout
===============

The low-pass section is drawn whole as the macro ``nippy_tune``, which
measures 273.0 x 276.2 um, 75,399 um2 (``figures: nippy_tune.area_um2`` of
``signoff run signoff/nippy_tune_macro.toml`` at
commit fff2e1c). Its pins are on metal at the edges: the code and pd pins on metal5
at the top edge, in, out, vcm and ibias on metal4 at the bottom edge, and vdd
and vss as metal3 straps along the top and bottom edges. The places come from
the LEF abstract that ``make layout`` writes (build/layout/nippy_tune.lef):

.. include:: tables/nippy_tune_pins.rst

The plot is ``make layout-png`` of the top's GDS. The two conveyors fill the
left of the upper and lower thirds, each with its class-AB MIM on the right
and a gate-line MIM beside it, and C2 and C0 lie under those MIMs. The channel
between them holds the R0 bank on the left and the bias cell under its three
MIMs on the right.

.. image:: nippy_tune_layout.png

The high-pass section is not drawn whole yet. It uses the same drawn conveyor
(18,956 um2, ``figures: dvcc.area_um2`` of the same run), bias cell and R0
bank, and its area is not known.
