* startecho: supply ramp with reset high, release 10 us after 90% of vdd, then an 18 dB echo
.include circuits/jasecho.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param ramp_us=1
.param echo_amp={0.25 / (20k * 2 * 8)}
.param t90={0.9 * ramp_us * 1u}
.param release_time={t90 + 10u}
.param echo_start={release_time + 0.6u}

* supply and every pin level follow the ramp
vdd vdd 0 pwl(0 0 {ramp_us * 1u} {vdd})
vgain1 gain1_drive 0 pwl(0 0 {ramp_us * 1u} {vdd})
vgain0 gain0_drive 0 0
vtest test_drive 0 0
vreset reset_drive 0 pwl(0 0 {ramp_us * 1u} {vdd} {release_time} {vdd} {release_time + 1n} 0)
vtester_bias tester_bias 0 pwl(0 0 {ramp_us * 1u} {0.45 * vdd})
vtester tester 0 0
vlength run_length 0 {echo_start + 2.6u}
rlength run_length 0 1meg

* gain code 10 (18 dB), test_en low
rgain1 gain1_drive gain1 50
rgain0 gain0_drive gain0 50
rtest test_drive test_en 50
rreset reset_drive reset 50
xchip in test_in outp outn gain1 gain0 reset test_en vdd 0 jasecho
xbvd in 0 bvd
xloadp outp 0 adc_load
xloadn outn 0 adc_load
ctester tester test_in 1n
rtester_bias test_in tester_bias 1meg

* 25 cycles of 10 MHz at half full scale; the second source cancels the first
iecho 0 in sin(0 {echo_amp} 10meg {echo_start})
istop in 0 sin(0 {echo_amp} 10meg {echo_start + 2.5u})

.control
let stop = @vlength[dc]
save outp outn reset i(vdd) vdd
tran 1n $&stop 0 5n uic
let supply_current = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startecho.dat v(outp) v(outn) v(reset) supply_current v(vdd)
.endc
.end
