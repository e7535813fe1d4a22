* psrr18: supply ripple to differential output at 18 dB, reset low
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.param gain_db=18 reset_on=0

vdd vdd 0 dc {vdd} ac 1
vreset reset 0 {reset_on * vdd}
vtester tester 0 0
iecho 0 in 0
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.include benches/hold.spice
.include benches/dcpoint.spice
.control
ac dec 10 10k 100meg
.endc
.include benches/gates.ctl
.control
let output = v(outp) - v(outn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr18.dat output supply
.endc
.end
