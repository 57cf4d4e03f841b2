* nippy-tune high-pass section, second order
.include gic.spice
.subckt nippy_tune_hp vdd vss in out vcm ibias pd code0 code1 code2 code3
XBIAS ibias pd vcm out c2 vbtail gp vbq vbcn vbcp holdb pdb vdd vss bias
XCS in out vss series_cs
XL out c2 x1 x1 x2 x2 vcm code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss gic

* R0 = 27.6 kOhm / N, two low-pass banks side by side
XR0A out vcm code0 code1 code2 code3 vdd vss r0_bank
XR0B out vcm code0 code1 code2 code3 vdd vss r0_bank

* wire estimates
Cwb gp vss 100f
Cwt vbtail vss 100f
.ends nippy_tune_hp

* series Cs, MIM, bottom plate on the input side
.subckt series_cs in out vss
* eight 49.76 um squares, about 40 pF: Cs / Ct keeps the passband within -0.7 dB, and with
* C2 it sets the code-1 cutoff, centred between ff_hot and ss_cold_rclow
XCS0 out in sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
XCS1 out in sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
XCS2 out in sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
XCS3 out in sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
XCS4 out in sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
XCS5 out in sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
XCS6 out in sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
XCS7 out in sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
* bottom plate to substrate, about 0.03 fF/um^2
Cwp in vss 0.6p
.ends series_cs
