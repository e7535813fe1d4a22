* Transimpedance amplifier on a current-reuse OTA

.subckt tia in test_in ota_out tia_out vcm_ref ib tia_rst tia_rst_b test test_b vdd vss

* bias
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes ib
xnp pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA into xpbias
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38  $ tail density
xpnbias nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38  $ 10 uA
xnrep nbias nbias nfloor vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.35 ad=1.22 as=1.22 pd=8.98 ps=8.98  $ N input at pair density
xrfloor nfloor vss vss sky130_fd_pr__res_high_po w=0.69 l=40  $ pair source 0.17 to 0.28 V, Vds for xnin and xntail
xpncas ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38  $ 10 uA
xncd ncas ncas cfloor vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dense, leaves Vds on the N pair
xrcfloor cfloor vss vss sky130_fd_pr__res_high_po w=0.69 l=52  $ N cascode and pair margins equal at ff_hot
xnpcas pcas ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA out of source_p
xpcd pcas pcas source_p source_p sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ P cascode gate, tracks source_p

* N gate bias
* The N gates are AC coupled and sit at nbias through long pfets. Their Vsg is
* copied from a 0.3 uA diode 76 times wider, which keeps each near 20 MOhm.
xnq pseudo_gate ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 0.3 uA
xpq pseudo_gate pseudo_gate nbias nbias sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica
xpsin ngate_in pseudo_gate nbias nbias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pseudo-resistor
xpscm ngate_cm pseudo_gate nbias nbias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pseudo-resistor
xcacin ngate_in in sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 1.46 pF, 9 x the N gate
xcaccm ngate_cm vcm_ref sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ matches xcacin
* The pseudo-resistors take tens of microseconds to charge the coupling capacitors, so
* the gates are shorted to nbias while tia_rst is high. Both sides match, so the
* release step is common to the pair.
xsgin ngate_in tia_rst nbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dc only, minimum size
xsgip ngate_in tia_rst_b nbias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgcn ngate_cm tia_rst nbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgcp ngate_cm tia_rst_b nbias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input stage
xtail source_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=198 l=0.5 nf=9 ad=31.9 as=31.9 pd=222.9 ps=222.9  $ 45 x xpbias, 420 uA
xpin pdrain_in in source_p source_p sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9  $ gm/Id 12, well at source for headroom
xpcm pdrain_cm vcm_ref source_p source_p sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9  $ matches xpin
xpcin mirror pcas pdrain_in source_p sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9  $ cascode, low Vdsat
xpccm first pcas pdrain_cm source_p sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9  $ cascode
xpdummy1 source_p source_p source_p source_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.2  $ array ends
xpdummy2 source_p source_p source_p source_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.2
xpdummy3 source_p source_p source_p source_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.2
xpdummy4 source_p source_p source_p source_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.2
xncin mirror ncas ndrain_in vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7  $ cascode
xnccm first ncas ndrain_cm vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7  $ cascode
xnin ndrain_in ngate_in source_n vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7  $ gm/Id 18, lvt for low 1/f noise
xncm ndrain_cm ngate_cm source_n vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7  $ matches xnin
xndummy1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16  $ array ends
xndummy2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
xndummy3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
xndummy4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
* The N tail is driven from the mirror node, so the N pair takes exactly the
* current of the P pair and the in-side signal reaches the first node.
xntail source_n mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74  $ lvt, mirror near 0.66 V clears the P cascode at ff_hot

* output stage
xnout ota_out first vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16  $ density of xntail, first sits near mirror
xpout ota_out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4  $ about 250 uA, L 1 for gain
xcc first comp sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, GBW
xrz comp ota_out vss sky130_fd_pr__res_high_po w=1.41 l=4.5  $ 1.3 kOhm, zero near the loop crossover

* reset compensation
* In reset the output drives the 1.6 pF input node, so a larger Miller capacitor
* is switched in. Its resistor sets rz in parallel near 1/gm of xnout, which
* keeps the feedforward through the capacitors small at ss_cold.
xccr first comp_reset sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4  $ 7.2 pF, four plates at the kit's 30 um limit
xrzr comp_reset switch_reset vss sky130_fd_pr__res_high_po w=1.41 l=0.93  $ 490 Ohm
xscn switch_reset tia_rst ota_out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ lvt, gate drive at ss_cold
xscp switch_reset tia_rst_b ota_out vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

* feedback
* Rf and Rtest are drawn as four 20.5 um segments each, interleaved, with a dummy at
* each end. The four heads (278 Ohm each) and 82 um of body make 20 kOhm.
xrf1 in feedback_1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5  $ 20 kOhm in four
xrf2 feedback_1 feedback_2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrf3 feedback_2 feedback_3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrf4 feedback_3 tia_out vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrdummy1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5  $ array ends
xrdummy2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xcf in tia_out sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF, margin with the FVF at ff_hot, Rf Cf pole 51 MHz at ss_hot
xsrfn in tia_rst tia_out vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2  $ Srf, lvt for gate drive at ss_cold
xsrfp in tia_rst_b tia_out vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* test path
xrtest1 in test_1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5  $ same as Rf
xrtest2 test_1 test_2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrtest3 test_2 test_3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrtest4 test_3 test_far vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xstn test_far test test_in vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9  $ Stest, Ron under 0.3% of Rtest
xstp test_far test_b test_in vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

.ends
