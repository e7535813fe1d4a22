# Design failures

Each entry is a failure met while building the chain, with its cause and the fix. Figures are
from the schematic at the corner named, unless an entry names the extracted layout. Entries marked
open are rows that still miss; they stand in signoff/pending.

## Delay-cell release chains stalled every DC point

The first control logic spaced the reset release with chains of sky130_fd_sc_hd__dlygate4sd3_1,
88 cells a gap for 20 ns at ff_hot (0.27 ns a cell there). With 184 delay cells in the chain, one
DC point took about 30 s, and with reset low it failed direct Newton iteration, gmin stepping
and source stepping before ngspice fell back to a transient DC point. The loops bench needs some
twenty DC points, so one run would have taken ten minutes.

Fix: two analog release delays (circuits/release.spice), a poly RC of about 30 ns restored by two
inverters, between the logic's pga_rst and tia_late and between tia_rst and s2d_late. The logic
keeps four delay cells for the latch to close before the PGA opens. A DC point of the chain now
takes about 3 s.

## Mode latches landed in an arbitrary state

With reset low, the gain and test latches hold, so a DC point may solve either state. ngspice
applies .nodeset only during its first iterations and drops it once it falls back to gmin
stepping, which every DC point of the chain needs. ac18 at tt came out at 6 dB with the test
path closed.

Fix: the latches are named kit cells in rtl/jasecho_ctrl.sv, and benches/hold.spice ties each
storage node through 100 Ohm to the pin level the latch would have taken during reset. The tie
carries no current once the latch sits in that state. benches/gates.ctl still checks every select
gate and stops the run when one is off its rail.

## S2D reference side drove vcm_ref

The S2D's second Cs went to vcm_ref, a node filtered by 8 MOhm and 6 pF. It injected the S2D
summing-node swing into vcm_ref, which is OTA1's reference. ac18 at tt read 261 kOhm mid-band
against 320 kOhm and an upper -3 dB point of 8.1 MHz.

Fix: the S2D's reference side goes to vss, which is quiet at AC. The chain then read 308 kOhm and
72 MHz at tt.

## Bias noise dominated the input noise

noise18 at tt read 9.8 nA against the 8 nA limit. Of the device noise, 7.0 nA came from the bias
cell's constant-gm core, and 3.8 nA and 3.1 nA came from the PGA's and the FVF's bias mirrors.
The blocks mirrored the bias current straight into their output-stage current sources.

Fix: in the FVF and the PGA the mirror gates sit behind RC low-passes near 200 kHz. noise18 at tt
then read 4.2 nA.

## Bias filter slowed start-up

The first filter on the FVF's top current source used 370 kOhm, but the source's gate is about
20 pF, so the time constant was 8 us. startup at tt with a 1 us ramp read 12.0 us against the
10 us limit.

Fix: 40 kOhm into the gate capacitance alone for that filter. startup at tt read 5.7 us.

## TIA loop margin at ff_hot

With the FVF in place, pm_tia read 37.4 degrees at ff_hot at 18 dB, against 45. The FVF's input
shows a small negative conductance near the TIA loop's crossover, and the margin depends on the
PGA gain behind it.

Fix: the TIA feedback capacitor went from 85 fF to 130 fF. pm_tia at ff_hot read 57.6 degrees,
and the 18 dB bandwidth at ss_cold went from 49.6 to 40.6 MHz.

## First FVF missed gain, bandwidth and margin

The first FVF, a folded follower with a fixed top source, read a gain of 0.96 to 0.989 (0.82 at
ff_hot with the input 150 mV low), 91 to 129 MHz into the PGA input, and 33 to 54 degrees of loop
margin. M1 alone has gm/gds near 6, and its output pole sat near the loop's crossover.

Fix: a split-cascode FVF whose cascode gate tracks the output one diode drop down, with a
quarter of M1's current in the integrating path and the rest returned through a second shunt.
Block bench: gain 0.991 to 0.995, 167 to 200 MHz, 57 to 78 degrees at the five corners.

## Two-stage OTA2 could not hold margin in reset

A two-stage OTA2 would need about 440 MHz of unity-gain frequency for 47 MHz at 18 dB, and the
same loop at unity feedback in reset, with Cin as extra load, would need a second pole near
1 GHz on 0.5 mA.

Fix: a single-stage current-reuse telescopic OTA2, with the PMOS input gate AC-coupled from the
summing node.

## S2D start-up latch

The first S2D could start with its outputs and inputs at 0 V and stay there.

Fix: two 5 uA keep-alive sinks on the first-stage outputs.

## Long nfets failed the model check at ss

Single nfet_01v8 devices longer than 8 um stop ngspice with a fatal parameter check at ss. The
bleed's current divider uses a stack of five 8 um devices instead.

## Bleed pumped charge under a one-sided swing

