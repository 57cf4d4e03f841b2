Runs outside CI
===============

These runs are too long for CI or answer one question once. Each section
gives the command that made it. ``runs/outside_ci.toml`` simulates both
conveyors as the drawn conveyor's extracted netlist, with the bias cell, the
R0 bank and the passives from their schematics, at the five corners of the
locked limits. ``runs/crossings.toml`` and the X-current run use the schematic
conveyor: the crossings because they check the design before it is drawn,
and the X-current run because it probes the output pair's devices by name.
All figures are from commit 32811dd.

Class-AB follower
-----------------

``make outside-ci`` runs ``benches/xcurrent.spice`` with ``--schematic`` at
ss_cold and ss_hot: 600 mVpp at 20 kHz at code 4, then the input swept at DC
from 0.7 to 1.3 V. The table gives the drain current of one unit of each half
of conveyor 2's output pair, which is two units, so the X current is twice the
difference of the two.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS unit, 20 kHz (uA)
     - PMOS unit, 20 kHz (uA)
     - X current, 20 kHz (uA)
     - NMOS unit, DC (uA)
     - PMOS unit, DC (uA)
   * - ss_cold
     - 6.3 to 11.8
     - 7.0 to 11.3
     - -9.6 to +9.9
     - 4.0 to 13.9
     - 8.97 to 9.08
   * - ss_hot
     - 5.6 to 12.4
     - 6.3 to 11.5
     - -12.1 to +11.8
     - 2.9 to 15.1
     - 8.80 to 9.06

At 20 kHz both halves carry the signal in opposite phase. At DC the PMOS half
stays within a few tenths of a microamp of its bias, because the
quasi-floating gate returns to gp through the pseudo-resistor, so the
follower is class A at DC and the NMOS half alone carries the DC input.

The same command runs the tran bench with a 600 mVpp tone at ss_cold and
ss_hot (``--at tone=0.3``), twice the tone of the THD row. On the class-A first
cut the same tone gave -15.8 dBc at ss_cold and -19 dBc at ss_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (dBc)
     - Gain (dB)
   * - ss_cold
     - -46.7
     - -0.07
   * - ss_hot
     - -39.0
     - -0.23

ss_hot misses the THD row's -40 dBc by 1 dB at this tone, which the row does
not ask for (the run prints it as missed).

Input range
-----------

``make outside-ci`` runs ``benches/dc_range.spice``: code 4, the input swept
at DC from 0.6 to 1.4 V. The range is where the incremental gain from the
input pin to the output stays within 1% of its value at vcm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at vcm
     - Range above vcm (mV)
     - Range below vcm (mV)
   * - tt
     - 0.9944
     - 271
     - 337
   * - ss_cold
     - 0.9983
     - 234
     - 352
   * - ff_hot
     - 0.9923
     - 204
     - 357
   * - ss_cold_rclow
     - 0.9974
     - 295
     - 338
   * - ss_hot
     - 0.9912
     - 155
     - 389

On the class-A first cut the range above vcm was 170 mV at ss_hot. The
class-AB follower is class A at DC, and its range above vcm at ss_hot is
155 mV. What bends the gain there first was not traced. The PMOS half alone
cannot be the limit, since conveyor 2 needs about 6 uA of its 18 uA at that
level.

Output offset
-------------

``make outside-ci`` runs ``benches/offset.spice``: the output less vcm with the
input at vcm, from an operating point at every code. Figures in mV:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ss_hot
   * - 1
     - -5.5
     - 4.6
     - -14.8
     - 4.9
     - 0.4
   * - 2
     - -5.6
     - 4.3
     - -14.8
     - 4.6
     - 0.3
   * - 3
     - -5.8
     - 4.0
     - -14.9
     - 4.3
     - 0.1
   * - 4
     - -5.9
     - 3.7
     - -14.9
     - 4.0
     - -0.1
   * - 5
     - -6.1
     - 3.4
     - -14.9
     - 3.8
     - -0.3
   * - 6
     - -6.2
     - 3.1
     - -15.0
     - 3.5
     - -0.4
   * - 7
     - -6.4
     - 2.9
     - -15.1
     - 3.2
     - -0.6
   * - 8
     - -6.6
     - 2.6
     - -15.1
     - 2.9
     - -0.8
   * - 9
     - -6.7
     - 2.3
     - -15.1
     - 2.7
     - -1.0
   * - 10
     - -6.9
     - 2.0
     - -15.2
     - 2.4
     - -1.1
   * - 11
     - -7.0
     - 1.7
     - -15.3
     - 2.1
     - -1.3
   * - 12
     - -7.2
     - 1.4
     - -15.3
     - 1.8
     - -1.5
   * - 13
     - -7.3
     - 1.2
     - -15.4
     - 1.6
     - -1.7
   * - 14
     - -7.5
     - 0.9
     - -15.4
     - 1.3
     - -1.8
   * - 15
     - -7.6
     - 0.6
     - -15.5
     - 1.0
     - -2.0

The offset is the input stages' systematic offset, which follows the level of
the X driver's gate line against the mirror's diode (design notes).

Supply rejection
----------------

