Runs outside CI
===============

These runs are too long for CI or answer one question once. Each section gives
the make target that made it, and every table in doc/tables/ is generated from
the run folders by ``make record-tables``, with the commit the runs were made
at in its first line. Every run here was rerun after the benches came to feed
vcm through 50 ohm: the crossings of both sections and the oxide corner at
commit 62df544, the model runs (model codes and histogram) at ef2ef3b, and the
rest at 9686201. From 9686201 to 62df544 only the solver option of the decks
that step the code changed (the ac, mismatch, X-loop and model block decks,
none of which the runs at 9686201 use) and a comment in the fixture, and
ef2ef3b changed only the model and its passives block. The later commits change
no circuit, bench or model. At those commits ``runs/outside_ci.toml`` simulated both conveyors as the
drawn conveyor's extracted netlist, with the bias cell, the R0 bank and the
passives from their schematics with wire estimates, at the five corners of the
locked limits. ``runs/bias_lines.toml`` simulated the bias cell alone,
``runs/wake_char.toml`` the whole filter as in CI, and ``runs/crossings.toml``
and the X-current run used the schematic conveyor: the crossings because they
checked the design away from the drawn netlist, and the X-current run because
it probes the output pair's devices by name. Since the low-pass section was
drawn whole, every one of these configurations lists the drawn cells with their
layouts, so a rerun simulates the core's extraction (the high-pass ones the
drawn conveyor, bias cell and R0 bank), and the crossings no longer use the
schematic conveyor. The X-current run, which still passes ``--schematic``, would
now simulate the schematics without wire estimates. None of the runs below has
been rerun on the drawn section yet, so every table here is from the commit it
names.
The datasheet summarizes these results for an
integrator.

Bias lines
----------

``make -j5 bias-lines`` runs ``benches/bias_lines.spice``: the bias cell fed
from the tile's PMOS mirror, each line loaded as in the filter (eight DDA tails
of four 6/2 fingers under input devices at vcm, and two quasi-floating gate
loads with a cascoded PMOS unit), at vdd = 1.62 to 1.98 V within each corner.
Line voltages are in volts.

.. include:: tables/bias_lines.rst

Over every corner and supply the DDA tail carries 2.975 to 3.034 times the
ibias current, and the reference's drain sits 13 to 18 mV below the tails' own
drains, which it follows from 0.28 V at ss_cold to 0.38 V at ff_hot. The ibias
pin itself reads 9.78 uA at ss_cold and 1.62 V, because the tile's PMOS mirror
loses headroom there. At that corner vbcp sits at 0.084 V, where its sink is in
triode, and vbq sits within a few millivolts of vss, so the pseudo-resistors
conduct least at slow and cold.

The same run starts the cell from power-down at the corner's own supply, with
pd falling at 10 us. Each line counts as settled once it stays within 1 mV of
its operating point, and the times are from pd falling.

.. include:: tables/bias_startup.rst

Every line settles within 3.7 us. The hold line releases the quasi-floating
gates 12 to 18 us after pd falls, once the lines and the ladder have settled.

Wake-up characterization
------------------------

``make -j5 wake-char`` runs ``benches/wake_char.spice`` at every code, with the
input 200 mV above and 200 mV below vcm, at the five corners. Each code starts
parked, pd falls at 20 us and rises again at 120 us. The settled value is the
active operating point at that code, so a ladder that ran to a rail would never
read as settled. The 0.1% band is 0.1% of the step, about 0.2 mV. The park time
is from pd rising until the output stays within 2 mV of vcm. A time that never
came within the run is printed as the run's window, and the code is listed as
failed.

.. include:: tables/wake_char.rst

Every code settles to within 2 mV and to within 0.1% of its step at every
corner and both input levels, and parks within 0.4 us of pd rising. The worst
time to 2 mV is 14.55 us (ff_hot, code 1, input above vcm), against the wake
row's 40 us, and the worst error from 40 us is 0.10 mV (ss_cold_rclow, code 5,
input below vcm). Code 1 is the slowest, since its ladder is the slowest.
The error at 40 us, per code:

.. include:: tables/wake_char_codes.rst

The slow part of the wake is set by the pseudo-resistors that return the
quasi-floating gates to gp. ``make outside-ci`` runs
``benches/wake_tail.spice`` at ss_cold and ss_hot: code 4, the input 200 mV
below vcm, for 3 ms. The table gives the output less its operating point.

.. include:: tables/wake_tail.rst

