# Run cost of the sign-off

CI runs `signoff run` on every configuration in signoff/, and a 2-core machine must finish it
within CI's limit. The benches were first written with time steps and sweeps much finer than
their figures need, so we coarsened them one by one and kept each change only where the figure
stayed put. This page records what was changed and the evidence that no figure moved by more than
the resolution that the README gives it.

## What changed

| Bench | Before | After | Why it is enough |
|---|---|---|---|
| ac18 | `op` for the gate check, then `ac dec 20 100 1g` | the gate check reads the DC point that `ac` solves itself, `ac dec 20 100 300meg` | every `ac` solves its own DC point, so the separate `op` doubled the cost; nothing above 300 MHz enters a figure |
| ac18, loops | straight line between sweep points | local cubic in log frequency (measure/interpolate.py) | the cubic reads the dense-sweep value, see below |
| loops | every loop at the deck's own 18 dB and again at 6, 12 and 18 dB, with an `op` before each mode | the deck's own run holds the TIA, FVF, S2D and CMFB loops at 18 dB, and the runs at 6, 12 and 18 dB hold the PGA loop alone; no separate `op` | pm_pga is judged only in the runs at a set gain, and the other margins only in the deck's own run |
| noise18, test1m, thd6 | `op` for the gate check | the gate check after the first analysis | as for ac18 |
| echo | step limit 0.25 ns, 2.6 us | 2 ns, 1.6 us | the figure is taken from 0.8 to 1.5 us |
| thd6 | step limit 0.25 ns | 2 ns | |
| settle | step limit 1 ns | 2 ns | |
| burst | step limit 0.5 ns | 2 ns | |
| startup | step limit 5 ns | 20 ns | the figure is a 2% band on the supply current |

The gate check reads each select level as the Vgs of a minimum nfet probe (benches/hold.spice),
because an AC or noise analysis keeps the devices' operating points but not the node voltages.

Two changes were tried and dropped. The simulator's default reltol of 1e-3 in place of 1e-4
moved settle at sf_cold and 18 dB from 130.5 to 105.7 ns and baseline_shift at tt by 1.3 mV. Source
stepping in place of gmin stepping for the DC point (gminsteps=0) was five times faster at tt,
but at ss_cold it failed and fell back to a transient DC point that solved a different state.

The two benches added since, powerup and overload, and the drawn TIA's extracted netlist come on
top. The powerup run with the 20 us ramp is the longest single run. With the OTA2 of the supply attempt
(doc/failures.md), the PGA output sat near 0.25 V and rang near 224 MHz while reset was held low
after that ramp, so the simulator took about 25,000 steps in the 5 us before the reset pulse,
about 13 CPU-minutes at tt. A looser reltol halved that but moved baseline_error_mv by 6.5 mV,
so it was not used. Whether the first OTA2 rings there too was not looked at.

Most of what is left is DC points. Every `ac`, `noise` and `tran` solves its own, and with reset
low the chain's takes 3 to 10 s of CPU against about 1 s for the sweep that follows, so the
mismatch row of ac18 (100 samples at each of two corners) and the loop bench carry most of the cost.

## Figures before and after

Each figure below was run before and after the change on the same circuits (the chain at commit
994f29f, schematic), at tt and at the corner where it is worst, with `signoff sim --samples 0`.
The resolution is the last digit that the README gives the figure.

