* test1m: test-path gain at 1 MHz, (outp - outn) / tester voltage
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.param gain_db=18 reset_on=0

vdd vdd 0 {vdd}
vreset reset 0 {reset_on * vdd}
vtester tester 0 dc 0 ac 1
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=1

.include benches/hold.spice
.include benches/dcpoint.spice
.control
ac lin 1 1meg 1meg
.endc
.include benches/gates.ctl
.control
let test_gain = (v(outp) - v(outn)) / v(tester)
set wr_singlescale
set wr_vecnames
wrdata test1m.dat test_gain
.endc
.end
