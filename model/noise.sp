* model fit: input-referred noise at 18 dB, transducer noiseless
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/jasecho.spice
.include @ROOT@/benches/board.spice
.include @ROOT@/benches/bvd.spice
.include @ROOT@/benches/adc_load.spice
.param gain_db=18 reset_on=0
* the same DC options as benches/noise18.sp, which says why the iteration limit is raised
.option sparse itl1=1000

vdd vdd 0 {vdd}
vreset reset 0 {reset_on * vdd}
vtester tester 0 0
iecho 0 in dc 0 ac 1
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0 rm_noisy=0

.include @ROOT@/benches/hold.spice
.include @ROOT@/benches/dcpoint.spice
.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) iecho dec 40 1meg 20meg
setplot noise1
wrdata input_noise.dat inoise_spectrum
.endc
.include @ROOT@/benches/gates.ctl
.end
