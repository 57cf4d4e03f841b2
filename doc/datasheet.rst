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
from their schematics. The five corners are:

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
f324253). R0 is the termination's nominal value.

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
mismatch row runs 40 fixed-seed samples at ss_cold and at ss_cold_rclow.

.. include:: results_table.rst

The code ratio's stretch row (2%) and the noise stretch row (60 uVrms) are not
met. The drawn conveyor's own configuration, ``signoff run signoff/dvcc.toml``,
checks zero DRC errors in the kit's KLayout deck and in Magic's full rules, an
LVS match and an X-loop phase margin of at least 55 degrees for one conveyor
loaded as in the filter.

FIGURES
