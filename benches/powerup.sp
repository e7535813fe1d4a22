* powerup: supply ramp with reset low, one minimum reset pulse, then baseline and echo at 18 dB
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param gain_db=18 ramp_us=1 reset_width=100n
.param echo_amp={0.25 / (20k * 2 * pow(2, gain_db / 6))}

* The reference run starts from a DC point with reset high and holds it for 300 ns plus the
* pulse width. Both runs place the baseline and the echo at the same offsets from the release.
.param reference=0
.param release_time={(reference ? 300n : ramp_us * 1u + 5u) + reset_width}
.param idle={reference ? vdd : 0}

vdd vdd 0 pwl(0 {idle} {ramp_us * 1u} {vdd})
vreset reset 0 pwl(0 {idle} {release_time - reset_width - 1n} {idle} {release_time - reset_width} {vdd}
+ {release_time} {vdd} {release_time + 1n} 0)
vtester tester 0 0
vlength run_length 0 {release_time + 3.5u}
rlength run_length 0 1meg
* step limit of the ramp run: 200 steps over the ramp, so 5 ns for the 1 us ramp and 100 ns for
* the 20 us one, whose 25 us of ramp and wait were bound by the step limit alone; from the pulse on
* the truncation error sets the steps. The reference run, from a DC point, takes 10 ns.
vstep step_limit 0 {ramp_us * 5n}
rstep step_limit 0 1meg

* ten cycles from 2.3 us after release; the second source cancels the first
iburst 0 in sin(0 {echo_amp} 10meg {release_time + 2.3u})
istop in 0 sin(0 {echo_amp} 10meg {release_time + 3.3u})
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.control
set wr_singlescale
set wr_vecnames

* ramp from every node at 0 V
let stop = @vlength[dc]
let step = @vstep[dc]
save outp outn reset
tran 1n $&stop 0 $&step uic
wrdata powerup_main.dat v(outp) v(outn) v(reset)

* reference from the reset state
alterparam reference=1
reset
let stop = @vlength[dc]
save outp outn reset
tran 1n $&stop 0 10n
wrdata powerup_reference.dat v(outp) v(outn) v(reset)
.endc
.end