What remains after the ladder has settled is under 0.1 mV and falls slowly,
by a fifth over 3 ms at ss_cold, where the pseudo-resistors conduct least.
Before the hold line released the gates after the ladder had settled, the
same run read 1.48 mV at 60 us at ss_hot (design notes).

Wake from the parked state at code 15
-------------------------------------

``make outside-ci`` runs the CI wake bench at code 15 (``--at code=15``), with
the input 200 mV above vcm. With conveyor 2's outputs swapped the element would
be a negative inductor and the output would run to a rail, so this run shows
the ladder's sign at the fastest code.

.. include:: tables/wake_code15.rst

The settled output lies below 1.2 V by the divider of the 100 ohm source and R0
(about 3.7 kOhm at code 15) and by the output offset.

Class-AB follower
-----------------

``make outside-ci`` runs ``benches/xcurrent.spice`` with ``--schematic`` at
ss_cold and ss_hot: 600 mVpp at 20 kHz at code 4, then the input swept at DC
from 0.7 to 1.3 V. The table gives the drain current of one unit of each half
of conveyor 2's output pair, which is two units, so the X current is twice the
difference of the two.

.. include:: tables/xcurrent.rst

At 20 kHz both halves carry the signal in opposite phase. At DC the PMOS half
stays within a few tenths of a microamp of its bias, because the
quasi-floating gate returns to gp through the pseudo-resistor, so the follower
is class A at DC and the NMOS half alone carries the DC input.

The same target runs the tran bench with a 600 mVpp tone at ss_cold and ss_hot
(``--at tone=0.3``), twice the tone of the THD row.

.. include:: tables/tran_600mv.rst

ss_hot misses the THD row's -40 dBc at this tone, which the row does not ask
for (the run prints it as missed).

Input range
-----------

``make outside-ci`` runs ``benches/dc_range.spice``: code 4, the input swept at
DC from 0.6 to 1.4 V. The range is where the incremental gain from the input
pin to the output stays within 1% of its value at vcm.

.. include:: tables/dc_range.rst

The class-AB follower is class A at DC, and its range above vcm is narrowest
at ss_hot. What bends the gain there first was not traced. Below vcm the range
is narrowest at ss_cold, and what limits it there was not traced either.

Output offset
-------------

``make outside-ci`` runs ``benches/offset.spice``: the output less vcm with the
input at vcm, from an operating point at every code. Figures in mV.

.. include:: tables/offset.rst

The offset is the input stages' systematic offset, which follows the level of
the X driver's gate line against the mirror's diode (design notes).

Supply rejection
----------------

``make outside-ci`` runs ``benches/psrr.spice``: an AC source of 1 on vdd,
which also feeds the bench's ibias mirror and the code drivers, and the gain
from vdd to out at codes 1 and 15. Figures in dB; worst is the largest gain
from 1 kHz to 30 MHz.

.. include:: tables/psrr.rst

Input cascodes, tried and not kept (design notes), took the rejection to -36 to
-40 dB at tt and ss_cold on the schematic, so most of what remains enters
through the input devices, whose drains sit at the mirror's diode level on one
side, which follows vdd, and at the X driver's gate level on the other.

Supply current at every code
----------------------------

``make outside-ci`` runs ``benches/supply_codes.spice``: the current into vdd
and ibias from an operating point at every code, input at vcm. Figures in uA.

.. include:: tables/supply_codes.rst

Each code step adds one unit's copies to both conveyors' banks and to conveyor
2's Z- path, so the current rises in equal steps.

Step response
-------------

``make outside-ci`` runs ``benches/step.spice`` at tt, ss_cold and ss_hot: a
100 mV input step with a 10 ns edge at codes 1, 4 and 15, from the operating
point. The settle time is from the step until the output stays within 1% of
its step.

.. include:: tables/step.rst

The overshoot is 4 to 6%, a little above an ideal Butterworth response's
4.3%, although the AC peaking is under 0.1 dB. At code 15 the step settles at
about 97 mV rather than 100 mV, because the 100 ohm source divides with R0,
which is 3.7 kOhm at code 15.

Response and stopband
---------------------

``make outside-ci`` runs ``benches/response.spice`` at tt: the magnitude of
out/src at every code from 1 kHz to 30 MHz, for doc/response.png, f0 as the ac
bench reads it, and the gain at ten times f0 against the gain at 1 kHz.

.. include:: tables/response.rst

