* startup: supply ramp from zero with reset high, every node starting at 0 V
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param gain_db=18 ramp_us=1

vdd vdd 0 pwl(0 0 {ramp_us * 1u} {vdd})
vtester tester 0 0
vlength run_length 0 {ramp_us * 1u + 15u}
rlength run_length 0 1meg
xboard in tester outp outn vdd vdd 0 board gain_db={gain_db} test_on=0

.control
let stop = @vlength[dc]
save i(vdd) vdd
tran 5n $&stop 0 50n uic
let supply_current = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply_current v(vdd)
.endc
.end
