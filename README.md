# nippy-tune

nippy-tune is a hard macro for SKY130 with two second-order filter sections of the same pins: a
Butterworth low-pass (`nippy_tune`) and its matching high-pass (`nippy_tune_hp`). Under a 4-bit
code the cutoff steps from 100 kHz at code 1 to 1.5 MHz at code 15. The cutoff is untrimmed. At
code 1 it spans 81.0 to 119.0 kHz for the low-pass section, on the extraction of its drawn
layout, and 75.5 to 130.9 kHz for the high-pass section (its conveyors, bias cell and R0 banks
extracted, its passives schematic) over the five corners, against the
specification's 75 to 133 kHz (`signoff run` of both configurations at commit fff2e1c). Both sections synthesize their inductor from two differential voltage current
conveyors (DVCCs) around grounded resistors and a capacitor, so the ratio of cutoff to code rests
on current-mirror ratios, Q on ratios of resistors and capacitors, and only one RC product sets
the cutoff itself. The macro serves the reconfigurable filter tiles of a field-programmable
analog array and runs from 1.62 to 1.98 V.

## Low-pass section

An LC ladder whose series inductor is a digitally programmable floating impedance converter
(DPFIC). Each conveyor's summing network copies half its X current per unit of code, which gives
L = 4 R1 R3 C2 / N^2. With R1 = R3 = R / sqrt 2 and C2 = 2 C0 the cutoff is
f0 = N / (4 pi R C0) and Q = R0 N / (2 R).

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

## High-pass section

The same conveyors make a grounded inductor (`gic`) from out to vcm. A series MIM Cs joins in to
out, and two R0 banks side by side terminate out, so

```
 H(s) = s^2 L Cs / (s^2 L Ct + s L / R0 + 1),   L = 4 R1 R3 C2 / N^2,   R0 = 27.6 kOhm / N

           100 ohm source        Cs (MIM)                out, 2 pF load
 vin --/\/\/--+-- in ----------| |---------+---------------+---------+--------+
                                           |               |         |        |
   conveyor 1: y1 = vcm, y2 = out, Z+ -> c2            grounded L   R0 x 2   park
   conveyor 2: y1 = c2, y2 = vcm, Z+ -> out            (gic)        to vcm   (pd)
   both Z- banks off, with zn on vcm; c2 -rc- C2 to vss
```

Ct is Cs with everything else on out. The passband gain is Cs / Ct, about -0.6 dB. Cs is a MIM,
because a gate capacitor cannot float at vcm, and its corner moves Q = R0 sqrt(Ct / L) as well as
the natural frequency, so the high-pass cutoff follows 1 / (R Ct) more than the low-pass one
follows its passives. The section is therefore centred on its own, with a nominal Q near 0.8 at
tt (0.21 dB of peaking), where the -3 dB point is less sensitive to Q. Its f0 is the -3 dB point
of out against the passband gain read at five times the code's nominal cutoff (N x 500 kHz).
The input is AC-coupled, so the output's DC level is vcm plus conveyor 1's offset whatever the
input's level. While pd is high the park switch holds out against Cs only weakly, and a live
input feeds through (datasheet, Power-down and wake-up).

## Layout

The low-pass section is drawn whole as the macro `nippy_tune`. `make layout` runs a short Magic
script for each cell in `layout/`, from the kit's device generators, and builds the GDS of every
cell and a LEF abstract of the top (`build/layout/nippy_tune.lef`), none of which is committed. Two conveyors are
stacked, upside down to each other, around a channel that holds the bias cell and the R0 bank. C2
and C0 sit under the conveyors' MIMs behind a vss shield, and every row of the specification runs on
the flat extraction of the section. The high-pass section simulates the same drawn conveyor, bias
cell and R0 bank, and its own passives from their schematics with wire estimates; it is not drawn
whole yet. The low-pass macro measures 273.0 x 276.2 um (75,399 um2, signoff's nippy_tune.area_um2
of `signoff run signoff/nippy_tune_macro.toml` at commit fff2e1c).