At ten times f0 the gain is 41.2 dB below its 1 kHz value at code 1 and
36.8 dB below at code 15, against 40 dB for an ideal second-order response.
Above the stopband the response shows a notch near 5 MHz at code 1, which moves
up with code, after which the response rises again to about -70 dB at
30 MHz.

Input stage transfer
--------------------

``make outside-ci`` runs ``benches/dda_transfer.spice``: one DDA with the x
pair balanced at vcm, y1 swept from 0.5 to 1.5 V and the output held at
0.85 V. Gm is the slope of the output current, and the range is where Gm has
fallen to half of its value at balance.

.. include:: tables/dda_transfer.rst

Model at every code
-------------------

``make -j5 model-codes`` runs the model bench at the five corners and writes
the model's f0 and Q for every code (doc/model_codes.rst), and the output noise
at code 15 by contributor beside the transistors' ``.noise`` figure
(doc/model_noise.rst).

.. include:: tables/model_codes.rst

.. include:: tables/model_noise.rst

The model agrees with the transistors within 0.6% at code 15 at every corner.
Conveyor 1's Z+ noise, which acts as a series voltage in the inductor, is the
largest contributor at every corner.

Code-ratio histogram
--------------------

``make -j2 model-histogram`` runs the conveyor block of the model bench with
60 fixed-seed mismatch samples at ss_cold and at ss_cold_rclow, and fits each
bank's unit mismatch from the spread of its four bits: bit k of 2^k units
varies as 4^k times the shared part plus 2^k times each unit's own. It then
draws 4000 sets of 15 units for each bank of both conveyors, puts them in the
model at that corner, and takes the worst code ratio over codes 2, 4, 8 and 15
(doc/ratio_histogram_ss_cold.png and doc/ratio_histogram_ss_cold_rclow.png).
Only the banks' own mismatch is drawn; the input stages' offsets and the X
loops' mismatch are not, so the CI mismatch row, which draws everything, is the
sign-off figure.

.. include:: tables/histogram.rst

At ss_cold the nominal code ratio is 3.28%, and the banks' mismatch adds a
spread of 0.50%: 99.95% of the draws stay within the 5% row and the worst
reads 5.13%. At ss_cold_rclow 100% stay within 5%. The CI mismatch row, 40
samples with every device drawn, reads 1.7 to 4.3% at ss_cold and 0.3 to 2.6%
at ss_cold_rclow (``make test`` at commit 9686201).

Code 0 with pd low
------------------

``make outside-ci`` runs ``benches/code0.spice``: code 0 with pd low for
100 us, then pd high, code 1 written at 110 us and pd low at 120 us, with the
input 200 mV above vcm. The last column is the error from 40 us after pd falls
against the operating point at code 1.

.. include:: tables/code0.rst

With code 0 and pd low nothing holds out and c2, and they drift to levels
that depend on the corner while the macro draws about 300 uA. After pd high,
code 1 and pd low, the output settles as in the wake row. Code 0 is therefore
valid only with pd high.

Crossings of the ranges
-----------------------

``make -j6 crossings`` runs the ac, xloop, wake, tran and dda_transfer benches
on the schematic conveyor at six crossings that the specified ranges allow and
the five corners leave out:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_lv
     - ff
     - 1.62
     - 85
     - low
   * - ss_hot_rchigh
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold_rclow
     - ff
     - 1.98
     - -40
     - low
   * - fs_hot
     - fs
     - 1.62
     - 85
     - low
   * - sf_hot
     - sf
     - 1.62
     - 85
     - low

.. include:: tables/crossings.rst

Every row of the specification that these benches measure is met at every
crossing. The code-15 cutoff is a typical figure only, so its row is not read
at the crossings, and the code ratio's 2% stretch row is missed at four of
them, as at the locked corners.

Oxide corner
------------

``make -j7 oxide-corner`` runs ``benches/ac.spice`` as plain ngspice decks
(``runs/oxide_corner.py``) with the kit's per-corner discrete models,
``libs.tech/ngspice/sky130.lib.spice`` at the MOS corner with the resistor and
capacitor files of its section hh or ll, because the combined models that
signoff loads hold the gate oxide of C0 and C2 fixed over the corners. It runs
at the five corners and at sf and fs under ss_hot's conditions, with both
conveyors the drawn conveyor's extracted netlist and the bias cell, the R0 bank
and the passives from their schematics, as in CI, and ``signoff sim`` at tt on
the combined models beside them. Both sections run, the high-pass one with
``benches/hp_ac.spice``. The runs were made at commit 62df544, with the same
figures as at 5d734d4.

