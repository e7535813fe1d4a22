* noise18: input-referred noise at 18 dB, 1 to 16 MHz, transducer noiseless
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.param gain_db=18 reset_on=0
* With a noise analysis in the deck, the kit's models (tnoimod = 1) give every transistor
* internal source and drain nodes, and the larger DC problem can take a few hundred Newton
* iterations from the guesses (471 at sf_cold); the default limit of 100 sent it to gmin and
* source stepping, which failed, and to a transient DC point in another state.
.option sparse itl1=1000

vdd vdd 0 {vdd}
vreset reset 0 {reset_on * vdd}
vtester tester 0 0
iecho 0 in dc 0 ac 1
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0 rm_noisy=0

.include benches/hold.spice
.include benches/dcpoint.spice
.control
noise v(outp, outn) iecho dec 40 1meg 20meg
.endc
.include benches/gates.ctl
.control
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise18.dat inoise_spectrum
setplot noise2
let in_total = inoise_total
wrdata noise18_total.dat in_total
.endc
.end