![nippy_tune layout](doc/nippy_tune_layout.png)

| Pin | Edge | Layer |
|---|---|---|
| code0..code3, pd | top | metal5 |
| in, out, vcm, ibias | bottom | metal4 |
| vdd | top strap | metal3 |
| vss | bottom strap | metal3 |

The datasheet gives every pin's place from the LEF (Area and layout).

## Pins

| Pin | Use |
|---|---|
| vdd, vss | supply, 1.62 to 1.98 V |
| in | filter input, biased at vcm by the source (low-pass); AC-coupled through Cs (high-pass) |
| out | filter output, into a load of 2 pF (minimum, typical and maximum), capacitive only |
| vcm | common-mode reference, 0.90 to 1.10 V (1.00 V typical), from a source of at most 50 ohm |
| ibias | 10 uA reference current, sunk by the macro and opened in power-down |
| pd | power-down, active high: bias off, ibias open, out and c2 parked at vcm; driven rail to rail by logic on the macro's own vdd; held high while vdd ramps and released once vdd is steady, since the wake-up figures run from pd falling |
| code0..code3 | cutoff code N = 1 to 15, code0 the LSB, driven rail to rail by logic on the macro's own vdd |

Code 0 is valid only with pd high. To change the code through 0, assert pd, write the code and
release pd. With code 0 and pd low nothing holds the output and c2, which drift to levels that
depend on the corner while the macro still draws supply current (the code0 run in Runs outside
CI).

## Results

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the
code tables and every figure an integrator needs, each with the run that made it.
All figures are untrimmed, with a 100 ohm source, a 2 pF load, the input
biased at vcm and vcm fed through 50 ohm. Every low-pass row runs on the flat
extraction of the drawn section (capacitance only). The high-pass rows run on
the extracted conveyor, bias cell and R0 banks, with the section's own passives
from their schematics and wire estimates. The rows run at the five corners of the locked
limits (tt; ss_cold, ss_hot and ss_cold_rclow at 1.62 V; ff_hot at 1.98 V), with
40 fixed-seed mismatch samples at ss_cold and at ss_cold_rclow. Each section has
its own configuration (`signoff/nippy_tune.toml`, `signoff/nippy_tune_hp.toml`)
with the locked rows, and adds three rows of its own, unlocked: the code-1 band,
code ratio and peaking with vcm at 0.90 and 1.10 V, which set the vcm window.

<!-- results: generated by make results -->
Generated by `make results` from signoff's spec/table.md of `make test` at commit 071c6c5.

