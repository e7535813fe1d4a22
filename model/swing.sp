* model fit: output common mode, then the swing under five times full scale at 18 dB
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/jasecho.spice
.include @ROOT@/benches/board.spice
.include @ROOT@/benches/bvd.spice
.include @ROOT@/benches/adc_load.spice
.option klu
.param gain_db=18
.param overload={5 * 0.5 / (20k * 2 * pow(2, gain_db / 6))}

vdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vtester tester 0 0
iover 0 in sin(0 {overload} 10meg 600n)
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 1n 0.9u 0 2n
let differential = v(outp) - v(outn)
let common_mode = (v(outp) + v(outn)) / 2
wrdata swing.dat differential common_mode
.endc
.end
