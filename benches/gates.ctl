* Check of the latched select levels, run after the first analysis with reset low.
* A gate more than 5% of vdd off its expected rail stops the run before any result is written.
.control
let supply = @vdd[dc]
let gate_sel12 = @m.xprobe_sel12.msky130_fd_pr__nfet_01v8[vgs]
let gate_sel6 = @m.xprobe_sel6.msky130_fd_pr__nfet_01v8[vgs]
let gate_test = @m.xprobe_test.msky130_fd_pr__nfet_01v8[vgs]
print gate_sel12 gate_sel6 gate_test
let off12 = abs(gate_sel12 - @v.xboard.vwant12[dc]) / supply
let off6 = abs(gate_sel6 - @v.xboard.vwant6[dc]) / supply
let offtest = abs(gate_test - @v.xboard.vwanttest[dc]) / supply
if off12 > 0.05 | off6 > 0.05 | offtest > 0.05
  echo "select gates off their rails: the latch state is not the one asked for"
  quit 1
end
.endc
