# nippy-tune

nippy-tune is a hard macro for SKY130: a second-order Butterworth low-pass filter whose cutoff
steps from 100 kHz at code 1 to 1.5 MHz at code 15 under a 4-bit code. It is an LC ladder whose
series inductor is synthesized by a digitally programmable floating impedance converter (DPFIC)
of two differential voltage current conveyors (DVCCs) around grounded R1, C2 and R3. Each
conveyor's summing network copies half its X current per unit of code, which gives
L = 4 R1 R3 C2 / N^2. With R1 = R3 = R / sqrt 2 and C2 = 2 C0 the cutoff is
f0 = N / (4 pi R C0) and Q = R0 N / (2 R), so the ratio of cutoff to code rests on current-mirror
ratios, Q rests on resistor and capacitor ratios, and only the product R C0 sets f0 itself. It
serves the reconfigurable filter tiles of a field-programmable analog array and runs from 1.62
to 1.98 V.

```
           100 ohm source                                              out, 2 pF load
 vin --/\/\/--+-- in (n1) ------[ L = 4 R1 R3 C2 / N^2 ]------ out (n2) --+------+-------+
                                                                           |      |       |
   conveyor 1: y1 = n1, y2 = n2, x1 -R1- vcm, Z+ -> c2                     C0   R0 bank   park
   conveyor 2: y1 = c2, y2 = vcm, x2 -R3- vcm, Z- <- n1, Z+ -> n2               to vcm    (pd)
   c2 -rc- C2 to vss
   bias: ibias in, pd; bias lines to both conveyors; park switches on out and c2
```

Each conveyor holds x - vcm = y1 - y2 with a differential-difference input stage and a
class-AB follower at X. The follower's NMOS half is driven by the input stage, and its PMOS
half by a quasi-floating gate that a 12.8 pF MIM couples from the NMOS gate line, so both halves
carry signal above a few hundred hertz while the PMOS half sits at its bias at DC. The current
summing network copies both halves to Z+, and at a quarter of the current through x4 mirrors to
Z-. Units are switched at their cascode gates, so the X loop sees one load at every code. The
termination R0 is a bank of unit resistors switched by the same code, so it scales as 1/N and Q
holds at every code. C0 and C2 are nfet gates, whose capacitance barely moves over the corners,
so the cutoff spreads only with the resistors. The resistor rc in series with C2 gives the phase
lead that cancels the conveyors' lag and the effect of the source resistance.

One conveyor (`dvcc`, with its input stage, follower and summing network) is drawn by
`layout/dvcc.tcl` from the kit's device generators, and both conveyors of the filter are its
extracted netlist in every bench. The bias cell, the R0 bank and the passives of the ladder are
not drawn yet and are simulated from their schematics.

![dvcc layout](doc/dvcc_layout.png)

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
release pd. With code 0 and pd low nothing holds the output and c2, which drift to levels that
depend on the corner while the macro still draws about 290 uA (the code0 run in Runs outside
CI).

## Results

All figures are untrimmed, with a 100 ohm source, a 2 pF load and the input biased at vcm. Both
conveyors are the extracted netlist of the drawn `dvcc` (capacitance only); the bias cell, the
R0 bank and the ladder's passives are simulated from their schematics, which is why signoff
labels every row "on the schematic". The figures come from `signoff run signoff/nippy_tune.toml`
(the `signoff` step of `make test`) at commit c9ef5b1, at the five corners of the locked limits:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 85 C | high |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ss_hot | ss | 1.62 V | 85 C | low |

with 40 fixed-seed mismatch samples at ss_cold and at ss_cold_rclow.

| Figure | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Cutoff at code 1 | 75 to 133 kHz | 82.1 kHz (120.4 at ss_cold_rclow) | ff_hot | extracted conveyor |
| Cutoff at code 15, typical | 1350 to 1650 kHz | 1453.2 kHz | tt | extracted conveyor |
| Code ratio error, N = 2, 4, 8, 15 | at most 5% | 3.47% (3.17 at ss_cold) | ss_hot | extracted conveyor |
| Code ratio error, stretch | at most 2% | 3.47%, missed | ss_hot | extracted conveyor |
| Passband peaking, codes 1 to 15 | at most 1 dB | 0.079 dB | ss_hot | extracted conveyor |
| X-loop phase margin, both conveyors, codes 1 and 15 | at least 55 deg | 59.7 deg | ss_cold | extracted conveyor |
| Gain, 300 mVpp at 20 kHz, code 4 | -1 to 0.5 dB | -0.15 dB | ff_hot | extracted conveyor |
| THD, 300 mVpp at 20 kHz, code 4 | at most -40 dBc | -65.8 dBc | ss_cold | extracted conveyor |
| Supply current, code 15 | at most 1000 uA | 798 uA | tt | extracted conveyor |
| Supply current, powered down | at most 2 uA | 0.098 uA | ff_hot | extracted conveyor |
| Output error 40 us after pd falls, code 1 | at most 2 mV | 0.083 mV | ff_hot | extracted conveyor |
| Mismatch samples meeting code ratio and peaking | at least 38 of 40 | 40 of 40 at both corners (ratio 2.4 to 4.1% at ss_cold, 0.2 to 1.9% at ss_cold_rclow) | ss_cold, ss_cold_rclow | extracted conveyor |
| Model against transistors, f0 at code 15 | at most 3% | not built | | |
| Output noise to 1.5 MHz, code 15, stretch | at most 60 uVrms | 190 uVrms, missed (.noise estimate) | ff_hot | extracted conveyor |

The drawn conveyor has its own configuration, `signoff/dvcc.toml`, which at the same commit ends
SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match,
an area of 18,956 um2, and an X-loop phase margin of at least 62.9 deg (ss_cold) at the five
corners for one conveyor loaded as conveyor 2 in the filter. Two planted faults are caught: conveyor 2's Z
outputs swapped back fails the wake row, and one Z+ unit drawn on the wrong bit's cascode line
fails LVS.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints. The runs kept outside CI (`make outside-ci`, `make crossings`) are recorded in Runs
outside CI, in doc/, with the output offset, supply rejection, DC input range and the
behaviour of each half of the class-AB follower.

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
It takes about ten minutes on 8 cores. `.ci/run` does the same from a clean clone.

Other targets:

| Target | What it runs |
|---|---|
| `make sim` | the typical AC sweep of codes 1 to 15, printing f0 and peaking for each code |
| `make layout` | the drawn conveyor, build/layout/dvcc.gds (also run by `make test`) |
| `make layout-png` | doc/dvcc_layout.png from the GDS |
| `make outside-ci` | the runs kept outside CI at the five corners |
| `make crossings` | the shortest benches at the crossings of the specified ranges |

While designing, one bench at one corner: `signoff sim signoff/nippy_tune.toml ac --corner tt`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | one block a file, hand-written SPICE |
| layout | the Magic script that draws the conveyor, and the script of its picture |
| benches | ngspice decks, one for each group of rows, and the THD script |
| signoff | the configuration, the locked limits and the pending list |
| runs | configurations of the runs kept outside CI |
| tests | pytest tests of the measurement code, with their cases, and the planted faults |
| doc | design review, design notes and the runs outside CI |
