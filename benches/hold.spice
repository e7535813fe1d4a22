* Latch hold and select probes for DC points with reset low
* A DC point with reset low leaves the mode latches bistable, and ngspice drops .nodeset
* values once it falls back to gmin stepping, which every DC point of the chain needs. So
* each latch's storage node is tied through 100 Ohm to the pin level that it would have
* taken during reset. The tie carries no current once the latch sits in that state.
rhold_gain1 xboard.xchip.xcore.xctrl.xgain1_latch.a_560_47# xboard.gain1_drive 100
rhold_gain0 xboard.xchip.xcore.xctrl.xgain0_latch.a_560_47# xboard.gain0_drive 100
rhold_test xboard.xchip.xcore.xctrl.xtest_latch.a_560_47# xboard.test_drive 100

* select level probes
* An AC or noise analysis keeps each device's operating point but not the node voltages,
* so benches/gates.ctl reads the select levels back as the Vgs of these minimum nfets.
xprobe_sel12 0 xboard.xchip.xcore.sel12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe_sel6 0 xboard.xchip.xcore.sel6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe_test 0 xboard.xchip.xcore.test 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
