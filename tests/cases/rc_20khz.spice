RC low-pass with its corner at 20 kHz, the source of rc_20khz.txt
Vin src 0 dc 1.0 sin(1.0 0.15 20k)
R1 src out 1k
C1 out 0 7.957747n
.control
save v(out) v(src)
tran 0.5u 200u 100u 0.1u
linearize v(out) v(src)
set wr_singlescale
set wr_vecnames
wrdata rc_20khz.txt v(out) v(src)
.endc
.end