| Row | Where | Before | After | Change | Resolution |
|---|---|---|---|---|---|
| power | tt | 3.8967 | 3.8967 | +0 | 0.01 mW |
| bw_high18 | ff_hot | 78.013 | 78.28 | +0.267 | 0.1 MHz |
| bw_high18 | ss_cold | 40.413 | 40.495 | +0.0816 | 0.1 MHz |
| bw_high18 | tt | 57.017 | 57.189 | +0.172 | 0.1 MHz |
| bw_low18 | ff_hot | 0.0050798 | 0.0050753 | -4.46e-06 | 0.0001 MHz |
| bw_low18 | ss_cold | 0.001449 | 0.0014468 | -2.15e-06 | 0.0001 MHz |
| bw_low18 | tt | 0.0026667 | 0.0026609 | -5.8e-06 | 0.0001 MHz |
| noise18 | ff_hot | 5.4633 | 5.4633 | +0 | 0.01 nA |
| noise18 | tt | 4.8124 | 4.8124 | +0 | 0.01 nA |
| test_gain | sf_cold gain_db=12 | -0.23121 | -0.23121 | +0 | 0.01 dB |
| test_gain | sf_cold gain_db=18 | -0.26942 | -0.26942 | +0 | 0.01 dB |
| test_gain | sf_cold gain_db=6 | -0.2115 | -0.2115 | +0 | 0.01 dB |
| test_gain | tt gain_db=12 | -0.15697 | -0.15697 | +0 | 0.01 dB |
| test_gain | tt gain_db=18 | -0.17753 | -0.17753 | +0 | 0.01 dB |
| test_gain | tt gain_db=6 | -0.14619 | -0.14619 | +0 | 0.01 dB |
| thd6 | sf_cold | -44.485 | -44.483 | +0.0019 | 0.1 dBc |
| thd6 | tt | -59.852 | -59.832 | +0.02 | 0.1 dBc |
| settle | sf_cold gain_db=12 | 101.69 | 102.17 | +0.478 | 1 ns |
| settle | sf_cold gain_db=18 | 130.49 | 130.83 | +0.341 | 1 ns |
| settle | sf_cold gain_db=6 | 87.496 | 87.519 | +0.0223 | 1 ns |
| settle | tt gain_db=12 | 69.334 | 69.308 | -0.0259 | 1 ns |
| settle | tt gain_db=18 | 80.212 | 80.706 | +0.495 | 1 ns |
| settle | tt gain_db=6 | 58.401 | 58.398 | -0.003 | 1 ns |
| function | ff_hot gain_db=12 | -1.2603 | -1.2606 | -0.00031 | 0.01 dB |
| function | ff_hot gain_db=18 | -1.3607 | -1.361 | -0.00028 | 0.01 dB |
| function | ff_hot gain_db=6 | -1.1987 | -1.1991 | -0.00046 | 0.01 dB |
| function | tt gain_db=12 | -0.22333 | -0.2241 | -0.000768 | 0.01 dB |
| function | tt gain_db=18 | -0.3665 | -0.36733 | -0.000825 | 0.01 dB |
| function | tt gain_db=6 | -0.13587 | -0.13664 | -0.000776 | 0.01 dB |
| baseline_shift | ff_hot | -8.4902 | -8.5125 | -0.0223 | 0.1 mV |
| baseline_shift | tt | -6.7788 | -6.7533 | +0.0255 | 0.1 mV |
| startup_current | sf_cold ramp_us=1 | 1.4615 | 1.4615 | +0 | 0.01 mA |
| startup_current | sf_cold ramp_us=20 | 1.4616 | 1.4616 | +0 | 0.01 mA |
| startup_current | tt ramp_us=1 | 2.1644 | 2.1644 | -1e-05 | 0.01 mA |
| startup_current | tt ramp_us=20 | 2.1645 | 2.1645 | +0 | 0.01 mA |
| startup_time | sf_cold ramp_us=1 | 7.5143 | 7.5028 | -0.0115 | 0.1 us |
| startup_time | sf_cold ramp_us=20 | 3.9783 | 3.9564 | -0.0219 | 0.1 us |
| startup_time | tt ramp_us=1 | 5.7068 | 5.7034 | -0.00339 | 0.1 us |
| startup_time | tt ramp_us=20 | 1.405 | 1.38 | -0.025 | 0.1 us |
| pm_cmfb | ff_hot | 62.845 | 62.86 | +0.015 | 0.1 deg |
| pm_cmfb | tt | 64.658 | 64.674 | +0.0167 | 0.1 deg |
| pm_fvf | ff_hot | 58.535 | 58.559 | +0.0246 | 0.1 deg |
| pm_fvf | tt | 64.714 | 64.718 | +0.0042 | 0.1 deg |
| pm_pga | ff_hot gain_db=12 | 67.029 | 66.98 | -0.0485 | 0.1 deg |
| pm_pga | ff_hot gain_db=18 | 65.188 | 65.172 | -0.0164 | 0.1 deg |
| pm_pga | ff_hot gain_db=6 | 71.085 | 71.04 | -0.0447 | 0.1 deg |
| pm_pga | tt gain_db=12 | 74.323 | 74.282 | -0.0412 | 0.1 deg |
| pm_pga | tt gain_db=18 | 70.301 | 70.236 | -0.0646 | 0.1 deg |
| pm_pga | tt gain_db=6 | 78.045 | 77.982 | -0.0627 | 0.1 deg |
| pm_s2d | ff_hot | 61.431 | 61.426 | -0.0054 | 0.1 deg |
| pm_s2d | tt | 63.266 | 63.248 | -0.0182 | 0.1 deg |
| pm_tia | ff_hot | 57.529 | 57.296 | -0.233 | 0.1 deg |
| pm_tia | tt | 79.108 | 79.063 | -0.0446 | 0.1 deg |

