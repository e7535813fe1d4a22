* Test board: the chip with its transducer, ADC loads, tester coupling and pin drivers

.subckt board in tester outp outn reset_drive vdd vss gain_db=18 test_on=0 rm_noisy=1
xchip in test_in outp outn gain1 gain0 reset test_en vdd vss jasecho
xbvd in vss bvd rm_noisy={rm_noisy}
xloadp outp vss adc_load
xloadn outn vss adc_load

* tester reaches test_in through its coupling capacitor
* Its bias holds the pin at the input common mode, 0.45 vdd, so test_in has a DC level
* while Stest is open. The 1 MOhm is far above Rtest and the coupling capacitor's reactance.
ctester tester test_in 1n
rtester_bias test_in tester_bias 1meg
vtester_bias tester_bias vss {0.45 * vdd}

* digital pins through 100 Ohm; 00 6 dB, 01 12 dB, 10 18 dB
vgain1 gain1_drive vss {gain_db > 15 ? vdd : 0}
vgain0 gain0_drive vss {(gain_db > 9) && (gain_db < 15) ? vdd : 0}
vtest test_drive vss {test_on * vdd}
rgain1 gain1_drive gain1 100
rgain0 gain0_drive gain0 100
rtest test_drive test_en 100
rreset reset_drive reset 100

* select levels that the gate check expects
vwant12 want12 vss {gain_db < 15 ? vdd : 0}
vwant6 want6 vss {gain_db < 9 ? vdd : 0}
vwanttest want_test vss {test_on * vdd}
.ends board
