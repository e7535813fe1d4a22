* Headroom replicas, written by benches/headroom_replicas.py; do not edit.

* tia
ed_tia_xtail rd_tia_xtail 0 xboard.xchip.xcore.xtia.source_p 0 1
eg_tia_xtail rg_tia_xtail 0 xboard.xchip.xcore.xtia.pbias 0 1
es_tia_xtail rs_tia_xtail 0 vdd 0 1
eb_tia_xtail rb_tia_xtail 0 vdd 0 1
xr_tia_xtail rd_tia_xtail rg_tia_xtail rs_tia_xtail rb_tia_xtail sky130_fd_pr__pfet_01v8_lvt w=198 l=0.5 nf=9 ad=31.9 as=31.9 pd=222.9 ps=222.9
ed_tia_xpin rd_tia_xpin 0 xboard.xchip.xcore.xtia.pdrain_in 0 1
eg_tia_xpin rg_tia_xpin 0 in 0 1
es_tia_xpin rs_tia_xpin 0 xboard.xchip.xcore.xtia.source_p 0 1
eb_tia_xpin rb_tia_xpin 0 xboard.xchip.xcore.xtia.source_p 0 1
xr_tia_xpin rd_tia_xpin rg_tia_xpin rs_tia_xpin rb_tia_xpin sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9
ed_tia_xpcm rd_tia_xpcm 0 xboard.xchip.xcore.xtia.pdrain_cm 0 1
eg_tia_xpcm rg_tia_xpcm 0 xboard.xchip.xcore.vcm_ref 0 1
es_tia_xpcm rs_tia_xpcm 0 xboard.xchip.xcore.xtia.source_p 0 1
eb_tia_xpcm rb_tia_xpcm 0 xboard.xchip.xcore.xtia.source_p 0 1
xr_tia_xpcm rd_tia_xpcm rg_tia_xpcm rs_tia_xpcm rb_tia_xpcm sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9
ed_tia_xpcin rd_tia_xpcin 0 xboard.xchip.xcore.xtia.mirror 0 1
eg_tia_xpcin rg_tia_xpcin 0 xboard.xchip.xcore.xtia.pcas 0 1
es_tia_xpcin rs_tia_xpcin 0 xboard.xchip.xcore.xtia.pdrain_in 0 1
eb_tia_xpcin rb_tia_xpcin 0 xboard.xchip.xcore.xtia.source_p 0 1
xr_tia_xpcin rd_tia_xpcin rg_tia_xpcin rs_tia_xpcin rb_tia_xpcin sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9
ed_tia_xpccm rd_tia_xpccm 0 xboard.xchip.xcore.xtia.first 0 1
eg_tia_xpccm rg_tia_xpccm 0 xboard.xchip.xcore.xtia.pcas 0 1
es_tia_xpccm rs_tia_xpccm 0 xboard.xchip.xcore.xtia.pdrain_cm 0 1
eb_tia_xpccm rb_tia_xpccm 0 xboard.xchip.xcore.xtia.source_p 0 1
xr_tia_xpccm rd_tia_xpccm rg_tia_xpccm rs_tia_xpccm rb_tia_xpccm sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9
ed_tia_xncin rd_tia_xncin 0 xboard.xchip.xcore.xtia.mirror 0 1
eg_tia_xncin rg_tia_xncin 0 xboard.xchip.xcore.xtia.ncas 0 1
es_tia_xncin rs_tia_xncin 0 xboard.xchip.xcore.xtia.ndrain_in 0 1
eb_tia_xncin rb_tia_xncin 0 0 0 1
xr_tia_xncin rd_tia_xncin rg_tia_xncin rs_tia_xncin rb_tia_xncin sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
ed_tia_xnccm rd_tia_xnccm 0 xboard.xchip.xcore.xtia.first 0 1
eg_tia_xnccm rg_tia_xnccm 0 xboard.xchip.xcore.xtia.ncas 0 1
es_tia_xnccm rs_tia_xnccm 0 xboard.xchip.xcore.xtia.ndrain_cm 0 1
eb_tia_xnccm rb_tia_xnccm 0 0 0 1
xr_tia_xnccm rd_tia_xnccm rg_tia_xnccm rs_tia_xnccm rb_tia_xnccm sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
ed_tia_xnin rd_tia_xnin 0 xboard.xchip.xcore.xtia.ndrain_in 0 1
eg_tia_xnin rg_tia_xnin 0 xboard.xchip.xcore.xtia.ngate_in 0 1
es_tia_xnin rs_tia_xnin 0 xboard.xchip.xcore.xtia.source_n 0 1
eb_tia_xnin rb_tia_xnin 0 0 0 1
xr_tia_xnin rd_tia_xnin rg_tia_xnin rs_tia_xnin rb_tia_xnin sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
ed_tia_xncm rd_tia_xncm 0 xboard.xchip.xcore.xtia.ndrain_cm 0 1
eg_tia_xncm rg_tia_xncm 0 xboard.xchip.xcore.xtia.ngate_cm 0 1
es_tia_xncm rs_tia_xncm 0 xboard.xchip.xcore.xtia.source_n 0 1
eb_tia_xncm rb_tia_xncm 0 0 0 1
xr_tia_xncm rd_tia_xncm rg_tia_xncm rs_tia_xncm rb_tia_xncm sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
ed_tia_xntail rd_tia_xntail 0 xboard.xchip.xcore.xtia.source_n 0 1
eg_tia_xntail rg_tia_xntail 0 xboard.xchip.xcore.xtia.mirror 0 1
es_tia_xntail rs_tia_xntail 0 0 0 1
eb_tia_xntail rb_tia_xntail 0 0 0 1
xr_tia_xntail rd_tia_xntail rg_tia_xntail rs_tia_xntail rb_tia_xntail sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
ed_tia_xnout rd_tia_xnout 0 xboard.xchip.tia_o 0 1
eg_tia_xnout rg_tia_xnout 0 xboard.xchip.xcore.xtia.first 0 1
es_tia_xnout rs_tia_xnout 0 0 0 1
eb_tia_xnout rb_tia_xnout 0 0 0 1
xr_tia_xnout rd_tia_xnout rg_tia_xnout rs_tia_xnout rb_tia_xnout sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
ed_tia_xpout rd_tia_xpout 0 xboard.xchip.tia_o 0 1
eg_tia_xpout rg_tia_xpout 0 xboard.xchip.xcore.xtia.pbias 0 1
es_tia_xpout rs_tia_xpout 0 vdd 0 1
eb_tia_xpout rb_tia_xpout 0 vdd 0 1
xr_tia_xpout rd_tia_xpout rg_tia_xpout rs_tia_xpout rb_tia_xpout sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4