Three figures moved by more than their resolution, all through the interpolation and not through
the runs. The same raw results of the old ac18 run, read with the cubic, give 57.19 MHz at tt and
78.29 MHz at ff_hot, and a sweep of 100 points a decade at tt gives 57.187 MHz, so the old straight
line read 0.17 MHz low. The old loops results at ff_hot, read with the cubic, give pm_tia 57.296
degrees, and a sweep of 200 points a decade around the crossing gives 57.296 degrees, against
57.529 from the straight line. Twenty points a decade stay in both benches, because ten moved the
upper -3 dB point at tt by 0.19 MHz and pm_tia at ff_hot by 0.14 degrees even with the cubic.

## Starting guesses for the DC points with reset low

With reset low, a DC point of the chain reached its solution only through gmin stepping, after
direct iteration and dynamic gmin stepping had failed, at 20 to 35 s of CPU a point. The benches
that solve such points (ac18, noise18, test1m, loops, psrr18, headroom) now include
benches/dcpoint.spice, a `.nodeset` per node written by benches/dcpoint.py from the DC points
of `make dcpoint` at ss_cold, tt and ff_hot, picked by the deck's vdd. Direct iteration then
converges in a few steps. A guess moves only the start of the iteration, so each DC point is the
same solution to the simulator's tolerance. The run below was made on the circuits of commit 458de68
(schematic blocks, extracted TIA), once with the guesses and once with the include line taken
out, `signoff sim --samples 0 -j 1` at tt and ss_cold, 2026-12-20.

| Bench | Runs | CPU before | CPU after | Figures that moved |
|---|---|---|---|---|
| ac18 | 2 | 82.0 s | 29.4 s | none in the printed digits (f_low_mhz, f_high_mhz, peak_kohm) |
| noise18 | 2 | 82.3 s | 29.6 s | none (in_rms_na 4.9007 and 4.4794) |
| test1m | 6 | 221.8 s | 53.7 s | one by 1e-6 dB (ss_cold, 6 dB) |

## Guesses for both reset levels, KLU and the release step

With reset high, a DC point of the chain also needed dynamic gmin stepping, about 1,100 Newton
iterations and 8 s of CPU, and the loop bench solves eight of them a run. benches/dcpoint.py now
solves the chain with reset low and with reset high, and each guess picks its value by vdd and by
the deck's reset_on, so the loop bench switches its guesses with its reset level. The file also
leaves out the nodes inside leaf cells (resistor bodies, extracted devices, bleed chains, logic
cells). Every `.nodeset` adds to the cost of each Newton iteration that holds it (the matrix load
took about 2 ms an iteration without guesses and 50 to 80 ms with them), and the block-level nets
alone are enough. The list went from 294 nodes to 128. In the run below, every DC point of the
benches that include it converged by direct iteration, except noise18 at sf_cold and 7 of the 200
mismatch samples of ac18, which completed through gmin stepping.