| Section | Row | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| low-pass | Cutoff at code 1 | at least 75, at most 133 kHz | 81.014 kHz | ff_hot | met | extracted section |
| low-pass | Cutoff at code 15, typical | at least 1350, at most 1650 kHz | 1435.9 kHz | tt | met | extracted section |
| low-pass | Worst \|f0(N)/(N f0(1)) - 1\| for N = 2, 4, 8, 15, extracted conveyor | at most 5 % | 3.6181 % | ss_hot | met | extracted section |
| low-pass | Code ratio within 2% after extraction | at most 2 % | 3.6181 % | ss_hot | missed (stretch) | extracted section |
| low-pass | Worst passband peaking over codes 1 to 15 | at most 1 dB | 0.089362 dB | ss_hot | met | extracted section |
| low-pass | Worst X-loop phase margin of both conveyors | at least 55 deg | 62.057 deg | ss_cold | met | extracted section |
| low-pass | Transient gain, 300 mVpp at 20 kHz, code 4 | at least -1, at most 0.5 dB | -0.063 dB | ss_cold | met | extracted section |
| low-pass | THD, 300 mVpp at 20 kHz, code 4 | at most -40 dBc | -64.34 dBc | ss_cold | met | extracted section |
| low-pass | Supply current at code 15 | at most 1000 uA | 804.72 uA | tt | met | extracted section |
| low-pass | Supply current powered down | at most 2 uA | 0.09846 uA | ff_hot | met | extracted section |
| low-pass | Output error from 40 us after power-down falls, input 200 mV above VCM, code 1 | at most 2 mV | 0.010231 mV | ff_hot | met | extracted section |
| low-pass | Share of 40 samples meeting code_ratio and peaking, extracted conveyor | at least 0.95 | 1 | ss_cold, mean of 40 samples | met | extracted section |
| low-pass | Model against transistors, f0 at code 15 | at most 3 % | 0.23379 % | ss_cold_rclow | met | model against extracted section |
| low-pass | Integrated output noise to 1.5 MHz at code 15 (.noise estimate) | at most 60 uVrms | 188.33 uVrms | ff_hot | missed (stretch) | extracted section |
| low-pass | Cutoff at code 1, vcm at 0.90 and 1.10 V | at least 75, at most 133 kHz | 79.721 kHz | ff_hot vcm_level=1.1 | met | extracted section |
| low-pass | Worst \|f0(N)/(N f0(1)) - 1\| for N = 2, 4, 8, 15, vcm at 0.90 and 1.10 V | at most 5 % | 3.585 % | ss_hot vcm_level=1.1 | met | extracted section |
| low-pass | Worst peaking over codes 1 to 15, vcm at 0.90 and 1.10 V | at most 1 dB | 0.11945 dB | ss_cold_rclow vcm_level=0.9 | met | extracted section |
| high-pass | High-pass cutoff at code 1 | at least 75, at most 133 kHz | 75.474 kHz | ff_hot | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | High-pass cutoff at code 15, typical | at least 1350, at most 1650 kHz | 1492.5 kHz | tt | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Worst \|f0(N)/(N f0(1)) - 1\| for N = 2, 4, 8, 15, extracted conveyor | at most 5 % | 3.2831 % | ss_cold | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Code ratio within 2% after extraction | at most 2 % | 3.2831 % | ss_cold | missed (stretch) | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Worst peaking over codes 1 to 15 | at most 1 dB | 0.43879 dB | ss_cold | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Worst X-loop phase margin of both conveyors of the grounded inductor | at least 55 deg | 60.695 deg | ss_cold | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Transient gain, 300 mVpp at 2 MHz, code 4 | at least -1, at most 0.5 dB | -0.6815 dB | ss_cold_rclow | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | THD, 300 mVpp at 2 MHz, code 4 | at most -40 dBc | -85.37 dBc | ss_cold_rclow | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Supply current at code 15 | at most 1000 uA | 602.85 uA | tt | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Supply current powered down | at most 2 uA | 0.098613 uA | ff_hot | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Output error from 40 us after power-down falls, input 200 mV above VCM, code 1 | at most 2 mV | 0.064703 mV | ss_cold_rclow | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Share of 40 samples meeting code_ratio and peaking, extracted conveyor | at least 0.95 | 1 | ss_cold, mean of 40 samples | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Model against transistors, f0 at code 15 | at most 3 % | 0.27832 % | ff_hot | met | model against extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Cutoff at code 1, vcm at 0.90 and 1.10 V | at least 75, at most 133 kHz | 75.412 kHz | ff_hot vcm_level=1.1 | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Worst \|f0(N)/(N f0(1)) - 1\| for N = 2, 4, 8, 15, vcm at 0.90 and 1.10 V | at most 5 % | 3.3092 % | ss_cold vcm_level=1.1 | met | extracted conveyors, bias and R0 banks; schematic passives |
| high-pass | Worst peaking over codes 1 to 15, vcm at 0.90 and 1.10 V | at most 1 dB | 0.53319 dB | ss_cold vcm_level=0.9 | met | extracted conveyors, bias and R0 banks; schematic passives |
<!-- end of results -->

The model rows compare the Python model of each ladder (model/) with the
transistors at code 15. Its parameters come from block runs of the drawn leaves
at each corner, inside each section's `model` bench, and the low-pass model reads
the section's wiring on n1, n2, c2 and the X nodes from the core's extraction.

