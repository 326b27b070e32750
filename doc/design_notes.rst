============
Design notes
============

Each note records one design failure: what failed, its cause, the fix, and
the figure with the run that gave it. Figures are from signoff sim at tt on
the schematic unless a note says otherwise. Trial tables stand only where a
later decision rests on them.

1. vref window at nanoampere currents
=====================================

Failure: with vref near 0.4 V and pair devices of W/L near 1, the baseline
sat at 0.21 V at fast_hot, the NMOS cascode went into triode and the 1 ke
point of the linearity bench fell 15 % below the line.
Cause: the sg13_lv NMOS has a low threshold at nanoamperes, lower still when
long (0.4 x 0.4 um: 0.141 V of VGS at 2.5 nA, 0.060 V at fast_hot).
Fix: Vx from a self-cascode chain under the vref replica, and an input device
with a short channel, so that VGS1 stays above Vx by the drain margin of the
input-side pair device. The baseline sits near 0.34 V at tt, 0.42 V at
slow_cold and 0.26 V at fast_hot (baseline bench).

2. Out-gate low-pass loaded the core
====================================

Failure: the planned 50 ns low-pass before the out-side pair gates (250 kohm
rhigh, 200 fF) cut the high-gain charge gain to 20.9 mV/ke (23.9 without).
Cause: the resistor loads the core output, whose open-loop resistance is near
1 Mohm, so the loop gain collapses during the rise.
Fix: the filter was removed; linearity holds without it (1.1 % high gain,
0.25 % low gain, linearity bench).

3. Learning pair rang with the Krummenacher loop
================================================

Failure: a learning pair of ten units on the hold node for 2.5 us after
pre-charge made out ring by 0.3 V; the baseline 5 us after a wake was 14 mV
off.
Cause: its integrator time constant (0.3 us) sat next to the 160 ns return.
Fix: removed; the later acquisition window (note 14) damps its boost with a
zero.

4. Charge moved onto the held node
==================================

Failure: closing the hold switch moved the hold node by 15 mV, and the pairs
leaked from sense while gated (50 pA each at tt, 0.7 nA at fast_hot).
Cause: sense floated to a rail while held; out and the tails rest at 0 V.
Fix: tails and M6 switched off while held, a keeper ties sense to an M4
replica while held, and M4 stays on the input while gated. An upper clamp
that fired before vbk recovered (+16 mV on the node) was removed.

5. Reset charge at the end of pre-charge
========================================

Failure: releasing a 0.3 x 2 um reset put about 2.5 fC on the input and
pushed out up by 0.4 V; the hold node learned the wrong current meanwhile.
The 1 x 0.5 um tail switches did the same to the tails (0.6 V).
Cause: channel charge of large switches that toggle at wake.
Fix: every switch that toggles at wake is of minimum size; the reset is
0.3 x 0.13 um with a half-size dummy on hold_n. Out no longer moves at
release.

6. Bias mirror ratios
=====================

Failure: the 0.5 uA legs carried 0.8 uA, and the 25 and 50 nA legs 60 % of
their share; the rise time was 6.4 ns instead of 4.2 ns.
Cause: the lv NMOS current rises about 1 % per 10 mV of Vds, current per
width depends on finger width, and vcn and vcp had no capacitance of their
own, so the cascode gate followed the core's drain.
Fix: cascoded legs from a stacked diode with 1 um fingers (2 um in the long
tail and M6 replicas), and 0.2 pF of cap_cmim on vcn and vcp. A first
generator with buffered filters on every line needed 12.8 pF (8500 um2) and
was replaced by self-held replica lines.

7. Open-loop gain of the core
=============================

Failure: the high-gain charge gain is about 12 % below Q/Cf.
Cause: the core's open-loop gain (near 270) and the ballistic deficit of the
200 ns return.
Fix: a 2 um NMOS cascode (+1.8 % of peak) and 3.5 nA tail units. A longer
input device (14 x 0.3 um) raised the gain but added input capacitance, and
the peak fell. Note 37 takes this further.

8. Repeated time points in wrdata
=================================

Failure: the wrdata reader rejected runs with femtosecond steps at the
enable edge.
Cause: wrdata prints ten significant digits, so a time repeats.
Fix: the reader refuses only a time that falls.

9. Reference starved at slow_cold
=================================