After 5 us of full-scale echo at 18 dB the output baseline moved by -8.4 mV at tt, because the
bleed's common node barely follows a swing on one side only. About 5 fF from each end of the bleed
to its common node brought burst at tt to -3.1 mV. With the n-well and wire load of that node
added (5 fF), the same cell read -10.1 mV at tt and -14.9 mV at ff_hot, outside the 10 mV row.

Fix: 20 fF from each end to the common node and the 5 fF load kept in the cell. The 10 fF that the
pair puts across each bleed is taken off the PGA's always-on unit and off each Cfs. burst then
read -6.8 mV at tt, -6.9 mV at sf_cold and -8.5 mV at ff_hot.

## One mismatch sample solves a railed PGA at DC

In bw18_mismatch at ss_cold, sample 77 read a mid-band gain of 11 kOhm, so that sample missed
the bandwidth rows and the share came out 0.99. Its DC point with reset low has the PGA output at
0.15 V and the summing node 170 mV above vcm_ref. The same sample run as a transient from reset
keeps the PGA output at 0.730 V for 6 us, so the railed state is a second DC solution that gmin
stepping lands in, not what the chip does after a reset. The PGA's only DC path with reset low is
the bleed, whose current saturates at about 0.2 nA, which leaves the DC point weakly held. This
stays open: the row passes at 0.99 against 0.98, and a DC point that starts from the reset state
is the fix to try next.

## Supply ripple entered OTA2 through one P gate (open)

psrr18 read -18.3 dB at tt: the PGA's signal-side P gate sat on the quiet summing node through
its coupling capacitor, while the reference side's followed vdd through 2 pF, so vdd modulated
one side's Vsg only.

Attempt 1: the reference side copies the signal side, with its own summing node (sum_ref, 12 Cu
to vcm_ref), reset switch, bleed and P-gate network. The PGA alone went from 4.2 V/V of supply to
pga_out to 0.8 to 9 mV/V below 1 MHz.

## 10 MHz ripple through the P common-mode current

After the copy, the PGA alone still passed 36 to 50 mV/V at 10 MHz, all of it from the P inputs,
whose sources sat on vdd. Attempt 2: the P pair runs from its own tail. A first bias cut left
that tail with 5 mV of margin and pcas at 0.08 V, so the bias replicas hung from 42 kOhm drops
and the P cascodes became lvt with their wells on their sources. The chain then read 16 to 17 dB
at 0.1 and 1 MHz and -3.3 dB at 10 MHz at tt, where tia_out carries 60 mV/V against vcm_ref.

In the sign-off run, this OTA2 failed gmin stepping, true gmin stepping and source stepping for
the DC point with reset low at ff_hot, and the transient DC point that followed solved a state of
45 kOhm mid-band, so bw_low18 failed there; 12 of 200 mismatch samples also solved low-gain
states. The first OTA2 was put back, with the bias filter bypass below, and psrr18 stays open.

## The reference P gate on a copy of the signal gate's network

Attempt 3 keeps the first OTA2 and moves the reference P gate (xpr) off pbias_f onto its own node
gate_r, which gets a copy of the signal gate's network: 3 pF to vss, the same pseudo-resistor pair
from pbias and the same reset switches. pbias_f now drives xpnc only. Both P gates then take the
same share of vdd through their Cgs, so the ripple reaches the pair as common mode. gate_r sits
within 60 uV of pbias. The PGA alone went from 4.1 V/V of supply to pga_out to 0.46 to 0.49 V/V,
and psrr18 rose from -18.4 to -8.1 dB at tt and to -8.7 dB at sf_cold (schematic PGA, drawn TIA).
ac18, noise18, pm_pga, settle at 18 dB, test_gain and headroom_pga held at tt, and the first three
also at ff_hot. In the sign-off run, though, noise18's DC point at sf_cold failed every homotopy
and fell back to a transient DC point (906 uA of input noise). That run's guesses lacked the nets
between the TIA's resistor segments, and the next run, with the first OTA2 back and the same
short list, failed the same way (943 uA), while the list with those nets converged again
(4.49 nA). So the short list caused at least that second failure, and whether this OTA2 keeps
its DC point at sf_cold with the full list was not run. The first OTA2 stays for now, and psrr18
stays open at -18.7 dB.

The rest of the chain now limits the row. With each block's supply pin split in a copy of the
psrr18 deck and the PGA's supply held quiet, the chain reads 9.5, 11.7 and -5.0 dB at 0.1, 1 and
10 MHz at tt. The TIA puts 119 mV/V on tia_out at 10 MHz, because its pbias follows vdd only to
0.956 there. The vcm_ref filter passes 13.5 mV/V of the divider's ripple at 100 kHz, and the
control logic's levels on the TIA's switch gates put 9 mV/V on the TIA input. A copy of the
summing node for xnr (12 Cu to vss) took the chain to 4.4, 6.5 and -4.6 dB at tt, but that node
has no clean DC path (the bleed moved vcm_ref by -16 to -23 mV), so it was left out. After the
PGA, the next steps are in the TIA and the bias cell.

