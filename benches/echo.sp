* echo: 10-cycle 10 MHz burst at half full scale through the whole chain
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param gain_db=18
.param echo_amp={0.25 / (20k * 2 * pow(2, gain_db / 6))}

vdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vtester tester 0 0

* the second source cancels the first after exactly ten cycles
iburst 0 in sin(0 {echo_amp} 10meg 600n)
istop in 0 sin(0 {echo_amp} 10meg 1600n)
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.control
save outp outn
tran 1n 1.6u 0 10n
set wr_singlescale
set wr_vecnames
wrdata echo.dat v(outp) v(outn)
.endc
.end
