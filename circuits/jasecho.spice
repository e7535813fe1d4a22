* Jasecho receive front end, top level

* Core with every loop brought out as a break pair (driving side first)
.subckt jasecho_core in test_in outp outn gain1 gain0 reset test_en
+ tia_o tia_i fvf_o fvf_i pga_o pga_i s2d_p s2d_n cm_o cm_i vdd vss

xctrl reset gain1 gain0 test_en tia_late s2d_late pga_rst pga_rst_b tia_rst tia_rst_b
+ s2d_rst s2d_rst_b test test_b sel12 sel12_b sel6 sel6_b vdd vss jasecho_ctrl
xrelease_tia pga_rst tia_late vdd vss release
xrelease_s2d tia_rst s2d_late vdd vss release

xbias vdd vss pga_rst pga_rst_b ib_tia ib_fvf ib_pga ib_s2d vcm_ref vocm vblp vbln bias

xtia in test_in tia_o tia_i vcm_ref ib_tia tia_rst tia_rst_b test test_b vdd vss tia

xfvf tia_i fvf_out fvf_o fvf_i ib_fvf pga_rst pga_rst_b vdd vss fvf

xpga fvf_out pga_o pga_i vcm_ref ib_pga pga_rst pga_rst_b sel12 sel12_b sel6 sel6_b
+ vblp vbln vdd vss pga

xs2d pga_i vss outp outn s2d_p s2d_n cm_o cm_i vocm ib_s2d s2d_rst s2d_rst_b
+ vblp vbln vdd vss s2d
.ends jasecho_core

* Product view: loops closed
.subckt jasecho in test_in outp outn gain1 gain0 reset test_en vdd vss
xcore in test_in outp outn gain1 gain0 reset test_en
+ tia_o tia_i fvf_o fvf_i pga_o pga_i s2d_p s2d_n cm_o cm_i vdd vss jasecho_core
vtia tia_o tia_i 0
vfvf fvf_o fvf_i 0
vpga pga_o pga_i 0
vs2dp s2d_p outp 0
vs2dn s2d_n outn 0
vcm cm_o cm_i 0
.ends jasecho
