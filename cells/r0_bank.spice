* termination R0 = 55.2 kOhm / N, switched at the vcm end
.subckt r0_bank out vcm code0 code1 code2 code3 vdd vss

* code inverters for the PMOS switches
* L = 1 against the static leakage in power-down at fast and hot.
XMI0 cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ0 cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1 cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ1 cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ2 cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ3 cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* units, 1 2 4 8
XU0 out vcm cb0 vdd vss r0_unit
XU1 out vcm cb1 vdd vss r0_unit
XU2 out vcm cb1 vdd vss r0_unit
XU3 out vcm cb2 vdd vss r0_unit
XU4 out vcm cb2 vdd vss r0_unit
XU5 out vcm cb2 vdd vss r0_unit
XU6 out vcm cb2 vdd vss r0_unit
XU7 out vcm cb3 vdd vss r0_unit
XU8 out vcm cb3 vdd vss r0_unit
XU9 out vcm cb3 vdd vss r0_unit
XU10 out vcm cb3 vdd vss r0_unit
XU11 out vcm cb3 vdd vss r0_unit
XU12 out vcm cb3 vdd vss r0_unit
XU13 out vcm cb3 vdd vss r0_unit
XU14 out vcm cb3 vdd vss r0_unit
.ends r0_bank

* one unit and its switch
.subckt r0_unit out vcm gate vdd vss
* 55.2 kOhm: Q = R0 N / (2 R) is 4% above 0.707, since the conveyors and the source lower it
* drawn as one snake of three 55.565 um segments, and l is the length that extraction reports
XR out mid vss sky130_fd_pr__res_high_po w=1 l=167.395
* lvt 10/0.35: about 2% of a unit
XMS mid gate vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends r0_unit