## Bleeds pumped charge under an overload

With the first symmetric bleed, an input of five times full scale at 18 dB left the output
baseline 49 mV off at tt and 159 mV at ff_hot until the next reset, because the bleed's current
saturates near 0.2 nA and the swing pumps its middle node. A bleed bounded in both directions but
without a return current still read -40.7 mV in overload at tt, with its middle node pumped by
170 mV. Bounded halves with a return current read +23.3 mV in burst at tt, 11.3 mV of it at
pga_out, through the middle node.

Attempt: two halves with 130 fF from the middle node to vss, so the half on the swinging side
pumps into that capacitor and the other half sees two quiet nodes. overload read +0.70 mV at tt
and +2.34 mV at ff_hot. With that cell, though, the DC point with reset low failed gmin
stepping, true gmin stepping and source stepping at ss_cold and sf_cold, fell back to a transient
DC point and solved the railed state, and test_gain read -26.8 dB at ss_cold and 18 dB. The
first bleed was put back, and the overload rows stay open.

## A large capacitor in the middle of the bleed peaked

In the same bleed of two halves, with 2 pF from the bleed's middle node to vss, ac18 at tt read a 763 kOhm peak near 3 kHz, and
the computed upper -3 dB point fell to 3.2 kHz: the T of two bleed halves and a capacitor to
ground resonates with Cf. Fix: 130 fF, half the smallest Cf, which gives a 356 kOhm mid-band with
no peak.

## Wider plate holds cost TIA margin

Holds of 4 and 8 um on the PGA's off plates took pm_tia at tt from 67.7 to 48.3 degrees. Their
resistance in series with the off units loads the FVF and through it the TIA loop. Fix: nfet
holds of 1 um only.

## Railed PGA state over mismatch

With the bleed halves (since reverted), 22 of 100 mismatch samples of ac18 at ss_cold solve a DC point with the
PGA output near 0.19 V (sample 84: sum 13 mV above sum_ref). bw18_mismatch still reads 1.00,
because each sample's passband is taken against its own peak, so the project row gain18_mismatch
now holds every sample's mid-band gain. Halving the bleed's return current did not clear samples
84, 26 and 45 and moved sample 89 into the railed state. With the first bleed back, its coupling
at 60 fF and the first OTA2, the sign-off's 200 samples at ss_cold and ss_hot all read 276 to
370 kOhm mid-band, and gain18_mismatch is met.

## vcm_ref lagged a power-up with reset low

With reset held low through the supply ramp, vcm_ref charged through its 8 MOhm filter for
48 us. The first powerup bench (1 us ramp, 100 ns reset) read an echo 12.6 dB low and a baseline
317 mV off at tt. A comparator that shorted the filter only while vcm_ref was low was not enough,
because with reset low the blocks' coupling capacitors pushed vcm_ref 54 mV above its tap.

Fix: a window comparator shorts the filter while vcm_ref is more than 27 to 36 mV from its tap
(over the five corners), in either direction. Inside the window the switch is off, so the filter
is untouched in normal operation.

## A 100 ns reset could not recharge vcm_ref

The first reset after power-up moves the TIA's input and N gates, and their coupling capacitors
pulled vcm_ref and the 22 kOhm divider tap down by 10 to 16 mV. The 6 pF could not recover in
100 ns, and the S2D stored a PGA output that was still moving: powerup read +47 mV at tt.

Fix: the divider runs at 80 uA (taps near 5.5 kOhm), the bypass is about 0.5 kOhm, and the
minimum reset width is 1 us. A 400 ns reset read +9.2 mV, too close to the 10 mV row, and 1 us
read +3.6 mV.

## The FVF's bias filters lagged a power-up with reset low

With vcm_ref fixed, powerup still read +41.8 mV at ss_cold and +36.4 mV at ss_hot (20 us ramp),
because the FVF's mirror filter (370 kOhm into 2 pF) was still settling 5 us after the ramp, and
fvf_out drifted 2.4 mV in the 2 us after release. Cutting that resistor by ten, as a diagnostic,
brought both under 1.5 mV.

Fix: switches short the FVF's filter resistors while the PGA is in reset. With the 20 us ramp
the baseline then read -2.75 to -0.49 mV at the five corners.

A lone minimum nfet across the ibf filter put 64 uV on ibf at release, which drained through the
filter over about a microsecond and moved the baseline of the run that starts in reset by 0.7 mV
at ss_hot. A switch of twice the size with a half-size dummy on rst_b moved ibf by 11 uV. A
standard pfet across the pbf filter barely conducted at sf_cold, where pb sits at 0.92 V, so
that switch is an lvt pfet with its own half-size dummy.

## The PGA's bias filters lagged the reset pulse and the start-up