Failure: 0.07 mV/ke of charge gain at slow_cold.
Cause: a single 1 x 0.13 um NMOS switch in the reference passed 275 nA of
the 1 uA bench current at 1.08 V; every line ran at a quarter.
Fix: a transmission gate (NMOS 2 um, PMOS 4 um) as the reference switch.

10. Bias lines shared charge at first power-up
==============================================

Failure: the lines settled 10 us late at the first enable (vrr fell from
0.46 to 0.05 V).
Cause: uncharged line capacitors were joined to their generators only at the
end of pre-charge.
Fix: the line switches follow en, so lines charge with their generators.

11. Operating points that had not settled
=========================================

Failure: the stability bench took its AC analysis with out at 0.14 V, and
the noise bench gave 117 e instead of 109 e.
Cause: ngspice's fallback transient operating point (10 us) is shorter than
the hold loop's start-up.
Fix: a 200 us transient operating point with 50 ns steps in the stability and
noise benches; the baseline bench reads settled levels 74 us after enable.

12. Learning the leakage state at wake
======================================

Failure: three circuits that learned 10 nA within the wake time failed. A
transconductor with a PMOS mirror settled 12 to 24 mV off the null. Three
extra units with a dumped vref side learned against unsettled lines at a
first enable (start-up 23 to 44 us). A detector-gated unit met tt but gave
250 mV (fast_hot) and 588 mV (slow_cold) on the range change and lifted node.
Cause: learning during the first enable runs against rising bias lines, and
out winds up at a rail without an anti-windup path.
Fix: removed; the acquisition window of note 14 with its feedback clamp.

13. Operating point of the core testbench at slow_cold
======================================================

Failure: with the extracted core, the core stability transient stopped with
a time step too small (low gain, 0 nA, slow_cold).
Cause: finger devices with drawn junctions and wiring changed the start-up.
Fix: 20 ns transient steps; 79.1, 73.1 and 84.4 deg at tt, slow_cold and
fast_hot (extracted core).

14. Learning the leakage state in an acquisition window
=======================================================

Failure, in four trials on a five-amplifier development bench (schematic):
boost fingers of 1.5 um moved the null by 25 mV; cutting the boost off
dumped 0.5 fC on sense (7 mV at 5 us); the boost alone rang at 0.8 MHz; and
without a clamp a first enable drove the input to within 0.1 V of vdd.
Cause: current per width depends on finger width; large nodes switched at
the end of the window; the integral time constant (0.18 us) fell below the
return's (0.24 us); no anti-windup.
Fix: a boost of ten unit fingers that runs whenever enabled, steered by a
minimum transmission gate with dummies between the hold node and a parking
replica; 0.18 Mohm rhigh in series with C_hold (a zero near 0.1 us); diodes
between out and in during the window. A clamp pull-up that met hold_at_vdd
at tt (3.6 mV) held out at vdd after a first enable at slow_cold and was
removed. Solver stops at the end of pre-charge went away with 100 fF on
each pin driver and 2 fF on each control line and logic node.

15. Bias lines at the first enable
==================================

Failure: 2.5 us after a first enable vbk6, vref and vbk were 99.6, 20.7 and
1.4 mV off at tt (237, 189 and 19 mV at slow_cold).
Cause: each line slews at its own leg current into its diode gates.
Fix for vref: a pre-charge chain eight times wider at eight times the current
on vb (within 0.04 mV at every corner). Three replica-follower loops for
vbk6 and vbk (1.9 mV at tt but 104 to 191 mV at slow_cold) were dropped: a
replica of a few nanoamperes cannot drive 0.7 pF fast enough. Note 26 fixes
them.

16. Gated current through the mirror legs
=========================================

Failure: 45.7 nA gated at fast_hot (supply bench).
Cause: 5.1 nA from vcp, pulled to vdd while gated, through the vcp leg, and
4.3 nA through the pg leg; long lv NMOS conduct at zero gate voltage.
Fix: a minimum transmission gate in the vcp leg (-4.5 nA). The same gate in
the pg leg lengthened pre-charge from 0.52 to 0.70 us and was left out.

17. Contact bar of the narrow long PMOS in the Krummenacher cell
================================================================

Failure: Metal1 spacing (M1.b) at M4 and its replicas (0.15 x 10 um).
Cause: the kit generator draws the gate contact bar across the whole gate,
0.145 um from the strip ends.
Fix: the script erases the bar's ends and takes the gate up through a via in
the middle. DRC clean.

