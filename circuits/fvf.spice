* Split-cascode flipped voltage follower (pfet super source follower, nfet shunt)

.subckt fvf fvf_in fvf_out lb_o lb_i ib rst rst_b vdd vss

* bias
xdn ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ takes ib
xnp pb ibf vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA to the pfet reference
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ top reference, 1/30
xtop fvf_out pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1800 l=1.5 nf=30 ad=261 as=278.4 pd=1809 ps=1929  $ 300 uA, low Vdsat at sf_cold, L 1.5 for gds

* bias noise filters
* The mirror gates sit behind RC low-passes near 200 kHz, so the bias cell's and the
* diodes' noise stays out of the band. No DC current flows in either resistor.
xrib ib ibf vss sky130_fd_pr__res_high_po w=0.35 l=400  $ about 370 kOhm
xcib ibf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF
xrpb pb pbf vss sky130_fd_pr__res_high_po w=0.35 l=43  $ about 40 kOhm, xtop's 20 pF gate is the capacitor

* filter bypass, closed while rst is high
* Both filters take microseconds to follow a supply ramp, so they are shorted through
* the reset pulse. Switch charge left on ibf drains through xrib for about a microsecond
* after release and moves fvf_out, so each switch has a half-size dummy on the filtered side.
xsib ib rst ibf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 40 ns into xcib at sf_cold, ibf is too low for a pfet
xsibd ibf rst_b ibf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ dummy, half of xsib
xspb pb rst_b pbf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, pb is only 0.92 V at sf_cold, 100 ns into xtop's gate there
xspbd pbf rst pbf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy, half of xspb

* input and cascode
* The cascode gate gc sits one diode drop below fvf_out, so M1 keeps a fixed Vsd
* and its Cgd is bootstrapped. M1 alone has gm/gds near 6, which caps the gain at 0.94.
xm1 x fvf_in fvf_out fvf_out sky130_fd_pr__pfet_01v8_lvt w=450 l=0.35 nf=15 ad=69.6 as=69.6 pd=484.6 ps=484.6  $ 125 uA, wide and short for low Vsg
xmca lb_o gc x x sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7  $ quarter of M1 current to the integrator
xmcb z gc x x sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1  $ rest to xmz, same density as xmca
xmd gc gc fvf_out fvf_out sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ level shift, sets M1 Vsd near 0.2 V
xsd gc ibf vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 uA, L 4 for tracking
xcb fvf_out gc sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ holds gc to fvf_out above the diode corner

* integrating path
xsy lb_o ibf vss vss sky130_fd_pr__nfet_01v8 w=32.5 l=2 ad=9.425 as=9.425 pd=65.58 ps=65.58  $ 32 uA, sets M1 current through the split
xcc lb_o vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about 0.4 pF, PM and 10 MHz loop gain
xm2a fvf_out lb_i vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2  $ shunt, wide for a low gate level

* proportional path
* Three quarters of M1's current returns through xmz and xm2b without passing Cc.
* This adds half of gm1 to the output conductance, which damps the loop and widens the band.
xmz z z vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ holds z near the lb_o level
xm2b fvf_out z vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 2/3 mirror, loop gain below 1

* wire load, estimate
cwo fvf_out vss 20f
cwi fvf_in vss 10f
cwx x vss 5f
cwg gc vss 5f
cwy lb_o vss 5f
cwz z vss 5f

.ends