* fvf
ed_fvf_xtop rd_fvf_xtop 0 xboard.xchip.xcore.fvf_out 0 1
eg_fvf_xtop rg_fvf_xtop 0 xboard.xchip.xcore.xfvf.pbf 0 1
es_fvf_xtop rs_fvf_xtop 0 vdd 0 1
eb_fvf_xtop rb_fvf_xtop 0 vdd 0 1
xr_fvf_xtop rd_fvf_xtop rg_fvf_xtop rs_fvf_xtop rb_fvf_xtop sky130_fd_pr__pfet_01v8_lvt w=1800 l=1.5 nf=30 ad=261 as=278.4 pd=1809 ps=1929
ed_fvf_xm1 rd_fvf_xm1 0 xboard.xchip.xcore.xfvf.x 0 1
eg_fvf_xm1 rg_fvf_xm1 0 xboard.xchip.tia_i 0 1
es_fvf_xm1 rs_fvf_xm1 0 xboard.xchip.xcore.fvf_out 0 1
eb_fvf_xm1 rb_fvf_xm1 0 xboard.xchip.xcore.fvf_out 0 1
xr_fvf_xm1 rd_fvf_xm1 rg_fvf_xm1 rs_fvf_xm1 rb_fvf_xm1 sky130_fd_pr__pfet_01v8_lvt w=450 l=0.35 nf=15 ad=69.6 as=69.6 pd=484.6 ps=484.6
ed_fvf_xmca rd_fvf_xmca 0 xboard.xchip.fvf_o 0 1
eg_fvf_xmca rg_fvf_xmca 0 xboard.xchip.xcore.xfvf.gc 0 1
es_fvf_xmca rs_fvf_xmca 0 xboard.xchip.xcore.xfvf.x 0 1
eb_fvf_xmca rb_fvf_xmca 0 xboard.xchip.xcore.xfvf.x 0 1
xr_fvf_xmca rd_fvf_xmca rg_fvf_xmca rs_fvf_xmca rb_fvf_xmca sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
ed_fvf_xmcb rd_fvf_xmcb 0 xboard.xchip.xcore.xfvf.z 0 1
eg_fvf_xmcb rg_fvf_xmcb 0 xboard.xchip.xcore.xfvf.gc 0 1
es_fvf_xmcb rs_fvf_xmcb 0 xboard.xchip.xcore.xfvf.x 0 1
eb_fvf_xmcb rb_fvf_xmcb 0 xboard.xchip.xcore.xfvf.x 0 1
xr_fvf_xmcb rd_fvf_xmcb rg_fvf_xmcb rs_fvf_xmcb rb_fvf_xmcb sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=12 ad=43.5 as=50.75 pd=303.5 ps=354.1
ed_fvf_xsy rd_fvf_xsy 0 xboard.xchip.fvf_o 0 1
eg_fvf_xsy rg_fvf_xsy 0 xboard.xchip.xcore.xfvf.ibf 0 1
es_fvf_xsy rs_fvf_xsy 0 0 0 1
eb_fvf_xsy rb_fvf_xsy 0 0 0 1
xr_fvf_xsy rd_fvf_xsy rg_fvf_xsy rs_fvf_xsy rb_fvf_xsy sky130_fd_pr__nfet_01v8 w=32.5 l=2 ad=9.425 as=9.425 pd=65.58 ps=65.58
ed_fvf_xsd rd_fvf_xsd 0 xboard.xchip.xcore.xfvf.gc 0 1
eg_fvf_xsd rg_fvf_xsd 0 xboard.xchip.xcore.xfvf.ibf 0 1
es_fvf_xsd rs_fvf_xsd 0 0 0 1
eb_fvf_xsd rb_fvf_xsd 0 0 0 1
xr_fvf_xsd rd_fvf_xsd rg_fvf_xsd rs_fvf_xsd rb_fvf_xsd sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
ed_fvf_xnp rd_fvf_xnp 0 xboard.xchip.xcore.xfvf.pb 0 1
eg_fvf_xnp rg_fvf_xnp 0 xboard.xchip.xcore.xfvf.ibf 0 1
es_fvf_xnp rs_fvf_xnp 0 0 0 1
eb_fvf_xnp rb_fvf_xnp 0 0 0 1
xr_fvf_xnp rd_fvf_xnp rg_fvf_xnp rs_fvf_xnp rb_fvf_xnp sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ed_fvf_xm2a rd_fvf_xm2a 0 xboard.xchip.xcore.fvf_out 0 1
eg_fvf_xm2a rg_fvf_xm2a 0 xboard.xchip.fvf_i 0 1
es_fvf_xm2a rs_fvf_xm2a 0 0 0 1
eb_fvf_xm2a rb_fvf_xm2a 0 0 0 1
xr_fvf_xm2a rd_fvf_xm2a rg_fvf_xm2a rs_fvf_xm2a rb_fvf_xm2a sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
ed_fvf_xm2b rd_fvf_xm2b 0 xboard.xchip.xcore.fvf_out 0 1
eg_fvf_xm2b rg_fvf_xm2b 0 xboard.xchip.xcore.xfvf.z 0 1
es_fvf_xm2b rs_fvf_xm2b 0 0 0 1
eb_fvf_xm2b rb_fvf_xm2b 0 0 0 1
xr_fvf_xm2b rd_fvf_xm2b rg_fvf_xm2b rs_fvf_xm2b rb_fvf_xm2b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* pga
ed_pga_xns rd_pga_xns 0 xboard.xchip.xcore.xpga.drain_s 0 1
eg_pga_xns rg_pga_xns 0 xboard.xchip.xcore.xpga.sum 0 1
es_pga_xns rs_pga_xns 0 xboard.xchip.xcore.xpga.source 0 1
eb_pga_xns rb_pga_xns 0 0 0 1
xr_pga_xns rd_pga_xns rg_pga_xns rs_pga_xns rb_pga_xns sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
ed_pga_xnr rd_pga_xnr 0 xboard.xchip.xcore.xpga.drain_r 0 1
eg_pga_xnr rg_pga_xnr 0 xboard.xchip.xcore.vcm_ref 0 1
es_pga_xnr rs_pga_xnr 0 xboard.xchip.xcore.xpga.source 0 1
eb_pga_xnr rb_pga_xnr 0 0 0 1
xr_pga_xnr rd_pga_xnr rg_pga_xnr rs_pga_xnr rb_pga_xnr sky130_fd_pr__nfet_01v8_lvt w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
ed_pga_xtail rd_pga_xtail 0 xboard.xchip.xcore.xpga.source 0 1
eg_pga_xtail rg_pga_xtail 0 xboard.xchip.xcore.xpga.ref 0 1
es_pga_xtail rs_pga_xtail 0 0 0 1
eb_pga_xtail rb_pga_xtail 0 0 0 1
xr_pga_xtail rd_pga_xtail rg_pga_xtail rs_pga_xtail rb_pga_xtail sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
ed_pga_xps rd_pga_xps 0 xboard.xchip.xcore.xpga.top_s 0 1
eg_pga_xps rg_pga_xps 0 xboard.xchip.xcore.xpga.gate_p 0 1
es_pga_xps rs_pga_xps 0 vdd 0 1
eb_pga_xps rb_pga_xps 0 vdd 0 1
xr_pga_xps rd_pga_xps rg_pga_xps rs_pga_xps rb_pga_xps sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
ed_pga_xpr rd_pga_xpr 0 xboard.xchip.xcore.xpga.top_r 0 1
eg_pga_xpr rg_pga_xpr 0 xboard.xchip.xcore.xpga.pbias_f 0 1
es_pga_xpr rs_pga_xpr 0 vdd 0 1
eb_pga_xpr rb_pga_xpr 0 vdd 0 1
xr_pga_xpr rd_pga_xpr rg_pga_xpr rs_pga_xpr rb_pga_xpr sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
ed_pga_xncs rd_pga_xncs 0 xboard.xchip.pga_o 0 1
eg_pga_xncs rg_pga_xncs 0 xboard.xchip.xcore.xpga.ncas 0 1
es_pga_xncs rs_pga_xncs 0 xboard.xchip.xcore.xpga.drain_s 0 1
eb_pga_xncs rb_pga_xncs 0 0 0 1
xr_pga_xncs rd_pga_xncs rg_pga_xncs rs_pga_xncs rb_pga_xncs sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
ed_pga_xncr rd_pga_xncr 0 xboard.xchip.xcore.xpga.ref 0 1
eg_pga_xncr rg_pga_xncr 0 xboard.xchip.xcore.xpga.ncas 0 1
es_pga_xncr rs_pga_xncr 0 xboard.xchip.xcore.xpga.drain_r 0 1
eb_pga_xncr rb_pga_xncr 0 0 0 1
xr_pga_xncr rd_pga_xncr rg_pga_xncr rs_pga_xncr rb_pga_xncr sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
ed_pga_xpcs rd_pga_xpcs 0 xboard.xchip.pga_o 0 1
eg_pga_xpcs rg_pga_xpcs 0 xboard.xchip.xcore.xpga.pcas 0 1
es_pga_xpcs rs_pga_xpcs 0 xboard.xchip.xcore.xpga.top_s 0 1
eb_pga_xpcs rb_pga_xpcs 0 vdd 0 1
xr_pga_xpcs rd_pga_xpcs rg_pga_xpcs rs_pga_xpcs rb_pga_xpcs sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
ed_pga_xpcr rd_pga_xpcr 0 xboard.xchip.xcore.xpga.ref 0 1
eg_pga_xpcr rg_pga_xpcr 0 xboard.xchip.xcore.xpga.pcas 0 1
es_pga_xpcr rs_pga_xpcr 0 xboard.xchip.xcore.xpga.top_r 0 1
eb_pga_xpcr rb_pga_xpcr 0 vdd 0 1
xr_pga_xpcr rd_pga_xpcr rg_pga_xpcr rs_pga_xpcr rb_pga_xpcr sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
ed_pga_xnpb rd_pga_xnpb 0 xboard.xchip.xcore.xpga.pbias 0 1
eg_pga_xnpb rg_pga_xnpb 0 xboard.xchip.xcore.xpga.ibf 0 1
es_pga_xnpb rs_pga_xnpb 0 0 0 1
eb_pga_xnpb rb_pga_xnpb 0 0 0 1
xr_pga_xnpb rd_pga_xnpb rg_pga_xnpb rs_pga_xnpb rb_pga_xnpb sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ed_pga_xppb rd_pga_xppb 0 xboard.xchip.xcore.xpga.pbias_top 0 1
eg_pga_xppb rg_pga_xppb 0 xboard.xchip.xcore.xpga.pbias 0 1
es_pga_xppb rs_pga_xppb 0 vdd 0 1
eb_pga_xppb rb_pga_xppb 0 vdd 0 1
xr_pga_xppb rd_pga_xppb rg_pga_xppb rs_pga_xppb rb_pga_xppb sky130_fd_pr__pfet_01v8 w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98
ed_pga_xppbc rd_pga_xppbc 0 xboard.xchip.xcore.xpga.pbias 0 1
eg_pga_xppbc rg_pga_xppbc 0 xboard.xchip.xcore.xpga.pcas 0 1
es_pga_xppbc rs_pga_xppbc 0 xboard.xchip.xcore.xpga.pbias_top 0 1
eb_pga_xppbc rb_pga_xppbc 0 vdd 0 1
xr_pga_xppbc rd_pga_xppbc rg_pga_xppbc rs_pga_xppbc rb_pga_xppbc sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
ed_pga_xnpc rd_pga_xnpc 0 xboard.xchip.xcore.xpga.pcas 0 1
eg_pga_xnpc rg_pga_xnpc 0 xboard.xchip.xcore.xpga.ibf 0 1
es_pga_xnpc rs_pga_xnpc 0 0 0 1
eb_pga_xnpc rb_pga_xnpc 0 0 0 1
xr_pga_xnpc rd_pga_xnpc rg_pga_xnpc rs_pga_xnpc rb_pga_xnpc sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ed_pga_xpnc rd_pga_xpnc 0 xboard.xchip.xcore.xpga.ncas 0 1
eg_pga_xpnc rg_pga_xpnc 0 xboard.xchip.xcore.xpga.pbias_f 0 1
es_pga_xpnc rs_pga_xpnc 0 vdd 0 1
eb_pga_xpnc rb_pga_xpnc 0 vdd 0 1
xr_pga_xpnc rd_pga_xpnc rg_pga_xpnc rs_pga_xpnc rb_pga_xpnc sky130_fd_pr__pfet_01v8 w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98