18. Nets shared by device rows of the Krummenacher cell
=======================================================

Failure: the first extraction matched no net for s6b, kb, c1 and c2.
Cause: a hand-written list of nets joined between channels.
Fix: the list is derived from the rows themselves.

19. Krummenacher margin in the acquisition state, extracted
===========================================================

Failure: 42.2 deg at slow_cold (high gain, 10 nA, acquisition), and no
margin at fast_hot, where the return ratio read -180 deg at low frequency.
Cause: 64 fF of boost wiring on sense and 67 fF on hb; in acquisition the
clamp (Mcu, Mcd) joins sense to the input, so the break at sense is
bilateral at DC.
Fix: the cell was redrawn (note 23); the margins of note 32 followed.

20. Charge gain with the extracted Krummenacher cell
====================================================

Failure: 15.6 mV/ke high gain and 7.08 mV/ke low gain with krum_fb extracted
(function bench, tt).
Cause: the input tracks ran beside sense (1.5 fF, in parallel with Cf) and
vref (4.3 fF).
Fix: the input column between the vss and vdd columns, its tracks at the
lowest level under vss: 20.0 and 7.99 mV/ke. Notes 23, 34 and 37 continue.

21. Solver stops at the enable and at the end of pre-charge
===========================================================

Failure: the wake cases and the 2 ms gate-off stopped with a time step too
small at the enable (slow_cold, fast_hot).
Cause: the default chgtol (1e-14 C) is a hundred times the charge on a
femtofarad logic node, so step control cannot see those nodes.
Fix: chgtol=1e-16 and itl4=200 in the preamplifier configuration; the wake
cases were split into four benches.

22. Lifted hold node at slow_cold
=================================

Failure: 548.7 mV of baseline error 5 us after a wake from a hold node lifted
by 0.14 V (wake_hold, slow_cold).
Cause: during pre-charge the clamp's gate node nc falls at 0.35 V/us, so the
clamp is still off at its end; the boost then slews the node at its tail
current into C_hold, about 50 mV/us.
Fix: replica M4r and its sinks seven M4 widths wide (lifted and vdd cases:
2.32 and 8.40 mV at slow_cold, 0.24 and 4.15 mV at fast_hot). The errors are
not monotonic in the width, so the table of widths tried stays:

+------------------------------------+-----------------+-----------------+
| replica and sinks                  | slow_cold       | fast_hot        |
+====================================+=================+=================+
| unit width (before)                | 548.7, 576.8    | 0.5, 243        |
+------------------------------------+-----------------+-----------------+
| five times, one finger             | 4.25, 32.8      | 0.16, 2.94      |
+------------------------------------+-----------------+-----------------+
| seven times, one finger            | 2.32, 8.40      | 0.24, 4.15      |
+------------------------------------+-----------------+-----------------+
| seven times, seven 0.15 um fingers | 31.3, 19.1      | 0.42, 3.78      |
+------------------------------------+-----------------+-----------------+
| ten times, one finger              | 12.2, 0.58      | not run         |
+------------------------------------+-----------------+-----------------+

Later merges moved these cases again (note 28); they stay open.

23. Krummenacher cell redrawn for the whole amplifier
=====================================================

Failure: 20.6 mV/ke with the first short-row drawing, and 12.6 mV of wake
baseline error at tt (both cells extracted).
Cause: removing parts of the extracted capacitance showed that the loss came
from couplings between the input side and nets that follow out (23.2 mV/ke
without them), not from the load on sense; and the acq/acq_n couplings onto
the hold node (1 fF of difference moves it 2.3 mV).
Fix: ten short rows, the boost pair ABBA between dummies, nets shared by rows
on Metal4 columns, the input column next to its own pins with 1.75 um
clearance, and control tracks 1.75 um from the quiet nets. Input wiring
19.6 to 10.0 fF, 21.3 mV/ke; hold node 1.34 fF from acq and 0.79 fF from
acq_n.

24. Operating point of the Krummenacher stability testbench
===========================================================

Failure: Newton failed in every analysis, and a corner took 30 minutes of
transient operating points.
Cause: two amplifiers and node sets on five loop nodes only.
Fix: one amplifier swept case by case, node sets on 93 settled nodes; a
corner took 3 minutes. Note 32 replaced the copied node sets.

25. First enable at slow_cold with the extracted Krummenacher cell
==================================================================