The drawn conveyor has its own configuration, `signoff/dvcc.toml`, and the
low-pass macro another, `signoff/nippy_tune_macro.toml`. Both end SIGNOFF PASS:
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match, and for the conveyor an X-loop phase margin of at least 55 degrees at the
five corners for one conveyor loaded as conveyor 2 in the low-pass filter, for
the macro its LEF and the code ratio on its whole extraction at the five corners.
Five planted faults are caught. Conveyor 2's Z outputs swapped back, in the
core's schematic and drawing alike, fail the low-pass wake row; one Z+ unit
drawn on the wrong bit's cascode line fails the conveyor's LVS; two code lines
crossed on their way to the R0 bank in the core's drawing fail the macro's LVS;
one bit-3 Z+ unit wired to bit 2 in the schematic and the drawing alike fails
the low-pass code ratio; and the grounded inductor's Y inputs swapped (a
negative inductor, whose cutoffs then jump with the code) fail the high-pass code ratio.

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints. The runs kept outside CI are recorded in
doc/outside_ci.rst, each with its command and commit.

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

`make setup` installs the Python packages (numpy, scipy, pytest, matplotlib). `make test` runs
the pytest tests, then `signoff run` on each configuration in `signoff/`, and prints the pending
list. `.ci/run` does the same from a clean clone with an empty HOME, and took 21 min 24 s at
commit 071c6c5 and 15 min 53 s at 44bfc27 (which changes the layout scripts, not the GDS) on 8
cores (`make test` 1278 s and 949 s), within the 25 minutes aimed at
(doc/design_notes.rst, CI took 26 minutes on the drawn section).

Other targets:

| Target | What it runs |
|---|---|
| `make sim` | the typical AC sweep of codes 1 to 15 of both sections, printing f0 and peaking for each code |
| `make layout` | every drawn cell, the low-pass core and top, their GDS and the top's LEF in build/layout (also run by `make test`) |
| `make layout-png` | doc/dvcc_layout.png and doc/nippy_tune_layout.png from the GDS |
| `make pin-table` | doc/tables/nippy_tune_pins.rst, the macro's pin places from its LEF |
| `make results` | the results table above and doc/tables/results_table.rst, from the tables that `make test` left |
| `make -j5 outside-ci` | the runs kept outside CI at the five corners |
| `make -j5 wake-char` | the wake-up at every code, both pd edges and both input levels, at the five corners |
| `make -j5 bias-lines` | the bias lines over the supply range and their start-up, at the five corners |
| `make -j5 model-codes` | the low-pass model's f0 and Q for every code at the five corners, doc/tables/model_codes.rst |
| `make -j2 model-histogram` | the code-ratio histogram from the banks' unit mismatch, at both slow and cold corners |
| `make record-tables` | doc/tables/, the tables of the runs above |
| `make datasheet-plots` | the datasheet's plots, from the runs above and `make test` |
| `make crossings` | the low-pass section's shortest benches at the crossings of the specified ranges |
| `make -j6 crossings-hp` | the same for the high-pass section |
| `make -j5 outside-ci-hp` | the high-pass section's runs kept outside CI |
| `make -j5 pins` | the vcm, in, ibias, out, code and pd pins of both sections at the five corners |
| `make -j7 oxide-corner` | the ac bench of both sections on the kit's discrete models, whose gate oxide moves with the process corner |

While designing, one bench at one corner: `signoff sim signoff/nippy_tune.toml ac --corner tt`
(or `signoff/nippy_tune_hp.toml` for the high-pass section).

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | one block a file, hand-written SPICE |
| model | the Python models of both ladders, their command benches and the records |
| layout | one Magic script a drawn cell, the procedures they share (draw.tcl), and the script of the layout pictures |
| benches | ngspice decks, one for each group of rows, the shared tile fixture, and the THD script |
| signoff | the configurations, the locked limits and the pending list |
| runs | configurations of the runs kept outside CI |
| tests | pytest tests of the measurement code, with their cases, and the planted faults |
| doc | datasheet, design review, design notes, the runs outside CI, the plot and table scripts |
