* headroom: saturation margin of every device that must stay saturated, reset low
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.include benches/headroom_replicas.spice
.param gain_db=18 reset_on=0

vdd vdd 0 {vdd}
vreset reset 0 {reset_on * vdd}
vtester tester 0 0
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.include benches/hold.spice
.include benches/dcpoint.spice
.control
op
.endc
.include benches/gates.ctl
.include benches/headroom.ctl
.end