Failure: 0.0005 mV/ke high gain at slow_cold: after the first enable out
rose to vdd and stayed there (22.2 mV/ke with the krum_fb wiring removed).
Cause: the wiring of nc (note 34) kept the clamp off; out at vdd is a second
operating point of the active state.
Fix: note 34.

26. Follower-driven bias lines at the first enable
==================================================

Failure: vbk6 260 mV and vbk 61 mV off 2.5 us after a first enable at
slow_cold (bias_start).
Cause: a straight slew (34 and 56 mV/us) of each diode gate and its line
load (0.6 and 1.0 pF) at the 35 nA leg current.
Fix: each diode gate is driven by a follower (Mkf, M6f) at about 0.4 uA, with
its drain node as the dominant pole and a kit resistor to the line. On the
way: C6c is returned to vdd so d6 starts high, the M6 follower's body is tied
to its source, follower drains and bias sources are cut while gated, and
the follower mirrors are 5 x 0.5 um (10 x 2 um leaked 3.5 nA). All six line
rows met at the three corners (0.002 to 0.687 mV against 0.4 and 1 mV).

27. Gated current of the bias cell
==================================

Failure: 6.6 nA gated in bias_gate at fast_hot, 3.1 nA of it from the bias
DAC through the open reference gate.
Cause: single minimum devices in the reference gate and the qs switch.
Fix: stacked pairs of twice the width (DAC share 1.4 nA); 39.0 nA gated at
fast_hot, 12.9 uW enabled at tt (supply bench).

28. Clamp replica finger width and the warm wake at 0 nA
========================================================

Failure: 234.7 mV for the warm wake at 0 nA at fast_hot (wake_warm).
Cause: a single 1.05 um replica finger has a lower threshold than the
0.15 um M4, so the clamp level lies above 0.8 IK/2 and overwrites a state
learned at 0 nA.
Fix: seven 0.15 um fingers (4.99, 1.49 and 3.87 mV at 0, 1 and 10 nA,
fast_hot), drawn in note 34.

29. Matching of the Krummenacher pair and the vref chain
========================================================

Failure: 19.9 mV of baseline sigma over 30 samples.
Cause: one device group at a time with mismatch (10 samples): the
0.3 x 0.2 um pair 22.8 mV, the vref chain 5.0 mV, other mirror legs 3.5 mV,
M6 against its tail 2.8 mV, the rest 0.9 mV.
Fix: 0.3 x 1 um pair devices and a 3 um vref chain (11.4 mV over 30 samples;
the stretch row stays open). A 2 um pair and chain put the baseline at
0.233 V at fast_hot, where high-gain linearity reached 4.85 %.

30. Testbench step caps and numerical resolution
================================================

Failure: the 30 baseline samples took a third of the sign-off's simulation
time.
Cause: a 10 ns step cap over 80 us on benches that read settled levels.
Fix: 100 ns caps on the baseline and mismatch_shift benches (same baselines
to 0.2 uV; 50 ns and 100 ns give the same slow_cold figures). The linearity
bench keeps its 2 ns cap: its 1000 e point moves by about 0.1 mV with the
step (high gain 0.94 % at 4 ns, 1.10 % at 2 ns, 1.19 % at 1 ns).

31. Gated supply current
========================

Failure: 49.0 nA gated in low gain at fast_hot and 40 C.
Cause: with the input at -86 mV while gated, the 1 x 1 um T-switch devices
leak 3.6 nA each through their gate oxide (lg driver share 12.1 nA).
Fix: lg is held low while gated (38.4 nA). The next share, the boost dummy
diode path (9.6 nA), cannot be cut while gated without leaving hb off its
level at acquisition (DR-16); it stays.

32. Settled operating points for the Krummenacher stability testbench
=====================================================================

Failure: Newton, gmin and source stepping failed at tt once the circuit had
moved from the copied node sets.
Cause: node sets from a transient of an earlier circuit.
Fix: each case runs a 100 us transient from rest (200 us since note 39) and
sets 114 named nodes from its end (alterparam and reset); the post step
refuses a case whose operating point is more than 2 mV off the transient on
out or the hold node. The break at sense is not one-way (Mba drains into
sense, and until note 39 the clamp joined sense to the input in
acquisition), but the ratio (Tv + 1)/(Ti + 1) stays above -1 and the loop
gain and voltage ratio agree within 2.5 deg at the crossing.

33. Settling of the vref chain
==============================