* s2d
ed_s2d_xnp rd_s2d_xnp 0 xboard.xchip.xcore.xs2d.xota.fp 0 1
eg_s2d_xnp rg_s2d_xnp 0 xboard.xchip.xcore.xs2d.sa 0 1
es_s2d_xnp rs_s2d_xnp 0 xboard.xchip.xcore.xs2d.xota.tn 0 1
eb_s2d_xnp rb_s2d_xnp 0 0 0 1
xr_s2d_xnp rd_s2d_xnp rg_s2d_xnp rs_s2d_xnp rb_s2d_xnp sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
ed_s2d_xnn rd_s2d_xnn 0 xboard.xchip.xcore.xs2d.xota.fn 0 1
eg_s2d_xnn rg_s2d_xnn 0 xboard.xchip.xcore.xs2d.sb 0 1
es_s2d_xnn rs_s2d_xnn 0 xboard.xchip.xcore.xs2d.xota.tn 0 1
eb_s2d_xnn rb_s2d_xnn 0 0 0 1
xr_s2d_xnn rd_s2d_xnn rg_s2d_xnn rs_s2d_xnn rb_s2d_xnn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
ed_s2d_xpp rd_s2d_xpp 0 xboard.xchip.xcore.xs2d.xota.fp 0 1
eg_s2d_xpp rg_s2d_xpp 0 xboard.xchip.xcore.xs2d.xota.gp 0 1
es_s2d_xpp rs_s2d_xpp 0 xboard.xchip.xcore.xs2d.xota.tp 0 1
eb_s2d_xpp rb_s2d_xpp 0 xboard.xchip.xcore.xs2d.xota.tp 0 1
xr_s2d_xpp rd_s2d_xpp rg_s2d_xpp rs_s2d_xpp rb_s2d_xpp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
ed_s2d_xpn rd_s2d_xpn 0 xboard.xchip.xcore.xs2d.xota.fn 0 1
eg_s2d_xpn rg_s2d_xpn 0 xboard.xchip.xcore.xs2d.xota.gn 0 1
es_s2d_xpn rs_s2d_xpn 0 xboard.xchip.xcore.xs2d.xota.tp 0 1
eb_s2d_xpn rb_s2d_xpn 0 xboard.xchip.xcore.xs2d.xota.tp 0 1
xr_s2d_xpn rd_s2d_xpn rg_s2d_xpn rs_s2d_xpn rb_s2d_xpn sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
ed_s2d_xnt rd_s2d_xnt 0 xboard.xchip.xcore.xs2d.xota.tn 0 1
eg_s2d_xnt rg_s2d_xnt 0 xboard.xchip.xcore.ib_s2d 0 1
es_s2d_xnt rs_s2d_xnt 0 0 0 1
eb_s2d_xnt rb_s2d_xnt 0 0 0 1
xr_s2d_xnt rd_s2d_xnt rg_s2d_xnt rs_s2d_xnt rb_s2d_xnt sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
ed_s2d_xpc rd_s2d_xpc 0 xboard.xchip.xcore.xs2d.xota.tp 0 1
eg_s2d_xpc rg_s2d_xpc 0 xboard.xchip.cm_i 0 1
es_s2d_xpc rs_s2d_xpc 0 vdd 0 1
eb_s2d_xpc rb_s2d_xpc 0 vdd 0 1
xr_s2d_xpc rd_s2d_xpc rg_s2d_xpc rs_s2d_xpc rb_s2d_xpc sky130_fd_pr__pfet_01v8 w=87 l=0.5 nf=8 ad=12.61 as=15.77 pd=89.32 ps=111.65
ed_s2d_x2p rd_s2d_x2p 0 xboard.xchip.s2d_p 0 1
eg_s2d_x2p rg_s2d_x2p 0 xboard.xchip.xcore.xs2d.xota.fp 0 1
es_s2d_x2p rs_s2d_x2p 0 0 0 1
eb_s2d_x2p rb_s2d_x2p 0 0 0 1
xr_s2d_x2p rd_s2d_x2p rg_s2d_x2p rs_s2d_x2p rb_s2d_x2p sky130_fd_pr__nfet_01v8 w=56 l=0.3 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
ed_s2d_x2n rd_s2d_x2n 0 xboard.xchip.s2d_n 0 1
eg_s2d_x2n rg_s2d_x2n 0 xboard.xchip.xcore.xs2d.xota.fn 0 1
es_s2d_x2n rs_s2d_x2n 0 0 0 1
eb_s2d_x2n rb_s2d_x2n 0 0 0 1
xr_s2d_x2n rd_s2d_x2n rg_s2d_x2n rs_s2d_x2n rb_s2d_x2n sky130_fd_pr__nfet_01v8 w=56 l=0.3 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
ed_s2d_xlp rd_s2d_xlp 0 xboard.xchip.s2d_p 0 1
eg_s2d_xlp rg_s2d_xlp 0 xboard.xchip.xcore.xs2d.xota.pb 0 1
es_s2d_xlp rs_s2d_xlp 0 vdd 0 1
eb_s2d_xlp rb_s2d_xlp 0 vdd 0 1
xr_s2d_xlp rd_s2d_xlp rg_s2d_xlp rs_s2d_xlp rb_s2d_xlp sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
ed_s2d_xln rd_s2d_xln 0 xboard.xchip.s2d_n 0 1
eg_s2d_xln rg_s2d_xln 0 xboard.xchip.xcore.xs2d.xota.pb 0 1
es_s2d_xln rs_s2d_xln 0 vdd 0 1
eb_s2d_xln rb_s2d_xln 0 vdd 0 1
xr_s2d_xln rd_s2d_xln rg_s2d_xln rs_s2d_xln rb_s2d_xln sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
ed_s2d_xct1 rd_s2d_xct1 0 xboard.xchip.xcore.xs2d.xota.tc1 0 1
eg_s2d_xct1 rg_s2d_xct1 0 xboard.xchip.xcore.ib_s2d 0 1
es_s2d_xct1 rs_s2d_xct1 0 0 0 1
eb_s2d_xct1 rb_s2d_xct1 0 0 0 1
xr_s2d_xct1 rd_s2d_xct1 rg_s2d_xct1 rs_s2d_xct1 rb_s2d_xct1 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
ed_s2d_xct2 rd_s2d_xct2 0 xboard.xchip.xcore.xs2d.xota.tc2 0 1
eg_s2d_xct2 rg_s2d_xct2 0 xboard.xchip.xcore.ib_s2d 0 1
es_s2d_xct2 rs_s2d_xct2 0 0 0 1
eb_s2d_xct2 rb_s2d_xct2 0 0 0 1
xr_s2d_xct2 rd_s2d_xct2 rg_s2d_xct2 rs_s2d_xct2 rb_s2d_xct2 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
ed_s2d_xc1 rd_s2d_xc1 0 xboard.xchip.cm_o 0 1
eg_s2d_xc1 rg_s2d_xc1 0 xboard.xchip.xcore.xs2d.cms 0 1
es_s2d_xc1 rs_s2d_xc1 0 xboard.xchip.xcore.xs2d.xota.tc1 0 1
eb_s2d_xc1 rb_s2d_xc1 0 0 0 1
xr_s2d_xc1 rd_s2d_xc1 rg_s2d_xc1 rs_s2d_xc1 rb_s2d_xc1 sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
ed_s2d_xc2 rd_s2d_xc2 0 xboard.xchip.xcore.xs2d.xota.cd2 0 1
eg_s2d_xc2 rg_s2d_xc2 0 xboard.xchip.xcore.vocm 0 1
es_s2d_xc2 rs_s2d_xc2 0 xboard.xchip.xcore.xs2d.xota.tc2 0 1
eb_s2d_xc2 rb_s2d_xc2 0 0 0 1
xr_s2d_xc2 rd_s2d_xc2 rg_s2d_xc2 rs_s2d_xc2 rb_s2d_xc2 sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
ed_s2d_xnb1 rd_s2d_xnb1 0 xboard.xchip.xcore.xs2d.xota.pb 0 1
eg_s2d_xnb1 rg_s2d_xnb1 0 xboard.xchip.xcore.ib_s2d 0 1
es_s2d_xnb1 rs_s2d_xnb1 0 0 0 1
eb_s2d_xnb1 rb_s2d_xnb1 0 0 0 1
xr_s2d_xnb1 rd_s2d_xnb1 rg_s2d_xnb1 rs_s2d_xnb1 rb_s2d_xnb1 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
ed_s2d_xnv rd_s2d_xnv 0 xboard.xchip.xcore.xs2d.xota.vpg 0 1
eg_s2d_xnv rg_s2d_xnv 0 xboard.xchip.xcore.ib_s2d 0 1
es_s2d_xnv rs_s2d_xnv 0 0 0 1
eb_s2d_xnv rb_s2d_xnv 0 0 0 1
xr_s2d_xnv rd_s2d_xnv rg_s2d_xnv rs_s2d_xnv rb_s2d_xnv sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
ed_s2d_xup rd_s2d_xup 0 xboard.xchip.xcore.xs2d.xota.fp 0 1
eg_s2d_xup rg_s2d_xup 0 xboard.xchip.cm_i 0 1
es_s2d_xup rs_s2d_xup 0 vdd 0 1
eb_s2d_xup rb_s2d_xup 0 vdd 0 1
xr_s2d_xup rd_s2d_xup rg_s2d_xup rs_s2d_xup rb_s2d_xup sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
ed_s2d_xun rd_s2d_xun 0 xboard.xchip.xcore.xs2d.xota.fn 0 1
eg_s2d_xun rg_s2d_xun 0 xboard.xchip.cm_i 0 1
es_s2d_xun rs_s2d_xun 0 vdd 0 1
eb_s2d_xun rb_s2d_xun 0 vdd 0 1
xr_s2d_xun rd_s2d_xun rg_s2d_xun rs_s2d_xun rb_s2d_xun sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
ed_s2d_xdp rd_s2d_xdp 0 xboard.xchip.xcore.xs2d.xota.fp 0 1
eg_s2d_xdp rg_s2d_xdp 0 xboard.xchip.xcore.xs2d.xota.cmdown 0 1
es_s2d_xdp rs_s2d_xdp 0 0 0 1
eb_s2d_xdp rb_s2d_xdp 0 0 0 1
xr_s2d_xdp rd_s2d_xdp rg_s2d_xdp rs_s2d_xdp rb_s2d_xdp sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ed_s2d_xdn rd_s2d_xdn 0 xboard.xchip.xcore.xs2d.xota.fn 0 1
eg_s2d_xdn rg_s2d_xdn 0 xboard.xchip.xcore.xs2d.xota.cmdown 0 1
es_s2d_xdn rs_s2d_xdn 0 0 0 1
eb_s2d_xdn rb_s2d_xdn 0 0 0 1
xr_s2d_xdn rd_s2d_xdn rg_s2d_xdn rs_s2d_xdn rb_s2d_xdn sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
