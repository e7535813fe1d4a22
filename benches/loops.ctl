* Tian's double injection at each loop break: a voltage run and a current run per loop,
* written out for measure/loopgain.py. loop_mode (_run or _reset) names the files. The first
* voltage run also gives the DC point for the gate check.
.control
set wr_singlescale
set wr_vecnames
set volt = _v.dat
set curr = _i.dat
let every = @vevery[dc]
if every > 0
  alter @v.xboard.xchip.vtia[acmag] = 1
else
  alter @v.xboard.xchip.vpga[acmag] = 1
end
ac dec 20 1k 2g
.endc
.include benches/gates.ctl
.control
let every = @vevery[dc]
if every > 0

* tia
wrdata tia$loop_mode$volt v(xboard.xchip.tia_o) i(v.xboard.xchip.vtia)
alter @v.xboard.xchip.vtia[acmag] = 0
alter @itia[acmag] = 1
ac dec 20 1k 2g
wrdata tia$loop_mode$curr v(xboard.xchip.tia_o) i(v.xboard.xchip.vtia)
alter @itia[acmag] = 0

* fvf
alter @v.xboard.xchip.vfvf[acmag] = 1
ac dec 20 1k 2g
wrdata fvf$loop_mode$volt v(xboard.xchip.fvf_o) i(v.xboard.xchip.vfvf)
alter @v.xboard.xchip.vfvf[acmag] = 0
alter @ifvf[acmag] = 1
ac dec 20 1k 2g
wrdata fvf$loop_mode$curr v(xboard.xchip.fvf_o) i(v.xboard.xchip.vfvf)
alter @ifvf[acmag] = 0

* s2d, differential: both sides driven in antiphase
alter @v.xboard.xchip.vs2dp[acmag] = 1
alter @v.xboard.xchip.vs2dn[acmag] = 1
alter @v.xboard.xchip.vs2dn[acphase] = 180
ac dec 20 1k 2g
wrdata s2d$loop_mode$volt v(xboard.xchip.s2d_p) v(xboard.xchip.s2d_n) i(v.xboard.xchip.vs2dp) i(v.xboard.xchip.vs2dn)
alter @v.xboard.xchip.vs2dp[acmag] = 0
alter @v.xboard.xchip.vs2dn[acmag] = 0
alter @is2dp[acmag] = 1
alter @is2dn[acmag] = 1
alter @is2dn[acphase] = 180
ac dec 20 1k 2g
wrdata s2d$loop_mode$curr v(xboard.xchip.s2d_p) v(xboard.xchip.s2d_n) i(v.xboard.xchip.vs2dp) i(v.xboard.xchip.vs2dn)
alter @is2dp[acmag] = 0
alter @is2dn[acmag] = 0
alter @is2dn[acphase] = 0
alter @v.xboard.xchip.vs2dn[acphase] = 0

* s2d, common mode: both sides driven in phase, so every common-mode path is in the loop
alter @v.xboard.xchip.vs2dp[acmag] = 1
alter @v.xboard.xchip.vs2dn[acmag] = 1
ac dec 20 1k 2g
wrdata s2dcm$loop_mode$volt v(xboard.xchip.s2d_p) v(xboard.xchip.s2d_n) i(v.xboard.xchip.vs2dp) i(v.xboard.xchip.vs2dn)
alter @v.xboard.xchip.vs2dp[acmag] = 0
alter @v.xboard.xchip.vs2dn[acmag] = 0
alter @is2dp[acmag] = 1
alter @is2dn[acmag] = 1
ac dec 20 1k 2g
wrdata s2dcm$loop_mode$curr v(xboard.xchip.s2d_p) v(xboard.xchip.s2d_n) i(v.xboard.xchip.vs2dp) i(v.xboard.xchip.vs2dn)
alter @is2dp[acmag] = 0
alter @is2dn[acmag] = 0

else

* pga
wrdata pga$loop_mode$volt v(xboard.xchip.pga_o) i(v.xboard.xchip.vpga)
alter @v.xboard.xchip.vpga[acmag] = 0
alter @ipga[acmag] = 1
ac dec 20 1k 2g
wrdata pga$loop_mode$curr v(xboard.xchip.pga_o) i(v.xboard.xchip.vpga)
alter @ipga[acmag] = 0

end
.endc
