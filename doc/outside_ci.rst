Runs outside CI
===============

These runs are too many for CI or answer a single question once. Each table
gives the command that made it, and every figure is on the schematic. The
corners are those of CI (tt, ss_cold, ff_hot) or, for the crossings, the ones
defined in ``runs/crossings.toml``.

Wake from the parked state at code 15
-------------------------------------

``make outside-ci`` runs the wake bench at code 15 (``--at wake_code=15``).
The input is held 200 mV above vcm, pd falls at 20 us, and the ladder starts
from the parked state, out and c2 at vcm. With the conveyor 2 outputs swapped,
the element would be a negative inductor and the output would run to a rail,
so this run shows the ladder's sign at the fastest code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled output (V)
     - Time to within 2 mV (us)
     - Error from 40 us (mV)
   * - tt
     - 1.1765
     - 0.90
     - 0.000004
   * - ss_cold
     - 1.1969
     - 1.01
     - 0.000001
   * - ff_hot
     - 1.1582
     - 0.83
     - 0.000002

The settled output lies below 1.2 V by the divider of the 100 ohm source and
R0 (about 1.9 kOhm at code 15) and by the output offset.

Input stage transfer
--------------------

``make outside-ci`` also runs ``benches/dda_transfer.spice``: one DDA with
the x pair balanced at vcm, y1 swept from 0.6 to 1.4 V and the output held at
0.9 V. Gm is the slope of the output current, and the range is where Gm has
fallen to half of its value at balance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm at balance (uS)
     - Half-Gm range (mV)
   * - tt
     - 245
     - -236 to +249
   * - ss_cold
     - 251
     - -233 to +237
   * - ff_hot
     - 245
     - -232 to +253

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
     - 1.663
     - 1.749
     - 297
     - 0.000008
   * - ss_cold
     - 1.094
     - 0.840
     - 286
     - 0.0002
   * - ff_hot
     - 1.811
     - 1.937
     - 302
     - 0.000003

With code 0 and pd low, nothing holds out and c2, and they drift toward the
supply while the macro draws about 300 uA. After pd high, code 1 and pd low,
the output settles as in the wake row. Code 0 is therefore valid only with pd
high.

Crossings of the ranges
-----------------------

``make crossings`` runs the ac, xloop, wake, tran and dda_transfer benches at
six crossings that the specified ranges allow:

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
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 85
     - high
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
     - 81.5
     - 3.21
     - 60.3
     - -66.4
     - -0.14
     - 0.0002
     - -227 to +242
   * - ff_hot_lv
     - 119.0
     - **5.35**
     - 72.6
     - -53.1
     - -0.32
     - 0.00003
     - -237 to +249
   * - ss_cold_rclow
     - **135.5**
     - 1.15
     - 67.6
     - -59.6
     - -0.16
     - 0.003
     - -204 to +206
   * - ff_hot_rchigh
     - **72.7**
     - 1.70
     - 64.9
     - -55.1
     - -0.24
     - 0.0003
     - -263 to +287
   * - ss_hot_rchigh
     - **74.98**
     - 1.11
     - 67.5
     - -56.1
     - -0.18
     - 0.00009
     - -270 to +283
   * - ff_cold_rclow
     - 131.4
     - 0.02
     - 64.4
     - -62.0
     - -0.20
     - 0.000006
     - -196 to +211

The figures in bold miss a row of the specification. They stay on the
pending list.

- The cutoff band fails where the passives' corner meets the opposite
  temperature. The passives alone then move R C0 by x0.73 to x1.30, and with
  the conveyors' errors the code-1 cutoff spans 72.7 to 135.5 kHz, a ratio of
  1.86 against the 1.77 that the band of 75 to 133 kHz allows. No centring
  holds both ends.
- The code ratio misses at fast, 85 C and 1.62 V, where the X loops are
  slowest against the highest cutoff. The phase lead of rc is a ratio of passives
  and cannot follow the loops' lag.

The code-15 cutoff is a typical figure only, so its row is not read at the
crossings.