.. include:: tables/oxide_corner.rst

The code-1 cutoff spans 83.11 kHz at ff_hot to 121.84 kHz at ss_cold_rclow,
against 82.04 to 120.35 kHz on the combined models in CI, which ``signoff sim``
also reads at this commit. Part of the shift comes from the resistors and not
the oxide. The discrete library's res_high_po reads 2.3% below the combined one
at typical, 4.5% below at ff_hot and 1.4 to 1.5% above at ss_cold_rclow and
ss_hot. A one-off probe of one X resistor and one C0 gate at 1.0 V in both
libraries accounts for the shift at every corner within 0.4%. The gate alone
moves f0 by -4.4% at sf_hot to +4.1% at fs_hot against the combined models at
the same corner (-3.1% at ff_hot, +2.9% at the ss corners). With the combined
resistors that puts the code-1 band at about 79.5 kHz (ff_hot) to 123.9 kHz
(ss_cold_rclow), within the row's 75 to 133 kHz. The code ratio reads 4.84% at
fs_hot, against 3.66% in a one-off ``signoff sim`` run at fs_hot on the
combined models.

The high-pass code-1 cutoff spans 77.86 kHz at ff_hot to 128.54 kHz at
ss_cold_rclow on the discrete models, against 75.55 to 131.17 kHz in CI. Its
gate capacitor C2 enters only through L, and Cs is a MIM, so the oxide moves it
less than the low-pass one and the resistors' shift dominates. Its code ratio
reads at most 4.28% (fs_hot) and its peaking at most 0.51 dB (ss_cold).

High-pass section
-----------------

``runs/outside_ci_hp.toml`` simulates the high-pass section as CI does, with
every conveyor the drawn conveyor's extracted netlist. ``make -j5
outside-ci-hp`` runs the feed-through in power-down and the output offset at
the five corners, the 600 mVpp THD at ss_cold and ss_hot, and the response at
tt. ``make -j6 crossings-hp`` runs ac, xloop, wake and tran at the six
crossings above with the schematic conveyor (``runs/crossings_hp.toml``).

Gain from the source to out in dB while pd is high
(``benches/hp_feedthrough.spice``):

.. include:: tables/hp_feedthrough.rst

The park switch (about 3 kOhm at tt, from the 100 kHz figures) and the R0
banks, whose switches follow the code and not pd, hold out against Cs, so the
input comes through most at code 1 and 2 MHz: -1.7 dB at ss_cold.

Output less vcm in mV with the input at vcm, from an operating point at every
code (``benches/hp_offset.spice``):

.. include:: tables/hp_offset.rst

The offset is conveyor 1's, -14.8 mV at ff_hot and within -5.2 to +5.6 mV at
the other corners, and moves by under 0.05 mV over the codes.

600 mVpp at 2 MHz, code 4 (``benches/hp_tran.spice`` with tone 0.3):

.. include:: tables/hp_tran_600mv.rst

The response at every code at tt (``benches/hp_response.spice``), which
``make datasheet-plots`` draws as doc/hp_response.png:

.. include:: tables/hp_response.rst

At the crossings:

.. include:: tables/crossings_hp.rst

Every row that holds at the five corners holds at the crossings too. The code-1
cutoff spans 77.6 kHz (ss_hot_rchigh) to 129.3 kHz (ff_cold_rclow), the code
ratio reads at most 3.33% (fs_hot) and the phase margin at least 63.6 degrees
(ss_cold_hv). The code-15 cutoff row is a typical figure and is not held here.

Pins
----

``make -j5 pins`` runs ``benches/pins.spice`` and ``benches/pins_hp.spice`` at
the five corners. DC figures are read at the end of a 60 us transient at code 15, the
vcm pin's AC current as the fundamental of a 300 mVpp tone at 1.5 MHz, the
output resistance with 1 uA of AC into out and the input source at AC ground,
and each threshold from a DC sweep of one pin, 50 mV steps and then 2 mV steps
around the crossing of the inverter it drives.

.. include:: tables/pins_currents.rst

.. include:: tables/pins_ibias.rst

.. include:: tables/pins_thresholds.rst

.. include:: tables/pins_zout.rst

The low-pass input pin draws 6.3 to 43.4 uA of DC at code 15, which is the
balance of conveyor 2's Z- bank and was not traced further. The ibias pin
leaves the tile's mirror 0.46 V at 1.62 V, slow and cold, where the benches'
PMOS mirror gives 9.78 uA.