``make outside-ci`` runs ``benches/psrr.spice``: an AC source of 1 on vdd,
which also feeds the bench's ibias mirror and the code drivers, and the gain
from vdd to out at codes 1 and 15. Figures in dB; worst is the largest gain
from 1 kHz to 30 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 1, 1 kHz
     - Code 1, 100 kHz
     - Code 1, worst
     - Code 15, 1 kHz
     - Code 15, 1 MHz
     - Code 15, worst
   * - tt
     - -35.6
     - -34.8
     - -34.4
     - -35.5
     - -32.5
     - -30.9
   * - ss_cold
     - -33.6
     - -31.6
     - -30.8
     - -30.9
     - -31.4
     - -30.7
   * - ff_hot
     - -37.5
     - -38.8
     - -37.5
     - -38.3
     - -32.8
     - -31.3
   * - ss_cold_rclow
     - -33.4
     - -30.7
     - -30.7
     - -31.2
     - -31.1
     - -31.1
   * - ss_hot
     - -33.6
     - -31.4
     - -31.4
     - -33.4
     - -31.5
     - -30.5

Input cascodes, tried and not kept (design notes), took the rejection to -36
to -40 dB at tt and ss_cold on the schematic, so most of what remains enters
through the input devices, whose drains sit at the mirror's diode level on
one side, which follows vdd, and at the X driver's gate level on the other.

Wake from the parked state at code 15
-------------------------------------

``make outside-ci`` runs the wake bench at code 15 (``--at code=15``).
The input is held 200 mV above vcm, pd falls at 20 us, and the ladder starts
from the parked state, out and c2 at vcm. With conveyor 2's outputs swapped
the element would be a negative inductor and the output would run to a rail,
so this run shows the ladder's sign at the fastest code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled output (V)
     - Time to within 2 mV (us)
     - Error from 40 us (mV)
   * - tt
     - 1.1859
     - 3.77
     - 0.0011
   * - ss_cold
     - 1.1960
     - 4.61
     - 0.2447
   * - ff_hot
     - 1.1777
     - 3.94
     - 0.0227
   * - ss_cold_rclow
     - 1.1953
     - 3.50
     - 0.2869
   * - ss_hot
     - 1.1897
     - 3.54
     - 0.0303

The settled output lies below 1.2 V by the divider of the 100 ohm source and
R0 (about 3.7 kOhm at code 15) and by the output offset.

Input stage transfer
--------------------

``make outside-ci`` runs ``benches/dda_transfer.spice``: one DDA with the x
pair balanced at vcm, y1 swept from 0.5 to 1.5 V and the output held at
0.85 V. Gm is the slope of the output current, and the range is where Gm has
fallen to half of its value at balance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm at balance (uS)
     - Half-Gm range (mV)
   * - tt
     - 179
     - -321 to +348
   * - ss_cold
     - 179
     - -315 to +345
   * - ff_hot
     - 156
     - -364 to +393
   * - ss_cold_rclow
     - 211
     - -275 to +288
   * - ss_hot
     - 182
     - -314 to +337

Code 0 with pd low
------------------

``make outside-ci`` runs ``benches/code0.spice``: code 0 with pd low for
100 us, then pd high, code 1 written at 110 us and pd low at 120 us, with the
input 200 mV above vcm.

.. list-table::
   :header-rows: 1

   * - Corner
     - out at 99 us (V)
     - c2 at 99 us (V)
     - Supply at code 0 (uA)
     - Error from 40 us after pd falls (mV)
   * - tt
     - 1.162
     - 0.857
     - 294
     - 0.0063
   * - ss_cold
     - 1.092
     - 0.836
     - 280
     - 0.0035
   * - ff_hot
     - 0.110
     - 0.036
     - 299
     - 0.0492
   * - ss_cold_rclow
     - 1.092
     - 0.836
     - 280
     - 0.0048
   * - ss_hot
     - 0.655
     - 0.127
     - 285
     - 0.0054

With code 0 and pd low nothing holds out and c2, and they drift to levels
that depend on the corner while the macro draws about 290 uA. After pd high,
code 1 and pd low, the output settles as in the wake row. Code 0 is therefore
valid only with pd high.

Crossings of the ranges
-----------------------

``make crossings`` runs the ac, xloop, wake, tran and dda_transfer benches on
the schematic conveyor at six crossings that the specified ranges allow and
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

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 code 1 (kHz)
     - Code ratio (%)
     - Phase margin (deg)
     - THD (dBc)
     - Gain (dB)
     - Wake error (mV)
     - Half-Gm range (mV)
   * - ss_cold_hv
     - 89.5
     - 3.41
     - 62.1
     - -63.9
     - -0.08
     - 0.013
     - -312 to +350
   * - ff_hot_lv
     - 110.4
     - 2.89
     - 72.3
     - -53.8
     - -0.20
     - 0.073
     - -318 to +336
   * - ss_hot_rchigh
     - 85.6
     - 1.45
     - 67.2
     - -51.4
     - -0.13
     - 0.092
     - -355 to +396
   * - ff_cold_rclow
     - 115.3
     - 1.02
     - 67.4
     - -65.3
     - -0.13
     - 0.010
     - -272 to +293
   * - fs_hot
     - 112.7
     - 3.58
     - 72.6
     - -55.4
     - -0.18
     - 0.003
     - -310 to +340
   * - sf_hot
     - 112.8
     - 2.45
     - 72.6
     - -60.9
     - -0.14
     - 0.205
     - -322 to +333

Every row of the specification that these benches measure is met at every
crossing. The code-15 cutoff is a typical figure only, so its row is not read
at the crossings, and the code ratio's 2% stretch row is missed at four of
them, as at the locked corners.
