* release: order, gaps and N/P skew of the reset switch drives after the reset pin falls
.include circuits/jasecho.spice
.include benches/board.spice
.include benches/bvd.spice
.include benches/adc_load.spice
.option klu
.param gain_db=18

vdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vtester tester 0 0
xboard in tester outp outn reset vdd 0 board gain_db={gain_db} test_on=0

.control
save reset xboard.xchip.xcore.pga_rst xboard.xchip.xcore.pga_rst_b xboard.xchip.xcore.tia_rst
+ xboard.xchip.xcore.tia_rst_b xboard.xchip.xcore.s2d_rst xboard.xchip.xcore.s2d_rst_b
tran 0.02n 160n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata release.dat v(reset) v(xboard.xchip.xcore.pga_rst) v(xboard.xchip.xcore.pga_rst_b)
+ v(xboard.xchip.xcore.tia_rst) v(xboard.xchip.xcore.tia_rst_b) v(xboard.xchip.xcore.s2d_rst)
+ v(xboard.xchip.xcore.s2d_rst_b)
.endc
.end
