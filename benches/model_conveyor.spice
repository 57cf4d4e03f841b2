Conveyor parameters for the model, loaded as in the filter, codes 1 2 4 8 15

.param code = 15
* a run of this deck on its own keeps the estimate from before the section was drawn
.param x_wire = 10f
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* The copies are the same conveyor with its own bias, and differ only in the source that is
* driven, so every transfer comes out of one AC run.
.subckt conveyor_copy vdd pd code0 code1 code2 code3 ay1=0 ay2=0 ax=0 azp=0 azn=0
* each copy has its own vcm source, since copies that shared one would couple through its
* resistance
Vcm vcm_source 0 {vcm_level}
Rvcm vcm_source vcm 50

XIB ibias vdd tile_ibias
XBIAS ibias pd vcm vcm vcm vbtail gp vbq vbcn vbcp holdb pdb vdd 0 bias
XC y1 y2 x x gn zp zn vcm code0 code1 code2 code3 code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd 0 dvcc
XCC gn 0 gate_line_cap
* the X node's wiring, which the model bench sets from the section's extraction
Cwx x 0 {x_wire}

* X resistor, metered
Vr x xr dc 0
XR xr vcm 0 x_resistor

* drives
Vy1 y1 vcm dc 0 ac {ay1}
Vy2 y2 vcm dc 0 ac {ay2}
Ix 0 x dc 0 ac {ax}
Vzp zp vcm dc 0 ac {azp}
Vzn zn vcm dc 0 ac {azn}
.ends conveyor_copy

Vpd pd_drive 0 dc 0
XY1 vdd pd code0 code1 code2 code3 conveyor_copy ay1=1
XY2 vdd pd code0 code1 code2 code3 conveyor_copy ay2=1
XX vdd pd code0 code1 code2 code3 conveyor_copy ax=1
XZP vdd pd code0 code1 code2 code3 conveyor_copy azp=1
XZN vdd pd code0 code1 code2 code3 conveyor_copy azn=1

.control
set num_threads=1
save v(xy1.x) i(v.xy1.vr) i(v.xy1.vy1) i(v.xy2.vy2) i(v.xy1.vzp) i(v.xy1.vzn) v(xy2.x) v(xx.x) i(v.xx.vr) i(v.xzp.vzp) i(v.xzn.vzn)

* The operating point must not fall back to a short transient.
optran 1 1 1 0 10u 0

foreach code 1 2 4 8 15
  alter vcode dc = $code

  * 1 kHz for the gains, conductances and resistances, 1.5 MHz for the phases and capacitances
  * Z- draws from its node, so its current gain is the current into the pin.
  foreach step 1 2
    if $step = 1
      ac lin 1 1k 1k
      set band = low
    else
      ac lin 1 1.5meg 1.5meg
      set band = high
    end
    let ix = i(v.xy1.vr)
    let beta_y1 = v(xy1.x)
    let beta_y2 = -v(xy2.x)
    let alpha_zp = i(v.xy1.vzp)/ix
    let alpha_zn = -i(v.xy1.vzn)/ix
    let r_load = v(xy1.x)/ix
    let r_out = v(xx.x)/(1 - i(v.xx.vr))
    let y_zp = -i(v.xzp.vzp)
    let y_zn = -i(v.xzn.vzn)
    let y_y1 = -i(v.xy1.vy1)
    let y_y2 = -i(v.xy2.vy2)
    let code{$code}_beta_y1_{$band}_re = real(beta_y1)
    let code{$code}_beta_y1_{$band}_im = imag(beta_y1)
    let code{$code}_beta_y2_{$band}_re = real(beta_y2)
    let code{$code}_beta_y2_{$band}_im = imag(beta_y2)
    let code{$code}_alpha_zp_{$band}_re = real(alpha_zp)
    let code{$code}_alpha_zp_{$band}_im = imag(alpha_zp)
    let code{$code}_alpha_zn_{$band}_re = real(alpha_zn)
    let code{$code}_alpha_zn_{$band}_im = imag(alpha_zn)
    let code{$code}_r_load_{$band}_re = real(r_load)
    let code{$code}_r_load_{$band}_im = imag(r_load)
    let code{$code}_r_out_{$band}_re = real(r_out)
    let code{$code}_r_out_{$band}_im = imag(r_out)
    let code{$code}_y_zp_{$band}_re = real(y_zp)
    let code{$code}_y_zp_{$band}_im = imag(y_zp)
    let code{$code}_y_zn_{$band}_re = real(y_zn)
    let code{$code}_y_zn_{$band}_im = imag(y_zn)
    let code{$code}_y_y1_{$band}_re = real(y_y1)
    let code{$code}_y_y1_{$band}_im = imag(y_y1)
    let code{$code}_y_y2_{$band}_re = real(y_y2)
    let code{$code}_y_y2_{$band}_im = imag(y_y2)
    print code{$code}_beta_y1_{$band}_re code{$code}_beta_y1_{$band}_im code{$code}_beta_y2_{$band}_re code{$code}_beta_y2_{$band}_im code{$code}_alpha_zp_{$band}_re code{$code}_alpha_zp_{$band}_im code{$code}_alpha_zn_{$band}_re code{$code}_alpha_zn_{$band}_im code{$code}_r_load_{$band}_re code{$code}_r_load_{$band}_im code{$code}_r_out_{$band}_re code{$code}_r_out_{$band}_im code{$code}_y_zp_{$band}_re code{$code}_y_zp_{$band}_im code{$code}_y_zn_{$band}_re code{$code}_y_zn_{$band}_im code{$code}_y_y1_{$band}_re code{$code}_y_y1_{$band}_im code{$code}_y_y2_{$band}_re code{$code}_y_y2_{$band}_im
    destroy
  end
end
.endc

.end
