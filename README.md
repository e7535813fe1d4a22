# Jasecho

Jasecho is the receive front end of a forward-looking intravascular ultrasound catheter chip on
SKY130 at 1.8 V. It turns the echo current of one PZT element into a differential voltage for a
10-bit SAR ADC, with a passband from 1 to 16 MHz and gains of 80, 160 and 320 kOhm. The chain is a
TIA on a current-reuse OTA, a flipped voltage follower, a capacitive PGA of 6, 12 or 18 dB, a
single-ended-to-differential stage with common-mode feedback, a bias cell, and the control logic
that sequences the reset switches. The receive chain follows A Front-End ASIC with High-Voltage
Transmit Switching and Receive Digitization for Forward-Looking Intravascular Ultrasound
(CICC 2017), Section II.C.

The datasheet, with pins, operating conditions, the characteristics over the corners and the
main curves, is [doc/datasheet.md](doc/datasheet.md).

```
 test_in ──Stest──Rtest──┐            Rtest interleaved with Rf
                         │ ┌──Rf, Cf──┐
 in (PZT) ───────────────┴─┤  Srf     │
                           ├─[- OTA1 ]┴── tia_out ── FVF ── Cin ──┬─[Cf bank, Spga, bleed]─┐
                vcm_ref ───┤                                     └─[- OTA2 ]──────────────┴── pga_out
                                                       vcm_ref ────[+      ]

 pga_out ──Cs──┬─[Cfs, Ss2d, bleed]─┐                      ┌── outp ── ADC
 vss ──────Cs──┴─[ OTA3, CMFB to vocm ]─────────────────────┴── outn ── ADC

 bias: constant-gm core with start-up, 10 uA per block, vcm_ref = 0.45 vdd (filtered), vocm = vdd/2
 ctrl: rtl/jasecho_ctrl.sv on sky130_fd_sc_hd, with two RC release delays (circuits/release.spice)
```

## Views

