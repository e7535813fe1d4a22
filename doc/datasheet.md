# Jasecho receive front end

Jasecho turns the echo current of one PZT element of a forward-looking intravascular ultrasound
catheter into a differential voltage for a 10-bit SAR ADC. It runs from one 1.62 to 1.98 V supply
on SKY130, passes 1 to 16 MHz, and offers transimpedances of 80, 160 and 320 kOhm (6, 12 and
18 dB of PGA gain). A test path lets a tester drive the input through a resistor matched to the
feedback resistor, so the gain can be checked on the wafer without a transducer.

```
 in (PZT) ── TIA (Rf 20 kOhm, Cf) ── FVF ── PGA 6/12/18 dB ── S2D with CMFB ──┬── outp ── ADC
 test_in ── Stest ── Rtest ──┘                                                 └── outn ── ADC
 bias cell: vcm_ref = 0.45 vdd, vocm = vdd/2, 10 uA per block
 control: mode latches and reset sequencer (pga, tia, s2d released in turn)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog input | transducer element, biased at vcm_ref |
| test_in | analog input | tester voltage through a 1 nF series capacitor |
| outp, outn | analog output | to the ADC, common mode vdd/2, full scale 1 Vpp differential |
| gain1, gain0 | digital input | 00 6 dB, 01 12 dB, 10 and 11 18 dB, taken while reset is high |
| reset | digital input | high puts every amplifier in unity-gain feedback; its falling edge latches the mode pins and releases the PGA, the TIA and the S2D in turn |
| test_en | digital input | taken while reset is high; high connects the test path |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Transducer | | BVD, 10 MHz series resonance, 1 pF static | | |
| Output load | | 100 Ohm and 1 pF to vss on each output | | |
| Reset pulse | 100 | | | ns |

## Reset and power-up

Hold reset high while the supply ramps up, and release it at least 10 us after the supply has
reached 90% (the start-up time below). The mode pins may change only while reset is high. After the
falling edge the output settles to within 2 mV in at most 400 ns, and the chain is ready for
echoes. Held this way, supply ramps of 0.1 to 10 us leave a working chain at every crossing of
typical, slow and fast transistors with 1.62, 1.8 and 1.98 V and 0, 27 and 70 C: the echo gain was
within 1.5 dB of its design value 0.6 us after the release in each of those 108 runs (`make
startecho-crossings` on commit 6ad14d5, every block from its schematic but the TIA, which is
extracted). A ramp with reset held low is not yet supported: one short reset pulse after such a
ramp does not bring the chain into normal operation (the power-up rows in signoff/pending).

## Electrical characteristics

<!-- characteristics: written by doc/datasheet.py, do not edit by hand -->

Over the five corners of the specification unless noted: tt (typical transistors, resistors
and capacitors, 1.8 V, 27 C), ss_cold and ss_hot (slow transistors, high resistors and
capacitors, 1.62 V, 0 and 70 C), sf_cold (fast NMOS and slow PMOS, high resistors and
capacitors, 1.62 V, 0 C) and ff_hot (fast transistors, low resistors and capacitors, 1.98 V,
70 C). The figures come from the sign-off run of 2026-12-21, commit 05b6ef0.
The TIA is simulated from its extracted layout and every other block from its schematic,
and the last two rows come from the model fitted at each corner.

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| Supply power (tt only) | 3.95 | 3.95 | 3.95 | mW |
| Upper -3 dB point, 18 dB | 39.9 | 56.8 | 77.3 | MHz |
| Lower -3 dB point, 18 dB | 1.23 | 2.00 | 3.37 | kHz |
| Mid-band transimpedance, 18 dB, 100 mismatch samples at ss_cold and ss_hot | 356 |  | 372 | kOhm |
| Input noise, 1 to 16 MHz, 18 dB | 4.44 | 4.87 | 5.49 | nA rms |
| THD, 1 Vpp at 10 MHz, 6 dB (fails the -40 dBc limit at the fs corner at 70 C, at 1.62 and 1.8 V) | -57.3 | -57.1 | -43.7 | dBc |
| Test-path gain error at 1 MHz | -0.04 | 0.02 to 0.02 | 0.05 | dB |
| Settling to 2 mV after reset | 46 | 46 to 69 | 138 | ns |
| Echo gain error | -1.15 | -0.13 to 0.05 | 1.24 | dB |
| Start-up time | 0.95 | 1.15 to 5.04 | 7.10 | us |
| Supply rejection, 18 dB | -18.8 | -18.5 | -18.1 | dB |
| Baseline shift after a full-scale burst | -4.1 | -0.3 | 3.0 | mV |
| Model bandwidth error | -0.50 | -0.37 | -0.26 | % |
| SNR at full scale, model | 45.9 | 47.0 | 47.0 | dB |

<!-- end of characteristics -->

## Curves

The curves are drawn by `make datasheet` from runs at tt, 18 dB unless noted, with the TIA from
its extracted layout and every other block from its schematic. The settling curve also shows the
run with the TIA's schematic (dashed). The other benches start their DC points from guesses that
name nets only the extracted TIA has, so they run with the extracted TIA alone.

| Curve | Bench |
|---|---|
| ![Transimpedance](datasheet/transimpedance.png) | transimpedance at 6, 12 and 18 dB (model bench's transistor runs) |
| ![Input noise](datasheet/noise.png) | input-referred noise density (noise18) |
| ![THD](datasheet/thd.png) | output spectrum at 6 dB, 1 Vpp at 10 MHz (thd6) |
| ![Settling](datasheet/settle.png) | differential output after reset falls, 2 mV band shaded (settle) |
| ![Supply rejection](datasheet/psrr.png) | vdd to differential output, reset low (psrr18) |

## Layout

![TIA core](tia_layout.png)

The TIA core is drawn by layout/tia.tcl from the kit's device generators. The P and N input pairs
and their cascodes are interdigitated ABBA with dummies at both ends, and Rf and Rtest are equal
res_high_po segments interleaved ABAB between two dummies.
