* Starting guesses for the chain's DC points, written by benches/dcpoint.py; do not edit.
* Solved with the extracted TIA at ss_cold for 1.62 V, tt for 1.8 V, ff_hot for 1.98 V.
* A deck that includes it sets reset_on to the reset level of its DC point.
.nodeset v(in)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290452e-01 : vdd < 1.89 ? 8.099451e-01 : 8.908721e-01)}
.nodeset v(outn)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145156e-01 : vdd < 1.89 ? 9.006854e-01 : 9.838750e-01)}
.nodeset v(outp)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145156e-01 : vdd < 1.89 ? 9.006854e-01 : 9.838750e-01)}
.nodeset v(xboard.xbvd.m1)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290452e-01 : vdd < 1.89 ? 8.099451e-01 : 8.908721e-01)}
.nodeset v(xboard.xbvd.m2)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290452e-01 : vdd < 1.89 ? 8.099451e-01 : 8.908721e-01)}
.nodeset v(xboard.xchip.cm_i)={reset_on ? (vdd < 1.71 ? 4.940068e-01 : vdd < 1.89 ? 7.164519e-01 : 9.557005e-01) : (vdd < 1.71 ? 4.940054e-01 : vdd < 1.89 ? 7.164525e-01 : 9.557026e-01)}
.nodeset v(xboard.xchip.cm_o)={reset_on ? (vdd < 1.71 ? 4.940068e-01 : vdd < 1.89 ? 7.164519e-01 : 9.557005e-01) : (vdd < 1.71 ? 4.940054e-01 : vdd < 1.89 ? 7.164525e-01 : 9.557026e-01)}
.nodeset v(xboard.xchip.fvf_i)={reset_on ? (vdd < 1.71 ? 5.226850e-01 : vdd < 1.89 ? 5.026203e-01 : 4.773591e-01) : (vdd < 1.71 ? 5.226838e-01 : vdd < 1.89 ? 5.026193e-01 : 4.773585e-01)}
.nodeset v(xboard.xchip.fvf_o)={reset_on ? (vdd < 1.71 ? 5.226850e-01 : vdd < 1.89 ? 5.026203e-01 : 4.773591e-01) : (vdd < 1.71 ? 5.226838e-01 : vdd < 1.89 ? 5.026193e-01 : 4.773585e-01)}
.nodeset v(xboard.xchip.pga_i)={reset_on ? (vdd < 1.71 ? 7.290083e-01 : vdd < 1.89 ? 8.099388e-01 : 8.908074e-01) : (vdd < 1.71 ? 7.289178e-01 : vdd < 1.89 ? 8.098850e-01 : 8.907360e-01)}
.nodeset v(xboard.xchip.pga_o)={reset_on ? (vdd < 1.71 ? 7.290083e-01 : vdd < 1.89 ? 8.099388e-01 : 8.908074e-01) : (vdd < 1.71 ? 7.289178e-01 : vdd < 1.89 ? 8.098850e-01 : 8.907360e-01)}
.nodeset v(xboard.xchip.s2d_n)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145156e-01 : vdd < 1.89 ? 9.006854e-01 : 9.838750e-01)}
.nodeset v(xboard.xchip.s2d_p)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145156e-01 : vdd < 1.89 ? 9.006854e-01 : 9.838750e-01)}
.nodeset v(xboard.xchip.tia_i)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290450e-01 : vdd < 1.89 ? 8.099449e-01 : 8.908719e-01)}
.nodeset v(xboard.xchip.tia_o)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290450e-01 : vdd < 1.89 ? 8.099449e-01 : 8.908719e-01)}
.nodeset v(xboard.xchip.xcore.fvf_out)={reset_on ? (vdd < 1.71 ? 1.210726e+00 : vdd < 1.89 ? 1.147846e+00 : 1.062153e+00) : (vdd < 1.71 ? 1.210734e+00 : vdd < 1.89 ? 1.147855e+00 : 1.062153e+00)}
.nodeset v(xboard.xchip.xcore.ib_fvf)={reset_on ? (vdd < 1.71 ? 6.811325e-01 : vdd < 1.89 ? 6.675789e-01 : 6.578144e-01) : (vdd < 1.71 ? 6.811325e-01 : vdd < 1.89 ? 6.675789e-01 : 6.578144e-01)}
.nodeset v(xboard.xchip.xcore.ib_pga)={reset_on ? (vdd < 1.71 ? 7.827753e-01 : vdd < 1.89 ? 7.781455e-01 : 7.866411e-01) : (vdd < 1.71 ? 7.827753e-01 : vdd < 1.89 ? 7.781455e-01 : 7.866411e-01)}
.nodeset v(xboard.xchip.xcore.ib_s2d)={reset_on ? (vdd < 1.71 ? 6.698027e-01 : vdd < 1.89 ? 6.528160e-01 : 6.368025e-01) : (vdd < 1.71 ? 6.698027e-01 : vdd < 1.89 ? 6.528160e-01 : 6.368025e-01)}
.nodeset v(xboard.xchip.xcore.ib_tia)={reset_on ? (vdd < 1.71 ? 7.533481e-01 : vdd < 1.89 ? 7.494253e-01 : 7.575444e-01) : (vdd < 1.71 ? 7.533481e-01 : vdd < 1.89 ? 7.494253e-01 : 7.575444e-01)}
.nodeset v(xboard.xchip.xcore.pga_rst)={reset_on ? (vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00) : (vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588155e-08)}
.nodeset v(xboard.xchip.xcore.pga_rst_b)={reset_on ? (vdd < 1.71 ? 1.635663e-09 : vdd < 1.89 ? 2.335761e-09 : 5.399833e-09) : (vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00)}
.nodeset v(xboard.xchip.xcore.s2d_late)={reset_on ? (vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00) : (vdd < 1.71 ? 3.747659e-09 : vdd < 1.89 ? 3.927385e-07 : 4.228370e-05)}
.nodeset v(xboard.xchip.xcore.s2d_rst)={reset_on ? (vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00) : (vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588155e-08)}
.nodeset v(xboard.xchip.xcore.s2d_rst_b)={reset_on ? (vdd < 1.71 ? 1.635663e-09 : vdd < 1.89 ? 2.335761e-09 : 5.399832e-09) : (vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00)}
.nodeset v(xboard.xchip.xcore.sel12)={(gain_db > 0) && (gain_db < 15) ? vdd : 0}
.nodeset v(xboard.xchip.xcore.sel12_b)={(gain_db > 0) && (gain_db < 15) ? 0 : vdd}
.nodeset v(xboard.xchip.xcore.sel6)={(gain_db > 0) && (gain_db < 9) ? vdd : 0}
.nodeset v(xboard.xchip.xcore.sel6_b)={(gain_db > 0) && (gain_db < 9) ? 0 : vdd}
.nodeset v(xboard.xchip.xcore.tia_late)={reset_on ? (vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00) : (vdd < 1.71 ? 3.747659e-09 : vdd < 1.89 ? 3.927385e-07 : 4.228370e-05)}
.nodeset v(xboard.xchip.xcore.tia_rst)={reset_on ? (vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00) : (vdd < 1.71 ? 3.271326e-09 : vdd < 1.89 ? 4.672139e-09 : 3.588148e-08)}
.nodeset v(xboard.xchip.xcore.tia_rst_b)={reset_on ? (vdd < 1.71 ? 1.635663e-09 : vdd < 1.89 ? 2.335760e-09 : 5.399833e-09) : (vdd < 1.71 ? 1.620000e+00 : vdd < 1.89 ? 1.800000e+00 : 1.980000e+00)}
.nodeset v(xboard.xchip.xcore.vbln)={reset_on ? (vdd < 1.71 ? 7.630609e-01 : vdd < 1.89 ? 7.492219e-01 : 7.423983e-01) : (vdd < 1.71 ? 7.630609e-01 : vdd < 1.89 ? 7.492219e-01 : 7.423983e-01)}
.nodeset v(xboard.xchip.xcore.vblp)={reset_on ? (vdd < 1.71 ? 3.511137e-01 : vdd < 1.89 ? 5.070436e-01 : 6.481420e-01) : (vdd < 1.71 ? 3.511137e-01 : vdd < 1.89 ? 5.070436e-01 : 6.481420e-01)}
.nodeset v(xboard.xchip.xcore.vcm_ref)={reset_on ? (vdd < 1.71 ? 7.290000e-01 : vdd < 1.89 ? 8.100000e-01 : 8.910000e-01) : (vdd < 1.71 ? 7.290098e-01 : vdd < 1.89 ? 8.100100e-01 : 8.910015e-01)}
.nodeset v(xboard.xchip.xcore.vocm)={reset_on ? (vdd < 1.71 ? 8.100000e-01 : vdd < 1.89 ? 9.000000e-01 : 9.900000e-01) : (vdd < 1.71 ? 8.100000e-01 : vdd < 1.89 ? 9.000000e-01 : 9.900000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.nb)={reset_on ? (vdd < 1.71 ? 7.323362e-01 : vdd < 1.89 ? 7.253027e-01 : 7.276877e-01) : (vdd < 1.71 ? 7.323362e-01 : vdd < 1.89 ? 7.253027e-01 : 7.276877e-01)}
.nodeset v(xboard.xchip.xcore.xbias.ns)={reset_on ? (vdd < 1.71 ? 6.599535e-02 : vdd < 1.89 ? 7.683880e-02 : 9.549652e-02) : (vdd < 1.71 ? 6.599535e-02 : vdd < 1.89 ? 7.683880e-02 : 9.549652e-02)}
.nodeset v(xboard.xchip.xcore.xbias.pg)={reset_on ? (vdd < 1.71 ? 4.103467e-01 : vdd < 1.89 ? 6.171358e-01 : 8.319930e-01) : (vdd < 1.71 ? 4.103467e-01 : vdd < 1.89 ? 6.171358e-01 : 8.319930e-01)}
.nodeset v(xboard.xchip.xcore.xbias.vd1)={reset_on ? (vdd < 1.71 ? 8.100000e-02 : vdd < 1.89 ? 9.000000e-02 : 9.900000e-02) : (vdd < 1.71 ? 8.100000e-02 : vdd < 1.89 ? 9.000000e-02 : 9.900000e-02)}
.nodeset v(xboard.xchip.xcore.xbias.vd11)={reset_on ? (vdd < 1.71 ? 8.910000e-01 : vdd < 1.89 ? 9.900000e-01 : 1.089000e+00) : (vdd < 1.71 ? 8.910000e-01 : vdd < 1.89 ? 9.900000e-01 : 1.089000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd12)={reset_on ? (vdd < 1.71 ? 9.720000e-01 : vdd < 1.89 ? 1.080000e+00 : 1.188000e+00) : (vdd < 1.71 ? 9.720000e-01 : vdd < 1.89 ? 1.080000e+00 : 1.188000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd13)={reset_on ? (vdd < 1.71 ? 1.053000e+00 : vdd < 1.89 ? 1.170000e+00 : 1.287000e+00) : (vdd < 1.71 ? 1.053000e+00 : vdd < 1.89 ? 1.170000e+00 : 1.287000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd14)={reset_on ? (vdd < 1.71 ? 1.134000e+00 : vdd < 1.89 ? 1.260000e+00 : 1.386000e+00) : (vdd < 1.71 ? 1.134000e+00 : vdd < 1.89 ? 1.260000e+00 : 1.386000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd15)={reset_on ? (vdd < 1.71 ? 1.215000e+00 : vdd < 1.89 ? 1.350000e+00 : 1.485000e+00) : (vdd < 1.71 ? 1.215000e+00 : vdd < 1.89 ? 1.350000e+00 : 1.485000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd16)={reset_on ? (vdd < 1.71 ? 1.296000e+00 : vdd < 1.89 ? 1.440000e+00 : 1.584000e+00) : (vdd < 1.71 ? 1.296000e+00 : vdd < 1.89 ? 1.440000e+00 : 1.584000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd17)={reset_on ? (vdd < 1.71 ? 1.377000e+00 : vdd < 1.89 ? 1.530000e+00 : 1.683000e+00) : (vdd < 1.71 ? 1.377000e+00 : vdd < 1.89 ? 1.530000e+00 : 1.683000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd18)={reset_on ? (vdd < 1.71 ? 1.458000e+00 : vdd < 1.89 ? 1.620000e+00 : 1.782000e+00) : (vdd < 1.71 ? 1.458000e+00 : vdd < 1.89 ? 1.620000e+00 : 1.782000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd19)={reset_on ? (vdd < 1.71 ? 1.539000e+00 : vdd < 1.89 ? 1.710000e+00 : 1.881000e+00) : (vdd < 1.71 ? 1.539000e+00 : vdd < 1.89 ? 1.710000e+00 : 1.881000e+00)}
.nodeset v(xboard.xchip.xcore.xbias.vd2)={reset_on ? (vdd < 1.71 ? 1.620000e-01 : vdd < 1.89 ? 1.800000e-01 : 1.980000e-01) : (vdd < 1.71 ? 1.620000e-01 : vdd < 1.89 ? 1.800000e-01 : 1.980000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.vd3)={reset_on ? (vdd < 1.71 ? 2.430000e-01 : vdd < 1.89 ? 2.700000e-01 : 2.970000e-01) : (vdd < 1.71 ? 2.430000e-01 : vdd < 1.89 ? 2.700000e-01 : 2.970000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.vd4)={reset_on ? (vdd < 1.71 ? 3.240000e-01 : vdd < 1.89 ? 3.600000e-01 : 3.960000e-01) : (vdd < 1.71 ? 3.240000e-01 : vdd < 1.89 ? 3.600000e-01 : 3.960000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.vd5)={reset_on ? (vdd < 1.71 ? 4.050000e-01 : vdd < 1.89 ? 4.500000e-01 : 4.950000e-01) : (vdd < 1.71 ? 4.050000e-01 : vdd < 1.89 ? 4.500000e-01 : 4.950000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.vd6)={reset_on ? (vdd < 1.71 ? 4.860000e-01 : vdd < 1.89 ? 5.400000e-01 : 5.940000e-01) : (vdd < 1.71 ? 4.860000e-01 : vdd < 1.89 ? 5.400000e-01 : 5.940000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.vd7)={reset_on ? (vdd < 1.71 ? 5.670000e-01 : vdd < 1.89 ? 6.300000e-01 : 6.930000e-01) : (vdd < 1.71 ? 5.670000e-01 : vdd < 1.89 ? 6.300000e-01 : 6.930000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.vd8)={reset_on ? (vdd < 1.71 ? 6.480000e-01 : vdd < 1.89 ? 7.200000e-01 : 7.920000e-01) : (vdd < 1.71 ? 6.480000e-01 : vdd < 1.89 ? 7.200000e-01 : 7.920000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.vd9)={reset_on ? (vdd < 1.71 ? 7.290000e-01 : vdd < 1.89 ? 8.100000e-01 : 8.910000e-01) : (vdd < 1.71 ? 7.290000e-01 : vdd < 1.89 ? 8.100000e-01 : 8.910000e-01)}
.nodeset v(xboard.xchip.xcore.xbias.x)={reset_on ? (vdd < 1.71 ? 1.604935e-02 : vdd < 1.89 ? 2.554863e-02 : 3.388685e-02) : (vdd < 1.71 ? 1.604935e-02 : vdd < 1.89 ? 2.554863e-02 : 3.388685e-02)}
.nodeset v(xboard.xchip.xcore.xctrl.gain_q_0)={(gain_db > 9) && (gain_db < 15) ? vdd : 0}
.nodeset v(xboard.xchip.xcore.xfvf.gc)={reset_on ? (vdd < 1.71 ? 4.197193e-01 : vdd < 1.89 ? 4.487207e-01 : 4.521303e-01) : (vdd < 1.71 ? 4.197295e-01 : vdd < 1.89 ? 4.487311e-01 : 4.521325e-01)}
.nodeset v(xboard.xchip.xcore.xfvf.ibf)={reset_on ? (vdd < 1.71 ? 6.811325e-01 : vdd < 1.89 ? 6.675789e-01 : 6.578144e-01) : (vdd < 1.71 ? 6.811316e-01 : vdd < 1.89 ? 6.675781e-01 : 6.578136e-01)}
.nodeset v(xboard.xchip.xcore.xfvf.pb)={reset_on ? (vdd < 1.71 ? 9.736473e-01 : vdd < 1.89 ? 1.265086e+00 : 1.571318e+00) : (vdd < 1.71 ? 9.736482e-01 : vdd < 1.89 ? 1.265087e+00 : 1.571318e+00)}
.nodeset v(xboard.xchip.xcore.xfvf.pbf)={reset_on ? (vdd < 1.71 ? 9.736473e-01 : vdd < 1.89 ? 1.265086e+00 : 1.571318e+00) : (vdd < 1.71 ? 9.736483e-01 : vdd < 1.89 ? 1.265087e+00 : 1.571319e+00)}
.nodeset v(xboard.xchip.xcore.xfvf.x)={reset_on ? (vdd < 1.71 ? 1.037909e+00 : vdd < 1.89 ? 9.493641e-01 : 8.210416e-01) : (vdd < 1.71 ? 1.037918e+00 : vdd < 1.89 ? 9.493734e-01 : 8.210429e-01)}
.nodeset v(xboard.xchip.xcore.xfvf.z)={reset_on ? (vdd < 1.71 ? 5.824754e-01 : vdd < 1.89 ? 5.533358e-01 : 5.233640e-01) : (vdd < 1.71 ? 5.824747e-01 : vdd < 1.89 ? 5.533352e-01 : 5.233635e-01)}
.nodeset v(xboard.xchip.xcore.xpga.drain_r)={reset_on ? (vdd < 1.71 ? 2.485926e-01 : vdd < 1.89 ? 3.576600e-01 : 4.811477e-01) : (vdd < 1.71 ? 2.486009e-01 : vdd < 1.89 ? 3.576686e-01 : 4.811497e-01)}
.nodeset v(xboard.xchip.xcore.xpga.drain_s)={reset_on ? (vdd < 1.71 ? 2.484700e-01 : vdd < 1.89 ? 3.585857e-01 : 4.844582e-01) : (vdd < 1.71 ? 2.484622e-01 : vdd < 1.89 ? 3.585660e-01 : 4.844213e-01)}
.nodeset v(xboard.xchip.xcore.xpga.gate_p)={reset_on ? (vdd < 1.71 ? 5.381333e-01 : vdd < 1.89 ? 7.679966e-01 : 1.017184e+00) : (vdd < 1.71 ? 5.381113e-01 : vdd < 1.89 ? 7.679573e-01 : 1.017132e+00)}
.nodeset v(xboard.xchip.xcore.xpga.ibf)={reset_on ? (vdd < 1.71 ? 7.827753e-01 : vdd < 1.89 ? 7.781455e-01 : 7.866411e-01) : (vdd < 1.71 ? 7.827753e-01 : vdd < 1.89 ? 7.781455e-01 : 7.866411e-01)}
.nodeset v(xboard.xchip.xcore.xpga.ncas)={reset_on ? (vdd < 1.71 ? 1.014856e+00 : vdd < 1.89 ? 1.132725e+00 : 1.272590e+00) : (vdd < 1.71 ? 1.014866e+00 : vdd < 1.89 ? 1.132735e+00 : 1.272591e+00)}
.nodeset v(xboard.xchip.xcore.xpga.pbias)={reset_on ? (vdd < 1.71 ? 5.381333e-01 : vdd < 1.89 ? 7.679966e-01 : 1.017184e+00) : (vdd < 1.71 ? 5.381333e-01 : vdd < 1.89 ? 7.679966e-01 : 1.017184e+00)}
.nodeset v(xboard.xchip.xcore.xpga.pbias_f)={reset_on ? (vdd < 1.71 ? 5.381333e-01 : vdd < 1.89 ? 7.679966e-01 : 1.017184e+00) : (vdd < 1.71 ? 5.381333e-01 : vdd < 1.89 ? 7.679966e-01 : 1.017184e+00)}
.nodeset v(xboard.xchip.xcore.xpga.pbias_top)={reset_on ? (vdd < 1.71 ? 1.404129e+00 : vdd < 1.89 ? 1.534547e+00 : 1.640495e+00) : (vdd < 1.71 ? 1.404129e+00 : vdd < 1.89 ? 1.534547e+00 : 1.640495e+00)}
.nodeset v(xboard.xchip.xcore.xpga.pcas)={reset_on ? (vdd < 1.71 ? 1.950922e-01 : vdd < 1.89 ? 3.450107e-01 : 4.733800e-01) : (vdd < 1.71 ? 1.950922e-01 : vdd < 1.89 ? 3.450107e-01 : 4.733800e-01)}
.nodeset v(xboard.xchip.xcore.xpga.plate12)={reset_on ? (vdd < 1.71 ? 7.290000e-01 : vdd < 1.89 ? 8.100000e-01 : 8.910000e-01) : (vdd < 1.71 ? 7.290099e-01 : vdd < 1.89 ? 8.100100e-01 : 8.910015e-01)}
.nodeset v(xboard.xchip.xcore.xpga.plate6)={reset_on ? (vdd < 1.71 ? 7.290000e-01 : vdd < 1.89 ? 8.100000e-01 : 8.910000e-01) : (vdd < 1.71 ? 7.290099e-01 : vdd < 1.89 ? 8.100100e-01 : 8.910014e-01)}
.nodeset v(xboard.xchip.xcore.xpga.pseudo)={reset_on ? (vdd < 1.71 ? 1.152203e+00 : vdd < 1.89 ? 1.387034e+00 : 1.632016e+00) : (vdd < 1.71 ? 1.152203e+00 : vdd < 1.89 ? 1.387034e+00 : 1.632016e+00)}
.nodeset v(xboard.xchip.xcore.xpga.ref)={reset_on ? (vdd < 1.71 ? 7.427813e-01 : vdd < 1.89 ? 7.288469e-01 : 7.231247e-01) : (vdd < 1.71 ? 7.427910e-01 : vdd < 1.89 ? 7.288650e-01 : 7.231494e-01)}
.nodeset v(xboard.xchip.xcore.xpga.rp_mid)={reset_on ? (vdd < 1.71 ? 5.381221e-01 : vdd < 1.89 ? 7.679848e-01 : 1.017171e+00) : (vdd < 1.71 ? 5.381111e-01 : vdd < 1.89 ? 7.679651e-01 : 1.017145e+00)}
.nodeset v(xboard.xchip.xcore.xpga.source)={reset_on ? (vdd < 1.71 ? 1.260023e-01 : vdd < 1.89 ? 2.212251e-01 : 3.184768e-01) : (vdd < 1.71 ? 1.260107e-01 : vdd < 1.89 ? 2.212337e-01 : 3.184781e-01)}
.nodeset v(xboard.xchip.xcore.xpga.sum)={reset_on ? (vdd < 1.71 ? 7.290083e-01 : vdd < 1.89 ? 8.099388e-01 : 8.908074e-01) : (vdd < 1.71 ? 7.290337e-01 : vdd < 1.89 ? 8.099757e-01 : 8.908434e-01)}
.nodeset v(xboard.xchip.xcore.xpga.top_r)={reset_on ? (vdd < 1.71 ? 1.415518e+00 : vdd < 1.89 ? 1.544008e+00 : 1.647525e+00) : (vdd < 1.71 ? 1.415518e+00 : vdd < 1.89 ? 1.544009e+00 : 1.647525e+00)}
.nodeset v(xboard.xchip.xcore.xpga.top_s)={reset_on ? (vdd < 1.71 ? 1.415418e+00 : vdd < 1.89 ? 1.544612e+00 : 1.648864e+00) : (vdd < 1.71 ? 1.415439e+00 : vdd < 1.89 ? 1.544653e+00 : 1.648919e+00)}
.nodeset v(xboard.xchip.xcore.xs2d.cms)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145156e-01 : vdd < 1.89 ? 9.006854e-01 : 9.838750e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.sa)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145093e-01 : vdd < 1.89 ? 9.006838e-01 : 9.838161e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.sb)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145093e-01 : vdd < 1.89 ? 9.006838e-01 : 9.838161e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.cd2)={reset_on ? (vdd < 1.71 ? 4.960739e-01 : vdd < 1.89 ? 7.167582e-01 : 9.530758e-01) : (vdd < 1.71 ? 4.960752e-01 : vdd < 1.89 ? 7.167576e-01 : 9.530738e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.cmdown)={reset_on ? (vdd < 1.71 ? 7.787833e-01 : vdd < 1.89 ? 7.791396e-01 : 7.934269e-01) : (vdd < 1.71 ? 7.787817e-01 : vdd < 1.89 ? 7.791404e-01 : 7.934296e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.fn)={reset_on ? (vdd < 1.71 ? 7.359611e-01 : vdd < 1.89 ? 7.224798e-01 : 7.119754e-01) : (vdd < 1.71 ? 7.359610e-01 : vdd < 1.89 ? 7.224799e-01 : 7.119756e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.fp)={reset_on ? (vdd < 1.71 ? 7.359611e-01 : vdd < 1.89 ? 7.224798e-01 : 7.119754e-01) : (vdd < 1.71 ? 7.359610e-01 : vdd < 1.89 ? 7.224799e-01 : 7.119756e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.gn)={reset_on ? (vdd < 1.71 ? 7.277000e-01 : vdd < 1.89 ? 9.616312e-01 : 1.170259e+00) : (vdd < 1.71 ? 7.278176e-01 : vdd < 1.89 ? 9.615706e-01 : 1.170101e+00)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.gp)={reset_on ? (vdd < 1.71 ? 7.277000e-01 : vdd < 1.89 ? 9.616312e-01 : 1.170259e+00) : (vdd < 1.71 ? 7.278176e-01 : vdd < 1.89 ? 9.615706e-01 : 1.170101e+00)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.pb)={reset_on ? (vdd < 1.71 ? 5.077646e-01 : vdd < 1.89 ? 7.281910e-01 : 9.644610e-01) : (vdd < 1.71 ? 5.077646e-01 : vdd < 1.89 ? 7.281910e-01 : 9.644610e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.tc1)={reset_on ? (vdd < 1.71 ? 1.884555e-01 : vdd < 1.89 ? 2.814390e-01 : 3.704169e-01) : (vdd < 1.71 ? 1.884594e-01 : vdd < 1.89 ? 2.814370e-01 : 3.704102e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.tc2)={reset_on ? (vdd < 1.71 ? 1.860965e-01 : vdd < 1.89 ? 2.810664e-01 : 3.738209e-01) : (vdd < 1.71 ? 1.860974e-01 : vdd < 1.89 ? 2.810659e-01 : 3.738195e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.tn)={reset_on ? (vdd < 1.71 ? 2.087626e-01 : vdd < 1.89 ? 3.056418e-01 : 4.009866e-01) : (vdd < 1.71 ? 2.087621e-01 : vdd < 1.89 ? 3.056380e-01 : 4.009283e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.tp)={reset_on ? (vdd < 1.71 ? 1.376714e+00 : vdd < 1.89 ? 1.491275e+00 : 1.572565e+00) : (vdd < 1.71 ? 1.376826e+00 : vdd < 1.89 ? 1.491217e+00 : 1.572413e+00)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.vpg)={reset_on ? (vdd < 1.71 ? 7.277000e-01 : vdd < 1.89 ? 9.616312e-01 : 1.170259e+00) : (vdd < 1.71 ? 7.277000e-01 : vdd < 1.89 ? 9.616312e-01 : 1.170259e+00)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.vr)={reset_on ? (vdd < 1.71 ? 1.379783e+00 : vdd < 1.89 ? 1.505300e+00 : 1.598064e+00) : (vdd < 1.71 ? 1.379783e+00 : vdd < 1.89 ? 1.505300e+00 : 1.598064e+00)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.zn)={reset_on ? (vdd < 1.71 ? 7.359611e-01 : vdd < 1.89 ? 7.224798e-01 : 7.119754e-01) : (vdd < 1.71 ? 7.359610e-01 : vdd < 1.89 ? 7.224799e-01 : 7.119756e-01)}
.nodeset v(xboard.xchip.xcore.xs2d.xota.zp)={reset_on ? (vdd < 1.71 ? 7.359611e-01 : vdd < 1.89 ? 7.224798e-01 : 7.119754e-01) : (vdd < 1.71 ? 7.359610e-01 : vdd < 1.89 ? 7.224799e-01 : 7.119756e-01)}
.nodeset v(xboard.xchip.xcore.xtia.cfloor)={reset_on ? (vdd < 1.71 ? 1.997197e-01 : vdd < 1.89 ? 2.596295e-01 : 3.461306e-01) : (vdd < 1.71 ? 1.997197e-01 : vdd < 1.89 ? 2.596295e-01 : 3.461306e-01)}
.nodeset v(xboard.xchip.xcore.xtia.comp)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290450e-01 : vdd < 1.89 ? 8.099449e-01 : 8.908719e-01)}
.nodeset v(xboard.xchip.xcore.xtia.comp_reset)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 1.079983e+00 : vdd < 1.89 ? 1.199067e+00 : 1.217555e+00)}
.nodeset v(xboard.xchip.xcore.xtia.first)={reset_on ? (vdd < 1.71 ? 6.601311e-01 : vdd < 1.89 ? 6.500745e-01 : 6.557262e-01) : (vdd < 1.71 ? 6.601308e-01 : vdd < 1.89 ? 6.500743e-01 : 6.557262e-01)}
.nodeset v(xboard.xchip.xcore.xtia.mirror)={reset_on ? (vdd < 1.71 ? 6.572404e-01 : vdd < 1.89 ? 6.544875e-01 : 6.607854e-01) : (vdd < 1.71 ? 6.572399e-01 : vdd < 1.89 ? 6.544870e-01 : 6.607854e-01)}
.nodeset v(xboard.xchip.xcore.xtia.nbias)={reset_on ? (vdd < 1.71 ? 7.999434e-01 : vdd < 1.89 ? 8.305497e-01 : 8.856754e-01) : (vdd < 1.71 ? 7.999434e-01 : vdd < 1.89 ? 8.305497e-01 : 8.856754e-01)}
.nodeset v(xboard.xchip.xcore.xtia.ncas)={reset_on ? (vdd < 1.71 ? 9.548594e-01 : vdd < 1.89 ? 1.005380e+00 : 1.093586e+00) : (vdd < 1.71 ? 9.548594e-01 : vdd < 1.89 ? 1.005380e+00 : 1.093586e+00)}
.nodeset v(xboard.xchip.xcore.xtia.ndrain_cm)={reset_on ? (vdd < 1.71 ? 3.126358e-01 : vdd < 1.89 ? 3.724085e-01 : 4.639847e-01) : (vdd < 1.71 ? 3.126360e-01 : vdd < 1.89 ? 3.724087e-01 : 4.639847e-01)}
.nodeset v(xboard.xchip.xcore.xtia.ndrain_in)={reset_on ? (vdd < 1.71 ? 3.125876e-01 : vdd < 1.89 ? 3.724991e-01 : 4.641901e-01) : (vdd < 1.71 ? 3.125879e-01 : vdd < 1.89 ? 3.724993e-01 : 4.641901e-01)}
.nodeset v(xboard.xchip.xcore.xtia.net_144_4_n25_49)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290451e-01 : vdd < 1.89 ? 8.099450e-01 : 8.908721e-01)}
.nodeset v(xboard.xchip.xcore.xtia.net_150_27_n25_49)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908707e-01) : (vdd < 1.71 ? 7.290452e-01 : vdd < 1.89 ? 8.099452e-01 : 8.908721e-01)}
.nodeset v(xboard.xchip.xcore.xtia.net_156_14_n25_49)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290451e-01 : vdd < 1.89 ? 8.099450e-01 : 8.908720e-01)}
.nodeset v(xboard.xchip.xcore.xtia.net_162_01_n25_49)={reset_on ? (vdd < 1.71 ? 7.290355e-01 : vdd < 1.89 ? 8.099353e-01 : 8.908707e-01) : (vdd < 1.71 ? 7.290453e-01 : vdd < 1.89 ? 8.099452e-01 : 8.908722e-01)}
.nodeset v(xboard.xchip.xcore.xtia.net_167_88_n25_49)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 7.290450e-01 : vdd < 1.89 ? 8.099449e-01 : 8.908720e-01)}
.nodeset v(xboard.xchip.xcore.xtia.net_173_75_n25_49)={reset_on ? (vdd < 1.71 ? 7.290355e-01 : vdd < 1.89 ? 8.099353e-01 : 8.908707e-01) : (vdd < 1.71 ? 7.290453e-01 : vdd < 1.89 ? 8.099452e-01 : 8.908722e-01)}
.nodeset v(xboard.xchip.xcore.xtia.nfloor)={reset_on ? (vdd < 1.71 ? 1.614328e-01 : vdd < 1.89 ? 2.082486e-01 : 2.762304e-01) : (vdd < 1.71 ? 1.614328e-01 : vdd < 1.89 ? 2.082486e-01 : 2.762304e-01)}
.nodeset v(xboard.xchip.xcore.xtia.ngate_cm)={reset_on ? (vdd < 1.71 ? 7.999434e-01 : vdd < 1.89 ? 8.305497e-01 : 8.856754e-01) : (vdd < 1.71 ? 7.999438e-01 : vdd < 1.89 ? 8.305517e-01 : 8.856762e-01)}
.nodeset v(xboard.xchip.xcore.xtia.ngate_in)={reset_on ? (vdd < 1.71 ? 7.999434e-01 : vdd < 1.89 ? 8.305497e-01 : 8.856754e-01) : (vdd < 1.71 ? 7.999438e-01 : vdd < 1.89 ? 8.305517e-01 : 8.856762e-01)}
.nodeset v(xboard.xchip.xcore.xtia.pbias)={reset_on ? (vdd < 1.71 ? 9.264354e-01 : vdd < 1.89 ? 1.207177e+00 : 1.488170e+00) : (vdd < 1.71 ? 9.264354e-01 : vdd < 1.89 ? 1.207177e+00 : 1.488170e+00)}
.nodeset v(xboard.xchip.xcore.xtia.pcas)={reset_on ? (vdd < 1.71 ? 4.996579e-01 : vdd < 1.89 ? 5.443434e-01 : 5.600504e-01) : (vdd < 1.71 ? 4.996670e-01 : vdd < 1.89 ? 5.443526e-01 : 5.600517e-01)}
.nodeset v(xboard.xchip.xcore.xtia.pdrain_cm)={reset_on ? (vdd < 1.71 ? 1.064565e+00 : vdd < 1.89 ? 1.000515e+00 : 9.061870e-01) : (vdd < 1.71 ? 1.064573e+00 : vdd < 1.89 ? 1.000523e+00 : 9.061881e-01)}
.nodeset v(xboard.xchip.xcore.xtia.pdrain_in)={reset_on ? (vdd < 1.71 ? 1.064348e+00 : vdd < 1.89 ? 1.000896e+00 : 9.068846e-01) : (vdd < 1.71 ? 1.064357e+00 : vdd < 1.89 ? 1.000905e+00 : 9.068858e-01)}
.nodeset v(xboard.xchip.xcore.xtia.pseudo_gate)={reset_on ? (vdd < 1.71 ? 2.647135e-01 : vdd < 1.89 ? 4.107844e-01 : 6.020287e-01) : (vdd < 1.71 ? 2.647135e-01 : vdd < 1.89 ? 4.107844e-01 : 6.020287e-01)}
.nodeset v(xboard.xchip.xcore.xtia.source_n)={reset_on ? (vdd < 1.71 ? 1.734107e-01 : vdd < 1.89 ? 2.166844e-01 : 2.816063e-01) : (vdd < 1.71 ? 1.734114e-01 : vdd < 1.89 ? 2.166863e-01 : 2.816070e-01)}
.nodeset v(xboard.xchip.xcore.xtia.source_p)={reset_on ? (vdd < 1.71 ? 1.275580e+00 : vdd < 1.89 ? 1.237218e+00 : 1.184354e+00) : (vdd < 1.71 ? 1.275589e+00 : vdd < 1.89 ? 1.237227e+00 : 1.184355e+00)}
.nodeset v(xboard.xchip.xcore.xtia.switch_reset)={reset_on ? (vdd < 1.71 ? 7.290354e-01 : vdd < 1.89 ? 8.099352e-01 : 8.908706e-01) : (vdd < 1.71 ? 1.079983e+00 : vdd < 1.89 ? 1.199067e+00 : 1.217555e+00)}
.nodeset v(xboard.xloadn.top)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145156e-01 : vdd < 1.89 ? 9.006854e-01 : 9.838750e-01)}
.nodeset v(xboard.xloadp.top)={reset_on ? (vdd < 1.71 ? 8.145098e-01 : vdd < 1.89 ? 9.006883e-01 : 9.838845e-01) : (vdd < 1.71 ? 8.145156e-01 : vdd < 1.89 ? 9.006854e-01 : 9.838750e-01)}
