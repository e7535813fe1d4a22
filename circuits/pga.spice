* Capacitive PGA on a current-reuse telescopic OTA

.subckt pga pga_in ota_out pga_out vcm_ref ib pga_rst pga_rst_b sel12 sel12_b sel6 sel6_b vblp vbln vdd vss

* bias
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ takes ib, wide so the mirrors' Vdsat stays low
xnpb pbias ibf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 10 uA
xnpc pcas ibf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 10 uA, pcas is near 0.45 V at ss_cold
xnpt ptd ibf vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 10 uA

* P tail and its mirror
* The P pair runs from a tail instead of vdd, so supply ripple no longer changes the P
* currents. The tail gate follows vdd through xdpt.
xptd ptd ptd vdd vdd sky130_fd_pr__pfet_01v8 w=18.6 l=0.5 ad=5.394 as=5.394 pd=37.78 ps=37.78  $ 1/43 of the tail
xrpt ptd ptg vss sky130_fd_pr__res_high_po w=0.35 l=400  $ about 370 kOhm
xdpt ptg vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF, with xrpt a 200 kHz corner
xptail ptop ptg vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78  $ about 430 uA, Vdsat near 0.09 V
xpnc ncas ptg vdd vdd sky130_fd_pr__pfet_01v8 w=14.8 l=0.5 ad=4.292 as=4.292 pd=30.18 ps=30.18  $ about 8 uA, sets the input pair's Vds

* P gate and P cascode levels
* Each replica hangs from vdd through the same drop as the tail's Vds, about 0.16 V
* at ss_cold and 0.23 V at ff_hot, so that the tail keeps its margin.
xrpb vdd pbias_src vss sky130_fd_pr__res_high_po w=0.35 l=45  $ 42 kOhm, same drop as xrpc
xppb pbias_top pbias pbias_src pbias_src sky130_fd_pr__pfet_01v8 w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ 1/28 of the P inputs, well on its source as theirs
xppbc pbias pcas pbias_top pbias_top sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ cascode replica, same Vsd as the inputs
xrpc vdd pcas_src vss sky130_fd_pr__res_high_po w=0.35 l=45  $ 42 kOhm
xppc pcas pcas pcas_src pcas_src sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ Vsg of the cascode plus about 0.2 V
* The N cascode gate rides on the input pair source, so the input Vds holds
* while vcm_ref moves with vdd.
xnnc ncas ncas source vss sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ about ten times the cascode density, input Vds about 0.15 V

* bias noise filter
* The N mirror gates sit behind an RC low-pass near 200 kHz, so the bias cell's noise
* stays out of the band. No DC current flows in the resistor.
xrib ib ibf vss sky130_fd_pr__res_high_po w=0.35 l=400  $ about 370 kOhm
xcib ibf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF

* filter bypass, closed while pga_rst is high
* Both filters take microseconds to follow a supply ramp, so they are shorted during reset.
* The half-size dummy takes back the ibf switch's channel charge at release.
xsib ib pga_rst ibf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ ibf is too low for a pfet
xsibd ibf pga_rst_b ibf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ dummy, half of xsib
xsptn ptd pga_rst ptg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ ptd is down at 0.52 V at sf_cold
xsptp ptd pga_rst_b ptg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes over where ptd sits high

* input stage
xns drain_s sum source vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8  $ lvt, gm/Id about 21, Vgs leaves room below the output
xnr drain_r sum_ref source vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
* The N tail follows the reference branch, so the N pair takes exactly the P
* current and both halves of the signal reach ota_out.
xtail source ref vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22  $ short for a light ref node, Vgs keeps xncr saturated at ff_hot
xps top_s gate_p ptop ptop sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ about 215 uA, regular pfet for ro, its gate is free to sit low
xpr top_r gate_r ptop ptop sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* cascodes
xncs ota_out ncas drain_s vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ gm ro about 80, Vdsat under 0.12 V at ff_hot
xncr ref ncas drain_r vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xpcs ota_out pcas top_s top_s sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ lvt with its well on its source, so pcas stays clear of xnpc
xpcr ref pcas top_r top_r sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* P gate coupling
* Both P gates sit on equal pseudo-resistors from pbias and are coupled alike, one to
* sum and one to its copy sum_ref, so whatever reaches one P gate reaches the other.
xcc sum gate_p sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6  $ 3 pF, ten times the P gate, larger costs beta
xcr sum_ref gate_r sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6  $ matches xcc
xpq pseudo pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 1.5 uA
xnq pseudo pseudo pbias vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  $ wide diode, pseudo-resistor runs at nA
xrp1 gate_p pseudo rp_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 20 to 35 MOhm for the pair, corner near 2 kHz
xrp2 rp_mid pseudo pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrr1 gate_r pseudo rr_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches xrp1
xrr2 rr_mid pseudo pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Reset holds both P gates at pbias, so the coupling caps are charged when pga_rst
* falls. The reset loop then runs on the N pair alone, which keeps it stable
* with Cin on the output.
xsgn gate_p pga_rst pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, low charge at release
xsgp gate_p pga_rst_b pbias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsrgn gate_r pga_rst pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches xsgn, same charge on both gates
xsrgp gate_r pga_rst_b pbias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input capacitor, 8 Cu
xcin1 pga_in sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03  $ Cu, 250 fF
xcin2 pga_in sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 pga_in sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 pga_in sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin5 pga_in sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin6 pga_in sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin7 pga_in sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin8 pga_in sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* feedback bank
xcf1 sum pga_out sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8  $ Cu less the 10 fF of the bleed across the bank
xcf2 sum plate12 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf3 sum plate6 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf4 sum plate6 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xs12n plate12 sel12 pga_out vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ lvt for 1.62 V, wider loads pga_out and costs THD
xs12p plate12 sel12_b pga_out vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xs6n plate6 sel6 pga_out vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ twice the unit switch for 2 Cu
xs6p plate6 sel6_b pga_out vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* An off unit keeps its free plate on vcm_ref so that it never floats. The holds are
* nfets alone, because a pfet's well would couple vdd onto the plate and through Cu
* into sum. vcm_ref leaves them 0.9 V of gate drive.
* Keep them narrow. Their resistance in series with the off units damps the TIA loop
* through the FVF, and holds four times wider cost pm_tia 19 degrees at tt.
xh12n plate12 sel12_b vcm_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold only, no signal current
xh6n plate6 sel6_b vcm_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset and bleed
xsrn sum pga_rst pga_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Spga, small for charge injection
xsrp sum pga_rst_b pga_out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbf sum pga_out vblp vbln vdd vss bleed

* reference summing node
* The reference input sits on a copy of sum: 12 Cu to vcm_ref, as sum always has
* 12 Cu in all, with the same switch, bleed and P gate coupling. Supply ripple that
* the P gates and the input pair couple into sum then reaches sum_ref alike and
* cancels at pga_out, and so does the switch charge at release.
xcrep vcm_ref sum_ref sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6  $ 12 Cu, 3 pF
xsrrn sum_ref pga_rst vcm_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xsrn
xsrrp sum_ref pga_rst_b vcm_ref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbr sum_ref vcm_ref vblp vbln vdd vss bleed

* wire load, estimate
cwsum sum vss 10f
cwsumref sum_ref vss 10f
cwout ota_out vss 15f
cwpga pga_out vss 15f
cwgate gate_p vss 5f
cwgater gate_r vss 5f
cwref ref vss 5f
cwsource source vss 5f
cwpb pbias vss 5f
cwptop ptop vss 10f

.ends
