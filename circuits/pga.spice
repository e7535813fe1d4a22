* Capacitive PGA on a current-reuse telescopic OTA

.subckt pga pga_in ota_out pga_out vcm_ref ib pga_rst pga_rst_b sel12 sel12_b sel6 sel6_b vblp vbln vdd vss

* bias
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes ib
xnpb pbias ibf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xppb pbias_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ 1/28 of the P inputs, about 8.4 uA
xppbc pbias pcas pbias_top vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ cascode replica, same Vsd as the inputs
xnpc pcas ibf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xppc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long and narrow, Vsg of the cascode plus 0.25 V
xpnc ncas pbias_f vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ about 9 uA
* The N cascode gate rides on the input pair source, so the input Vds holds
* while vcm_ref moves with vdd.
xnnc ncas ncas source vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ six times the cascode density, input Vds about 0.15 V
xdpb pbias_f vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF, with xrpb a 200 kHz corner

* bias noise filters
* The mirror gates sit behind RC low-passes near 200 kHz, so the bias cell's and the
* diodes' noise stays out of the band. No DC current flows in either resistor.
xrib ib ibf vss sky130_fd_pr__res_high_po w=0.35 l=400  $ about 370 kOhm
xcib ibf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF
xrpb pbias pbias_f vss sky130_fd_pr__res_high_po w=0.35 l=400  $ about 370 kOhm

* input stage
xns drain_s sum source vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8  $ lvt, gm/Id about 21, Vgs leaves room below the output
xnr drain_r vcm_ref source vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
* The tail follows the reference branch, so the N pair takes exactly the P
* current and both halves of the signal reach ota_out.
xtail source ref vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06  $ low Vdsat, source is near 0.1 V at ss_cold
xps top_s gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ about 230 uA, regular pfet for ro, its gate is free to sit low
xpr top_r pbias_f vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* cascodes
xncs ota_out ncas drain_s vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ gm ro about 80, Vdsat 0.1 V
xncr ref ncas drain_r vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xpcs ota_out pcas top_s vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ gm ro about 100, narrow for low output cap
xpcr ref pcas top_r vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* P gate coupling
xcc sum gate_p sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6  $ 3 pF, ten times the P gate, larger costs beta
* The P gate sits on a plain pseudo-resistor, not a bleed cell, because the
* bleed's leakage residue would offset it from pbias by several mV.
xpq pseudo pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 1.5 uA
xnq pseudo pseudo pbias vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74  $ wide diode, pseudo-resistor runs at nA
xrp1 gate_p pseudo rp_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 20 to 35 MOhm for the pair, corner near 2 kHz
xrp2 rp_mid pseudo pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Reset holds the P gate at pbias, so the coupling cap is charged when pga_rst
* falls. The reset loop then runs on the N pair alone, which keeps it stable
* with Cin on the output.
xsgn gate_p pga_rst pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, low charge at release
xsgp gate_p pga_rst_b pbias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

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
xcf1 sum pga_out sky130_fd_pr__cap_mim_m3_1 w=10.21 l=10.21  $ Cu less the bleed across the bank, centred on the 18 dB test gain
xcf2 sum plate12 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf3 sum plate6 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf4 sum plate6 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xs12n plate12 sel12 pga_out vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ lvt for 1.62 V, wider loads pga_out and costs THD
xs12p plate12 sel12_b pga_out vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xs6n plate6 sel6 pga_out vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ twice the unit switch for 2 Cu
xs6p plate6 sel6_b pga_out vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* An off unit keeps its free plate on vcm_ref so that it never floats.
xh12n plate12 sel12_b vcm_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold only, no signal current
xh12p plate12 sel12 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh6n plate6 sel6_b vcm_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh6p plate6 sel6 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset and bleed
xsrn sum pga_rst pga_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Spga, small for charge injection
xsrp sum pga_rst_b pga_out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbf sum pga_out vblp vbln vdd vss bleed

* wire load, estimate
cwsum sum vss 10f
cwout ota_out vss 15f
cwpga pga_out vss 15f
cwgate gate_p vss 5f
cwref ref vss 5f
cwsource source vss 5f
cwpb pbias vss 5f

.ends
