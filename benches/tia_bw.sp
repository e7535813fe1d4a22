* tia_bw: closed-loop bandwidth of the TIA alone, transducer at its input, FVF input as its load
.include circuits/tia.spice
.include benches/bvd.spice

* The bias cell is not in this configuration, so ib gets its nominal 10 uA and
* vcm_ref its nominal 0.45 vdd from the bench.
vdd vdd 0 {vdd}
vcm vcm_ref 0 {0.45 * vdd}
ibias vdd ib dc 10u
vreset tia_rst 0 0
vreset_b tia_rst_b 0 {vdd}
vtest test 0 0
vtest_b test_b 0 {vdd}
ctester test_in 0 1n
* With Stest open test_in has no DC path, and the operating point fails at ff_hot
* unless something holds it.
rtester test_in vcm_ref 100meg
iecho 0 in dc 0 ac 1
xbvd in 0 bvd
xtia in test_in out out vcm_ref ib tia_rst tia_rst_b test test_b vdd 0 tia

* FVF input, 0.17 to 0.21 pF over the corners in the chain
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75

.control
op
let out_dc = v(out)
let in_dc = v(in)
print out_dc in_dc
ac dec 40 100k 1g
let transimpedance = v(out)
set wr_singlescale
set wr_vecnames
wrdata tia_bw.dat transimpedance
.endc
.end
