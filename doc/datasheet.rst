=====================
nippy-tune datasheet
=====================

nippy-tune is a second-order Butterworth low-pass filter for SKY130, built as a
hard macro for the filter tiles of a field-programmable analog array. Its
cutoff steps from 98 kHz at code 1 to 1.45 MHz at code 15 at tt under a 4-bit code,
in steps of one code's cutoff. The filter is an LC ladder whose series inductor
is synthesized by two differential voltage current conveyors around grounded
resistors and a capacitor, so the ratio of cutoff to code rests on current
mirror ratios, Q rests on resistor ratios, and only one RC product sets the
cutoff itself. Nothing is trimmed.

Each conveyor copies half its X current to its outputs per unit of code, which
gives an inductance L = 4 R1 R3 C2 / N^2. With R1 = R3 = R / sqrt 2 and
C2 = 2 C0 the cutoff is f0 = N / (4 pi R C0) and Q = R0 N / (2 R). The
termination R0 is a bank of unit resistors switched by the same code, so it
scales as 1/N and Q holds at every code. C0 and C2 are nfet gates, whose
capacitance barely moves over the corners, so the cutoff spreads with the
resistors (res_high_po) alone. The design is described in the README and in
doc/design_notes.rst.

Every figure below is untrimmed, with a 100 ohm source, a 2 pF load and the
input biased at vcm, and says where it comes from: the model, or the
transistors with both conveyors as the drawn conveyor's extracted netlist
(capacitance only) and the bias cell, the R0 bank and the ladder's passives
from their schematics. The specification table comes from ``make test`` at
commit 6b3d67c. Every other table and plot comes from the runs kept outside CI,
made with the make target named beside it at commit 9bcfba1 (the crossings at
897bcdb), and Runs outside CI (doc/outside_ci.rst) describes each run. The
later commits change no circuit or bench. The five corners are:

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
     - filter input, biased at vcm by the driving stage, through at most 100 ohm
   * - out
     - output
     - filter output, at most 2 pF of load, parked at vcm while pd is high
   * - vcm
     - input
     - common-mode reference, 1.00 V, driven by the tile (it also biases the
       bias cell's cascodes and takes the park switches' current)
   * - ibias
     - input
     - 10 uA reference current, sunk by the macro from a PMOS mirror on vdd;
       opened while pd is high
   * - pd
     - input
     - power-down, active high: bias off, ibias open, out and the integrator
       node parked at vcm
   * - code0 to code3
     - input
     - cutoff code N, CMOS levels, code0 the LSB. Code 0 is valid only while pd
       is high.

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
     -
     - 1.00
     -
     - V
   * - ibias
     -
     - 10
     -
     - uA
   * - Source resistance at in
     -
     - 100
     -
     - ohm
   * - Load at out
     -
     - 2
     -
     - pF

Code table
==========

f0 is the -3 dB frequency at tt from the ac bench (``make test`` at commit
6b3d67c). R0 is the termination's nominal value.

.. list-table::
   :header-rows: 1

   * - Code
     - f0 at tt (kHz)
     - R0 (kOhm)
   * - 1
     - 97.9
     - 55.2
   * - 2
     - 195.6
     - 27.6
   * - 3
     - 293.2
     - 18.4
   * - 4
     - 390.6
     - 13.8
   * - 5
     - 487.9
     - 11.0
   * - 6
     - 584.9
     - 9.2
   * - 7
     - 681.8
     - 7.9
   * - 8
     - 778.6
     - 6.9
   * - 9
     - 875.0
     - 6.1
   * - 10
     - 971.4
     - 5.5
   * - 11
     - 1067.7
     - 5.0
   * - 12
     - 1163.6
     - 4.6
   * - 13
     - 1259.3
     - 4.2
   * - 14
     - 1355.3
     - 3.9
   * - 15
     - 1450.4
     - 3.7

Changing the code
=================

To change the code, assert pd, write the new code and release pd. The output is
parked at vcm while pd is high, and after pd falls it settles as the wake-up
section shows. The code0 run in Runs outside CI simulates this sequence from
code 0 to code 1. A code change with pd low was not simulated. With code 0 and
pd low nothing holds the output or the integrator node, which drift to levels
that depend on the corner while the macro still draws supply current, so code 0
is valid only while pd is high.

Specification
=============

Every row of the specification, from ``make test`` (``signoff run
signoff/nippy_tune.toml``). Each worst figure is over the five corners, and the
mismatch row runs 40 fixed-seed samples at ss_cold and at ss_cold_rclow. Source
"extracted conveyor" means transistors, with both conveyors as the drawn
conveyor's extracted netlist and the rest from schematics.