The transient benches use KLU in place of Sparse (`.option klu`), which took burst at tt from
108.8 to 81.6 s of CPU and echo at tt and 18 dB from 35.7 to 30.8 s. With KLU, though, ngspice
ignores the guesses: the DC point of echo took 1,090 iterations with them against 36 with Sparse.
So the decks whose cost is mostly DC points (ac18, noise18, test1m, loops, psrr18, headroom, and
thd6, which solves a DC point for each reset level) keep Sparse and the guesses, and the decks whose
cost is mostly the transient (echo, settle, burst, overload, power, release, startup, powerup)
take KLU and gmin stepping. powerup and startup start from every node at 0 V, so their `op` before
the transient only fetched the run length, which `@vlength[dc]` now reads without a DC point.

The start-up bench's step limit went from 20 to 50 ns, which took its runs with the 20 us ramp
from 28.6 to 38.6 s of CPU to 22.9 to 31.5 s (five corners, with KLU, 2026-12-20, on the same run
folders).
startup_time moved by at most 0.03 us (ff_hot, 20 us ramp) and startup_current did not move in
the printed digits. That change was made after the run in the table below.

The release bench's step limit went from 0.05 to 0.2 ns: with KLU its CPU at tt fell from 71.5
to 29.6 s, and the skews moved by under 0.005 ns. The switch skew is therefore given to 0.01 ns.

The table compares the sign-off run of commit de2c6e1 (CI, 2026-12-20) with `signoff run
--only spec` on the same circuits with these bench changes (2026-12-20, schematic blocks and the
extracted TIA, every row, corner, gain and sample).

| Row | Runs | Largest change | Where | Before | After | Resolution |
|---|---|---|---|---|---|---|
| bw_low18 | 5 | -2.2e-07 MHz | ss_hot | 0.00128508 | 0.00128486 | 0.0001 MHz |
| bw_high18 | 5 | -0.0001 MHz | ss_hot | 41.3228 | 41.3227 | 0.1 MHz |
| bw18_mismatch | 2 | +0 | ss_cold, mean of 100 samples | 1 | 1 | 0.01 |
| noise18 | 5 | +0 nA | tt | 4.90072 | 4.90072 | 0.01 nA |
| thd6 | 5 | +0.0008 dBc | ss_hot | -53.6941 | -53.6933 | 0.1 dBc |
| power | 1 | +0 mW | tt | 3.90071 | 3.90071 | 0.01 mW |
| test_gain | 15 | +4.1e-06 dB | ss_hot gain_db=18 | -0.0138695 | -0.0138654 | 0.01 dB |
| settle | 15 | +0.004 ns | sf_cold gain_db=18 | 310.3 | 310.304 | 1 ns |
| function_typical | 3 | -9e-08 dB | tt gain_db=12 | -0.00280805 | -0.00280814 | 0.01 dB |
| function | 15 | -7e-06 dB | sf_cold gain_db=18 | 0.815056 | 0.815049 | 0.01 dB |
| pm_tia | 5 | +0 deg | tt | 60.3884 | 60.3884 | 0.1 deg |
| pm_fvf | 5 | +0.0002 deg | ss_hot | 67.3643 | 67.3645 | 0.1 deg |
| pm_pga | 15 | +0.162 deg | tt gain_db=6 | 78.1756 | 78.3373 | 0.1 deg |
| pm_s2d | 5 | -0.006 deg | sf_cold | 69.7816 | 69.7756 | 0.1 deg |
| pm_cmfb | 5 | +0 deg | tt | 61.0721 | 61.0721 | 0.1 deg |
| startup_current | 10 | +1e-05 mA | ss_cold ramp_us=1 | 1.54268 | 1.54269 | 0.01 mA |
| startup_time | 10 | +0.02 us | ss_hot ramp_us=20 | 1.6 | 1.62 | 0.1 us |
| baseline_shift | 5 | -0.0349 mV | tt | -2.83709 | -2.87202 | 0.1 mV |
| gain18_mismatch | 200 | -0.012 kOhm | ss_cold sample 5 | 361.006 | 360.994 | 0.1 kOhm |
| psrr18 | 5 | +0 dB | tt | -18.3758 | -18.3758 | 0.1 dB |
| overload_baseline | 5 | +0.013 mV | sf_cold | -170.071 | -170.058 | 1 mV |
| overload_gain | 5 | +6.95e-06 dB | sf_cold | -0.00371773 | -0.00371078 | 0.001 dB |
| powerup_gain | 10 | -0.746 dB | sf_cold ramp_us=20 | -56.4926 | -57.2387 | 0.1 dB |
| powerup_baseline | 10 | -0.025 mV | sf_cold ramp_us=1 | -242.082 | -242.107 | 0.1 mV |
| release_gap | 5 | -0.0085 ns | tt | 32.8243 | 32.8158 | 0.1 ns |
| switch_skew | 5 | -0.00454 ns | sf_cold | 0.115663 | 0.111126 | 0.01 ns |
| headroom_tia | 15 | +0 mV | tt gain_db=6 | 72.1048 | 72.1048 | 0.1 mV |
| headroom_pga | 15 | +0 mV | tt gain_db=6 | 64.719 | 64.719 | 0.1 mV |
| headroom_s2d | 15 | +0 mV | tt gain_db=6 | 166.811 | 166.811 | 1 mV |