Failure: vref 13.6 mV off 2.5 us after a first enable at slow_cold.
Cause: the 3 um chain's time constant (1.3 us) grows with the square of its
length; a pre-charge replica at the same density has the same one.
Fix tried and taken back: a chain twice as wide and half as long met the
vref rows (0.058 mV) but lifted vref by 20 mV and gave 6.82 mV of wake error
at fast_hot (locked row). The vref rows stay open.

34. krum_fb redrawn for the whole circuit
=========================================

Failure: with the first whole-circuit drawing of krum_fb extracted, the high
gain output held at vdd after a first enable at slow_cold, and the warm wakes
reached 5.9 mV at tt.
Cause: 31.5 fF of wiring on nc kept the clamp Mpd off while vbk was still
down; the wake cause was not found then (note 36).
Fix: the clamp replica as seven 0.15 x 10 um devices around M4, out-side pins
leaving the pair row downwards under a vss track, cu and cd joined on Metal1;
input wiring 11.9 to 7.3 fF, sense 27.8 to 18.1 fF, nc 31.5 to 12.8 fF.

35. First acquisition freeze (DR-19), not taken in
==================================================

Failure: a freeze cell (comparator window at about +46 and -60 mV around
vref, armed after 0.7 us inside the window) met the hits before the end of
acquisition at tt (15.5 to 1.74 mV, 34.7 to 4.27 mV), but every slow_cold run
stopped with a time step too small at the end of its extension, and the
wake_hold rows at tt lost margin (hold at vdd amplitude 4.82 to 6.86 %).
Cause: the timer node's slow ramp meets the pull-down that snaps it low.
Fix: not taken in; a Schmitt stage or a stepped timer is the next step. The
hit rows stay open.

36. Floating tails of the off low-gain units (DR-20, DR-24)
==========================================================

Failure: with krum_fb extracted, warm wakes of 5.53, 5.52 and 2.69 mV at 0, 1
and 10 nA at tt (signoff sim), and at fast_hot a return 8 ns shorter and a
baseline 4 mV lower than with the off units' tail sources turned off.
Cause: in high gain the tails t2 and t3 of the two off low-gain pairs float,
and hold_n ran 0.58 and 0.53 fF beside them. Its 1.2 V step at each wake
turns those pairs on for a moment, and they draw charge from hs, the hold
node. At fast_hot the 1 x 0.5 um tail switches pass 1.6 nA at zero VGS
(ff, 40 C, 0.6 V across), so the off pairs carry current.
Tried (signoff sim, both cells extracted unless said), each missed:

- NMOS followers holding each off tail near vdd - VT: the warm 10 nA wake
  read 26.4 mV at tt; with the off pairs' out-side gates moved to a net
  tied to vss in high gain, high-gain linearity read 111.6 % at slow_cold.
- Off tails tied to t1 in high gain: the acquisition case of the
  Krummenacher stability testbench fell to 38.3 deg at slow_cold.
- Off tails tied to hs: 319 nA gated at fast_hot, because the vref-side
  devices pass the keeper current into the input.
- Off tails tied to hs through two minimum devices in series, on an
  enabled pixel only: linearity_high_gain 19.5 % at slow_cold,
  wake_baseline 7.67 mV at fast_hot, startup 56.7 us at slow_cold.

Fix: one pair for both ranges. Units 2 and 3 keep only their tail sources
and M6 legs; in low gain their tail switches join t1 and their M6 legs hs,
so the single pair carries 3 IK there and no pair is ever off with a
floating tail; the low-gain rows of the baseline and linearity testbenches
hold the pair at 3 IK (DR-6). The first whole sign-off of this cell missed
the first enable at slow_cold (note 40) and wake_baseline at fast_hot (note
41). DR-24, noise testbench at fast_hot, both cells extracted (signoff sim
noise): tau_f 183.7 ns and baseline 276.1 mV, against 151.9 ns and 257.9 mV
for the three-pair cell of note 34 extracted, whose off pairs conducted, and
232.8 ns and 247.9 mV for the series tie above. The return now runs on the
pair's own tail only.

37. Charge-gain margin
======================

