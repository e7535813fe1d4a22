* s2d: single-ended to differential stage

* OTA3: current-reuse first stage, common-source second stage, cmfb on the first-stage p tail
* and on fp and fn directly
.subckt s2d_ota inp inn lbp lbn cms lbcm_o lbcm_i vocm ib rst rst_b vblp vbln vdd vss

* bias from ib
xnb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ib diode, pin near 0.65 V
xnb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA to the pmos diode
xpb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pmos reference for the loads

* p gate level, replica of the p pair 0.3 V below vdd
xrv vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=29.5 $ 30k, 0.3 V left for the p tail
xpv vpg vpg vr vr sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as the p pair
xnv vpg ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA

* first stage, current reuse
xnp fp inp tn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt, gm about 1 mS at 50 uA
xnn fn inn tn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpp fp gp tp tp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt, well at tail, gm about 0.6 mS
xpn fn gn tp tp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xnt tn ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 100 uA, wide for low vdsat at 1.62 V
xpc tp lbcm_i vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.5 nf=8 ad=12.61 as=15.77 pd=89.32 ps=111.65 $ 5.4x xcd1, output cm centred on vocm over the corners

* cmfb straight onto fp and fn
* The inputs follow the output common mode and the p gates follow the inputs, so a railed
* output cm takes one pair out: a high one starves the p tail, a low one cuts off the n pair.
* The p tail alone then cannot bring it back. These push-pull legs can, whichever pair is out.
xup fp lbcm_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA, up to 20 uA when the output cm is high
xun fn lbcm_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdp fp cmdown vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, up to 20 uA when the output cm is low
xdn fn cmdown vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos gates ac coupled, dc from vpg
xcap gp inp sky130_fd_pr__cap_mim_m3_1 w=22.13 l=22.13 $ 1 pF, couples 0.9 of the input onto the p gate
xcan gn inn sky130_fd_pr__cap_mim_m3_1 w=22.13 l=22.13
xblp gp vpg vblp vbln vdd vss bleed
xbln gn vpg vblp vbln vdd vss bleed
xsgpn gp rst vpg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dc only, minimum size
xsgpp gp rst_b vpg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgnn gn rst vpg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgnp gn rst_b vpg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
x2p lbp fp vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.3 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ 280 uA, gm near 4 mS for the output pole
x2n lbn fn vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.3 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xlp lbp pb vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22 $ 280 uA, 32x xpb0 less the vds difference
xln lbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22

* miller compensation
xrzp fp zp vss sky130_fd_pr__res_high_po w=1.41 l=2 $ about 700 Ohm, moves the zero into the lhp
xrzn fn zn vss sky130_fd_pr__res_high_po w=1.41 l=2
xccp zp lbp sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8 $ 0.8 pF, gbw about 300 MHz
xccn zn lbn sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8

* cmfb amplifier
xct1 tc1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 20 uA a side
xct2 tc2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrdeg tc1 tc2 vss sky130_fd_pr__res_high_po w=0.35 l=9.4 $ 10k, halves the cm loop gain for phase margin
xc1 lbcm_o cms tc1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ lvt and wide, low vgs leaves the tails 100 mV at 1.62 V
xc2 cd2 vocm tc2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xcd1 lbcm_o lbcm_o vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA diode, pole far above the cm crossover
xcd2 cd2 cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmd cmdown cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copies the other branch for the down legs
xnd cmdown cmdown vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* wire load, estimate
cwfp fp vss 5f
cwfn fn vss 5f
cwgp gp vss 5f
cwgn gn vss 5f
cwpb pb vss 10f
cwcd cmdown vss 5f
.ends s2d_ota

.subckt s2d in ref outp outn lbp lbn lbcm_o lbcm_i vocm ib s2d_rst s2d_rst_b vblp vbln vdd vss

* input and feedback capacitors, gain 2
xcsa in sa sky130_fd_pr__cap_mim_m3_1 w=22.13 l=22.13 $ 1 pF, twice cfs by area
xcsb ref sb sky130_fd_pr__cap_mim_m3_1 w=22.13 l=22.13
xcfa sa outn sky130_fd_pr__cap_mim_m3_1 w=14.97 l=14.97 $ 0.5 pF less the bleed, centred on the test gain at 6 dB
xcfb sb outp sky130_fd_pr__cap_mim_m3_1 w=14.97 l=14.97

* reset switches
* Kept small on purpose. Their resistance with cs rolls the reset feedback factor down
* toward the normal one above 50 MHz, which holds the phase margin in reset.
xsan sa s2d_rst outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts at mid-rail at 1.62 V
xsap sa s2d_rst_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbn sb s2d_rst outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp sb s2d_rst_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bleeds
xbla sa outn vblp vbln vdd vss bleed
xblb sb outp vblp vbln vdd vss bleed

* common-mode sense
xrcp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200k, loads the 13k output by 6%
xrcn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=200
xccmp outp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, sense stays fast
xccmn outn cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xota sa sb lbp lbn cms lbcm_o lbcm_i vocm ib s2d_rst s2d_rst_b vblp vbln vdd vss s2d_ota

* wire load, estimate
cwsa sa vss 10f
cwsb sb vss 10f
cwop outp vss 20f
cwon outn vss 20f
cwcm cms vss 5f
.ends s2d
