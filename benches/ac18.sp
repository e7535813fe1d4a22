* ac18: passband of the whole chain at 18 dB
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.param gain_db=18 reset_on=0

vdd vdd 0 {vdd}
vreset reset 0 {reset_on * vdd}
vtester tester 0 0
iecho 0 in dc 0 ac 1
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.include benches/hold.spice
.include benches/dcpoint.spice
.control
ac dec 20 100 300meg
.endc
.include benches/gates.ctl
.control
let transimpedance = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ac18.dat transimpedance
.endc
.end
