* Symmetric MOS bleed

.subckt bleed a b vblp vbln vdd vss

* series pair
* Gates and well sit on the common node side, so both halves see the same
* Vsg and the swing divides between them instead of rectifying.
xm1 a g m m sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit, lvt keeps g off vss at sf_cold
xm2 b g m m sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit
xmd g g m m sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit, sets the pair's Vsg

* The common node follows the mean of a and b through these, so a one-sided swing
* splits evenly between the halves and pumps no charge. They must stay large against
* the well and wire load on m. In series they add 30 fF across the bleed, which the
* feedback capacitors that carry a bleed give back.
xcam a m sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 60 fF
xcbm b m sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ matches xcam

* 1 uA to 40 nA
* Stack of five because single nfets longer than 8 um fail the ss model check.
xna1 q vbln s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ L 40 in all, 1/24 of vbln
xna2 s1 vbln s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna3 s2 vbln s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna4 s3 vbln s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna5 s4 vbln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 40 nA to 0.2 nA
* Source into m and sink from g come off one reference, so they track and the
* residue leaking into a and b stays a few percent of the pair current.
* vblp is not used.
xdq q q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=200 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 200 units, 1/200 per unit
xps m q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit, source into m
xp2 r q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit, feeds the sink mirror
xdr r r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit
xns g r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit, sink from g

* wire load, estimate
cwq q vss 5f
cwm m vss 5f  $ n-well of the three pfets and wire

.ends