| View | Source | Built into | State |
|---|---|---|---|
| Schematic | circuits/*.spice, one block a file, top level circuits/jasecho.spice | | every block |
| Layout | layout/tia.tcl (Magic, the kit's device generators) | build/layout/tia.gds | TIA core only |
| Extracted netlist | `signoff extract signoff/tia.toml tia` | build/extracted/tia.spice | TIA core; every chain row simulates it |
| Logic | rtl/jasecho_ctrl.sv, rtl/synth.tcl | build/ctrl/jasecho_ctrl.spice | synthesised onto sky130_fd_sc_hd |
| Layout picture | layout/render.py | doc/tia_layout.png | |
| Behavioural model | model/jasecho.va (Verilog-A), fitted by the model bench (`python3 -m model`) | build/model/jasecho.osdi (OpenVAF) | parameters per corner from the transistor runs |
| Datasheet | doc/datasheet.md, curves by doc/datasheet.py | doc/datasheet/*.png | `make datasheet` |

## Results

The figures below come from a complete `.ci/run` in a clean clone of commit 05b6ef0 on
2026-12-21, which ran `signoff run` on all three configurations. Its verdicts were SIGNOFF OPEN
for jasecho.toml and tia.toml, with every failing row listed in signoff/pending, and SIGNOFF PASS
for crossed.toml. The source column says what was
simulated: "extracted TIA" is the chain with the TIA core from its extracted layout and every
other block from its schematic with junction areas and estimated wire loads; "model" rows come
from model/jasecho.va fitted at each corner; the logic rows come from Icarus on the RTL and from
the OpenROAD flow. Typical is tt, at 6, 12 and 18 dB where a row runs at each gain (and at the
1 and 20 us ramps for the start-up rows). The datasheet, doc/datasheet.md, has the same run's
minimum, typical and maximum over the corners, and its curves.

| Row | Limit | Typical (tt) | Worst | Where | Runs | Source |
|---|---|---|---|---|---|---|
| Lower -3 dB point at 18 dB | at most 1 MHz | 0.002 | 0.00337 | ff_hot | 5 runs | extracted TIA |
| Upper -3 dB point at 18 dB | at least 16 MHz | 56.8 | 39.9 | ss_cold | 5 runs | extracted TIA |
| Passband yield over 100 mismatch samples | at least 0.98 | | 1.00 | ss_cold and ss_hot | 200 runs | extracted TIA |
| Mid-band gain of every mismatch sample (own row) | 254 to 403 kOhm |  | 372 | ss_hot sample 34 | 200 runs | extracted TIA |
| Input noise at 18 dB, 1 to 16 MHz | at most 8 nA | 4.87 | 5.49 | ff_hot | 5 runs | extracted TIA |
| THD at 6 dB, 1 Vpp, 10 MHz (fails the -40 dBc limit at the fs corner at 70 C, at 1.62 and 1.8 V) | at most -40 dBc | -57.1 | -43.7 | sf_cold | 5 runs | extracted TIA |
| Power | at most 5.5 mW | 3.95 | | | 1 run | extracted TIA |
| Test-path gain error at 1 MHz | -0.5 to 0.5 dB | 0.0172, 0.0192, 0.0246 | 0.0481 | ff_hot gain_db=6 | 15 runs | extracted TIA |
| Settling after reset | at most 400 ns | 45.7, 47.0, 68.6 | 138 | sf_cold gain_db=18 | 15 runs | extracted TIA |
| Echo gain error, typical | -1 to 1 dB | 0.0497, -0.0217, -0.130 | -0.130 | tt gain_db=18 | 3 runs | extracted TIA |
| Echo gain error, every corner | -2 to 2 dB | 0.0497, -0.0217, -0.130 | 1.24 | ss_hot gain_db=6 | 15 runs | extracted TIA |
| Phase margin, TIA | at least 45 deg | 64.2 | 50.6 | ff_hot | 5 runs | extracted TIA |
| Phase margin, FVF | at least 45 deg | 64.6 | 58.4 | ff_hot | 5 runs | extracted TIA |
| Phase margin, PGA | at least 45 deg | 78.2, 74.2, 69.8 | 64.9 | ff_hot gain_db=18 | 15 runs | extracted TIA |
| Phase margin, S2D | at least 45 deg | 62.2 | 60.6 | ff_hot | 5 runs | extracted TIA |
| Phase margin, CMFB | at least 45 deg | 60.4 | 58.2 | ff_hot | 5 runs | extracted TIA |
| Start-up current | at least 1 mA | 2.19, 2.19 | 1.48 | sf_cold ramp_us=1 | 10 runs | extracted TIA |
| Start-up time | at most 10 us | 5.04, 1.15 | 7.10 | sf_cold ramp_us=1 | 10 runs | extracted TIA |
| Baseline after a 5 us full-scale burst (own row) | -10 to 10 mV | -0.298 | -4.12 | ss_cold | 5 runs | extracted TIA |
| Supply rejection at 18 dB (own row) | at least 26 dB | -18.5 | -18.8 | sf_cold | 5 runs | extracted TIA |
| Baseline 2 us after a 5x overload (own row) | -10 to 10 mV | -549 | -729 | ff_hot | 5 runs | extracted TIA |
| Gain change after a 5x overload (own row) | -1 to 1 dB | -0.00697 | -0.00702 | ss_hot | 5 runs | extracted TIA |
| Gain after power-up with reset low (own row) | -1 to 1 dB | -62.7, -81.0 | -97.8 | ss_cold ramp_us=1 | 10 runs | extracted TIA |
| Baseline after power-up with reset low (own row) | -10 to 10 mV | 2.36, 2.35 | -276 | ss_hot ramp_us=1 | 10 runs | extracted TIA |
| Saturation margin, OTA1 (own row) | at least 50 mV | 72.1, 72.1, 72.1 | 61.0 | sf_cold | 15 runs | extracted TIA |
| Saturation margin, OTA2 (own row) | at least 50 mV | 64.7, 64.7, 64.7 | 17.6 | ss_hot | 15 runs | extracted TIA |
| Saturation margin, OTA3 and CMFB (own row) | at least 50 mV | 178, 178, 178 | 101 | ss_hot | 15 runs | extracted TIA |
| Gap between switch releases (own row) | at least 20 ns | 32.8 | 24.6 | ff_hot | 5 runs | extracted TIA |
| N to P skew of a switch drive (own row) | at most 0.25 ns | 0.039 | 0.121 | ss_cold | 5 runs | extracted TIA |
| Model's band against the transistors' | -10 to 10 % | -0.374 | -0.498 | ff_hot | 5 runs | model and extracted |
| Model's upper -3 dB point at 18 dB (own row) | at least 16 MHz | 56.6 | 39.8 | ss_cold | 5 runs | model |
| SNR at full scale, 18 dB (stretch) | at least 44 dB | 47.0 | 45.9 | ss_hot | 5 runs | model |
| Logic testbench failures | 0 | 0 | 0 | | 1 run | Icarus, RTL |
| Outputs unknown after reset | 0 | 0 | 0 | | 1 run | Icarus, RTL |
| Routing violations of the logic | 0 | 0 | 0 | | 1 run | OpenROAD |
| Setup slack, slow corner | at least 0 ns | 1.12 | 1.12 | | 1 run | OpenROAD |
| Hold slack, slow corner | at least 0 ns | 3.88 | 3.88 | | 1 run | OpenROAD |
| Setup slack, fast corner | at least 0 ns | 1.65 | 1.65 | | 1 run | OpenROAD |
| Hold slack, fast corner | at least 0 ns | 0.609 | 0.609 | | 1 run | OpenROAD |
| TIA alone, closed-loop bandwidth (tia.toml) | at least 60 MHz | 72.2 | 53.9 | ss_hot | 5 runs | extracted TIA alone |
| Echo gain error after a start-up with reset high (crossed.toml) | -2 to 2 dB | | -1.42 | ff_1v62_0 | 2 runs | extracted TIA |
| Supply current swing, last 3 us of reset (crossed.toml) | at most 20 uA | | 1.19 | ff_1v62_0 | 2 runs | extracted TIA |

In the same run every planted fault but one was caught: pga_sel12_on_plate6 by the test-path
row (-100.7 dB at ss_cold and 12 dB), s2d_compensation_tenfold by the model's band (5.26 MHz at
sf_cold), ctrl_sel6_from_gain0 by the logic bench (84 failures), and the drawn slip
tia_test_strap_on_feedback by LVS. rtest_half_length was not caught, because its patch to
circuits/tia.spice no longer reaches a chain that simulates the extracted TIA; it stays listed as
a miss.

A third configuration, signoff/crossed.toml, holds the start-up with reset high at two crossings
that the five corners do not reach: fast transistors with low resistors and capacitors at 1.62 V,
0 and 27 C. Its bench, benches/startecho.sp, ramps the supply from 0 to vdd in 1 us with every
node at 0 V and every pin level following vdd, releases reset 10 us after the supply reaches 90%,
and sends a 25-cycle 10 MHz echo at half full scale and 18 dB 0.6 us later. The echo is held to the
function row's 2 dB, and the supply current's peak-to-peak swing over the last 3 us of reset to
20 uA. An S2D whose common-mode loop relaxes while reset is high swings it by about 1 mA.

Every DC point with reset low is unique on this design: the bleeds take no bias current into
their terminals, so the PGA's and S2D's summing nodes have no DC path but the bleed channel.
The benches that solve DC points by direct iteration start from benches/dcpoint.spice, written by
`make dcpoint` for both reset levels, which cuts each from 8 to 35 s of CPU to a few seconds with
the same solution (doc/ci_cost.md).

The TIA core measures 506.4 x 138.7 um (70,240 um2) and adds 2.5 pF of wiring in its extracted
netlist, which holds 158 transistors. OTA1's arrays use fingers of 25 um (P) and 24 um (N), and
the two floating gates of its N pair run between quiet tracks, clear of the reset drives, so that
the release puts no edge on one of them alone (doc/failures.md).

The rows that are not met yet are listed in `signoff/pending`, which CI prints, each with its
best figure, and the attempts behind them are in doc/failures.md. They are the supply rejection
(psrr18), the baseline after an overload, the power-up with reset held low, OTA2's headroom at
1.62 V and the TIA's own bandwidth at the slow corners. The overload baseline is worse with the
new bleed than with the first one (-729 mV against -59 mV at ff_hot), which traded it for a
unique DC point.

![TIA core](doc/tia_layout.png)

## Behavioural model

model/jasecho.va describes the chain by its equations: a transimpedance for each gain code, one
lower and one upper pole, tanh clipping at the output swing, the test path through Rtest, the
output common mode, and a white input noise current. It has the chip's pins, and the mode latches
are open while reset is high. The model bench (`python3 -m model`) fits it at the corner that
signoff gives. It runs the chain's transistors at 6, 12 and 18 dB (passband, output common mode and
test path), a .noise at 18 dB and a transient at five times full scale, writes the parameters,
then runs the model in ngspice and compares. The model's upper -3 dB point is the transistors'
within 1% at every corner, because it is fitted there; model_band18, a row of the project's own,
holds the model's band to 16 MHz so that a slip in a circuit that narrows the chain fails on the
model bench too (the planted s2d_compensation_tenfold).

## Control logic

The control logic has two benches of its own. The logic bench (`benches/logic.sh`) simulates
rtl/jasecho_ctrl.sv in Icarus with the kit cells' functional models against a self-checking
testbench (rtl/tb/jasecho_ctrl_tb.sv). The testbench models the two release delays at 24 and
49 ns, their values at ff_hot and sf_cold. It checks that the mode latches follow the pins while
reset is high and ignore them once it has fallen, the Cf bank selects at every gain code, both
levels of every switch drive, and the order PGA, TIA, S2D at release. Its reset test starts with
every net unknown and counts the outputs still unknown after one reset. The flow bench
(`benches/flow.sh`) runs the stock OpenROAD-flow-scripts on the logic for sky130hd with
rtl/flow/config.mk, then reads the routed layout's slack and routing violations. It times
ss_100C_1v60 and ff_n40C_1v95 with a 5% derate against rtl/flow/jasecho_ctrl.sdc, where the reset
pin stands for a clock of 1 us with 100 ns high. Every switch must close within 2 ns of reset
rising, and the PGA must open 1 to 10 ns after it falls. The hand-sized drivers and the PGA's
delay chain (lead_delay) are kept as drawn, and no clock tree is built, so reset reaches every
driver on one net. The
planted fault ctrl_sel6_from_gain0 decodes the 6 dB select from gain0 alone.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and control |
| in | analog input | transducer element; sits at vcm_ref |
| test_in | analog input | tester voltage, AC coupled through 1 nF on the board and biased at 0.45 vdd through 1 MOhm |
| outp, outn | analog output | to the ADC, common mode vdd/2, full scale 1 Vpp differential |
| gain1, gain0 | digital input | 00 6 dB, 01 12 dB, 10 and 11 18 dB, taken while reset is high |
| reset | digital input | high: every amplifier in unity-gain feedback; its falling edge closes the mode latches and releases the PGA, the TIA and the S2D in turn; hold it high for at least 100 ns |
| test_en | digital input | taken while reset is high; high connects the test path |

Hold reset high while the supply ramps up. With reset held low through the ramp, vcm_ref charges
through its filter for about 50 us, and one short reset pulse does not bring the chain into
normal operation; that case is open (powerup rows in signoff/pending).

The test path expects the tester behind a 1 nF series capacitor, so test_in takes the TIA input's
own level through Rtest. With test_en high, reset must stay high for 140 us before a test
measurement, seven time constants of Rtest and that capacitor. The test board also biases
test_in at 0.45 vdd through 1 MOhm, as a tester would, so the pin keeps a DC level while Stest is
open. Against the 1 nF coupling (160 Ohm at 1 MHz) that resistor draws under 0.02% of the test
signal.

## Building and testing

`signoff` is a tool the project needs: it runs the benches at every corner and holds each figure
to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. The project
also uses ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, Magic,
netgen, KLayout and the sky130A kit under `$PDK_ROOT`, as
installed on the build machine, and numpy and pytest from PyPI, which the Makefile installs into
`build/venv`.

| Command | What it does |
|---|---|
| `make typical` | the main job: builds the control logic and the TIA layout, then runs every bench once at the typical corner, all at once, printing every figure as each bench finishes |
| `make check` | the tests: pytest on the measurement code, then `signoff run` whole on every configuration in signoff/ (jasecho.toml, tia.toml and crossed.toml), then prints `signoff/pending` |
| `make settle-mismatch` | settling over 100 mismatch samples at ss_cold and 18 dB, a longer sweep outside CI |
| `make startecho-crossings` | the start-up echo bench at every crossing of tt, ss and ff with 1.62, 1.8 and 1.98 V and 0, 27 and 70 C, after ramps of 0.1, 1, 3 and 10 us, a longer sweep outside CI |
| `make dcpoint` | writes benches/dcpoint.spice, the starting guesses of the DC points with reset low and high, from runs at ss_cold, tt and ff_hot; run it after a circuit change |
| `make doc/tia_layout.png` | the layout picture, redrawn from build/layout/tia.gds |
| `make model` | compiles model/jasecho.va with OpenVAF into build/model/ |
| `make datasheet RUN="date, commit"` | reruns five benches at tt with both TIA views, redraws the curves in doc/datasheet/ and writes the characteristics table of doc/datasheet.md from the last `make check` |

`.ci/run` installs the packages it uses and calls `make check`.

The CPU budget of `.ci/run` is 75 CPU-minutes (user plus sys) on a clean clone, and the aim is 60,
so that a 2-core machine finishes it well within CI's 120-minute limit. Neither is met reliably:
the runs below read 60.5 to 77.4 CPU-minutes, as the host's speed drifts. A complete `.ci/run` of
commit 4577f86 in a clean clone, held to two cores (`taskset -c 0,1`, 2026-12-20), took 37 minutes
and 72.3 CPU-minutes (69.4 user, 3.0 sys). The same run of commit 1b43c48, with the first TIA
drawing, started beside it on two other cores, took 45 minutes and 87.9 CPU-minutes, and in an
earlier pair of such runs 1b43c48 took 80.6 against 90.5 for commit 59a4026. On all eight cores
`.ci/run` of 4577f86 took 10 minutes and 60.5 CPU-minutes, and those of commits 2a11a01 and
4c7ebfc, whose circuits and benches are the same, 11.5 minutes and 73.4 CPU-minutes, and
12.3 minutes and 77.4 CPU-minutes. With the S2D's push-pull CMFB legs and crossed.toml, `.ci/run` of
commit 05b6ef0 in a clean clone on all eight cores of an otherwise idle machine (2026-12-21) took
13.8 minutes and 64.7 CPU-minutes (61.5 user, 3.2 sys). crossed.toml's two start-up runs take
about 45 s of CPU each.

CPU time on this machine depends on how many runs share it and on the host: the same deck took
12.6 s of CPU alone and 19.3 s with eight copies running, and on all eight cores `.ci/run` took
77.7 CPU-minutes for 59a4026 at one time and 106 for f7d8fe7, whose benches were already cheaper,
at another. Figures are therefore compared only between runs made side by side.

The split below is each part's share of the two-core run of 4577f86, from the time each run took
(two at a time on two cores, so a run's time is about its CPU time).

| Part | Runs | Share (%) |
|---|---|---|
| ac18 | 205 | 21 |
| powerup | 10 | 12 |
| settle | 15 | 9 |
| overload | 5 | 7 |
| loops | 20 | 7 |
| echo | 15 | 6 |
| startup | 10 | 6 |
| model | 5 | 5 |
| burst | 5 | 5 |
| thd6 | 5 | 3 |
| release | 5 | 2 |
| flow | 1 | 2 |
| test1m, noise18, headroom, power, psrr18, logic | 42 | 4 |
| faults (their benches again at every corner) | 36 | 11 |
| tia.toml, tests, synthesis, model build and layout | | 1 |

What is left is mostly fixed cost of the design and the kit. Every run spends 2 to 3 s reading
the deck, almost all of it expanding the kit's device subcircuits for some 1,200 instances; with
about 420 runs that is about a quarter of the total. Each transient bench solves its DC point with
reset high through gmin stepping (about 4 s), and each DC point with the guesses pays about 40 ms
an iteration for them. doc/ci_cost.md records what was made cheaper, the evidence that no figure
moved by more than its resolution or, where one did, why, what was tried and dropped, and where
the CPU goes.

## Longer sweeps

`make settle-mismatch` runs the settle bench over 100 fixed-seed mismatch samples at ss_cold and
18 dB, from sweeps/settle_mismatch.toml, which lies outside signoff/ so that CI does not run it.
On the circuits of commit 6ad14d5 (run of 2026-12-21, schematic blocks and the extracted TIA) it
read 88.1 to 125.6 ns, mean 101.3 ns, and every sample settled within 400 ns. With the first TIA
drawing (commit 458de68) it read 206 to 519 ns and 17 samples took longer than 400 ns: that
drawing's reset drives reached one floating gate of OTA1's N pair (doc/failures.md).

`make startecho-crossings` runs the start-up echo bench of signoff/crossed.toml, with both its
rows, at every crossing of tt, ss and ff transistors (resistors and capacitors high at ss and
low at ff) with 1.62, 1.8 and 1.98 V and 0, 27 and 70 C, after ramps of 0.1, 1, 3 and 10 us, from
sweeps/startecho_crossings.toml. On the circuits of commit 6ad14d5 (run of 2026-12-21, schematic
blocks and the extracted TIA) all 108 runs met both rows: the echo gain error read -1.42 to +0.97 dB,
the supply current swung by at most 10.0 uA about its trend in the last 3 us of reset, and the
output common mode after the release sat -6.0 to +4.9 mV from vdd/2.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one block a file, and the top level `jasecho.spice` |
| layout/ | the Magic script of the TIA core and the script that draws its picture |
| rtl/ | the control logic, its Yosys script and the netlist writer, its testbench (rtl/tb/) and its flow set-up and SDC (rtl/flow/) |
| benches/ | ngspice decks, the test board, the transducer, the ADC load, and two generators with their outputs (headroom replicas, DC-point guesses) |
| measure/ | the Python measurements that the benches call |
| model/ | the Verilog-A model, its fit and the decks of the model bench |
| tests/ | pytest tests of the measurements and the netlists; tests/cases holds their own input files, tests/faults the planted faults |
| signoff/ | the sign-off configurations (jasecho.toml, tia.toml, crossed.toml), the chain's cell list that jasecho.toml and crossed.toml both include (include/chain_cells.toml), the locked limits and the open items |
| sweeps/ | configurations that run outside CI: the longer sweeps (settling over mismatch, start-up at every crossing) and the DC points behind benches/dcpoint.spice |
| doc/ | the datasheet and its curves, the design review table, the design failures, the run cost of the sign-off, the layout picture |
| .ci/ | the CI script |