The PGA's mirror gates sit behind filters of 370 kOhm into 2 pF, and neither was shorted in
reset. With the OTA2 of the supply attempt above and the 1 us ramp, powerup_baseline read
+39.8 mV at sf_cold, +18.1 mV at ss_cold and +10.6 mV at ss_hot, because its tail gate was still
86 mV off at release at sf_cold, and startup_time read 10.76 us at sf_cold against 10 us.

Fix: the same bypass as in the FVF, an nfet with a half-size dummy on ibf, and an N and P pair
on the other filter, whose node sits low at sf_cold. It went into the first OTA2 as well when
that was put back.

## CMFB tails of the S2D short of headroom

OTA3's CMFB tails had 23 mV beyond Vdsat at ss_hot, because the CMFB inputs (lvt, 4 um at 20 uA)
needed about 0.6 V of Vgs below vocm. Widening them to 12 um raised the smallest margin to 98 mV,
but the output common mode then sat 31 mV below vocm at ff_hot: xpc copies xcd1 at 5.9 times
rather than its nominal ratio, because their Vds differ. Fix: xpc at 99.2 um, which balances the
CMFB at nearly equal currents. The output common mode is within -11 to +6 mV of vocm.

## OTA1 cascodes in triode at ff_hot

At ff_hot OTA1's tail carries 637 uA, and the regular-threshold N tail held mirror and first at
0.76 V. The P cascodes sat 17 and 13 mV inside triode, the N cascodes had 36 and 32 mV, and the
N pair had 48 mV at sf_cold. a_ota1_db read 59.3 dB at ff_hot against 68.4 dB at tt.

Fix: xntail and xnout became nfet_01v8_lvt (64 and 36 um at L 0.5), which puts mirror and first
near 0.66 V at every corner, and shorter floor resistors lower the N stack. Every saturated
device of OTA1 keeps at least 60 mV, and a_ota1_db reads 63.5 dB at ff_hot. Attempts that missed:
lvt devices at full width left xnccm 3 mV at ff_hot, floors of 40 and 42 um left it 48 mV, a
60 um xrcfloor left it 8 mV, and xntail and xnout at 56 and 30 um left xntail 52 mV at ss_hot.

## TIA alone below 60 MHz at the slow corners (open)

The TIA's own row asks for 60 MHz closed loop with the transducer at its input at every corner.
Attempt 1, Cf 130 fF: the extracted TIA reads 73.7 MHz at tt but 55.7, 54.9 and 55.1 MHz at
ss_cold, ss_hot and sf_cold, where Rf reads high and the Rf Cf pole sits near 50 MHz. Attempt 2,
Cf 110 fF: 62.1 to 63.0 MHz at the slow corners, but pm_tia on the extracted layout fell to 40.6
degrees at ff_hot and 18 dB (51.6 on the schematic). The drawn wiring costs about 12 degrees of
that margin, spread over many nodes, and no single net gives back more than 3 degrees. Cf stays
130 fF, and the row stays open with 54.9 MHz as its best figure at ss_hot.

Attempt 3 made OTA1 faster, so that a smaller Cf would keep its margin at ff_hot. The output stage
ran on twice the current (xpout 800/1, xnout 72/0.5, about 0.48 mA at tt), Cc went from 0.8 to
0.59 pF, Rz from 1.3 to 1.5 kOhm and Cf from 130 to 117 fF, and Rzr from 490 to 180 Ohm, because
with the doubled xnout the reset loop's margin had fallen from 72.9 to 62.9 degrees at ff_hot. On
the extracted layout tia_bw read 61.4, 62.5 and 61.9 MHz at ss_hot, ss_cold and sf_cold, and
pm_tia 48.4 degrees at ff_hot. The other phase margins, ac18, noise18, test_gain and headroom_tia
held, and power rose from 3.90 to 4.33 mW at tt. Settle at 18 dB failed, though: 576 ns at ff_hot
and 405 ns at sf_cold against 400 ns (377 and 310 ns before). The TIA output drifts by the same
0.12 mV after release in both designs, but the faster release transient leaves about 0.4 mV more
slow drift on outp - outn through the PGA and the S2D, where the committed design had only 0.3 mV
of room in the 2 mV window. Attempt 2's Cf of 110 fF alone reads 492 ns there, and attempt 3 with
Cc back at 0.8 pF reads 382 ns but 55 MHz at ss_hot. Settle thus holds the TIA to about 100 MHz at
ff_hot, while Rf and Cf spread its bandwidth by a factor of 1.8 between ss_hot and ff_hot, so the
two rows conflict under the present release scheme. Cf stays 130 fF. Both rows can be met together
only once the release transient reaches the PGA and the S2D more gently, or the TIA's bandwidth
spreads less over the corners.

## Wider fingers in the TIA's arrays broke settling

