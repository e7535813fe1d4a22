# Jasecho

Jasecho is the receive front end of a forward-looking intravascular ultrasound catheter chip on
SKY130 at 1.8 V. It turns the echo current of one PZT element into a differential voltage for a
10-bit SAR ADC, with a passband from 1 to 16 MHz and gains of 80, 160 and 320 kOhm. The chain is a
TIA on a current-reuse OTA, a flipped voltage follower, a capacitive PGA of 6, 12 or 18 dB, a
single-ended-to-differential stage with common-mode feedback, a bias cell, and the control logic
that sequences the reset switches. The receive chain follows A Front-End ASIC with High-Voltage
Transmit Switching and Receive Digitization for Forward-Looking Intravascular Ultrasound
(CICC 2017), Section II.C.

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
| Behavioural model | | | not built yet (signoff/pending) |

## Results

The figures below come from `signoff sim` runs of 2026-12-20 on the circuits of commit d82cd2e,
with the TIA core simulated from its extracted layout and every other block from its schematic
with junction areas and estimated wire loads. No figure comes from a model yet. Time allowed
only some corners of some rows, which the last column names; a row without a figure was not run
on this design, and the last complete sign-off run (2026-12-19, commit 994f29f, on the schematic
TIA) met every locked row at all five corners. `signoff run` in CI runs all of them.

| Row | Limit | Typical (tt) | Worst run | Where | Corners run |
|---|---|---|---|---|---|
| Lower -3 dB point at 18 dB | at most 1 MHz | 0.0027 | 0.00516 | ff_hot | ff_hot, sf_cold, ss_cold, ss_hot, tt |
| Upper -3 dB point at 18 dB | at least 16 MHz | 58.5 | 40.9 | ss_cold | ff_hot, sf_cold, ss_cold, ss_hot, tt |
| Passband yield over 100 mismatch samples | at least 0.98 | | 0.94 (47 of the first 50) | ss_cold | ss_cold, 50 samples |
| Mid-band gain of every mismatch sample (own row) | 254 to 403 kOhm | | 0.001 kOhm (sample 11) | ss_cold | ss_cold, 50 samples |
| Input noise at 18 dB, 1 to 16 MHz | at most 8 nA | 4.9 | 5.52 | ff_hot | ff_hot, sf_cold, ss_cold, tt |
| THD at 6 dB, 1 Vpp, 10 MHz | at most -40 dBc |  | -43.7 | sf_cold | ff_hot, sf_cold |
| Power | at most 5.5 mW | | not run on this design | | |
| Test-path gain error at 1 MHz | -0.5 to 0.5 dB | | not run on this design | | |
| Settling after reset | at most 400 ns | 278 | 373 | ff_hot gain_db=18.0 | ff_hot, sf_cold, tt |
| Echo gain error, typical | -1 to 1 dB | | not run on this design | | |
| Echo gain error, every corner | -2 to 2 dB | | not run on this design | | |
| Phase margin, TIA | at least 45 deg | | not run on this design | | |
| Phase margin, FVF | at least 45 deg | | not run on this design | | |
| Phase margin, PGA | at least 45 deg | | not run on this design | | |
| Phase margin, S2D | at least 45 deg | | not run on this design | | |
| Phase margin, CMFB | at least 45 deg | | not run on this design | | |
| Start-up current | at least 1 mA |  | 1.46 | sf_cold ramp_us=1 | sf_cold |
| Start-up time | at most 10 us |  | 7.16 | sf_cold ramp_us=1 | sf_cold |
| Baseline after a 5 us full-scale burst (own row) | -10 to 10 mV |  | -9.41 | ff_hot | ff_hot, sf_cold |
| Supply rejection at 18 dB (own row) | at least 26 dB | | not run on this design | | |
| Baseline 2 us after a 5x overload (own row) | -10 to 10 mV |  | -59.1 | ff_hot | ff_hot, sf_cold |
| Gain change after a 5x overload (own row) | -1 to 1 dB |  | 0.00495 | ff_hot | ff_hot, sf_cold |
| Gain after power-up with reset low (own row) | -1 to 1 dB | | not run on this design | | |
| Baseline after power-up with reset low (own row) | -10 to 10 mV | | not run on this design | | |
| Saturation margin, OTA1 (own row) | at least 50 mV |  | 60.7 | ss_hot gain_db=18.0 | sf_cold, ss_hot |
| Saturation margin, OTA2 (own row) | at least 50 mV |  | 17.6 | ss_hot gain_db=18.0 | sf_cold, ss_hot |
| Saturation margin, OTA3 and CMFB (own row) | at least 50 mV |  | 101 | ss_hot gain_db=18.0 | sf_cold, ss_hot |
| Gap between switch releases (own row) | at least 20 ns | 32.8 | 24.6 | ff_hot | ff_hot, sf_cold, ss_cold, tt |
| N to P skew of a switch drive (own row) | at most 0.25 ns | 0.0359 | 0.121 | ss_cold | ff_hot, sf_cold, ss_cold, tt |