Two rows moved by more than their resolution. pm_pga moved by up to 0.16 degrees (tt, 6 dB). The
DC points of the loop bench with reset high agree to 25 uV with and without the guesses, but the
AC response above 100 MHz differs by up to 1% between a DC point reached directly and one reached
through gmin stepping, and the same 0.16 degrees appear in the runs with reset low when their
guesses are taken out. The cause inside ngspice was not found, and the new figures come from DC
points reached without gmin stepping. powerup_gain moved by 0.75 dB at sf_cold with the 20 us
ramp, where the chain is dead after the reset pulse (-57 dB against a limit of -1 dB) and its
state depends on the step. That row is open (signoff/pending), and its figure is not a measure of
accuracy until the chain recovers.

noise18 at sf_cold still needs gmin stepping for its DC point, although an `op` or an `ac` of the
same deck converges directly in 86 iterations. A larger iteration limit for DC points (itl1 and
itl2 at 300 and 200) did not change that. The kit's transistor models set tnoimod = 1, with which
BSIM4 adds internal source and drain nodes to every transistor once a deck holds a noise analysis,
so that deck solves a different DC problem, and the guesses do not reach the new nodes. That
reading comes from the model cards; ngspice's source was not read. Whether the DC point at
sf_cold converges at all has hung on details with no design meaning, and it is what stopped the
last two attempts at psrr18 and headroom_pga.

## The extracted TIA

Each finger of a drawn transistor is a device of its own in the extracted netlist, so the TIA
brings 259 devices into every chain run against 43 in its schematic. The echo bench at tt and
18 dB spent 16.0 s in analysis with the schematic TIA and 29.0 s with the extracted one, over
1,071 and 1,077 time points. A drawing with wider fingers and half as many devices took a fifth off that
run but broke settling (doc/failures.md), so the first drawing stayed then; see the section on
the second drawing below.

## Where a chain run spends its CPU

Each figure below is one ngspice run of a deck from the sign-off run of commit 59a4026, repeated
by hand with `rusage` in its control section (2026-12-20, extracted TIA).

- Reading the deck. Every run spends 2.5 to 3.8 s before its first analysis, almost all of it
  expanding the kit's device subcircuits for about 1,300 instances (670 transistors, of which 255
  are the extracted TIA's fingers, and the resistors and MIM capacitors). The kit's header alone
  reads in 0.2 s, and the chain with the TIA's schematic in place of its extraction in 2.65 s
  against 3.8 s.
- A Newton iteration. Loading the matrix takes about 2.2 ms an iteration in a transient
  (3,713 equations). In a DC point that holds the 128 guesses of benches/dcpoint.spice it takes
  about 47 ms, because ngspice clears the row of each guessed node with a pass over every
  equation at every iteration that holds the guesses (CKTload and ZeroNoncurRow in ngspice's
  cktload.c). The guesses still pay: the DC points that hold them converge in 25 to 90
  iterations, against 1,100 to 4,700 through gmin stepping without them.