Failure: 22.66 mV/ke in high gain at tt with both cells extracted (function
testbench, drawn cell of note 34), against at least 22.7 mV/ke and an aim of
23.2.
Cause: the deficit follows the input node's capacitance more than the load
on out: +5 fF on the input cost 0.57 %, +5 fF on out 0.26 %, and the 2.3 fF
of csa_core's input wiring 0.74 %. The NMOS side sets the core's output
resistance (open-loop gain 308 with the PMOS cascode and 320 with an ideal
load, ngspice AC of the schematic core), so a cascoded PMOS load would not
help; a 32 x 4 um NMOS cascode gave 22.74 mV/ke.
Attempts on the input device (W x L, signoff sim, tt, both cells extracted,
krum_fb with the followers of note 36):

==========  ==========  ==========================================
device      mV/ke, tt   outcome
==========  ==========  ==========================================
10 x 0.2    22.85       as drawn; VGS 0.348 V
6 x 0.2     23.29       VGS 0.377 V: the input sits 41 mV above out,
                        the acquisition clamp conducts, range change
                        to high gain 9.08 mV at tt
6 x 0.3     23.48       VGS 0.340 V: the whole-circuit stability
                        testbench at slow_cold reads -179 deg at
                        100 Hz (locked row not measured)
6 x 0.25    23.39       VGS 0.353 V; stability 67.5 / 63.5 deg at
                        slow_cold, core testbench 89.0 deg
8 x 0.2     23.06       not run further
==========  ==========  ==========================================

With the clamp on out's own pin and the three-pair cell, the 6 x 0.25 um
device left the operating point of the Krummenacher stability testbench at
slow_cold with out at vdd (note 39).
Fix: the 6 x 0.25 um device (both halves redrawn) with the single-pair cell
of note 36: 23.22 mV/ke at tt with both cells extracted (signoff sim
function, tt). The core stability testbench with this device needs a
20 ns step in its transient operating point at slow_cold (10 ns stopped at
0 nA in high gain).

38. Testbench run time
======================

