* tile fixture: supply, vcm, ibias, code and pd pins
* Each deck sets .param code, drives pd_drive and src, and places the macro.

.subckt tile_ibias ibias vdd
Iref ref 0 10u
XMR ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM ibias ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tile_ibias

* supplies, metered at the macro
Vdd vdd 0 {vdd}
Vidd vdd vdd_dut 0

* vcm from the tile's buffer, at the largest source resistance the macro allows
* R0 and the X resistors return their signal current here, and the conveyors sense vcm.
.param vcm_level = 1.0
Vcm vcm_source 0 {vcm_level}
Rvcm vcm_source vcm 50
XIB mirror vdd tile_ibias
Vibias mirror ibias 0

* pins through 1 kOhm
* The code is the voltage of Vcode, {code} unless a deck steps it with `alter vcode dc = N`,
* which takes effect without a reset; alterparam code with reset works too. Each bit is
* decoded from it here, with 0.5 added so that a solver's rounding can't move a floor.
* Decks that step the code keep ngspice's Sparse solver: starting from the previous code's
* operating point, KLU failed to find the next one in some mismatch samples.
* The code drives are logic on the same vdd, so a high pin carries the supply's ripple.
Rpd pd_drive pd 1k
Vcode code_value 0 {code}
Bcode0 code0_drive 0 v = v(vdd)*(floor(v(code_value) + 0.5) - 2*floor((v(code_value) + 0.5)/2))
Bcode1 code1_drive 0 v = v(vdd)*(floor((v(code_value) + 0.5)/2) - 2*floor((v(code_value) + 0.5)/4))
Bcode2 code2_drive 0 v = v(vdd)*(floor((v(code_value) + 0.5)/4) - 2*floor((v(code_value) + 0.5)/8))
Bcode3 code3_drive 0 v = v(vdd)*floor((v(code_value) + 0.5)/8)
Rcode0 code0_drive code0 1k
Rcode1 code1_drive code1 1k
Rcode2 code2_drive code2 1k
Rcode3 code3_drive code3 1k
