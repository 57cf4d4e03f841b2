nippy_tune supply rejection, vdd to out at codes 1 and 15

.include $ROOT/cells/nippy_tune.spice
.option num_threads=1

* supplies and references, 1 V of AC on vdd
Vdd vdd 0 dc {vdd} ac 1
Vidd vdd vdd_dut 0
Vcm vcm 0 1.0

* input at vcm through the 100 ohm source, output load
Vin src 0 dc 1.0 ac 0
Rsrc src in 100
Cload out 0 2p

* bias mirror, 10 uA into ibias, on the same vdd
Iref ref 0 10u
XMref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout mirror ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias mirror ibias 0

* power-down low
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 1k

* A high code pin comes from logic on the same vdd, so each drive is vdd times its bit.
Ecode0 code0_drive 0 vdd 0 1
Rcode0 code0_drive code0 1k
Ecode1 code1_drive 0 vdd 0 0
Rcode1 code1_drive code1 1k
Ecode2 code2_drive 0 vdd 0 0
Rcode2 code2_drive code2 1k
Ecode3 code3_drive 0 vdd 0 0
Rcode3 code3_drive code3 1k

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out)

* Left alone, ngspice falls back to a short transient when the operating point fails,
* and the AC would run about an unsettled bias. Without that step the run stops instead.
optran 1 1 1 0 10u 0

foreach code 1 15
  let bit = 0
  if $code = 15
    let bit = 1
  end
  alter ecode1 gain = $&bit
  alter ecode2 gain = $&bit
  alter ecode3 gain = $&bit
  ac dec 50 1k 30meg

  * The source is 1 V, so out is the gain. An exact zero means the ripple never
  * reached out, and its log would be read as a figure, so that run is stopped.
  let magnitude = abs(v(out))
  if vecmin(magnitude) = 0
    echo "Error: no ripple reaches out at code $code"
    quit 1
  end
  let gain = db(magnitude)
  meas ac psrr_code{$code}_1k_db find gain at=1k
  meas ac psrr_code{$code}_10k_db find gain at=10k
  meas ac psrr_code{$code}_100k_db find gain at=100k
  meas ac psrr_code{$code}_1meg_db find gain at=1meg
  let psrr_code{$code}_worst_db = vecmax(gain)
  print psrr_code{$code}_worst_db
  destroy
end
.endc

.end