- The DC point of a transient bench. With KLU, ngspice does not apply the guesses, and the chain
  with reset high reaches its DC point only through dynamic gmin stepping, about 1,300 iterations
  and 4 s, in each of the 65 or so transient runs. A larger iteration limit (itl1 of 300 and
  1,000) did not let direct iteration converge, source stepping took 2,648 iterations, and no
  single group of guesses (bias, logic, TIA, PGA, S2D, FVF or the block outputs) was enough on its
  own with Sparse.
- The measurement. NumPy's OpenBLAS started a thread for each of the eight cores at every import,
  so each `python3 -m measure` took 1.3 s of CPU, about as much as the AC sweep it reads.
- Sharing the machine. The same echo deck took 12.6 s of CPU alone, 15.5 s with four copies
  running and 19.3 s with eight on this 8-core virtual machine, and the same sign-off took 77.7
  CPU-minutes in one `.ci/run` and a quarter more in another an hour later with the benches made
  cheaper in between. CPU figures in this file are therefore compared only within one run or
  between runs made side by side.

## Step limits, the model's noise deck and one BLAS thread

| Bench | Before | After | Why it is enough |
|---|---|---|---|
| powerup | step limit 5 ns on the ramp run, 2 ns on the reference run | ramp_us x 5 ns on the ramp run (5 and 100 ns), 10 ns on the reference run | with the 20 us ramp the ramp run took 6,474 steps, the step limit's own minimum over 28.6 us being 5,720; at 100 ns it takes about 1,770, and from the reset pulse on the truncation error sets the steps. The reference run went from 2,239 to about 850 steps |
| echo | step limit 2 ns | 10 ns | the truncation error already set most steps (1,077 steps at 2 ns, 778 at 10 ns, at tt and 18 dB) |
| burst | step limit 2 ns | 5 ns | runs at 1 ns put the 5 ns figure nearer than the 2 ns one (below) |
| release | reset falls at 50 ns, run to 200 ns | falls at 10 ns, run to 160 ns | the same 149 ns after the fall; the run starts from the DC point with reset high, and every figure read the same to its last digit at tt and sf_cold |
| model bench, noise deck | no latch hold | benches/hold.spice and the gate check, as noise18 has | the DC point took 4,700 iterations through gmin stepping (27 s at tt) with the mode latches free; held, it converges directly (4 s) |
| measure and model packages | OpenBLAS thread count by core | one thread, set before NumPy is imported | 1.3 s to 0.3 s of CPU a measurement |

Burst's baseline shift against its step limit, in mV:

| Corner | 1 ns | 2 ns (before) | 5 ns (after) | 10 ns |
|---|---|---|---|---|
| ss_cold | -7.284 | -7.389 | -7.245 | -7.215 |
| ff_hot | -1.003 | -1.394 | -1.152 | |
| tt | | -2.872 | -2.846 | -2.827 |

The 2 ns figure was itself 0.1 to 0.4 mV from the 1 ns one, more than the 0.1 mV to which the
README gives it; the 5 ns figure is nearer.

The model's noise deck now solves the same DC point as noise18. Before, with the latches free, it
fitted a noise density 1.8% (tt) to 15% (ss_hot) above the one noise18 integrates: 1.288 and
1.456 pA/rtHz against 4.90 and 4.92 nA over 15 MHz. It now reads 1.265 and 1.270 pA/rtHz, which
integrate to noise18's figures, and snr18 rose by up to 1.2 dB (ss_hot).

Tried and dropped, each at tt and at the worst corner of its figure:

- settle at 5 ns moved the 18 dB figure at tt from 285.6 to 286.9 ns; runs at 1 ns agreed with
  the 2 ns figures within 0.11 ns at tt, ff_hot and sf_cold, so 2 ns stays. A truncation-error
  tolerance of 1 or 2 (trtol) with a 10 or 20 ns limit moved it by 1 to 2 ns and saved nothing.
