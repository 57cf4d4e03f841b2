# nippy-tune

nippy-tune is a hard macro for SKY130: a second-order Butterworth low-pass filter whose cutoff
steps from 100 kHz at code 1 to 1.5 MHz at code 15 under a 4-bit code. It is an LC ladder whose
series inductor is synthesized by a digitally programmable floating impedance converter (DPFIC)
of two differential voltage current conveyors (DVCCs) around grounded R1, C2 and R3, which gives
L = R1 R3 C2 / N^2. With R1 R3 C2 = R^2 C0 the cutoff is f0 = N / (2 pi R C0) and Q = R0 N / R,
so the ratio of cutoff to code rests on current-mirror ratios, Q rests on resistor ratios, and
only the product R C0 sets f0 itself. It serves the reconfigurable filter tiles of a
field-programmable analog array and runs from 1.62 to 1.98 V.

```
           100 ohm source                                            out, 2 pF load
 vin --/\/\/--+-- in (n1) ------[ L = R1 R3 C2 / N^2 ]------ out (n2) --+------+-------+
                                                                         |      |       |
   conveyor 1: y1 = n1, y2 = n2, x1 -R1- vcm, Z+ -> c2                   C0   R0 bank   park
   conveyor 2: y1 = c2, y2 = vcm, x2 -R3- vcm, Z- <- n1, Z+ -> n2             to vcm    (pd)
   c2 -rc- C2 to vss
   bias: ibias in, pd; bias lines to both conveyors; park switches on out and c2
```

Each conveyor holds x - vcm = y1 - y2 with a differential-difference input stage and an X
driver, and its current summing network copies the X current N times to Z+ and, through an
inverting mirror, to Z-. Units are switched at their cascode gates, so the X loop sees one load
at every code. The termination R0 is a bank of unit resistors switched by the same code, so it
scales as 1/N and Q holds at every code. The resistor rc in series with C2 gives the phase lead
that cancels the conveyors' lag and the effect of the source resistance.

## Pins

| Pin | Use |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V |
| in | filter input, biased at vcm by the source |
| out | filter output |
| vcm | common-mode reference, 1.00 V |
| ibias | 10 uA reference current, sunk by the macro and opened in power-down |
| pd | power-down, active high: bias off, ibias open, out and c2 parked at vcm |
| code0..code3 | cutoff code N = 1 to 15, CMOS levels, code0 the LSB |

Code 0 is valid only with pd high. To change the code through 0, assert pd, write the code and
release pd. With code 0 and pd low the output and c2 drift toward the supply while the macro
still draws about 300 uA (the code0 run in Runs outside CI).

## Results

All figures are untrimmed, with a 100 ohm source, a 2 pF load and the input biased at vcm, on
the schematic (no block is drawn yet). They come from `signoff run signoff/nippy_tune.toml`
(the `signoff` step of `make test`) on these sources, at the corners tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C,
resistors and capacitors low), with 40 fixed-seed mismatch samples at ss_cold.

| Figure | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Cutoff at code 1 | 75 to 133 kHz | 81.3 kHz (120.0 at ff_hot) | ss_cold | schematic |
| Cutoff at code 15 | 1350 to 1650 kHz | 1453.7 kHz | tt | schematic |
| Code ratio error, N = 2, 4, 8, 15 | at most 5% | 3.90% (3.04 at ss_cold) | ff_hot | schematic |
| Code ratio error, stretch | at most 2% | 3.90%, missed | ff_hot | schematic |
| Passband peaking, codes 1 to 15 | at most 1 dB | 0.003 dB | ss_cold | schematic |
| X-loop phase margin, both conveyors, codes 1 and 15 | at least 55 deg | 61.3 deg | ss_cold | schematic |
| Gain, 300 mVpp at 20 kHz, code 4 | -1 to 0.5 dB | -0.29 dB | ff_hot | schematic |
| THD, 300 mVpp at 20 kHz, code 4 | at most -40 dBc | -65.9 dBc | ss_cold | schematic |
| Supply current, code 15 | at most 1000 uA | 843 uA | tt | schematic |
| Supply current, powered down | at most 2 uA | 0.31 uA | ff_hot | schematic |
| Output error 40 us after pd falls, code 1 | at most 2 mV | 0.0002 mV | ss_cold | schematic |
| Mismatch samples meeting code ratio and peaking | at least 38 of 40 | 40 of 40 (ratio 1.5 to 4.3%) | ss_cold | schematic |
| Model against transistors, f0 at code 15 | at most 3% | not built | | |
| Output noise to 1.5 MHz, code 15, stretch | at most 60 uVrms | 160 uVrms, missed (.noise estimate) | ss_cold | schematic |

The rows that speak of the extracted conveyor run on its schematic until it is drawn. What is
not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.
Runs outside CI (`make outside-ci`, `make crossings`) are recorded in Runs outside CI, in doc/. At
three crossings of passives against temperature the code-1 cutoff leaves its band (72.7 to
135.5 kHz), and at ff, 85 C and 1.62 V the code ratio reads 5.35%. Both are on the pending list.

## Running it

The sign-off command `signoff` is a tool this project needs. It comes with the machine image,
together with ngspice and the sky130A PDK under `$PDK_ROOT`, and the project never edits it.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

On a fresh machine:

```
make setup
make test
```

`make setup` installs the Python packages (numpy, scipy, pytest). `make test` runs the pytest
tests, then `signoff run` on each configuration in `signoff/`, and prints the pending list.
It takes about three minutes on 8 cores. `.ci/run` does the same from a clean clone.

Other targets:

| Target | What it runs |
|---|---|
| `make sim` | the typical AC sweep of codes 1 to 15, printing f0 and peaking for each code |
| `make outside-ci` | the runs kept outside CI at the three corners |
| `make crossings` | the shortest benches at the crossings of the specified ranges |

While designing, one bench at one corner: `signoff sim signoff/nippy_tune.toml ac --corner tt`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | one block a file, hand-written SPICE |
| benches | ngspice decks, one for each group of rows, and the THD script |
| signoff | the configuration, the locked limits and the pending list |
| runs | configurations of the runs kept outside CI |
| tests | pytest tests of the measurement code, with their cases |
| doc | design review, design notes and the runs outside CI |
