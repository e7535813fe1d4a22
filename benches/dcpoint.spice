* Starting guesses for DC points with reset low, written by benches/dcpoint.py; do not edit.
* Solved with the extracted TIA at ss_cold for 1.62 V, tt for 1.8 V, ff_hot for 1.98 V.
.nodeset v(in)={vdd < 1.71 ? 7.290780e-01 : vdd < 1.89 ? 8.099766e-01 : 8.909136e-01}
.nodeset v(outn)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
.nodeset v(outp)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
.nodeset v(xboard.xbvd.m1)={vdd < 1.71 ? 7.290780e-01 : vdd < 1.89 ? 8.099766e-01 : 8.909136e-01}
.nodeset v(xboard.xbvd.m2)={vdd < 1.71 ? 7.290780e-01 : vdd < 1.89 ? 8.099766e-01 : 8.909136e-01}
.nodeset v(xboard.xchip.cm_i)={vdd < 1.71 ? 4.928659e-01 : vdd < 1.89 ? 7.160618e-01 : 9.563047e-01}
.nodeset v(xboard.xchip.cm_o)={vdd < 1.71 ? 4.928659e-01 : vdd < 1.89 ? 7.160618e-01 : 9.563047e-01}
.nodeset v(xboard.xchip.fvf_i)={vdd < 1.71 ? 5.226820e-01 : vdd < 1.89 ? 5.026180e-01 : 4.773569e-01}
.nodeset v(xboard.xchip.fvf_o)={vdd < 1.71 ? 5.226820e-01 : vdd < 1.89 ? 5.026180e-01 : 4.773569e-01}
.nodeset v(xboard.xchip.pga_i)={vdd < 1.71 ? 7.289178e-01 : vdd < 1.89 ? 8.098850e-01 : 8.907360e-01}
.nodeset v(xboard.xchip.pga_o)={vdd < 1.71 ? 7.289178e-01 : vdd < 1.89 ? 8.098850e-01 : 8.907360e-01}
.nodeset v(xboard.xchip.s2d_n)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
.nodeset v(xboard.xchip.s2d_p)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
.nodeset v(xboard.xchip.tia_i)={vdd < 1.71 ? 7.290778e-01 : vdd < 1.89 ? 8.099763e-01 : 8.909135e-01}
.nodeset v(xboard.xchip.tia_o)={vdd < 1.71 ? 7.290778e-01 : vdd < 1.89 ? 8.099763e-01 : 8.909135e-01}
.nodeset v(xboard.xchip.xcore.fvf_out)={vdd < 1.71 ? 1.210767e+00 : vdd < 1.89 ? 1.147886e+00 : 1.062195e+00}
.nodeset v(xboard.xchip.xcore.ib_fvf)={vdd < 1.71 ? 6.811325e-01 : vdd < 1.89 ? 6.675789e-01 : 6.578144e-01}
.nodeset v(xboard.xchip.xcore.ib_pga)={vdd < 1.71 ? 7.827753e-01 : vdd < 1.89 ? 7.781455e-01 : 7.866411e-01}
.nodeset v(xboard.xchip.xcore.ib_s2d)={vdd < 1.71 ? 6.698027e-01 : vdd < 1.89 ? 6.528160e-01 : 6.368025e-01}
.nodeset v(xboard.xchip.xcore.ib_tia)={vdd < 1.71 ? 7.533481e-01 : vdd < 1.89 ? 7.494253e-01 : 7.575444e-01}
.nodeset v(xboard.xchip.xcore.pga_rst)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588155e-08}
.nodeset v(xboard.xchip.xcore.pga_rst_b)={vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00}
.nodeset v(xboard.xchip.xcore.s2d_late)={vdd < 1.71 ? 3.747659e-09 : vdd < 1.89 ? 3.927385e-07 : 4.228370e-05}
.nodeset v(xboard.xchip.xcore.s2d_rst)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588155e-08}
.nodeset v(xboard.xchip.xcore.s2d_rst_b)={vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00}
.nodeset v(xboard.xchip.xcore.sel12)={(gain_db > 0) && (gain_db < 15) ? vdd : 0}
.nodeset v(xboard.xchip.xcore.sel12_b)={(gain_db > 0) && (gain_db < 15) ? 0 : vdd}
.nodeset v(xboard.xchip.xcore.sel6)={(gain_db > 0) && (gain_db < 9) ? vdd : 0}
.nodeset v(xboard.xchip.xcore.sel6_b)={(gain_db > 0) && (gain_db < 9) ? 0 : vdd}
.nodeset v(xboard.xchip.xcore.tia_late)={vdd < 1.71 ? 3.747659e-09 : vdd < 1.89 ? 3.927385e-07 : 4.228370e-05}
.nodeset v(xboard.xchip.xcore.tia_rst)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588148e-08}
.nodeset v(xboard.xchip.xcore.tia_rst_b)={vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00}
.nodeset v(xboard.xchip.xcore.vbln)={vdd < 1.71 ? 7.630609e-01 : vdd < 1.89 ? 7.492219e-01 : 7.423983e-01}
.nodeset v(xboard.xchip.xcore.vblp)={vdd < 1.71 ? 3.511137e-01 : vdd < 1.89 ? 5.070436e-01 : 6.481420e-01}
.nodeset v(xboard.xchip.xcore.vcm_ref)={vdd < 1.71 ? 7.290098e-01 : vdd < 1.89 ? 8.100100e-01 : 8.910015e-01}
.nodeset v(xboard.xchip.xcore.vocm)={vdd < 1.71 ? 8.100000e-01 : vdd < 1.89 ? 9.000000e-01 : 9.900000e-01}
.nodeset v(xboard.xchip.xcore.xbias.nb)={vdd < 1.71 ? 7.323362e-01 : vdd < 1.89 ? 7.253027e-01 : 7.276877e-01}
.nodeset v(xboard.xchip.xcore.xbias.ns)={vdd < 1.71 ? 6.599535e-02 : vdd < 1.89 ? 7.683880e-02 : 9.549652e-02}
.nodeset v(xboard.xchip.xcore.xbias.pg)={vdd < 1.71 ? 4.103467e-01 : vdd < 1.89 ? 6.171358e-01 : 8.319930e-01}
.nodeset v(xboard.xchip.xcore.xbias.vd1)={vdd < 1.71 ? 8.100000e-02 : vdd < 1.89 ? 9.000000e-02 : 9.900000e-02}
.nodeset v(xboard.xchip.xcore.xbias.vd11)={vdd < 1.71 ? 8.910000e-01 : vdd < 1.89 ? 9.900000e-01 : 1.089000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd12)={vdd < 1.71 ? 9.720000e-01 : vdd < 1.89 ? 1.080000e+00 : 1.188000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd13)={vdd < 1.71 ? 1.053000e+00 : vdd < 1.89 ? 1.170000e+00 : 1.287000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd14)={vdd < 1.71 ? 1.134000e+00 : vdd < 1.89 ? 1.260000e+00 : 1.386000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd15)={vdd < 1.71 ? 1.215000e+00 : vdd < 1.89 ? 1.350000e+00 : 1.485000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd16)={vdd < 1.71 ? 1.296000e+00 : vdd < 1.89 ? 1.440000e+00 : 1.584000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd17)={vdd < 1.71 ? 1.377000e+00 : vdd < 1.89 ? 1.530000e+00 : 1.683000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd18)={vdd < 1.71 ? 1.458000e+00 : vdd < 1.89 ? 1.620000e+00 : 1.782000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd19)={vdd < 1.71 ? 1.539000e+00 : vdd < 1.89 ? 1.710000e+00 : 1.881000e+00}
.nodeset v(xboard.xchip.xcore.xbias.vd2)={vdd < 1.71 ? 1.620000e-01 : vdd < 1.89 ? 1.800000e-01 : 1.980000e-01}
.nodeset v(xboard.xchip.xcore.xbias.vd3)={vdd < 1.71 ? 2.430000e-01 : vdd < 1.89 ? 2.700000e-01 : 2.970000e-01}
.nodeset v(xboard.xchip.xcore.xbias.vd4)={vdd < 1.71 ? 3.240000e-01 : vdd < 1.89 ? 3.600000e-01 : 3.960000e-01}
.nodeset v(xboard.xchip.xcore.xbias.vd5)={vdd < 1.71 ? 4.050000e-01 : vdd < 1.89 ? 4.500000e-01 : 4.950000e-01}
.nodeset v(xboard.xchip.xcore.xbias.vd6)={vdd < 1.71 ? 4.860000e-01 : vdd < 1.89 ? 5.400000e-01 : 5.940000e-01}
.nodeset v(xboard.xchip.xcore.xbias.vd7)={vdd < 1.71 ? 5.670000e-01 : vdd < 1.89 ? 6.300000e-01 : 6.930000e-01}
.nodeset v(xboard.xchip.xcore.xbias.vd8)={vdd < 1.71 ? 6.480000e-01 : vdd < 1.89 ? 7.200000e-01 : 7.920000e-01}
.nodeset v(xboard.xchip.xcore.xbias.vd9)={vdd < 1.71 ? 7.290000e-01 : vdd < 1.89 ? 8.100000e-01 : 8.910000e-01}
.nodeset v(xboard.xchip.xcore.xbias.x)={vdd < 1.71 ? 1.604935e-02 : vdd < 1.89 ? 2.554863e-02 : 3.388685e-02}
.nodeset v(xboard.xchip.xcore.xbias.xrd1.rb)={vdd < 1.71 ? 7.704904e-02 : vdd < 1.89 ? 8.561743e-02 : 9.417138e-02}
.nodeset v(xboard.xchip.xcore.xbias.xrd10.rb)={vdd < 1.71 ? 8.060491e-01 : vdd < 1.89 ? 8.956175e-01 : 9.851714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrd11.rb)={vdd < 1.71 ? 8.870491e-01 : vdd < 1.89 ? 9.856175e-01 : 1.084171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd12.rb)={vdd < 1.71 ? 9.680491e-01 : vdd < 1.89 ? 1.075617e+00 : 1.183171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd13.rb)={vdd < 1.71 ? 1.049049e+00 : vdd < 1.89 ? 1.165617e+00 : 1.282171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd14.rb)={vdd < 1.71 ? 1.130049e+00 : vdd < 1.89 ? 1.255617e+00 : 1.381171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd15.rb)={vdd < 1.71 ? 1.211049e+00 : vdd < 1.89 ? 1.345617e+00 : 1.480171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd16.rb)={vdd < 1.71 ? 1.292049e+00 : vdd < 1.89 ? 1.435617e+00 : 1.579171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd17.rb)={vdd < 1.71 ? 1.373049e+00 : vdd < 1.89 ? 1.525617e+00 : 1.678171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd18.rb)={vdd < 1.71 ? 1.454049e+00 : vdd < 1.89 ? 1.615617e+00 : 1.777171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd19.rb)={vdd < 1.71 ? 1.535049e+00 : vdd < 1.89 ? 1.705617e+00 : 1.876171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd2.rb)={vdd < 1.71 ? 1.580490e-01 : vdd < 1.89 ? 1.756174e-01 : 1.931714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrd20.rb)={vdd < 1.71 ? 1.616049e+00 : vdd < 1.89 ? 1.795617e+00 : 1.975171e+00}
.nodeset v(xboard.xchip.xcore.xbias.xrd3.rb)={vdd < 1.71 ? 2.390491e-01 : vdd < 1.89 ? 2.656174e-01 : 2.921714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrd4.rb)={vdd < 1.71 ? 3.200491e-01 : vdd < 1.89 ? 3.556174e-01 : 3.911714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrd5.rb)={vdd < 1.71 ? 4.010491e-01 : vdd < 1.89 ? 4.456174e-01 : 4.901714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrd6.rb)={vdd < 1.71 ? 4.820491e-01 : vdd < 1.89 ? 5.356175e-01 : 5.891714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrd7.rb)={vdd < 1.71 ? 5.630491e-01 : vdd < 1.89 ? 6.256175e-01 : 6.881714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrd8.rb)={vdd < 1.71 ? 6.440491e-01 : vdd < 1.89 ? 7.156175e-01 : 7.871714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrd9.rb)={vdd < 1.71 ? 7.250491e-01 : vdd < 1.89 ? 8.056175e-01 : 8.861714e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrf.rb)={vdd < 1.71 ? 7.290000e-01 : vdd < 1.89 ? 8.100000e-01 : 8.910000e-01}
.nodeset v(xboard.xchip.xcore.xbias.xrs.rb)={vdd < 1.71 ? 6.420360e-02 : vdd < 1.89 ? 7.475626e-02 : 9.290402e-02}
.nodeset v(xboard.xchip.xcore.xctrl.gain_q_0)={(gain_db > 9) && (gain_db < 15) ? vdd : 0}
.nodeset v(xboard.xchip.xcore.xctrl.lead_delay_tap_1)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588143e-08}
.nodeset v(xboard.xchip.xcore.xctrl.lead_delay_tap_2)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588143e-08}
.nodeset v(xboard.xchip.xcore.xctrl.lead_delay_tap_3)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588143e-08}
.nodeset v(xboard.xchip.xcore.xctrl.lead_delay_x)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588143e-08}
.nodeset v(xboard.xchip.xcore.xfvf.gc)={vdd < 1.71 ? 4.197618e-01 : vdd < 1.89 ? 4.487621e-01 : 4.521734e-01}
.nodeset v(xboard.xchip.xcore.xfvf.ibf)={vdd < 1.71 ? 6.811316e-01 : vdd < 1.89 ? 6.675781e-01 : 6.578136e-01}
.nodeset v(xboard.xchip.xcore.xfvf.pb)={vdd < 1.71 ? 9.736482e-01 : vdd < 1.89 ? 1.265087e+00 : 1.571318e+00}
.nodeset v(xboard.xchip.xcore.xfvf.pbf)={vdd < 1.71 ? 9.736483e-01 : vdd < 1.89 ? 1.265087e+00 : 1.571319e+00}
.nodeset v(xboard.xchip.xcore.xfvf.x)={vdd < 1.71 ? 1.037949e+00 : vdd < 1.89 ? 9.494033e-01 : 8.210821e-01}
.nodeset v(xboard.xchip.xcore.xfvf.xrib.rb)={vdd < 1.71 ? 6.811325e-01 : vdd < 1.89 ? 6.675789e-01 : 6.578144e-01}
.nodeset v(xboard.xchip.xcore.xfvf.xrpb.rb)={vdd < 1.71 ? 9.736482e-01 : vdd < 1.89 ? 1.265087e+00 : 1.571318e+00}
.nodeset v(xboard.xchip.xcore.xfvf.z)={vdd < 1.71 ? 5.824747e-01 : vdd < 1.89 ? 5.533352e-01 : 5.233636e-01}
.nodeset v(xboard.xchip.xcore.xpga.drain_r)={vdd < 1.71 ? 2.486009e-01 : vdd < 1.89 ? 3.576686e-01 : 4.811496e-01}
.nodeset v(xboard.xchip.xcore.xpga.drain_s)={vdd < 1.71 ? 2.484622e-01 : vdd < 1.89 ? 3.585660e-01 : 4.844213e-01}
.nodeset v(xboard.xchip.xcore.xpga.gate_p)={vdd < 1.71 ? 5.381113e-01 : vdd < 1.89 ? 7.679573e-01 : 1.017132e+00}
.nodeset v(xboard.xchip.xcore.xpga.ibf)={vdd < 1.71 ? 7.827753e-01 : vdd < 1.89 ? 7.781455e-01 : 7.866411e-01}
.nodeset v(xboard.xchip.xcore.xpga.ncas)={vdd < 1.71 ? 1.014866e+00 : vdd < 1.89 ? 1.132735e+00 : 1.272591e+00}
.nodeset v(xboard.xchip.xcore.xpga.pbias)={vdd < 1.71 ? 5.381333e-01 : vdd < 1.89 ? 7.679966e-01 : 1.017184e+00}
.nodeset v(xboard.xchip.xcore.xpga.pbias_f)={vdd < 1.71 ? 5.381333e-01 : vdd < 1.89 ? 7.679966e-01 : 1.017184e+00}
.nodeset v(xboard.xchip.xcore.xpga.pbias_top)={vdd < 1.71 ? 1.404129e+00 : vdd < 1.89 ? 1.534547e+00 : 1.640495e+00}
.nodeset v(xboard.xchip.xcore.xpga.pcas)={vdd < 1.71 ? 1.950922e-01 : vdd < 1.89 ? 3.450107e-01 : 4.733800e-01}
.nodeset v(xboard.xchip.xcore.xpga.plate12)={vdd < 1.71 ? 7.290099e-01 : vdd < 1.89 ? 8.100100e-01 : 8.910015e-01}
.nodeset v(xboard.xchip.xcore.xpga.plate6)={vdd < 1.71 ? 7.290099e-01 : vdd < 1.89 ? 8.100100e-01 : 8.910014e-01}
.nodeset v(xboard.xchip.xcore.xpga.pseudo)={vdd < 1.71 ? 1.152203e+00 : vdd < 1.89 ? 1.387034e+00 : 1.632016e+00}
.nodeset v(xboard.xchip.xcore.xpga.ref)={vdd < 1.71 ? 7.427910e-01 : vdd < 1.89 ? 7.288650e-01 : 7.231494e-01}
.nodeset v(xboard.xchip.xcore.xpga.rp_mid)={vdd < 1.71 ? 5.381111e-01 : vdd < 1.89 ? 7.679651e-01 : 1.017145e+00}
.nodeset v(xboard.xchip.xcore.xpga.source)={vdd < 1.71 ? 1.260107e-01 : vdd < 1.89 ? 2.212337e-01 : 3.184781e-01}
.nodeset v(xboard.xchip.xcore.xpga.sum)={vdd < 1.71 ? 7.290337e-01 : vdd < 1.89 ? 8.099757e-01 : 8.908434e-01}
.nodeset v(xboard.xchip.xcore.xpga.top_r)={vdd < 1.71 ? 1.415518e+00 : vdd < 1.89 ? 1.544009e+00 : 1.647525e+00}
.nodeset v(xboard.xchip.xcore.xpga.top_s)={vdd < 1.71 ? 1.415439e+00 : vdd < 1.89 ? 1.544653e+00 : 1.648919e+00}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c1)={vdd < 1.71 ? 7.290264e-01 : vdd < 1.89 ? 8.099700e-01 : 8.908367e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c10)={vdd < 1.71 ? 7.289612e-01 : vdd < 1.89 ? 8.099189e-01 : 8.907762e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c11)={vdd < 1.71 ? 7.289539e-01 : vdd < 1.89 ? 8.099133e-01 : 8.907695e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c12)={vdd < 1.71 ? 7.289467e-01 : vdd < 1.89 ? 8.099076e-01 : 8.907628e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c13)={vdd < 1.71 ? 7.289395e-01 : vdd < 1.89 ? 8.099020e-01 : 8.907561e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c14)={vdd < 1.71 ? 7.289323e-01 : vdd < 1.89 ? 8.098963e-01 : 8.907494e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c15)={vdd < 1.71 ? 7.289250e-01 : vdd < 1.89 ? 8.098906e-01 : 8.907427e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c2)={vdd < 1.71 ? 7.290191e-01 : vdd < 1.89 ? 8.099643e-01 : 8.908299e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c3)={vdd < 1.71 ? 7.290118e-01 : vdd < 1.89 ? 8.099586e-01 : 8.908232e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c4)={vdd < 1.71 ? 7.290046e-01 : vdd < 1.89 ? 8.099529e-01 : 8.908165e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c5)={vdd < 1.71 ? 7.289973e-01 : vdd < 1.89 ? 8.099473e-01 : 8.908098e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c6)={vdd < 1.71 ? 7.289901e-01 : vdd < 1.89 ? 8.099416e-01 : 8.908031e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c7)={vdd < 1.71 ? 7.289828e-01 : vdd < 1.89 ? 8.099359e-01 : 8.907964e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c8)={vdd < 1.71 ? 7.289756e-01 : vdd < 1.89 ? 8.099303e-01 : 8.907897e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.c9)={vdd < 1.71 ? 7.289684e-01 : vdd < 1.89 ? 8.099246e-01 : 8.907829e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.g)={vdd < 1.71 ? 2.954266e-01 : vdd < 1.89 ? 5.287755e-01 : 7.888494e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.q)={vdd < 1.71 ? 7.777623e-01 : vdd < 1.89 ? 1.008442e+00 : 1.260627e+00}
.nodeset v(xboard.xchip.xcore.xpga.xbf.r)={vdd < 1.71 ? 4.849944e-01 : vdd < 1.89 ? 4.414512e-01 : 3.856631e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.s1)={vdd < 1.71 ? 9.957295e-02 : vdd < 1.89 ? 1.126045e-01 : 1.338951e-01}
.nodeset v(xboard.xchip.xcore.xpga.xbf.s2)={vdd < 1.71 ? 6.336280e-02 : vdd < 1.89 ? 7.189893e-02 : 8.586784e-02}
.nodeset v(xboard.xchip.xcore.xpga.xbf.s3)={vdd < 1.71 ? 3.793953e-02 : vdd < 1.89 ? 4.314585e-02 : 5.167388e-02}
.nodeset v(xboard.xchip.xcore.xpga.xbf.s4)={vdd < 1.71 ? 1.748918e-02 : vdd < 1.89 ? 1.992287e-02 : 2.391222e-02}
.nodeset v(xboard.xchip.xcore.xpga.xrib.rb)={vdd < 1.71 ? 7.827753e-01 : vdd < 1.89 ? 7.781455e-01 : 7.866411e-01}
.nodeset v(xboard.xchip.xcore.xpga.xrpb.rb)={vdd < 1.71 ? 5.381333e-01 : vdd < 1.89 ? 7.679966e-01 : 1.017184e+00}
.nodeset v(xboard.xchip.xcore.xrelease_s2d.m)={vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00}
.nodeset v(xboard.xchip.xcore.xrelease_s2d.n)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588148e-08}
.nodeset v(xboard.xchip.xcore.xrelease_s2d.xr.rb)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588148e-08}
.nodeset v(xboard.xchip.xcore.xrelease_tia.m)={vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00}
.nodeset v(xboard.xchip.xcore.xrelease_tia.n)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588155e-08}
.nodeset v(xboard.xchip.xcore.xrelease_tia.xr.rb)={vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588155e-08}
.nodeset v(xboard.xchip.xcore.xs2d.cms)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
.nodeset v(xboard.xchip.xcore.xs2d.sa)={vdd < 1.71 ? 8.193644e-01 : vdd < 1.89 ? 9.023968e-01 : 9.811098e-01}
.nodeset v(xboard.xchip.xcore.xs2d.sb)={vdd < 1.71 ? 8.193644e-01 : vdd < 1.89 ? 9.023968e-01 : 9.811098e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c1)={vdd < 1.71 ? 8.193653e-01 : vdd < 1.89 ? 9.023970e-01 : 9.811134e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c10)={vdd < 1.71 ? 8.193727e-01 : vdd < 1.89 ? 9.023988e-01 : 9.811456e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c11)={vdd < 1.71 ? 8.193735e-01 : vdd < 1.89 ? 9.023990e-01 : 9.811491e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c12)={vdd < 1.71 ? 8.193743e-01 : vdd < 1.89 ? 9.023992e-01 : 9.811527e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c13)={vdd < 1.71 ? 8.193751e-01 : vdd < 1.89 ? 9.023994e-01 : 9.811562e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c14)={vdd < 1.71 ? 8.193759e-01 : vdd < 1.89 ? 9.023997e-01 : 9.811598e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c15)={vdd < 1.71 ? 8.193768e-01 : vdd < 1.89 ? 9.023999e-01 : 9.811634e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c2)={vdd < 1.71 ? 8.193661e-01 : vdd < 1.89 ? 9.023972e-01 : 9.811170e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c3)={vdd < 1.71 ? 8.193669e-01 : vdd < 1.89 ? 9.023974e-01 : 9.811206e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c4)={vdd < 1.71 ? 8.193677e-01 : vdd < 1.89 ? 9.023976e-01 : 9.811241e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c5)={vdd < 1.71 ? 8.193686e-01 : vdd < 1.89 ? 9.023978e-01 : 9.811277e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c6)={vdd < 1.71 ? 8.193694e-01 : vdd < 1.89 ? 9.023980e-01 : 9.811313e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c7)={vdd < 1.71 ? 8.193702e-01 : vdd < 1.89 ? 9.023982e-01 : 9.811349e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c8)={vdd < 1.71 ? 8.193710e-01 : vdd < 1.89 ? 9.023984e-01 : 9.811384e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.c9)={vdd < 1.71 ? 8.193718e-01 : vdd < 1.89 ? 9.023986e-01 : 9.811420e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.g)={vdd < 1.71 ? 3.847688e-01 : vdd < 1.89 ? 6.203471e-01 : 8.785477e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.q)={vdd < 1.71 ? 7.777623e-01 : vdd < 1.89 ? 1.008442e+00 : 1.260627e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.r)={vdd < 1.71 ? 4.849944e-01 : vdd < 1.89 ? 4.414512e-01 : 3.856631e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.s1)={vdd < 1.71 ? 9.957295e-02 : vdd < 1.89 ? 1.126045e-01 : 1.338951e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.s2)={vdd < 1.71 ? 6.336280e-02 : vdd < 1.89 ? 7.189893e-02 : 8.586784e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.s3)={vdd < 1.71 ? 3.793953e-02 : vdd < 1.89 ? 4.314585e-02 : 5.167388e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xbla.s4)={vdd < 1.71 ? 1.748918e-02 : vdd < 1.89 ? 1.992287e-02 : 2.391222e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c1)={vdd < 1.71 ? 8.193653e-01 : vdd < 1.89 ? 9.023970e-01 : 9.811134e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c10)={vdd < 1.71 ? 8.193727e-01 : vdd < 1.89 ? 9.023988e-01 : 9.811456e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c11)={vdd < 1.71 ? 8.193735e-01 : vdd < 1.89 ? 9.023990e-01 : 9.811491e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c12)={vdd < 1.71 ? 8.193743e-01 : vdd < 1.89 ? 9.023992e-01 : 9.811527e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c13)={vdd < 1.71 ? 8.193751e-01 : vdd < 1.89 ? 9.023994e-01 : 9.811562e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c14)={vdd < 1.71 ? 8.193759e-01 : vdd < 1.89 ? 9.023997e-01 : 9.811598e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c15)={vdd < 1.71 ? 8.193768e-01 : vdd < 1.89 ? 9.023999e-01 : 9.811634e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c2)={vdd < 1.71 ? 8.193661e-01 : vdd < 1.89 ? 9.023972e-01 : 9.811170e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c3)={vdd < 1.71 ? 8.193669e-01 : vdd < 1.89 ? 9.023974e-01 : 9.811206e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c4)={vdd < 1.71 ? 8.193677e-01 : vdd < 1.89 ? 9.023976e-01 : 9.811241e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c5)={vdd < 1.71 ? 8.193686e-01 : vdd < 1.89 ? 9.023978e-01 : 9.811277e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c6)={vdd < 1.71 ? 8.193694e-01 : vdd < 1.89 ? 9.023980e-01 : 9.811313e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c7)={vdd < 1.71 ? 8.193702e-01 : vdd < 1.89 ? 9.023982e-01 : 9.811349e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c8)={vdd < 1.71 ? 8.193710e-01 : vdd < 1.89 ? 9.023984e-01 : 9.811384e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.c9)={vdd < 1.71 ? 8.193718e-01 : vdd < 1.89 ? 9.023986e-01 : 9.811420e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.g)={vdd < 1.71 ? 3.847688e-01 : vdd < 1.89 ? 6.203471e-01 : 8.785477e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.q)={vdd < 1.71 ? 7.777623e-01 : vdd < 1.89 ? 1.008442e+00 : 1.260627e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.r)={vdd < 1.71 ? 4.849944e-01 : vdd < 1.89 ? 4.414512e-01 : 3.856631e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.s1)={vdd < 1.71 ? 9.957295e-02 : vdd < 1.89 ? 1.126045e-01 : 1.338951e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.s2)={vdd < 1.71 ? 6.336280e-02 : vdd < 1.89 ? 7.189893e-02 : 8.586784e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.s3)={vdd < 1.71 ? 3.793953e-02 : vdd < 1.89 ? 4.314585e-02 : 5.167388e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xblb.s4)={vdd < 1.71 ? 1.748918e-02 : vdd < 1.89 ? 1.992287e-02 : 2.391222e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xota.cd2)={vdd < 1.71 ? 4.971623e-01 : vdd < 1.89 ? 7.171301e-01 : 9.525134e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.fn)={vdd < 1.71 ? 7.358719e-01 : vdd < 1.89 ? 7.224474e-01 : 7.120303e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.fp)={vdd < 1.71 ? 7.358719e-01 : vdd < 1.89 ? 7.224474e-01 : 7.120303e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.gn)={vdd < 1.71 ? 7.278176e-01 : vdd < 1.89 ? 9.615706e-01 : 1.170101e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.gp)={vdd < 1.71 ? 7.278176e-01 : vdd < 1.89 ? 9.615706e-01 : 1.170101e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.pb)={vdd < 1.71 ? 5.077646e-01 : vdd < 1.89 ? 7.281910e-01 : 9.644610e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.tc1)={vdd < 1.71 ? 1.917778e-01 : vdd < 1.89 ? 2.826299e-01 : 3.685019e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.tc2)={vdd < 1.71 ? 1.868708e-01 : vdd < 1.89 ? 2.813303e-01 : 3.734180e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.tn)={vdd < 1.71 ? 2.128625e-01 : vdd < 1.89 ? 3.070969e-01 : 3.986199e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.tp)={vdd < 1.71 ? 1.387182e+00 : vdd < 1.89 ? 1.502510e+00 : 1.585448e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.vpg)={vdd < 1.71 ? 7.277000e-01 : vdd < 1.89 ? 9.616312e-01 : 1.170259e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.vr)={vdd < 1.71 ? 1.379783e+00 : vdd < 1.89 ? 1.505300e+00 : 1.598064e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c1)={vdd < 1.71 ? 7.278102e-01 : vdd < 1.89 ? 9.615744e-01 : 1.170111e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c10)={vdd < 1.71 ? 7.277440e-01 : vdd < 1.89 ? 9.616085e-01 : 1.170200e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c11)={vdd < 1.71 ? 7.277367e-01 : vdd < 1.89 ? 9.616123e-01 : 1.170210e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c12)={vdd < 1.71 ? 7.277293e-01 : vdd < 1.89 ? 9.616161e-01 : 1.170220e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c13)={vdd < 1.71 ? 7.277220e-01 : vdd < 1.89 ? 9.616199e-01 : 1.170230e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c14)={vdd < 1.71 ? 7.277147e-01 : vdd < 1.89 ? 9.616237e-01 : 1.170239e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c15)={vdd < 1.71 ? 7.277074e-01 : vdd < 1.89 ? 9.616274e-01 : 1.170249e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c2)={vdd < 1.71 ? 7.278028e-01 : vdd < 1.89 ? 9.615782e-01 : 1.170121e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c3)={vdd < 1.71 ? 7.277955e-01 : vdd < 1.89 ? 9.615820e-01 : 1.170131e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c4)={vdd < 1.71 ? 7.277881e-01 : vdd < 1.89 ? 9.615858e-01 : 1.170141e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c5)={vdd < 1.71 ? 7.277807e-01 : vdd < 1.89 ? 9.615896e-01 : 1.170151e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c6)={vdd < 1.71 ? 7.277734e-01 : vdd < 1.89 ? 9.615934e-01 : 1.170160e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c7)={vdd < 1.71 ? 7.277660e-01 : vdd < 1.89 ? 9.615972e-01 : 1.170170e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c8)={vdd < 1.71 ? 7.277587e-01 : vdd < 1.89 ? 9.616010e-01 : 1.170180e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.c9)={vdd < 1.71 ? 7.277513e-01 : vdd < 1.89 ? 9.616048e-01 : 1.170190e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.g)={vdd < 1.71 ? 2.942243e-01 : vdd < 1.89 ? 6.789864e-01 : 1.066146e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.q)={vdd < 1.71 ? 7.777623e-01 : vdd < 1.89 ? 1.008442e+00 : 1.260627e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.r)={vdd < 1.71 ? 4.849944e-01 : vdd < 1.89 ? 4.414512e-01 : 3.856631e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.s1)={vdd < 1.71 ? 9.957295e-02 : vdd < 1.89 ? 1.126045e-01 : 1.338951e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.s2)={vdd < 1.71 ? 6.336280e-02 : vdd < 1.89 ? 7.189893e-02 : 8.586784e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.s3)={vdd < 1.71 ? 3.793953e-02 : vdd < 1.89 ? 4.314585e-02 : 5.167388e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xbln.s4)={vdd < 1.71 ? 1.748918e-02 : vdd < 1.89 ? 1.992287e-02 : 2.391222e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c1)={vdd < 1.71 ? 7.278102e-01 : vdd < 1.89 ? 9.615744e-01 : 1.170111e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c10)={vdd < 1.71 ? 7.277440e-01 : vdd < 1.89 ? 9.616085e-01 : 1.170200e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c11)={vdd < 1.71 ? 7.277367e-01 : vdd < 1.89 ? 9.616123e-01 : 1.170210e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c12)={vdd < 1.71 ? 7.277293e-01 : vdd < 1.89 ? 9.616161e-01 : 1.170220e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c13)={vdd < 1.71 ? 7.277220e-01 : vdd < 1.89 ? 9.616199e-01 : 1.170230e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c14)={vdd < 1.71 ? 7.277147e-01 : vdd < 1.89 ? 9.616237e-01 : 1.170239e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c15)={vdd < 1.71 ? 7.277074e-01 : vdd < 1.89 ? 9.616274e-01 : 1.170249e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c2)={vdd < 1.71 ? 7.278028e-01 : vdd < 1.89 ? 9.615782e-01 : 1.170121e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c3)={vdd < 1.71 ? 7.277955e-01 : vdd < 1.89 ? 9.615820e-01 : 1.170131e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c4)={vdd < 1.71 ? 7.277881e-01 : vdd < 1.89 ? 9.615858e-01 : 1.170141e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c5)={vdd < 1.71 ? 7.277807e-01 : vdd < 1.89 ? 9.615896e-01 : 1.170151e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c6)={vdd < 1.71 ? 7.277734e-01 : vdd < 1.89 ? 9.615934e-01 : 1.170160e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c7)={vdd < 1.71 ? 7.277660e-01 : vdd < 1.89 ? 9.615972e-01 : 1.170170e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c8)={vdd < 1.71 ? 7.277587e-01 : vdd < 1.89 ? 9.616010e-01 : 1.170180e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.c9)={vdd < 1.71 ? 7.277513e-01 : vdd < 1.89 ? 9.616048e-01 : 1.170190e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.g)={vdd < 1.71 ? 2.942243e-01 : vdd < 1.89 ? 6.789864e-01 : 1.066146e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.q)={vdd < 1.71 ? 7.777623e-01 : vdd < 1.89 ? 1.008442e+00 : 1.260627e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.r)={vdd < 1.71 ? 4.849944e-01 : vdd < 1.89 ? 4.414512e-01 : 3.856631e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.s1)={vdd < 1.71 ? 9.957295e-02 : vdd < 1.89 ? 1.126045e-01 : 1.338951e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.s2)={vdd < 1.71 ? 6.336280e-02 : vdd < 1.89 ? 7.189893e-02 : 8.586784e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.s3)={vdd < 1.71 ? 3.793953e-02 : vdd < 1.89 ? 4.314585e-02 : 5.167388e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xblp.s4)={vdd < 1.71 ? 1.748918e-02 : vdd < 1.89 ? 1.992287e-02 : 2.391222e-02}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xrdeg.rb)={vdd < 1.71 ? 1.914328e-01 : vdd < 1.89 ? 2.825395e-01 : 3.688411e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xrv.rb)={vdd < 1.71 ? 1.614249e+00 : vdd < 1.89 ? 1.793024e+00 : 1.971036e+00}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xrzn.rb)={vdd < 1.71 ? 7.358719e-01 : vdd < 1.89 ? 7.224474e-01 : 7.120303e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.xrzp.rb)={vdd < 1.71 ? 7.358719e-01 : vdd < 1.89 ? 7.224474e-01 : 7.120303e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.zn)={vdd < 1.71 ? 7.358719e-01 : vdd < 1.89 ? 7.224474e-01 : 7.120303e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xota.zp)={vdd < 1.71 ? 7.358719e-01 : vdd < 1.89 ? 7.224474e-01 : 7.120303e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xrcn.rb)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
.nodeset v(xboard.xchip.xcore.xs2d.xrcp.rb)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
.nodeset v(xboard.xchip.xcore.xtia.cfloor)={vdd < 1.71 ? 1.997197e-01 : vdd < 1.89 ? 2.596295e-01 : 3.461306e-01}
.nodeset v(xboard.xchip.xcore.xtia.comp)={vdd < 1.71 ? 7.290778e-01 : vdd < 1.89 ? 8.099763e-01 : 8.909135e-01}
.nodeset v(xboard.xchip.xcore.xtia.comp_reset)={vdd < 1.71 ? 1.080001e+00 : vdd < 1.89 ? 1.199068e+00 : 1.217545e+00}
.nodeset v(xboard.xchip.xcore.xtia.first)={vdd < 1.71 ? 6.633443e-01 : vdd < 1.89 ? 6.530643e-01 : 6.585382e-01}
.nodeset v(xboard.xchip.xcore.xtia.mirror)={vdd < 1.71 ? 6.577882e-01 : vdd < 1.89 ? 6.553300e-01 : 6.619496e-01}
.nodeset v(xboard.xchip.xcore.xtia.nbias)={vdd < 1.71 ? 7.999434e-01 : vdd < 1.89 ? 8.305497e-01 : 8.856754e-01}
.nodeset v(xboard.xchip.xcore.xtia.ncas)={vdd < 1.71 ? 9.548594e-01 : vdd < 1.89 ? 1.005380e+00 : 1.093586e+00}
.nodeset v(xboard.xchip.xcore.xtia.ndrain_cm)={vdd < 1.71 ? 3.124730e-01 : vdd < 1.89 ? 3.721432e-01 : 4.636972e-01}
.nodeset v(xboard.xchip.xcore.xtia.ndrain_in)={vdd < 1.71 ? 3.123807e-01 : vdd < 1.89 ? 3.721894e-01 : 4.638334e-01}
.nodeset v(xboard.xchip.xcore.xtia.net_144_4_n25_49)={vdd < 1.71 ? 7.290779e-01 : vdd < 1.89 ? 8.099765e-01 : 8.909136e-01}
.nodeset v(xboard.xchip.xcore.xtia.net_150_27_n25_49)={vdd < 1.71 ? 7.290780e-01 : vdd < 1.89 ? 8.099766e-01 : 8.909137e-01}
.nodeset v(xboard.xchip.xcore.xtia.net_156_14_n25_49)={vdd < 1.71 ? 7.290779e-01 : vdd < 1.89 ? 8.099764e-01 : 8.909135e-01}
.nodeset v(xboard.xchip.xcore.xtia.net_162_01_n25_49)={vdd < 1.71 ? 7.290781e-01 : vdd < 1.89 ? 8.099767e-01 : 8.909137e-01}
.nodeset v(xboard.xchip.xcore.xtia.net_167_88_n25_49)={vdd < 1.71 ? 7.290778e-01 : vdd < 1.89 ? 8.099764e-01 : 8.909135e-01}
.nodeset v(xboard.xchip.xcore.xtia.net_173_75_n25_49)={vdd < 1.71 ? 7.290781e-01 : vdd < 1.89 ? 8.099767e-01 : 8.909137e-01}
.nodeset v(xboard.xchip.xcore.xtia.nfloor)={vdd < 1.71 ? 1.614328e-01 : vdd < 1.89 ? 2.082486e-01 : 2.762304e-01}
.nodeset v(xboard.xchip.xcore.xtia.ngate_cm)={vdd < 1.71 ? 7.999438e-01 : vdd < 1.89 ? 8.305517e-01 : 8.856762e-01}
.nodeset v(xboard.xchip.xcore.xtia.ngate_in)={vdd < 1.71 ? 7.999438e-01 : vdd < 1.89 ? 8.305517e-01 : 8.856762e-01}
.nodeset v(xboard.xchip.xcore.xtia.pbias)={vdd < 1.71 ? 9.264354e-01 : vdd < 1.89 ? 1.207177e+00 : 1.488170e+00}
.nodeset v(xboard.xchip.xcore.xtia.pcas)={vdd < 1.71 ? 5.009214e-01 : vdd < 1.89 ? 5.453822e-01 : 5.609297e-01}
.nodeset v(xboard.xchip.xcore.xtia.pdrain_cm)={vdd < 1.71 ? 1.066840e+00 : vdd < 1.89 ? 1.002396e+00 : 9.078378e-01}
.nodeset v(xboard.xchip.xcore.xtia.pdrain_in)={vdd < 1.71 ? 1.066424e+00 : vdd < 1.89 ? 1.002592e+00 : 9.083104e-01}
.nodeset v(xboard.xchip.xcore.xtia.pseudo_gate)={vdd < 1.71 ? 2.647135e-01 : vdd < 1.89 ? 4.107844e-01 : 6.020287e-01}
.nodeset v(xboard.xchip.xcore.xtia.source_n)={vdd < 1.71 ? 1.731689e-01 : vdd < 1.89 ? 2.163191e-01 : 2.811482e-01}
.nodeset v(xboard.xchip.xcore.xtia.source_p)={vdd < 1.71 ? 1.276857e+00 : vdd < 1.89 ? 1.238269e+00 : 1.185246e+00}
.nodeset v(xboard.xchip.xcore.xtia.switch_reset)={vdd < 1.71 ? 1.080001e+00 : vdd < 1.89 ? 1.199068e+00 : 1.217545e+00}
.nodeset v(xboard.xchip.xcore.xtia.x10.x0.rb)={vdd < 1.71 ? 1.964389e-01 : vdd < 1.89 ? 2.553810e-01 : 3.404694e-01}
.nodeset v(xboard.xchip.xcore.xtia.x108.x0.rb)={vdd < 1.71 ? 7.290779e-01 : vdd < 1.89 ? 8.099765e-01 : 8.909136e-01}
.nodeset v(xboard.xchip.xcore.xtia.x113.x0.rb)={vdd < 1.71 ? 7.290780e-01 : vdd < 1.89 ? 8.099766e-01 : 8.909136e-01}
.nodeset v(xboard.xchip.xcore.xtia.x124.x0.rb)={vdd < 1.71 ? 7.290779e-01 : vdd < 1.89 ? 8.099764e-01 : 8.909135e-01}
.nodeset v(xboard.xchip.xcore.xtia.x132.x0.rb)={vdd < 1.71 ? 7.290780e-01 : vdd < 1.89 ? 8.099766e-01 : 8.909137e-01}
.nodeset v(xboard.xchip.xcore.xtia.x152.x0.rb)={vdd < 1.71 ? 7.290778e-01 : vdd < 1.89 ? 8.099763e-01 : 8.909135e-01}
.nodeset v(xboard.xchip.xcore.xtia.x154.x0.rb)={vdd < 1.71 ? 7.290781e-01 : vdd < 1.89 ? 8.099767e-01 : 8.909137e-01}
.nodeset v(xboard.xchip.xcore.xtia.x16.x0.rb)={vdd < 1.71 ? 7.290780e-01 : vdd < 1.89 ? 8.099766e-01 : 8.909136e-01}
.nodeset v(xboard.xchip.xcore.xtia.x182.x0.rb)={vdd < 1.71 ? 1.080001e+00 : vdd < 1.89 ? 1.199068e+00 : 1.217545e+00}
.nodeset v(xboard.xchip.xcore.xtia.x197.x0.rb)={vdd < 1.71 ? 0.000000e+00 : vdd < 1.89 ? 0.000000e+00 : 0.000000e+00}
.nodeset v(xboard.xchip.xcore.xtia.x210.x0.rb)={vdd < 1.71 ? 7.290781e-01 : vdd < 1.89 ? 8.099767e-01 : 8.909137e-01}
.nodeset v(xboard.xchip.xcore.xtia.x230.x0.rb)={vdd < 1.71 ? 0.000000e+00 : vdd < 1.89 ? 0.000000e+00 : 0.000000e+00}
.nodeset v(xboard.xchip.xcore.xtia.x246.x0.rb)={vdd < 1.71 ? 7.290778e-01 : vdd < 1.89 ? 8.099764e-01 : 8.909135e-01}
.nodeset v(xboard.xchip.xcore.xtia.x6.x0.rb)={vdd < 1.71 ? 1.580071e-01 : vdd < 1.89 ? 2.038463e-01 : 2.703939e-01}
.nodeset v(xboard.xloadn.top)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
.nodeset v(xboard.xloadp.top)={vdd < 1.71 ? 8.193776e-01 : vdd < 1.89 ? 9.024001e-01 : 9.811669e-01}