Each finger of a drawn transistor is a device of its own in the extracted netlist, and the TIA's
259 extracted devices made every chain run about 1.7 times as costly as with its schematic. The
arrays were redrawn with fingers of 25 um (P) and 24 um (N) in place of 10 and 12 um, with half
as many units, and the single devices with half as many fingers. That left 137 devices, DRC and
LVS passed, the echo run at tt took a fifth less CPU, and pm_tia rose from 47.7 to 50.4 degrees
at ff_hot. Settle at tt and 18 dB, though, read 1,608 ns against 286 ns: the differential output
came out of reset 70 mV off and drifted another 10 mV over 2 us. With the arrays put back and
the single devices left wide it read 387 ns, so most of the error comes from the arrays and the
rest from the wider single devices. Which parasitic of the new arrays caused the offset was not
looked into at the time (see below), and the first drawing stayed.

Those settle readings were made while OTA2 carried the copy of its signal gate's network on the
reference gate (the third supply-rejection attempt). The wide drawing was therefore run again on
today's OTA2 (2026-12-20, layout/tia.tcl and circuits/tia.spice of commit 58bef8c, settle bench):
1,607 ns at tt and 18 dB, 969 ns at 12 dB, so the OTA2 change was not the cause. Whether the
387 ns of the arrays-back drawing came from the wider single devices or from that change was not
run again.

The cause, from the node voltages at release and the extracted couplings: in both drawings the
channel tracks of the reset drives run beside ngate_cm, the floating gate of OTA1's reference N
device, tia_rst in the lower channel and tia_rst_b in the upper one. In the first drawing the
two couplings are 19 and 17 fF and their opposite edges nearly cancel; in the wide one the upper
track overlaps less (16 against 4 fF), and at release ngate_cm fell 15 mV and ngate_in 11 mV,
against 2.5 and 1.8 mV. The 4.6 mV between the two gates moved the TIA output by 10 mV after the
PGA had been released, and the PGA held 70 mV of it on its input capacitors. With both floating
gates moved between quiet tracks in both channels (a first change to the wide drawing's track
order), the drive couplings fell under 3 fF, the gates moved by 2.6 and 3.6 mV, and settle read
838 ns at tt and 18 dB and 1,391 ns at ff_hot: better, still failing, and 797 ns with the reset
switches back at the first drawing's fingers. The margin is narrow: in the first drawing, too,
the output drifts by about 1.2 mV between 300 ns and 2 us while the charge left on the PGA's
input decays, against a band of 2 mV, and the wide drawing's release step, of the opposite sign,
left a drift of about 3 mV. The same margin shows in the mismatch sweep of settle (17 of 100
samples over 400 ns at ss_cold on the first drawing).

Fix: in the wide drawing, the upper channel still had tia_rst_b two tracks from ngate_cm, past
vcm_ref, which gave ngate_cm 2.5 fF from it and ngate_in none. With the bias tracks pbias,
nbias and ncas moved between vcm_ref and the drives, neither gate has more than 0.3 fF from a
reset drive, and settle read 68.6 ns at tt and 18 dB and at most 137.7 ns over every corner and
gain (sf_cold, 18 dB), against 286 and 377 ns with the first drawing. The mismatch sweep of settle
(100 samples at ss_cold and 18 dB) read 87.6 to 125.9 ns, against 206 to 519 ns. The reset switches keep the
first drawing's fingers, whose N and P charges were balanced with them. That drawing replaces the
first one: 158 transistors in place of 259.

## Long channel tracks on the first TIA layout

The first layout joined every net used by both device rows, and every port, left of the rows.
Its wiring came to 4.1 pF, and noise18 at tt read 5.27 nA on the extracted layout against
4.75 nA on the schematic: 0.2 nA from the summing node and 0.17 nA from Rtest, whose far end had
about 200 fF of wiring that let its noise reach the input.

Fix: each net is joined in a free column near its own devices, and the input, feedback and test
devices sit together. Wiring came to 3.0 pF and noise18 at tt to 4.90 nA.

## MIM and generator rules on the first TIA drawing

Metal 3 must stay 1.2 um from a MIM bottom plate and 1.34 um from the MIM layer, and no via2 may
sit under the MIM. The generator's lone bottom gate contacts are below metal 1's minimum area,
an mcon painted over a guard ring's tap contact replaced that contact, and `botc 0` moves the
generator's origin. Fixes: capacitor lanes 1.6 um out, a metal-3 stub for each bottom plate,
strapped bottom gate contacts, and body taps in the corners of each ring.

## Burst baseline at ff_hot after the repairs

With the drawn TIA, the resized S2D CMFB and the bias filter bypasses in place, baseline_shift
read -12.0 mV at ff_hot against 10, where it had read -8.5 mV. Putting back the first S2D CMFB
(-12.0 mV), the first bias cell (-12.4 mV) or the PGA without its bypass (-11.5 mV) did not
bring it back, so the cause is spread over the new TIA's gain and loading. 40 fF from each end
of the bleed to its common node gave -9.5 mV, too close to the row.

