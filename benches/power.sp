* power: supply power in normal operation after a reset
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param gain_db=18

vdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vtester tester 0 0
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.control
save i(vdd) vdd
tran 1n 2u 0 2n
let supply_current = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata power.dat supply_current v(vdd)
.endc
.end
