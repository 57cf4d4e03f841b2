* Wire estimates of the low-pass section's cells, for runs that still build a conveyor's
* surroundings from the schematics. They are the values those schematics carried before the
* section was drawn; the drawn section's own runs use its extraction instead.

.subckt bias_wires vbtail gp vss
Cwr vbtail vss 50f
Cwp gp vss 50f
.ends bias_wires

.subckt r0_bank_wires out vss
Cwo out vss 60f
.ends r0_bank_wires

.subckt dpfic_wires n1 n2 c2 x1 x2 vss
Cwx1 x1 vss 10f
Cwx2 x2 vss 10f
Cwc2 c2 vss 50f
Cwn1 n1 vss 50f
Cwn2 n2 vss 50f
.ends dpfic_wires

.subckt top_wires gp vbtail vss
Cwb gp vss 100f
Cwt vbtail vss 100f
.ends top_wires
