nippy_tune supply current at code 15 and in power-down

.include $ROOT/cells/nippy_tune.spice
.option num_threads=1

* supplies and references
Vdd vdd 0 {vdd}
Vidd vdd vdd_dut 0
Vcm vcm 0 1.0

* input at vcm through the 100 ohm source, output load
Vin src 0 dc 1.0
Rsrc src in 100
Cload out 0 2p

* bias mirror, 10 uA into ibias
Iref ref 0 10u
XMref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout mirror ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias mirror ibias 0

* active to 60 us, then power-down
Vpd pd_drive 0 pwl(0 0 60u 0 60.002u {vdd})
Rpd pd_drive pd 1k

* code 15
Vcode0 code0_drive 0 dc {vdd}
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 dc {vdd}
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 dc {vdd}
Rcode2 code2_drive code2 1k
Vcode3 code3_drive 0 dc {vdd}
Rcode3 code3_drive code3 1k

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save i(vidd) i(vibias)
tran 100n 110u 0 100n

* vdd pin plus ibias pin
let isupply = i(vidd) + i(vibias)
meas tran iactive avg isupply from=40u to=60u
meas tran ipowerdown avg isupply from=90u to=110u
let idd_code15_ua = iactive*1e6
let idd_pd_ua = ipowerdown*1e6
print idd_code15_ua idd_pd_ua
.endc

.end
