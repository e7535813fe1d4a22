* model fit: passband at one gain, and at 18 dB the test path
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/jasecho.spice
.include @ROOT@/benches/board.spice
.include @ROOT@/benches/bvd.spice
.include @ROOT@/benches/adc_load.spice
.param gain_db=@GAIN@ reset_on=0 test_on=0

vdd vdd 0 {vdd}
vreset reset 0 {reset_on * vdd}
vtester tester 0 dc 0 ac {test_on}
iecho 0 in dc 0 ac {1 - test_on}
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on={test_on}

.include @ROOT@/benches/hold.spice
.include @ROOT@/benches/dcpoint.spice
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 300meg
.endc
.include @ROOT@/benches/gates.ctl
.control
let transimpedance = v(outp) - v(outn)
wrdata passband@GAIN@.dat transimpedance
if @GAIN@ = 18

* test path
alterparam test_on = 1
reset
ac lin 1 1meg 1meg
let test_gain = (v(outp) - v(outn)) / v(tester)
wrdata test_path.dat test_gain
end
.endc
.end