.. include:: tables/results_table.rst

The code ratio's stretch row (2%) and the noise stretch row (60 uVrms) are not
met. The drawn conveyor's own configuration, ``signoff run signoff/dvcc.toml``,
checks zero DRC errors in the kit's KLayout deck and in Magic's full rules, an
LVS match and an X-loop phase margin of at least 55 degrees for one conveyor
loaded as in the filter.

Frequency response
==================

The response for every code at tt (``make outside-ci``, the response run):

.. image:: response.png

The cutoff's error against N times the code-1 cutoff (the code ratio), and
against N times 98 kHz, at the five corners, from the ac bench of ``make test``
at commit 6b3d67c:

.. image:: f0_error.png

The code ratio stays within 3.3% at every corner. The absolute cutoff follows
the res_high_po resistors: at code 1 it spans 82.0 kHz (ff_hot) to 120.4 kHz
(ss_cold_rclow). The gain at ten times f0, against the gain at 1 kHz, is
-41.2 dB at code 1, -40.7 dB at code 4 and -36.8 dB at code 15 at tt. At
code 15 the passband gain is about 0.2 dB below code 1's, because the 100 ohm
source divides with R0 (3.7 kOhm at code 15). Far above the cutoff the
response has a notch, near 5 MHz at code 1, and comes back to about -70 dB at
30 MHz.

.. include:: tables/response.rst

Step response
=============

A 100 mV input step at codes 1, 4 and 15 (``make outside-ci``, the step run):

.. image:: step.png

.. include:: tables/step.rst

The overshoot is 4 to 6% and the output settles to 1% within 12.2 us at code
1, 3.0 us at code 4 and 0.8 us at code 15.

Power-down and wake-up
======================

While pd is high the bias is off, ibias is open, and out and the integrator
node are held at vcm. The supply current powered down is in the specification
table. After pd falls, the bias lines settle within a few microseconds, the
quasi-floating gates are held at their bias for 12 to 18 us, and the ladder
settles from the parked state. The wake-up was run at every code, with the input
200 mV above and below vcm, at the five corners (``make -j5 wake-char``):

.. image:: wake_up.png

.. include:: tables/wake_char.rst

Every code settles to within 2 mV of its final value within 14.5 us of pd
falling, and to within 0.1% of its step within 22.3 us, at every corner and
both input levels. The error from 40 us on is at most 0.10 mV. The output parks
at vcm within 0.4 us of pd rising. A residue under 0.1 mV then decays with the
pseudo-resistors' time constant, which is milliseconds at -40 C (the wake_tail
run in Runs outside CI).

DC input range and output offset
================================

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
================

Gain from vdd to out in dB, with the ripple also on ibias and on the high code
pins (``make outside-ci``, the psrr run):

.. include:: tables/psrr.rst

Supply current
==============

Current into vdd and ibias in uA at every code, input at vcm (``make
outside-ci``, the supply_codes run):

.. include:: tables/supply_codes.rst

Noise
=====

The integrated output noise to 1.5 MHz at code 15 is a ``.noise`` estimate.
The model bench of ``make -j5 model-codes`` splits it by contributor from the
conveyors' own ``.noise`` block runs, beside the transistors' figure:

.. include:: tables/model_noise.rst

The stretch row of 60 uVrms is missed at every corner, with 124 to 188 uVrms.
The largest contributor at every corner is conveyor 1's Z+ current noise, which
acts as a series voltage R1 i / N in the inductor, and reaches the output with
the banks' gain. The model's total agrees with the transistors within 3%.

Mismatch
========

The CI mismatch row draws every device. Beyond it, ``make -j2
model-histogram`` fits each summing bank's unit mismatch at both slow and cold
corners and puts 4000 draws of the banks through the model:

.. image:: ratio_histogram_ss_cold.png

.. include:: tables/histogram.rst

At ss_cold, where the code ratio is 3.17% without mismatch, 99.98% of the draws
stay within the 5% row. At ss_cold_rclow all do. The CI row's own 40 samples
draw every device and all meet the ratio and peaking rows at both corners.

Area
====

The drawn conveyor (``make layout``, build/layout/dvcc.gds) measures 18,956
um2 in signoff's report of ``make test``. The bias cell, the R0 bank, C0, C2 and
the ladder's resistors are not drawn yet, so the macro's area is not known.

.. image:: dvcc_layout.png
