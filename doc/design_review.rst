Design review
=============

The plan was reviewed by reading and hand calculation, with nothing
simulated, and every fault below was shown with a failing case. The first
review found F1 to F8 and the second found R1 and R2, whose fixes are in the
first cut. The revision after the first cut was reviewed once more, with runs
of the first cut at the crossings of the specified ranges: F9 to F11, F17 and
F18 come from those runs and F12 to F16 from the reading. Each row names the
test or run that covers it. The runs made
outside CI are in Runs outside CI. Measured figures in the table are from
those runs and from signoff run on the schematic, as the README gives them.
A third review read the plan's revision for the high-pass section, the
capacitors and the whole macro by hand calculation, and found H1 to H5. A
fourth review read the plan for drawing each section whole, with the landed
cells, benches and layout script, by hand calculation, and found M1 to M5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - Conveyor 2's Z outputs swapped: Z+ on n1 makes the element a negative
       inductor, with a real pole at +0.52 w0, so out and c2 run to a rail
       after every wake, while an AC run still reads as a plain low-pass.
     - fatal
     - Z- of conveyor 2 on n1 and Z+ on n2 (dpfic).
     - wake row at every corner; wake at code 15 from the parked state,
       outside CI; the planted fault that swaps them back, which fails the
       wake row.
   * - F2
     - The synthesized inductor's phase shifts the code-15 cutoff by about
       1% a degree, and a lag of 14 degrees at 1.5 MHz misses the code
       ratio by 17%. Any capacitance on X adds a lead, because the units copy
       its current.
     - fatal
     - rc in series with C2 leads by the conveyors' lag, no capacitor on X,
       compensation on the gate line gn of conveyor 1.
     - code_ratio and f0_code15 rows.
   * - F3
     - The 100 ohm source raises f0 squared by Rs N / R0u, 2.5% at code 15,
       which leaves about 7 of 40 mismatch samples failing at slow and cold.
     - serious
     - rc's lead includes it.
     - code_ratio and mismatch_yield rows.
   * - F4
     - c2 swings 1.41 times the output, so conveyor 2's pairs steer fully for
       the THD tone and the wake step, and c2 passes the input stage's top.
     - serious
     - R1 = R, R3 = R/2, C2 = 2 C0, and split-tail pairs with 3 kOhm of
       degeneration, which hold half their Gm over +-230 mV at slow and cold.
       By hand the pairs see at most about 180 mV, and both pairs of a conveyor see
       the same voltage, so their curvature cancels in the loop.
     - thd row at slow and cold, wake row, DDA transfer run outside CI.
   * - F5
     - Switching units at their gates moves the gate line's capacitance with
       the code, about 33 degrees of X-loop phase margin at code 1.
     - serious
     - Units switched at their cascode gates; every unit gate stays on gn and
       gp.
     - x_loop_pm row, codes 1 and 15, both conveyors, every corner.
   * - F6
     - ibias kept flowing in power-down, about 10.5 uA from a tile mirror at
       fast and hot against 2 uA.
     - serious
     - A series switch opens ibias; the benches feed it from a PMOS mirror on
       vdd and count the ibias pin in the supply figures.
     - idd_pd row at fast, 85 C and 1.98 V.
   * - F7
     - Code 0 with pd low leaves out and c2 floating while the macro draws
       current, and a later code starts from wherever c2 drifted.
     - minor
     - Code 0 is valid only with pd high (pin table of the README).
     - code0 run outside CI: code 0 with pd low, then pd high, code 1 and
       pd low.
   * - F8
     - The noise estimate was low: about 90 uVrms against the 60 uVrms
       stretch row.
     - minor
     - None yet. The output pair's gm/Id and a 1:K bank ratio are the knobs.
     - noise stretch row (122 to 160 uVrms on the schematic, signoff run).
   * - R1
     - Power-down reached only the bias cell, so the conveyors' gate lines
       floated at their active voltages and the output pairs kept about 20 uA.
     - serious
     - The power-down line (as pdb) goes through dpfic into every conveyor:
       gn and the input stage's mirror go to vdd, the Z- mirror gate to vdd,
       and the cascodes to their off rails. The supply bench measures power-down
       after active operation at code 15.
     - idd_pd row.
   * - R2
     - A 20 uA pair linear to 0.25 V has at most 80 uS, which gives X loops of
       10 to 19 MHz, not 30, and a net phase of -2.6 to +3.7 degrees over
       corners against 1.5.
     - serious
     - Tails of 30 uA with 3 kOhm of degeneration (250 uS a pair at slow and
       cold), and compensation on conveyor 1 alone, so both loops reach about
       25 to 31 MHz at typical. The code ratio still spans -3.0% to +3.9%
       over corners, which the limit of 5% holds.
     - code_ratio, x_loop_pm and mismatch_yield rows.
   * - F9
     - The locked corners paired the passives with the temperature that
       offsets them. With passives high at 85 C and low at -40 C the first
       cut read 72.65 and 135.46 kHz at code 1, and the MIM and res_high_po
       alone span x1.815 against the band's x1.773.
     - serious
     - Both extremes are locked corners (ff_hot, ss_cold_rclow). C0 and C2
       are nfet gates, whose capacitance moves 0.6% over the corners in the
       kit's models, so only the resistors spread the cutoff (x1.45).
     - f0_code1 row at five corners; the three attempts in the design
       notes.
   * - F10
     - The code ratio read 6.4% at ss, 1.62 V, 85 C with passives low,
       where the slowest X loops meet a high cutoff.
     - serious
     - ss_hot is a locked corner. Faster loops through a doubled output
       stage (F13), gate capacitors that narrow the cutoff's spread, and rc
       recentred over the five corners.
     - code_ratio row at ss_hot.
   * - F11
     - The class-A driver let X source at most 10 uA, about 270 mV above
       vcm at DC.
     - serious
     - Class-AB follower of F12. At DC it is still class A, so the DC input
       range is measured and stated.
     - wake row at ss_cold_rclow; dc_range and xcurrent runs outside CI.
   * - F12
     - A floating class-AB control between the gate lines needs about
       1.90 V at ss_cold.
     - fatal for that topology
     - Quasi-floating PMOS gate gq, coupled from gn by a 12.8 pF MIM,
       biased from gp through a pseudo-resistor on vbq and held at gp by a
       switch during power-down and a few microseconds after.
     - x_loop_pm and wake rows; xcurrent run at ss_cold and ss_hot.
   * - F13
     - Degeneration alone cannot make the loop lag follow the cutoff.
     - fatal for code_ratio at ss_hot
     - Output pair of two units with the banks at half weight, C0 and C2
       halved and R0 doubled to keep f0 and Q, and rc recentred. A lead that
       follows the lag was tried and did not fit (design notes).
     - code_ratio and x_loop_pm rows at five corners, mismatch_yield at
       both slow and cold corners.
   * - F14
     - The PMOS signal gate line slows the loop, and a 30 um2 lvt copy
       mismatches by 2%.
     - serious
     - Quarter-size Z- copies, the PMOS line counted in the compensation,
       and the speed recovered through the doubled output stage.
     - x_loop_pm, code_ratio and mismatch_yield rows.
   * - F15
     - Every Z- unit copying both halves takes the supply past 1 mA.
     - serious
     - Conveyor 2's Z- path runs at a quarter of the unit current into x4
       mirrors.
     - idd_code15 row.
   * - F16
     - Cascoded DDA tails lift the input range above the signal's low end
       at ss_cold.
     - serious
     - The tails stay plain 24/2 devices. The bias cell is a cascode mirror
       tree whose reference and distribution legs are cascoded by copies of a
       DDA input device with the gate on vcm, so the reference drain follows
       the tails' own drain voltage (0.28 to 0.38 V over the corners).
     - thd row at both slow and cold corners; dda_transfer run; bias-lines
       run (tail current against ibias at five corners and 1.62 to 1.98 V).
   * - F17
     - The supply reaches the output at -21 to -27 dB.
     - serious
     - The path is the input stage: its mirror load and the input devices
       saw a Vds that followed vdd. The mirror is cascoded on vbcp. Input
       cascodes did not fit the headroom (design notes), so the remaining
       path is recorded, not removed.
     - psrr run outside CI, codes 1 and 15 at five corners.
   * - F18
     - The output offset reached 30 mV and changed sign with code and
       corner.
     - serious
     - The input stage's systematic offset (mirror Vds) and the leakage of
       off units' lvt PMOS cascodes. Cascoded mirror and standard PMOS
       cascodes.
     - offset run outside CI, every code at five corners.
   * - H1
     - The high-pass cutoff follows the series MIM in full: Q = R0
       sqrt(Ct / L) rises with Ct and a higher Q lowers a high-pass -3 dB
       point, so the passives alone spread the code-1 cutoff by about x1.775
       against the band's x1.773.
     - serious
     - The section is centred on its own with a nominal Q near 0.8 at tt,
       where the -3 dB point moves with Q to the power -0.67 instead of -1,
       and rc recentred for its own ladder. Three attempts are in the design
       notes. The limit stands as it is.
     - f0_code1 and peaking rows of the high-pass configuration at five
       corners, and its vcm window rows at 0.90 and 1.10 V; the oxide-corner
       run outside CI.
   * - H2
     - A top cell listed as the only leaf would hide the drawn conveyor from
       the X-loop bench, the model's block runs and the sign fault.
     - serious
     - Both models configurations listed the drawn leaves and never a parent
       with its schematic. Since the low-pass section was drawn whole its
       configuration lists the core with its layout beside the leaves (M1), and
       the sign fault patches the core's script and schematic alike. The
       high-pass section still lists the leaves alone, and drawing it whole is
       on the pending list.
     - both configurations as they stand; the swapped-Z fault; the
       macro-layout row of the pending list.
   * - H3
     - rc does not carry over: in the high-pass ladder it acts as a
       conductance N^2 rc / (4 R1 R3) beside R0, and the source's share of the
       code ratio changes sign.
     - minor
     - The high-pass integrator has its own rc (2/3.95 res_high_po), set so
       that the code ratio sits between ss_cold and ss_hot.
     - code_ratio and mismatch_yield rows of the high-pass configuration.
   * - H4
     - While pd is high the park switch holds the high-pass output only
       weakly against Cs, so a live input reaches out.
     - minor
     - No series switch, since one in the signal path would add its
       resistance to the source's. The feed-through is stated in the
       datasheet.
     - hp_feedthrough run outside CI at five corners.
   * - H5
     - R0 returns its signal current to vcm, and the high-pass conveyor 1
       senses vcm directly, so the tile's vcm impedance enters the response.
     - minor
     - Every bench of both sections feeds vcm through 50 ohm, and the
       datasheet states 50 ohm as the most the tile's vcm source may have.
       Both models carry vcm as a node with that resistance.
     - every row of both configurations; the model rows.
   * - M1
     - The drawn conveyor's x is an inner metal3 line and its xs pin sits on
       the left edge, so the top's link between them is about 100 um of wire on
       the X loop, where each fF costs about 0.27 degrees of the 4.2 in hand at
       ss_cold. Benches that kept the leaves with a typed-in load would miss it.
     - serious
     - Each section is drawn as a core (``nippy_tune_core``) with x1, x1s, x2
       and x2s as adjacent ports on its left edge and each X resistor beside
       them, and a top (``nippy_tune``) that adds two short links. The low-pass
       configuration lists the core with its layout, and the X-loop bench opens
       both loops at the core's ports. The X nodes carry 13.7 fF of the core's
       own wiring (model bench at tt).
     - x_loop_pm at five corners on the core's extraction; the model bench's
       wiring figures.
   * - M2
     - Once the estimates leave the cells, runs that build the section from
       schematics would simulate n1, n2, c2 and x bare.
     - minor
     - The runs outside CI move onto the core's extraction (runs/*.toml), and
       the one CI bench that still builds a conveyor's surroundings from
       schematics, the drawn conveyor's own X-loop bench, takes the old
       estimates from benches/wire_estimates.spice. The high-pass section's
       own cells keep their estimates until that section is drawn.
     - dvcc configuration's x_loop_pm; the runs' configurations.
   * - M3
     - The model bench built its filter from the schematics with their
       includes stripped and held the 50 fF and 10 fF estimates as constants,
       so its agreement row compared the model with a hybrid.
     - minor
     - The model bench lists the core and every leaf with its layout, and
       reads the wiring on n1, n2, c2 and the X nodes from the core's
       extraction, less what the leaves' own extractions hold, which the block
       runs measure already.
     - model_f0_code15 row; the model bench's known-answer tests.
   * - M4
     - The area budget left out the bias cell's three 50 x 50 um MIMs and the
       gate-line MIMs and X resistors.
     - minor
     - The budget was restated (about 0.079 mm2 before stacking). The bias cell
       stacks its MIMs over its own devices, and C0 and C2 sit under the
       conveyors' MIMs, which leave the ground below them free of devices.
     - nippy_tune.area_um2 of the macro configuration (75,399 um2).
   * - M5
     - The conveyor's script deleted every .mag in build/layout, so a leaf
       drawn before it would be read back as an empty cell.
     - minor
     - Each script deletes only its own .mag and .gds (start_cell in
       layout/draw.tcl), and ``make layout`` draws the leaves before the core
       and the top, stopping with the script's name on a Tcl error.
     - ``make layout`` in every CI run and in each layout fault's rebuild.
   * - D1
     - Promised but untested: code and pd at 0.3 or 0.7 vdd, no load, pd low
       while vdd ramps. Each breaks a row.
     - serious
     - Both now require rail-to-rail pins, 2 pF, pd high while vdd ramps.
     - no bench.
