* bias: constant-gm reference, block currents, vcm_ref, vocm, bleed bias

.subckt bias vdd vss rst rst_b ib_tia ib_fvf ib_pga ib_s2d vcm_ref vocm vblp vbln

* constant-gm core, 10 uA a branch
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ diode, moderate inversion
xm2 pg nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4x xm1
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=34.2 $ 8.2k, sets 10 uA at tt
xm3 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ long for mirror accuracy
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ pmos diode, fits 1.62 V at ss

* start-up
* x sits at vdd until the core draws current, then xm1's gate pulls it to vss
* and xst turns off, so nothing flows into the core once it runs.
xsu x vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, 1 to 2 uA
xsk x nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks several uA once running
xst pg x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gate down, off once running

* block currents
xotia ib_tia pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 uA
xofvf ib_fvf pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 uA
xopga ib_pga pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 uA
xos2d ib_s2d pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 10 uA

* bleed bias, 1 uA diodes
xobn vbln pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1 uA, narrow-width corrected
xdbn vbln vbln vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bleed reference
xobp vblp nb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 uA, narrow-width corrected
xdbp vblp vblp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bleed reference

* divider, 20 equal units, vcm_ref at 9 and vocm at 10 from vss
xrd1 vd1 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.5 $ 4.5k unit, 20 uA in the string
xrd2 vd2 vd1 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd3 vd3 vd2 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd4 vd4 vd3 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd5 vd5 vd4 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd6 vd6 vd5 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd7 vd7 vd6 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd8 vd8 vd7 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd9 vd9 vd8 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd10 vocm vd9 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd11 vd11 vocm vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd12 vd12 vd11 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd13 vd13 vd12 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd14 vd14 vd13 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd15 vd15 vd14 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd16 vd16 vd15 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd17 vd17 vd16 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd18 vd18 vd17 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd19 vd19 vd18 vss sky130_fd_pr__res_high_po w=1.41 l=18.5
xrd20 vdd vd19 vss sky130_fd_pr__res_high_po w=1.41 l=18.5

* vcm_ref filter, shorted while rst is high
xrf vd9 vcm_ref vss sky130_fd_pr__res_high_po w=0.35 l=8000 $ 8M, 1.5 nV/rtHz at 1 MHz with xcf
xcf vcm_ref vss sky130_fd_pr__cap_mim_m3_1 w=54.2 l=54.2 $ 6 pF, corner 3 kHz
xsfn vd9 rst vcm_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, lvt for mid-rail
xsfp vd9 rst_b vcm_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xco vocm vss sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 $ 2 pF, vocm quiet

* wire load, estimate
cwpg pg vss 20f
cwnb nb vss 20f
cwvc vcm_ref vss 10f
cwvo vocm vss 10f
cwit ib_tia vss 20f
cwif ib_fvf vss 20f
cwip ib_pga vss 20f
cwis ib_s2d vss 20f
cwbp vblp vss 20f
cwbn vbln vss 20f
.ends bias
