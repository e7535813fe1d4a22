* dcpoint: the chain's DC point with reset low at 18 dB, every node written out
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.param gain_db=18

vdd vdd 0 {vdd}
vreset reset 0 0
vtester tester 0 0
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.include benches/hold.spice
.control
op
print all > dcpoint.txt
.endc
.include benches/gates.ctl
.end
