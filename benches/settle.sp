* settle: differential output after the reset pin falls, quiet input
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param gain_db=18 reset_fall=100n

vdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} {reset_fall} {vdd} {reset_fall + 1n} 0)
vtester tester 0 0
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.control
save outp outn reset
tran 1n 2.2u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(outp) v(outn) v(reset)
.endc
.end
