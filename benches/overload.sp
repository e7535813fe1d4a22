* overload: output baseline and echo gain after five times full scale at 18 dB, no reset between
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param gain_db=18
.param full_scale={0.5 / (20k * 2 * pow(2, gain_db / 6))}

vdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vtester tester 0 0

* ten cycles of echo from 1 us, three cycles of overload from 2.1 us, the same echo again
* from 4.9 us; each second source cancels the first after a whole number of cycles
iecho 0 in sin(0 {full_scale / 2} 10meg 1u)
iecho_stop in 0 sin(0 {full_scale / 2} 10meg 2u)
iover 0 in sin(0 {5 * full_scale} 10meg 2.1u)
iover_stop in 0 sin(0 {5 * full_scale} 10meg 2.4u)
iecho_after 0 in sin(0 {full_scale / 2} 10meg 4.9u)
iecho_after_stop in 0 sin(0 {full_scale / 2} 10meg 5.9u)
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.control
save outp outn
tran 1n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(outp) v(outn)
.endc
.end