Fix: 60 fF each, so the common node follows a one-sided swing more closely. The pair then adds
30 fF across each feedback capacitor, which the PGA's always-on unit and each Cfs give back.
Before that trim the same run read -7.95 mV.

## The window comparator broke noise18 at the cold corners

With the bias cell's window comparator across the vcm_ref filter, noise18 read 16.5 uA at
ss_cold and 191 nA at sf_cold, against 4.5 nA with the first bias cell. With reset low the
comparator rests near its threshold there, and the small-signal noise analysis amplifies its
devices' noise through that gain. Without the comparator, the same cell's DC point at ss_cold
failed every homotopy and noise18 read 153 uA there. The first bias cell (20 uA divider, narrow
bypass) is back, so RV-2 is open again. With it the nominal corners converge, but 3 of the first
50 mismatch samples at ss_cold failed every homotopy of the DC point and fell into a dead state
(bw_ok 0), which puts bw18_mismatch under its 0.98 yield (open, next item to work).

## The PGA's filter bypass slowed settling at ff_hot

With the bypass on the first OTA2's two mirror filters, settle at ff_hot and 18 dB read 574 ns
against 400: the N and P pair on the pbias filter has no dummy, and its charge at release moves
the filtered gate, which then recovers through 370 kOhm and 2 pF. Without the bypass it read
368 ns. The bypass was taken out, since with the first bias cell the powerup rows are open anyway.

## The bleed's bias current had no DC path out of the summing node

The runs of this entry and the four after it (2026-12-20) simulate the TIA from its extracted
layout and every other block from its schematic.

With the first bleed, the DC point with reset low failed direct iteration and dynamic gmin
stepping at every corner, and at ss_cold (12 dB) also true gmin and source stepping. The
transient DC point that ngspice falls back on runs for 10 us only, so it stopped with vcm_ref at
0.571 V against its 0.729 V tap (the 8 MOhm filter alone takes 48 us) and test_gain read
-1.15 dB there. In the CI run on the same circuits, 10 of 100 mismatch samples at ss_cold fell
into such states and bw18_mismatch read 0.90. The cause is in the bleed: its common node takes
0.2 nA from a source and gives it back through a sink mirrored from the same reference, so the
mismatch between the two flows out through the channel, and the channel's current saturates at
about the same 0.2 nA. A 300 MOhm resistor in place of the PGA's bleed let dynamic gmin stepping
converge at ss_cold.

Fix: a bleed with no bias current into its terminals (circuits/bleed.spice). Sixteen lvt pfet
units in series run from a to b with their well on b, the low-impedance side. A diode of two
units from b, sunk with 2 nA, holds their gate one Vsg below b at DC, so the channel's resistance
(about 540 MOhm at tt) does not move with the stage's offset. Above about 40 kHz the 60 fF
capacitors from a and b hold the gate near their mean. With a 4 nA sink (about 270 MOhm) the
frozen offset drifted faster and settle read 411 ns at ss_cold and 18 dB, against 306 ns at 2 nA. The only DC path at a is
now the channel, so the DC point with reset low is unique. The bleed adds 33 fF across each
feedback capacitor at tt, and the test gain read -0.24 to -0.43 dB. The PGA's always-on unit
(w 10.21) and each Cfs (w 14.97) were trimmed, which centres the test gain within 0.06 dB at tt,
sf_cold and ff_hot.

With this bleed every DC point still needed gmin stepping (20 to 35 s of CPU each), and source
stepping alone, which was five times faster, reached a wrong state at tt and sf_cold and for 10 of
30 samples at ss_hot. Two changes made direct iteration converge. The test board now biases
test_in through 1 MOhm at 0.45 vdd, as a tester does, because with Stest open the pin sat at
1.1 to 1.2 V on junction leakage alone and direct iteration from a guess failed at ff_hot. And the
reset-low benches start from benches/dcpoint.spice, a .nodeset per node written by
benches/dcpoint.py from the DC points at ss_cold, tt and ff_hot, picked by vdd. From it each DC
point converges in a few iterations (about 6 s of CPU per run, parsing included), with the same
node voltages to 1e-7 V as gmin stepping gives. A guess only moves the start, so a stale file
costs time, not correctness, unless it is so far off that the homotopies fail: `make dcpoint`
writes it again after a circuit change.

## The overload baseline with the new bleed (open)