- thd6 at 5 ns read -53.6 dBc at tt against -57.5.
- startup at 100 ns moved startup_time at tt with the 20 us ramp by 0.1 us.
- overload at 5 ns moved gain_change_db at ss_hot from -0.0043 to -0.0060 dB, where a run at
  1 ns gave -0.0043, so 2 ns stays.
- The model bench's overload run at 10 ns read the same swing and saved nothing: the clipped
  output sets the steps.
- Fewer guesses: leaving out the bias divider, the bias cell's and FVF's inner nets and the
  branch bias lines (94 of 128 guesses) kept the iteration count of seven test decks, but noise18
  at sf_cold then solved another state and read 942,429 nA. The full list stays.
- Device bypass (bypass=1) saved nothing measurable.

## Figures before and after the second pass

The table compares the sign-off run of commit 59a4026 (`.ci/run`, 8 cores) with the two-core
`.ci/run` of commit 1b43c48 (2026-12-20), every row, corner, gain and sample, on the same circuits
(schematic blocks and the extracted TIA). The resolution is the last digit that the README gives.

| Row | Runs | Largest change | Where | Before | After | Resolution |
|---|---|---|---|---|---|---|
| bw_low18 | 5 | +0 MHz | tt | 0.00199695 | 0.00199695 | 0.0001 MHz |
| bw_high18 | 5 | +0 MHz | tt | 58.5733 | 58.5733 | 0.1 MHz |
| bw18_mismatch | 2 | +0  | ss_cold, mean of 100 samples | 1 | 1 | 0.01  |
| noise18 | 5 | +0 nA | tt | 4.90072 | 4.90072 | 0.01 nA |
| thd6 | 5 | +0 dBc | tt | -57.5268 | -57.5268 | 0.1 dBc |
| power | 1 | +0 mW | tt | 3.90071 | 3.90071 | 0.01 mW |
| test_gain | 15 | +0 dB | tt gain_db=6 | 0.0209567 | 0.0209567 | 0.01 dB |
| settle | 15 | +0 ns | tt gain_db=6 | 77.7939 | 77.7939 | 1 ns |
| function_typical | 3 | -0.00267 dB | tt gain_db=6 | 0.0703466 | 0.0676745 | 0.01 dB |
| function | 15 | -0.00339 dB | ff_hot gain_db=18 | -1.12517 | -1.12856 | 0.01 dB |
| pm_tia | 5 | +0 deg | tt | 60.3884 | 60.3884 | 0.1 deg |
| pm_fvf | 5 | +0 deg | tt | 64.6078 | 64.6078 | 0.1 deg |
| pm_pga | 15 | +0 deg | tt gain_db=6 | 78.3373 | 78.3373 | 0.1 deg |
| pm_s2d | 5 | +0 deg | tt | 62.4676 | 62.4676 | 0.1 deg |
| pm_cmfb | 5 | +0 deg | tt | 61.0721 | 61.0721 | 0.1 deg |
| startup_current | 10 | +0 mA | tt ramp_us=1 | 2.16598 | 2.16598 | 0.01 mA |
| startup_time | 10 | +0 us | tt ramp_us=1 | 5.0485 | 5.0485 | 0.1 us |
| model_bw | 5 | +0 % | tt | -0.397088 | -0.397088 | 0.001 % |
| snr18 | 5 | +1.19 dB | ss_hot | 44.5417 | 45.7342 | 0.1 dB |
| logic_bench | 1 | +0  | tt | 0 | 0 | 1  |
| logic_reset | 1 | +0  | tt | 0 | 0 | 1  |
| flow_routing | 1 | +0  | tt | 0 | 0 | 1  |
| setup_slow | 1 | +0 ns | tt | 1.12 | 1.12 | 0.01 ns |
| hold_slow | 1 | +0 ns | tt | 3.883 | 3.883 | 0.01 ns |
| setup_fast | 1 | +0 ns | tt | 1.647 | 1.647 | 0.01 ns |
| hold_fast | 1 | +0 ns | tt | 0.609 | 0.609 | 0.001 ns |
| baseline_shift | 5 | +0.242 mV | ff_hot | -1.39369 | -1.15155 | 0.1 mV |
| gain18_mismatch | 200 | +0 kOhm | ss_cold sample 1 | 358.116 | 358.116 | 0.1 kOhm |
| model_band18 | 5 | +0 MHz | tt | 58.3407 | 58.3407 | 0.1 MHz |
| psrr18 | 5 | +0 dB | tt | -18.3758 | -18.3758 | 0.1 dB |
| overload_baseline | 5 | +0 mV | tt | -396.586 | -396.586 | 1 mV |
| overload_gain | 5 | +0 dB | tt | -0.00428605 | -0.00428605 | 0.001 dB |
| powerup_gain | 10 | -0.308 dB | ff_hot ramp_us=20 | -61.4842 | -61.7923 | 0.1 dB |
| powerup_baseline | 10 | +0.625 mV | ff_hot ramp_us=20 | 26.8461 | 27.4709 | 0.1 mV |
| release_gap | 5 | +0 ns | tt | 32.8158 | 32.8158 | 0.1 ns |
| switch_skew | 5 | -3e-07 ns | ff_hot | 0.0810099 | 0.0810096 | 0.01 ns |
| headroom_tia | 15 | +0 mV | tt gain_db=6 | 72.1048 | 72.1048 | 0.1 mV |
| headroom_pga | 15 | +0 mV | tt gain_db=6 | 64.719 | 64.719 | 0.1 mV |
| headroom_s2d | 15 | +0 mV | tt gain_db=6 | 166.811 | 166.811 | 1 mV |

