* Headroom margins, written by benches/headroom_replicas.py; do not edit.
.control
let m_tia_xtail = (abs(@m.xr_tia_xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_tia_xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xpin = (abs(@m.xr_tia_xpin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_tia_xpin.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xpcm = (abs(@m.xr_tia_xpcm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_tia_xpcm.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xpcin = (abs(@m.xr_tia_xpcin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_tia_xpcin.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xpccm = (abs(@m.xr_tia_xpccm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_tia_xpccm.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xncin = (abs(@m.xr_tia_xncin.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_tia_xncin.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xnccm = (abs(@m.xr_tia_xnccm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_tia_xnccm.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xnin = (abs(@m.xr_tia_xnin.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_tia_xnin.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xncm = (abs(@m.xr_tia_xncm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_tia_xncm.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xntail = (abs(@m.xr_tia_xntail.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_tia_xntail.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xnout = (abs(@m.xr_tia_xnout.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_tia_xnout.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_tia_xpout = (abs(@m.xr_tia_xpout.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_tia_xpout.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_fvf_xtop = (abs(@m.xr_fvf_xtop.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_fvf_xtop.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_fvf_xm1 = (abs(@m.xr_fvf_xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_fvf_xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_fvf_xmca = (abs(@m.xr_fvf_xmca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_fvf_xmca.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_fvf_xmcb = (abs(@m.xr_fvf_xmcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_fvf_xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_fvf_xsy = (abs(@m.xr_fvf_xsy.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_fvf_xsy.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_fvf_xsd = (abs(@m.xr_fvf_xsd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_fvf_xsd.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_fvf_xnp = (abs(@m.xr_fvf_xnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_fvf_xnp.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_fvf_xm2a = (abs(@m.xr_fvf_xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_fvf_xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_fvf_xm2b = (abs(@m.xr_fvf_xm2b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_fvf_xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_pga_xns = (abs(@m.xr_pga_xns.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_pga_xns.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_pga_xnr = (abs(@m.xr_pga_xnr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_pga_xnr.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_pga_xtail = (abs(@m.xr_pga_xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_pga_xtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_pga_xps = (abs(@m.xr_pga_xps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pga_xps.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_pga_xpr = (abs(@m.xr_pga_xpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pga_xpr.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_pga_xncs = (abs(@m.xr_pga_xncs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_pga_xncs.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_pga_xncr = (abs(@m.xr_pga_xncr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_pga_xncr.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_pga_xpcs = (abs(@m.xr_pga_xpcs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pga_xpcs.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_pga_xpcr = (abs(@m.xr_pga_xpcr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pga_xpcr.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_pga_xnpb = (abs(@m.xr_pga_xnpb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_pga_xnpb.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_pga_xppb = (abs(@m.xr_pga_xppb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pga_xppb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_pga_xppbc = (abs(@m.xr_pga_xppbc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pga_xppbc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_pga_xnpc = (abs(@m.xr_pga_xnpc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_pga_xnpc.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_pga_xpnc = (abs(@m.xr_pga_xpnc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pga_xpnc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_s2d_xnp = (abs(@m.xr_s2d_xnp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_s2d_xnp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s2d_xnn = (abs(@m.xr_s2d_xnn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_s2d_xnn.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s2d_xpp = (abs(@m.xr_s2d_xpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_s2d_xpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_s2d_xpn = (abs(@m.xr_s2d_xpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_s2d_xpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_s2d_xnt = (abs(@m.xr_s2d_xnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_xnt.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s2d_xpc = (abs(@m.xr_s2d_xpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_s2d_xpc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_s2d_x2p = (abs(@m.xr_s2d_x2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_x2p.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s2d_x2n = (abs(@m.xr_s2d_x2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_x2n.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s2d_xlp = (abs(@m.xr_s2d_xlp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_s2d_xlp.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_s2d_xln = (abs(@m.xr_s2d_xln.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_s2d_xln.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_s2d_xct1 = (abs(@m.xr_s2d_xct1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_xct1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s2d_xct2 = (abs(@m.xr_s2d_xct2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_xct2.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s2d_xc1 = (abs(@m.xr_s2d_xc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_s2d_xc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s2d_xc2 = (abs(@m.xr_s2d_xc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_s2d_xc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s2d_xnb1 = (abs(@m.xr_s2d_xnb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_xnb1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s2d_xnv = (abs(@m.xr_s2d_xnv.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_xnv.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s2d_xup = (abs(@m.xr_s2d_xup.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_s2d_xup.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_s2d_xun = (abs(@m.xr_s2d_xun.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_s2d_xun.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_s2d_xdp = (abs(@m.xr_s2d_xdp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_xdp.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s2d_xdn = (abs(@m.xr_s2d_xdn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_s2d_xdn.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
set wr_singlescale
set wr_vecnames
wrdata headroom.dat m_tia_xtail m_tia_xpin m_tia_xpcm m_tia_xpcin m_tia_xpccm m_tia_xncin m_tia_xnccm m_tia_xnin m_tia_xncm m_tia_xntail m_tia_xnout m_tia_xpout m_fvf_xtop m_fvf_xm1 m_fvf_xmca m_fvf_xmcb m_fvf_xsy m_fvf_xsd m_fvf_xnp m_fvf_xm2a m_fvf_xm2b m_pga_xns m_pga_xnr m_pga_xtail m_pga_xps m_pga_xpr m_pga_xncs m_pga_xncr m_pga_xpcs m_pga_xpcr m_pga_xnpb m_pga_xppb m_pga_xppbc m_pga_xnpc m_pga_xpnc m_s2d_xnp m_s2d_xnn m_s2d_xpp m_s2d_xpn m_s2d_xnt m_s2d_xpc m_s2d_x2p m_s2d_x2n m_s2d_xlp m_s2d_xln m_s2d_xct1 m_s2d_xct2 m_s2d_xc1 m_s2d_xc2 m_s2d_xnb1 m_s2d_xnv m_s2d_xup m_s2d_xun m_s2d_xdp m_s2d_xdn
.endc