With the bleed whose gate follows its output through a diode, the overload row read -665 mV at
ff_hot and -144 to -385 mV at the other corners, against -59 mV with the first bleed. The likely
cause, not yet confirmed by probing the gate, is that while the PGA output swings far above the
summing node the diode pulls the gate up with it, so the channel stays near its bias current in
that half-cycle, while on the other half-cycle the gate follows the capacitive mean and the
channel conducts strongly. The summing node would then lose charge on every cycle and keep it
until the next reset. Two variants were run. Wells on vdd instead of the output (eight wide short
units) settled in 877 ns at ff_hot and 509 ns at ss_cold at 18 dB, for a cause not looked into.
An nfet channel with its gate one Vgs above the output failed every homotopy of the DC point at
ss_cold, tt and ff_hot. The bleed with its wells on the output stays, since it holds every
locked row and a unique DC point, and the overload baseline stays open.

## Settling over mismatch at ss_cold (open)

`make settle-mismatch` (100 samples at ss_cold and 18 dB, 2026-12-20, this design) read 206 to
519 ns, with 17 samples over 400 ns; the nominal sample reads 306 ns. In the worst sample (52)
the output stands 20 mV off after release and still drifts about 1.6 mV a microsecond at 400 ns,
far faster than the bleeds' time constants of about a millisecond, so the 2 mV band around the
value at 2 us is entered late. Which node carries that drift was not looked into. The settle row
of the specification is judged at the nominal samples of every corner, where it holds.

## OTA2's NMOS side short of headroom at 1.62 V (open)

headroom_pga read 17.6 mV at ss_hot (xnpc, the sink of the P cascode bias) and 20.8 mV (xtail),
and 45.5 mV at sf_cold for the input pair. Every mirror off ibf runs at the overdrive of the 2/1
diode xib. With xib, xnpb and xnpc at 8/1 and xtail at 240 um, xnpc read 89 mV and xtail 50 mV
at ss_hot, but the input pair stayed at 45 mV at sf_cold. Raising the N cascode gate to give the
pair more Vds (xnnc at half its width, xtail at 320 um) put the pair at 115 mV there, but the
reference-side cascode xncr fell to -85 mV at ff_hot, because ncas rides on the pair's source
and so rises with vdd while the tail's gate does not. The first step then went through CI, where
noise18's DC point at sf_cold failed direct iteration and every homotopy and fell back to a
transient DC point, so noise18 read 4.4 mA. That DC point was already the weakest one, since on
the committed circuits it needs gmin stepping. An `op` in place of the noise analysis in the
failing deck converged directly, so the noise analysis reaches its DC point differently; that
was not looked into further. Both steps were taken back, and the row stays open at 17.6 mV.

Attempt 3 treated each short device on its own. The tail's Vgs sets ref, which is why the wider
tail of the first attempt squeezed xncr at ff_hot, so the tail kept its 120 um and went to
0.18 um, where the halo implant holds Vth up and Vdsat falls by 30 to 60 mV at the same Vgs. pcas
sat 0.21 V above vss at ss_hot because the P cascodes' Vsg carried 45 to 80 mV of body effect;
with xpcs, xpcr and the replica xppbc each in an n-well tied to its source, and xppc at 1.4/1,
xnpc read 80 mV. A slightly higher N cascode gate (xnnc at l=1.3) gave the pair its Vds at
sf_cold. The short tail took about 220 fF off ref, and the loop from ref through the tail and xnr
then oscillated at 1.06 GHz, which only thd6 showed, so 0.3 pF on ref puts that capacitance back.
headroom_pga read 60.7 mV at ss_cold and at least 65 mV at the other corners, and pm_pga, pm_tia,
the passband, noise18 and settle stayed within about a degree or a few percent of their figures,
with thd6 at ff_hot down from -57.3 to -53.7 dBc. With the guesses of the present
benches/dcpoint.spice, though, noise18's DC point at sf_cold failed every homotopy and fell back to
a transient one (1.05 mA), so the change was not taken in and the row stays open at 17.6 mV.


## The PGA bleed's gate after a power-up with reset low (open)

Probes of powerup at tt (20 us ramp) and ff_hot (1 us ramp) showed three causes. A 100 ns reset
cannot recharge the nodes it shorts: at release vcm_ref was 260 and 304 mV low, the 22 kOhm divider
tap itself 249 and 293 mV low and vocm 231 and 279 mV low, and the TIA's nbias fell from 0.83 to
0.31 V when the N gates (at 0.07 and 0.35 V) were switched onto it, so the TIA stayed on its rail.
With a 1 us reset, the PGA's bias filters at ss_hot (ibf 2 mV, pbias 1 mV and gate_p 4 mV off at
release) moved pga_out by 8 mV in the 2 us after release. Last, pga_out falls from its rail to
vcm_ref at the reset edge while the summing node barely moves, which leaves the PGA bleed's gate
0.1 to 0.34 V above its level. Its 2 nA sink then moves it by about 26 mV in 2 us, and the bleed's
60 fF couples that into the summing node: 16 mV at tt and 31 mV at ff_hot on the output.

