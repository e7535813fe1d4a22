* model at 18 dB: passband, output noise and a full-scale 10 MHz sine
.include @HEADER@
.include @ROOT@/benches/board.spice
.include @ROOT@/benches/bvd.spice
.include @ROOT@/benches/adc_load.spice
.include model_params.spice
.subckt jasecho in test_in outp outn gain1 gain0 reset test_en vdd vss
nchip in test_in outp outn gain1 gain0 reset test_en vdd vss jasecho_model
.ends jasecho
.param gain_db=18 echo_amp=0

vdd vdd 0 {vdd}
vreset reset 0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vtester tester 0 0
iecho 0 in dc 0 ac 1 sin(0 {echo_amp} 10meg 500n)
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0 rm_noisy=0

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
ac dec 20 100 300meg
let transimpedance = v(outp) - v(outn)
wrdata model_passband.dat transimpedance
let amplitude = 0.5 / abs(transimpedance[100])
noise v(outp, outn) iecho dec 40 1meg 20meg
setplot noise1
wrdata model_noise.dat onoise_spectrum
setplot ac1
alterparam echo_amp = $&amplitude
reset
save outp outn
tran 1n 1.5u 0 1n
let differential = v(outp) - v(outn)
wrdata model_sine.dat differential
.endc
.end
