* burst: baseline of the output after 5 us of full-scale 10 MHz echo at 18 dB
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param gain_db=18
.param echo_amp={0.5 / (20k * 2 * pow(2, gain_db / 6))}

vdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vtester tester 0 0

* fifty cycles from 1 us; the second source cancels the first from 6 us on
iburst 0 in sin(0 {echo_amp} 10meg 1u)
istop in 0 sin(0 {echo_amp} 10meg 6u)
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.control
save outp outn
tran 1n 7.5u 0 5n
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(outp) v(outn)
.endc
.end
