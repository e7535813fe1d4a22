* MOS bleed, about 500 MOhm from a to b

.subckt bleed a b vblp vbln vdd vss

* channel, 16 units in series
* Well and gates refer to b, which is always the low-impedance side (an OTA output or a
* bias diode). No bias current enters a, so a has no DC path but this channel and its
* DC point is unique.
xc1 a g c1 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit, 16 in series give 16 Ut over 1 nA
xc2 c1 g c2 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3 c2 g c3 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc4 c3 g c4 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc5 c4 g c5 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc6 c5 g c6 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc7 c6 g c7 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc8 c7 g c8 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc9 c8 g c9 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc10 c9 g c10 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc11 c10 g c11 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc12 c11 g c12 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc13 c12 g c13 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc14 c13 g c14 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc15 c14 g c15 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc16 c15 g b b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate level
* The diode holds g one Vsg below b at DC, so the channel's resistance does not move
* with the offsets of the stage. Above about 40 kHz the two capacitors hold g at the
* mean of a and b instead, so a full-scale swing on b opens the channel alike on both
* half-cycles. A swing far beyond full scale turns the diode on and does pump charge.
xd1 b g g b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ two units at 2 nA, 1 nA a unit
xd2 b g g b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcam a g sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 60 fF, with the gates a corner near 40 kHz
xcbm b g sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ matches xcam

* 1 uA to 40 nA
* Stack of five because single nfets longer than 8 um fail the ss model check.
xna1 q vbln s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ L 40 in all, 1/24 of vbln
xna2 s1 vbln s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna3 s2 vbln s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna4 s3 vbln s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna5 s4 vbln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 40 nA to 2 nA, sunk from g
* vblp is not used.
xdq q q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ twenty units, 1/20 per unit
xp2 r q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit
xdr r r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit
xns g r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit, sink from g

* wire load, estimate
cwq q vss 5f
cwg g vss 5f

.ends