Attempt: an 80 uA divider with a 0.5 kOhm bypass, bypasses with half-size dummies on both PGA
filters, a first reset of at least 2 us after a ramp with reset low, and a switch that puts the
PGA bleed's gate in reset onto vbg, a copy of the bleed's diode in the bias cell (400 units at
the same 1 nA a unit). Both powerup rows were met at every corner and ramp (gain within 0.01 dB,
baseline -0.67 to +0.92 mV), and power, startup, ac18, test1m, release and burst held. Without the
gate switch the baseline read +28 mV at ff_hot (1 us ramp) and +15 mV at tt (20 us ramp).

It failed settle: 505 ns at ss_cold and 530 ns at sf_cold against 400 ns, against 297 and 295 ns
with the gate switch held open. vbg sits -1.7 to +2.8 mV from the gate's own level over the
corners, and every reset, not only the first, leaves that error on the gate to drift back through
the 2 nA sink. burst moved the same way, to -9.65 mV at ss_cold. Mismatch alone puts several mV
between any copy and one bleed at 1 nA a unit, so a better copy will not do, and a 40 us first
reset without the switch still left 7 mV at ss_cold. The gate needs a reset path that acts only
after power-up, or a bleed whose gate recovers faster. The attempt was not taken in, and the
powerup rows stay open.

## The S2D latched at vdd after a power-up at ff and 1.62 V

At fast transistors and 1.62 V a 1 us supply ramp with reset held high, released 10 us after 90%
of vdd, left the chain without gain: the startecho bench (the chain with the extracted TIA) read
-55.1 dB at ff_1v62_27 and -3.2 dB at ff_1v62_0 against 320 kOhm, with the supply current
swinging 1.2 and 1.1 mA peak to peak over the last 3 us of reset. A copy of the deck that saved OTA3's nodes, and the same ramp on the bias
cell and the S2D alone (both at ff_1v62_0), showed where. While reset was high the outputs,
and through the reset switches the inputs, swung between 0.27 V and vdd at about 4 MHz, and
vpg, the level that the reset switches put on the P gates, followed them from 0 to 1.6 V: its
replica diode sinks only 10 uA, and each P gate couples 1 pF of input swing onto it. At release
the outputs froze at vdd with the P gates 0.24 V (chain) and 0.6 V (S2D alone) above their level
and the P tail in triode, so the CMFB, which acts on the P tail alone, had no path left to fp and
fn while the N pair held them below the second stage's threshold.

Attempt 1: 1.8 pF from vpg to vdd. The ramp then gave a clean reset and release at ff_1v62_0 on
the S2D alone, but the state came back in normal operation. Both outputs tied to vdd through
100 Ohm for 200 ns after the release stayed at vdd, with the inputs 0.25 V high through Cfs, the
P gates 0.23 V above vpg and xpc at 64 mV of Vds. A low state exists as well: pulled below
ground by 2 mA for 200 ns, the outputs stayed at 0.51 V with the N pair cut off. The CMFB could
not turn xpc fully off there, because xc1's tail falls into triode at 1.62 V and xc1 still
conducts near its threshold, so the 5 uA keep-alive sinks lost.

Attempt 2: that capacitor, plus pull-up legs from lbcm onto fp and fn (10, 20 and 30 uA a side,
xpc smaller by as much). Every ramp and both rail kicks recovered at ff_1v62_0. Without the
capacitor the reset still oscillated and released into the 0.51 V state, where the new legs,
still conducting a little, added to xpc's leftover current.

Fix: push-pull legs. xup and xun copy lbcm at half of xcd1 (10 uA, 20 uA when the output common
mode is high), and xdp and xdn, which replace the keep-alive sinks, copy the other CMFB branch
through xmd and xnd (10 uA, 20 uA when it is low). xpc went from 99.2 to 87 um so that the CMFB
still balances at equal branch currents. No capacitor on vpg is needed: with a path onto fp and
fn in both directions the reset state is unique. On the bias cell and the S2D alone every
crossing of tt, ss and ff with 1.62, 1.8 and 1.98 V and 0, 27 and 70 C gave a quiet reset (supply
swing under 2 uA) and an output common mode within 6 mV of vdd/2 after ramps of 0.1, 1, 3 and
10 us, and every one recovered from both kicks. On the chain with the extracted TIA startecho
reads -1.42 dB at ff_1v62_0 and -1.30 dB at ff_1v62_27, with 1.9 and 1.3 uA of swing. OTA3's
open-loop gain reads 60.3 dB at worst (ff_hot), pm_cmfb went from 58.8 to 58.2 degrees and pm_s2d
from 60.7 to 60.6 degrees, both at ff_hot, and every row of signoff/jasecho.toml that was met
still is. `make startecho-crossings` (commit 6ad14d5) met both rows in all 108 runs of the whole
chain: every crossing of tt, ss and ff with 1.62, 1.8 and 1.98 V and 0, 27 and 70 C, after ramps
of 0.1, 1, 3 and 10 us, with an echo gain error of -1.42 to +0.97 dB and at most 10.0 uA of swing.
