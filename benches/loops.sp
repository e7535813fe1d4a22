* loops: loop gain of every feedback loop by Tian's double injection, reset low and high
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
* The deck's own gain_db of 0 is no gain of the chip. It runs the loops that the other rows
* judge, with the chain at 18 dB. The runs that pm_pga asks for at 6, 12 and 18 dB run the PGA
* loop alone, which saves sixteen DC points a run.
.param gain_db=0 reset_on=0
.param chain_gain={gain_db == 0 ? 18 : gain_db}

vdd vdd 0 {vdd}
vreset reset 0 {reset_on * vdd}
vtester tester 0 0
vevery every_loop 0 {gain_db == 0 ? 1 : 0}
xboard in tester outp outn reset vdd 0 board gain_db={chain_gain} test_on=0

* current injection at the driving side of each break
itia 0 xboard.xchip.tia_o dc 0 ac 0
ifvf 0 xboard.xchip.fvf_o dc 0 ac 0
ipga 0 xboard.xchip.pga_o dc 0 ac 0
is2dp 0 xboard.xchip.s2d_p dc 0 ac 0
is2dn 0 xboard.xchip.s2d_n dc 0 ac 0

.include benches/hold.spice
.include benches/dcpoint.spice
.control
set loop_mode = _run
.endc
.include benches/loops.ctl
.control
alterparam reset_on = 1
reset
set loop_mode = _reset
.endc
.include benches/loops.ctl
.end