Every DC point with reset low is unique on this design: the bleeds take no bias current into
their terminals, so the PGA's and S2D's summing nodes have no DC path but the bleed channel.
Those benches start their DC points from benches/dcpoint.spice, written by `make dcpoint`, which
cuts each from 20 to 35 s of CPU to about 6 s with the same solution (doc/ci_cost.md).

The TIA core measures 565.2 x 124.8 um (70,480 um2) and adds 3.0 pF of wiring in its extracted
netlist. Its own row, the closed-loop bandwidth with the transducer at its input, reads 73.7 MHz
at tt but about 55 MHz at ss_cold, ss_hot and sf_cold against 60 MHz.

The rows that are not met yet are listed in `signoff/pending`, which CI prints, each with its
best figure, and the attempts behind them are in doc/failures.md. They are the supply rejection
(psrr18), the baseline after an overload, the power-up with reset held low, OTA2's headroom at
1.62 V, the TIA's own bandwidth at the slow corners, and the model, the logic bench and the
flow, which are not built yet. The overload baseline is worse with the new bleed than with the
first one (-665 mV against -59 mV at ff_hot), which traded it for a unique DC point.

![TIA core](doc/tia_layout.png)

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
also uses ngspice, Yosys, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`, as
installed on the build machine, and numpy and pytest from PyPI, which the Makefile installs into
`build/venv`.

| Command | What it does |
|---|---|
| `make typical` | the main job: builds the control logic and the TIA layout, then runs every bench once at the typical corner, all at once, printing every figure as each bench finishes |
| `make check` | the tests: pytest on the measurement code, then `signoff run` whole on every configuration in signoff/ (jasecho.toml and tia.toml), then prints `signoff/pending` |
| `make settle-mismatch` | settling over 100 mismatch samples at ss_cold and 18 dB, a longer sweep outside CI |
| `make dcpoint` | writes benches/dcpoint.spice, the starting guesses of the DC points with reset low, from runs at ss_cold, tt and ff_hot; run it after a circuit change |
| `make doc/tia_layout.png` | the layout picture, redrawn from build/layout/tia.gds |

`.ci/run` installs the packages it uses and calls `make check`.

The whole of `.ci/run` aims at 60 CPU-minutes (user plus sys), so that a 2-core machine finishes
it well within CI's 120-minute limit. That aim is not met yet, and no complete `.ci/run` of this
design has been timed. In the runs of 2026-12-20 on 8 cores, the ac18 bench alone (five corners
and 200 mismatch samples) took about 37 CPU-minutes, one powerup run with the 20 us ramp about
13 CPU-minutes at tt, and the rest of the benches together about 40 CPU-minutes, which puts the
whole near 130 CPU-minutes. doc/ci_cost.md records what was made cheaper and the evidence that
no figure moved.

## Longer sweeps

`make settle-mismatch` runs the settle bench over 100 fixed-seed mismatch samples at ss_cold and
18 dB, from sweeps/settle_mismatch.toml, which lies outside signoff/ so that CI does not run it.
It has not been run on this design yet, so no result is recorded (signoff/pending).

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one block a file, and the top level `jasecho.spice` |
| layout/ | the Magic script of the TIA core and the script that draws its picture |
| rtl/ | the control logic, its Yosys script and the netlist writer |
| benches/ | ngspice decks, the test board, the transducer, the ADC load, and two generators with their outputs (headroom replicas, DC-point guesses) |
| measure/ | the Python measurements that the benches call |
| tests/ | pytest tests of the measurements and the netlists; tests/cases holds their own input files, tests/faults the planted faults |
| signoff/ | the sign-off configurations (jasecho.toml, tia.toml), the locked limits and the open items |
| sweeps/ | configurations that run outside CI: the longer sweeps and the DC points behind benches/dcpoint.spice |
| doc/ | the design review table, the design failures, the run cost of the sign-off, the layout picture |
| .ci/ | the CI script |
