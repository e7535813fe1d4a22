* dcpoint: the chain's DC points at 18 dB with reset low and with reset high, every node written out
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.param gain_db=18 reset_on=0

vdd vdd 0 {vdd}
vreset reset 0 {reset_on * vdd}
vtester tester 0 0
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.include benches/hold.spice
.control
op
print all > dcpoint_low.txt
.endc
.include benches/gates.ctl
.control
alterparam reset_on = 1
reset
op
print all > dcpoint_high.txt
.endc
.end
