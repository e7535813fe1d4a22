* thd6: harmonic distortion at 6 dB, 10 MHz, 1 Vpp differential output
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.param gain_db=6 echo_amp=1u reset_on=0

vdd vdd 0 {vdd}
vreset reset 0 dc {reset_on * vdd} pwl(0 {vdd} 100n {vdd} 101n 0)
vtester tester 0 0
iecho 0 in dc 0 ac 1 sin(0 {echo_amp} 10meg 500n)
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.include benches/hold.spice
.include benches/dcpoint.spice
.control
* input amplitude for 0.5 V peak differential, from the small-signal gain
ac lin 1 10meg 10meg
.endc
.include benches/gates.ctl
.control
let amplitude = 0.5 / abs(v(outp) - v(outn))
alterparam echo_amp = $&amplitude
alterparam reset_on = 1
reset
save outp outn
tran 1n 2.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata thd6.dat v(outp) v(outn)
.endc
.end