Failure: the clean-clone CI run took 35 min 9 s on 8 cores, against 30
minutes; acq_edge alone took 500 to 617 s a corner.
Cause: the wake testbenches and bias_start and full_scale run 50 to 150 us
with ngspice's default step cap of one print step (5 ns), although they read
settled levels and the peaks of single hits.
Tried: a 100 ns cap on each, with a pulse-free source whose breakpoints bound
every averaging window. On the circuit of note 36 every figure at tt stayed
within 0.15 mV or 0.2 points except rows already missed (first_enable_hg
734.5 to 730.6 mV, lifted_hold_amplitude 7.77 to 9.18 %, acq_end_hit_4 66.7
to 67.7 mV), and acq_edge fell from 1085 to 147 s (runs side by side, so the
ratio is indicative).
Fix: the cap and the breakpoint source on acq_edge, and on the new wake_leak
testbench. In the make signoff run of this revision acq_edge took 69 to 135 s
a corner, and its rows moved by at most 0.36 mV against the figures recorded
for the run without the cap (acq_end_hit_4 35.1 to 35.5 mV at tt, every other
acq_edge figure within about 0.15 mV). The other testbenches keep the default
cap.
With both cells extracted (the single-pair cell of note 36), make signoff
took 37 min 41 s on 8 cores, 270 min of processor time, of which linearity
took about 3590 s over its 13 runs, baseline 3320 s over its 33 runs and
mismatch_wake 1660 s.
Fix: the cap and the breakpoint source also on wake, wake_first, wake_hold,
wake_range, wake_warm, mismatch_wake, full_scale and bias_start, and the
baseline testbench read at 56 to 60 us in place of 76 to 80 us. Checks
against runs without the change: wake_baseline 0.371, 0.266 and 0.707 mV at
fast_hot, tt and slow_cold before (signoff sim), 0.707 mV at worst after
(make signoff); full_scale_low_gain at slow_cold 5.169 mV before and
5.171 mV after; baseline at slow_cold 1.809 and 1.144 mV of shift and
422.205 mV of level read at 76 to 80 us, 1.826, 1.147 and 422.204 mV read
at 56 to 60 us (circuits that differ only in the pre-charge and
acquisition timers, which a settled baseline does not see).
make signoff then took 27 min 13 s (190 min of processor time), and the
clean-clone CI run 33 min 22 s: the linearity mismatch samples were queued
after every other run, and the last two ran alone for about 200 s. The
linearity mismatch rows now stand first among the own rows, and the supply
testbench has the same cap (power and gated current within 0.002 nA and
0.0001 uW of the run without it at tt and fast_hot, signoff sim). The
clean-clone CI run of this revision (commit 0e2a748, empty HOME, 8 cores)
then took 27 min 37 s.
Not taken: a 10 ns cap on the linearity testbench (high-gain error at tt
0.88 to 0.58 %), and breakpoints every 1 ns for 150 ns after each hit with a
4 or 10 ns cap (0.92 and 0.86 % in high and low gain, against 0.88 and
0.58 %, the same with either cap; ngspice runs of the testbench's deck).
The linearity figures thus carry about 0.3 points of numerical spread.

39. Break of the Krummenacher stability testbench in acquisition
================================================================

Failure: with the 6 x 0.25 um input device of note 37, and with the
single-pair cell of note 36 at fast_hot, the acquisition cases of the
Krummenacher stability testbench gave no margin: the loop gain read -143 to
-180 deg at 100 Hz, with (Tv + 1)/(Ti + 1) between -1.02 and -1.41, where
the landed circuit read -0.70 to -0.83.
Cause: (Tv + 1)/(Ti + 1) is the ratio of the impedances on the two sides of
the break. In acquisition the clamp diodes join sense to the input, so a
local loop, sense to the boost, the hold node, M4, the input and back
through the clamp, makes the sense side a negative conductance; once the
ratio passes -1 the return ratio changes sign and a phase margin read from
it means nothing. The loop itself was stable: transients of the same decks
(fast_hot, 10 nA, acquisition held, 1000 e) peaked at 20.7 mV in high gain
and 8.56 mV in low gain and returned without ringing, below 0.1 mV within
3 us.
Tried: the boost's vref-side drain on a pin of its own, so that sense
carries gates only. The boost's drain-induced barrier lowering then closes a
loop outside the break (out, Mba, the boost tail, hb, the hold node, M4, the
input, the core) with a DC gain near 1, and the return ratio read -34 at DC
in acquisition at tt. A cascode on that drain has no room: out sits at
0.34 V and the boost tail at 0.21 V.
Fix: the acquisition clamp (Mcu, Mcds) on its own pin, out, joined to out at
the top level, so that sense carries only the unit and boost pairs and the
clamp loop stays closed on the out side. With the single-pair cell as a
schematic the ratio in acquisition fell to -0.01 to -0.19 and the margins
read 55.5 deg at least at tt and 67.2 deg at fast_hot (ngspice runs of the
testbench's deck). The circuit is unchanged. With the drawn cell of note
34 and the 10 x 0.2 um input device the lowest margins moved from 51.8,
49.9 and 55.4 deg to 49.4, 47.5 and 58.4 deg at tt, slow_cold and fast_hot
(signoff run of krum_fb, the acquisition case at 10 nA in high gain lowest
at tt and slow_cold), and at slow_cold the operating point of the
high-gain active case at 0 nA then landed with out at vdd, the input at
0.24 V and the tail above vref (M4 and Ma1 both off), against 0.42 V for
out at the end of its 100 us settling transient; a 200 us transient cured
it. The whole-circuit stability testbench, whose cases are all in the
active state, gave the same margins as before (71.8 and 67.9 deg at
fast_hot, signoff sim).

40. First enable at slow_cold with the single-pair cell
=======================================================

Failure: with the single-pair cell of note 36 and both cells extracted, the
first enable at slow_cold left out at vdd in high gain (function testbench,
0.09 mV/ke).
Cause: the pre-charge timer ran on the reference mirror, so pre-charge
ended at 5.9 us while vbk was still 0.01 V (it comes up at 6.5 us) and the
clamp had done nothing. In the window the boost lowered the hold node only
from 0.86 to 0.75 V; out at vdd pulls t1 up behind sense to 0.69 V, hs
cannot fall below t1, and the hold node stayed at 0.66 V with M4 off.
Tried (signoff sim): a timer current from ten tail units on vbk dipped the
held vbk line at each wake (wake_baseline 9.09 mV at fast_hot); a falling
ramp on a capacitor to vss gave no pre-charge when en is high at power-up
(startup 55 to 58 us at slow_cold); a falling ramp on a capacitor to vdd
stopped both stability testbenches at slow_cold with a time step too small.
Fix: one tail unit on vbk, mirrored 1:1 by two short PMOS devices onto a
1.5 x 1.5 um capacitor, so pre-charge lasts until vbk is up. With a
1.8 x 1.8 um capacitor the Krummenacher stability testbench stopped at
slow_cold (time step too small at the end of pre-charge in its settling
transient), and with the 1.5 x 1.5 um capacitor it stopped the same way at
tt; a 1 Tohm shunt on every node, as the other two stability testbenches
have, cleared it (47.7, 46.1 and 47.6 deg at tt, slow_cold and fast_hot,
signoff sim). Pre-charge lasts 0.56, 0.83 and 0.96 us at fast_hot, tt and
slow_cold after a warm wake (ngspice runs of the wake deck at fast_hot and tt,
bias_start testbench at slow_cold).

41. Wake baseline at fast_hot with both cells extracted
=======================================================

Failure: with the single-pair cell and the timer of note 40, wake_baseline
read 5.11 mV at fast_hot (limit 5; 2.24 mV at tt), both cells extracted.
Cause (ngspice runs of the wake deck with the hold node saved): at the end
of acquisition the hold node sat 1.0 mV below its settled level, and the
release pulled it down 0.63 mV more; the unit pair alone brings it back
with a time constant near 4 us, and 1 mV on the hold node is about 5 mV on
out. Two sources: the 0.3 x 0.5 um clamp diodes between in and out pass
current at the 20 to 25 mV that separate them in the window at fast_hot,
and the boost learns that current into M4 (with the clamp switches held
off the hold node ended 0.04 mV low); and the drawn acq line couples
1.36 fF to the hold node against 0.87 fF for acq_n, so the release leaves
the node 0.48 mV low at tt.
Fix: clamp diodes of 0.3 x 0.13 um, whose higher threshold keeps them off
at those 20 to 25 mV while they still conduct at large differences; an NMOS
dummy of 0.6 um on the hold node (release step -0.11 mV at tt against
-0.48 mV); the acquisition timer held reset through pre-charge, so that a
longer pre-charge no longer shortens the window. wake_baseline 0.49, 0.20
and 0.67 mV at fast_hot, tt and slow_cold (signoff sim wake, both cells
extracted). Earlier on the way: the PMOS switches beside hs of 0.15 x 1 um
(8.4 pA off at ff, 40 C, against 53 pA at 0.15 x 0.13 um).
Tried: a six-finger boost pair, whose higher VGS gives its vref-side
device more drain margin (4.45, 5.97 and 5.69 mV at fast_hot, tt and
slow_cold), was not taken.

42. Acquisition window after the longer pre-charge
==================================================

Failure: with the pre-charge of note 40 (0.56 to 0.96 us after a warm wake)
the window, which ends at a fixed time after enable (2.27, 2.50 and 2.71 us
at fast_hot, tt and slow_cold), is shorter, and own rows met with the
three-pair cell as its schematic were missed with both cells extracted:
range_to_high_gain_baseline 7.06 mV at tt, lifted_hold_amplitude 14.6 % at
slow_cold, gate_off_2ms_10na_baseline 7.44 mV at fast_hot, warm_vbk_error
0.609 mV at tt, read 2.5 us after the wake where the window ends at tt, and
full_scale_low_gain 5.17 mV at slow_cold (make signoff).
Tried, both cells extracted:

- the acquisition timer held reset through pre-charge, so that the window
  runs its full length after it (make signoff): lifted hold 3.14 %, gate-off
  10 nA 1.90 mV and warm vbk 0.04 mV met, but range_to_high_gain read
  7.42 mV at slow_cold, the window ended 4.72 us after the first enable at
  slow_cold (3.8 at most), and the 4000 e hit 2.7 us after the wake fell
  inside the window at fast_hot (21.3 mV);
- a 2.2 fF timer capacitor, for a shorter pre-charge (signoff sim):
  range_to_high_gain 0.64 mV at slow_cold, but wake_baseline 11.2 mV at
  fast_hot and first_vbk_error 0.634 mV at slow_cold;
- a 20 % larger acquisition capacitor, the window ending 2.73, 2.98 and
  3.22 us after a wake, with the acq_edge hits moved with it (make
  signoff): lifted hold 2.57 %, range_to_high_gain 4.04, 0.77 and 6.01 mV
  at fast_hot, tt and slow_cold, gate-off 10 nA 6.90 mV at tt, and the core
  stability testbench stopped at slow_cold (transient operating point, time
  step too small).

full_scale_low_gain read 5.17 mV at slow_cold in each of them.
Left open: the 110 fF acquisition timer stays, and the rows stand in
signoff/pending with their figures.