Four rows moved by more than their resolution, each for a reason given above:

- baseline_shift, by 0.24 mV at ff_hot and 0.14 mV at ss_cold: burst's 5 ns step, whose figure lies
  nearer the 1 ns runs than the old 2 ns one did.
- snr18, by up to 1.2 dB at ss_hot: the model's noise deck now solves noise18's DC point, so the
  noise it fits integrates to noise18's figure, where before it read up to 15% high.
- powerup_gain and powerup_baseline, by up to 0.31 dB and 0.62 mV with the 20 us ramp at ff_hot:
  the chain is dead after the pulse at every corner (-12.8 to -82.2 dB against a limit of -1 dB),
  its state there depends on the step, and both rows are open (signoff/pending). The reference
  runs, whose chain works, moved by 0.002 dB.

The same two-core runs, started side by side, took 90.5 CPU-minutes for 59a4026 and 80.6 for
1b43c48; by bench, the power-up runs went from 938 to 539 s, the model bench from 230 to 179 s,
burst from 266 to 176 s, echo from 347 to 301 s and release from 120 to 106 s.

## The second TIA drawing

The TIA is now drawn with fingers of 25 um (P) and 24 um (N) in OTA1's arrays and with wider single
devices, and its extraction holds 158 transistors in place of 259 (doc/failures.md has how its
settling was mended). Side by side, with both run two at a time (2026-12-20), the echo deck at tt
and 18 dB took 10.6 and 11.1 s of CPU against 14.9 and 15.5 s with the first drawing, 3,208
equations against 3,713, and an ac18 mismatch sample at ss_cold 2.54 to 2.75 s against 3.03 to
3.10 s. A change of drawing changes the circuit, so its figures move by design, not by
resolution; every row met before is met again (README, results).

## Where the 60-minute aim stands

Held to two cores and run side by side (2026-12-20), `.ci/run` of commit 4577f86, with the second
TIA drawing and the noise decks' iteration limit, took 72.3 CPU-minutes against 87.9 for commit
1b43c48; an earlier pair gave 80.6 for 1b43c48 against 90.5 for 59a4026. On all eight cores
4577f86 took 60.5 CPU-minutes. The aim of 60 on two cores is not met. What is left is close to a
floor for the present benches: about 420 simulator runs at 2 to 3 s each of reading, about 65
transient DC points with reset high through gmin stepping (about 4 s each), the transient
analyses themselves, bound by the truncation error or by step limits that the figures need, the
DC points and sweeps of the small-signal benches, and the planted faults' runs (a tenth of the
total). Neither the runs that the specification sets (rows, corners, gains and mismatch samples)
nor the planted faults were cut.
