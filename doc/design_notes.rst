============
Design notes
============

Each note records a design failure met while building the circuit, with its
cause and the fix. Figures are from the schematic at tt unless a note says
otherwise.

1. vref window at nanoampere currents
=====================================

The plan put vref near 0.4 V with long-channel pair devices of W/L near 1.
In this kit the sg13_lv NMOS has a low threshold at nanoampere currents, and
long devices have a lower one still. A 0.4 x 0.4 um device needs only 0.141 V
of VGS at 2.5 nA (0.291 V at slow_cold, 0.060 V at fast_hot). With
vref = VGS + Vx the baseline then sat at 0.21 V at fast_hot, where the NMOS
cascode is in triode, and the 1 ke point of the linearity bench fell 15 %
below the line.

The pair devices are now 0.3 x 0.2 um (0.204, 0.362 and 0.113 V of VGS), and
Vx comes from a self-cascode of twelve pair-size devices under the vref
replica (0.163, 0.150 and 0.152 V), so the baseline sits near 0.36 V at tt,
0.45 V at slow_cold and 0.25 V at fast_hot (wake testbench). The input device
keeps a short channel so that its VGS (0.35 V at tt) stays above Vx by the
drain margin of the input-side pair device. The cost is matching, so the
baseline sigma stretch row is missed.

2. Out-gate low-pass loaded the core
====================================

The plan's 50 ns low-pass before the out-side pair gates was built as a
250 kohm rhigh resistor and 200 fF of cap_cmim. The resistor loads the
high-impedance core output, whose open-loop resistance is near 1 Mohm, so the
loop gain collapses during the rise. The peak came 70 ns after the hit and the
charge gain fell to 20.9 mV/ke in high gain, against 23.9 mV/ke without the
filter.

The filter was removed. Without it the pair sees out directly, and the
linearity bench gives 1.1 % in high gain and 0.25 % in low gain at tt, so the
deficit is nearly the same at every charge, which is what the filter was
meant to ensure.

3. Learning pair rang with the Krummenacher loop
================================================

A learning pair ten times the unit size, driving only the hold node for
2.5 us after pre-charge, was tried to learn the leakage within the wake time.
Its integrator time constant (about 0.3 us) sat too close to the
Krummenacher return (160 ns), so the output rang by 0.3 V during learning and
the baseline 5 us after a normal wake was 14 mV off. At four units the
ringing was smaller but the first enable was no faster. The pair was removed,
and first enable within 5 us stays open.

4. Charge moved onto the held node
==================================

The first hold switch isolated the hold node while the sense node (pair
drains and M6) floated to a rail. Closing the switch shared that charge and
moved the hold node by 15 mV. The pair devices also leaked from the sense
node while gated (about 50 pA each at tt, near 0.7 nA at fast_hot), because
out and the tail sources rest at 0 V.

Three changes fixed it. The tails and M6 units are switched off while held.
A keeper ties the sense node to an M4 replica at 10 nA while held, so closing
the hold switch shares almost no charge. M4 stays connected to the input
while gated, because switching its drain moved its channel charge onto the
gate. The upper clamp, which lifted the node towards the M4 replica at
IK/2 + 10 nA, fired at pre-charge before vbk had recovered and raised the
node by 16 mV, so it was removed.

5. Reset charge at the end of pre-charge
========================================

The first reset switch (0.3 x 2 um) released about 2.5 fC of channel charge
onto the input when pre-charge ended, which pushed out up by about 0.4 V. The
Krummenacher pair then discharged it for a microsecond, and the hold node
learned the wrong current meanwhile. The reset is now 0.3 x 0.13 um with a
half-size dummy on the input side driven by hold_n, and the output no longer
moves at release.

The same effect from the 1 x 0.5 um tail switches lifted the tail node to
0.6 V at release, so the pair stayed off for 0.5 us while M4 drove out to its
low rail. Every switch that toggles at wake is now of minimum size.

6. Bias mirror ratios
=====================

The first bias generator used plain mirrors with 5 um reference fingers. The
0.5 uA legs carried 0.8 uA because the lv NMOS current rises by about 1 % for
every 10 mV of Vds at these currents, and the 25 nA and 50 nA legs of 0.5 and
1 um width carried 60 % of their share because the current per width depends
on the finger width. Every NMOS leg is now cascoded from a stacked reference
diode, and every mirror uses 1 um fingers (2 um in the 5 um-long tail and M6
replicas, as in the units they copy).

The cascode gates vcn and vcp had no capacitance of their own, so the gate of
the 16 um NMOS cascode followed the core's drain node during the rise. The
rise time went from 4.2 to 6.4 ns until 0.2 pF of cap_cmim was placed on each.

A first-cut generator with buffered, held filters on every line met its own
targets at the three corners, but it needed 12.8 pF of cap_cmim (about
8500 um2, more than the pixel) and 40 us to settle after the first power-up.
The generator in bias_gate replaced it. Its nanoampere lines hold themselves
on their own replica gates while gated, because every current path of the
replica is cut, so they need neither buffers nor large capacitors.

7. Open-loop gain of the core
=============================

The charge gain in high gain is about 12 % below Q/Cf at tt. About 5 % comes
from the core's open-loop gain (near 270), which the short input device's
output conductance (15 uS at 6 uA) limits, and the rest is the ballistic
deficit of the 200 ns Krummenacher return. A longer input device (14 x 0.3 um)
raised the gain to 180 at the peak but added input capacitance and lowered
VGS1 by 50 mV, so the peak per electron fell. A 2 um cascode raised the peak by
1.8 %, and the tail units were set to 3.5 nA, which lengthens the return.

8. Repeated time points in wrdata
=================================

ngspice's wrdata writes ten significant digits, so time steps of femtoseconds
at the enable edge print the same time twice. The wrdata reader rejected
them as non-increasing. It now refuses only a time that falls.

9. Reference starved at slow_cold
=================================

The reference was first cut by one 1 x 0.13 um NMOS in series with the
stacked diodes. At slow_cold its gate drive is the 1.08 V supply less the
diode stack (about 0.55 V), so it passed only 275 nA of the 1 uA bench
current. Every line then ran at a quarter of its current, the bias lines took
30 us to settle, and the charge gain at slow_cold fell to 0.07 mV/ke because
out had not left its rail by the time of the hit.

The switch is now a transmission gate (NMOS 2 x 0.13 um, PMOS 4 x 0.13 um),
and the reference carries its full current at every corner.

10. Bias lines shared charge at first power-up
==============================================

The vbk, vbk6 and vref lines were connected to their generators only at the
end of pre-charge. At the first enable the line capacitors were still
uncharged, so connecting them pulled the generator nodes back (vrr fell from
0.46 to 0.05 V) and the lines settled 10 us later. The line switches now
follow en, so the lines charge together with their generators and are still
held while gated.

11. Operating points that had not settled
=========================================

ngspice fell back to its transient operating point in most testbenches. Its
default run of 10 us is shorter than the hold loop's start-up, so the
stability testbench once took its AC analysis about an operating point with
out at 0.14 V (high gain, 10 nA, tt), and the noise testbench gave 117 e
instead of 109 e. The stability and noise testbenches now set the transient
operating point to 200 us with 50 ns steps. The baseline testbench no longer
needs an operating point. It ramps the supply and reads the baselines 74 us
after enable, with a 10 ns step limit, because some mismatch samples stopped
with a time step too small near the end of pre-charge.

12. Learning the leakage state at wake
======================================

Two circuits were tried to learn 10 nA within the wake time, both driving
only the sense node for about 3 us after pre-charge. The figures below come
from signoff sim runs of the wake, wake_cases and function testbenches and
from one whole sign-off run, all on the schematic.

A transconductor with a PMOS mirror load (12.5 nA tail) settled 12 to 24 mV
away from the Krummenacher null, because its mirror output sat at the hold
node's voltage, and the cut of its source-side switches discharged their
source nodes into the sense node after the window.

Three extra Krummenacher units, whose vref side was dumped through a cascode
at vcn so that both devices see the main units' drain voltages, with
drain-side switches, met the range change (0.49 mV) and the lifted hold node
(2.1 mV) at tt, and kept wake_baseline at 0.77 mV. At a first enable the
bias lines are not settled during the window, so the unit learned against a
rising vref and an unpowered M6. The start-up from a supply ramp grew from 23
to 44 us at tt, and the function testbench, which enables 35 us before its
hit, lost its high-gain response.

A detector that opened the window only once four M6 units on the vbk6 line
outran one tail unit on vbk kept the function testbench and cut the start-up
at tt to 20 us. The range change (0.54 mV) and the lifted node (3.7 mV) were
met at tt, but the first enable still missed, because its window opens 6.7 us
after enable and out winds up against its rail while the lines settle. At the
other corners the range change reached 250 mV (fast_hot) and the lifted node
588 mV (slow_cold), linearity in high gain failed at slow_cold, and the
stability and supply testbenches stopped with time steps too small. The unit
and its detector were removed, so the circuit is the one without learning.
Learning within the wake time needs an anti-windup path that holds the input
near its operating point while out is at a rail.

13. Operating point of the core testbench at slow_cold
======================================================

The core stability testbench first took its operating point as the stability
testbench does, from a 200 us transient with 50 ns steps wherever Newton
fails. With the extracted core at slow_cold, that transient stopped with a
time step too small in low gain at 0 nA, and the AC analyses of that case had
no operating point. The schematic converged with the same settings. The
extracted core differs from it by its finger devices with their drawn
junction areas and by its wiring capacitance.

The transient of the core testbench now takes 20 ns steps, and every case
converges at the three corners (79.1, 73.1 and 84.4 deg of lowest margin at
tt, slow_cold and fast_hot).

14. Learning the leakage state in an acquisition window
=======================================================

The wake now has an acquisition window of about 2 us after pre-charge, set by
a second bias-timed ramp in bias_gate. During the window krum_fb adds an
integral-only boost and a feedback clamp.

The boost is one pair of ten unit widths (ten 0.3 um fingers of 0.2 um), with
a tail of ten units and an M6 of ten units, all with the unit's finger
widths. Its out-side drain is steered onto the hold node, and its vref-side
drain returns to out, which sits within a few tens of millivolts of the input
where the unit's own vref-side drain sits. The boost is then an exact
replica of ten units, so it settles on the null of the normal loop and adds
no step at the end of the window. Four learning circuits were run on the
schematic in a development testbench of five amplifiers (warm wakes at 0 and
10 nA, a range change each way and a lifted hold node) before this one.

- Fingers of 1.5 um in the boost pair and 5 um in its tail and M6 moved its
  null by 25 mV on out at tt, because the current per width of these devices
  depends on the finger width. Unit fingers removed the offset.
- Switching the boost off by cutting its tail and its M6 source dumped the
  charge of their large common nodes onto the sense node, about 0.5 fC, and
  the baseline was 7 mV off at 5 us. The boost now runs whenever the pixel is
  enabled, and only a transmission gate with half-size dummies steers its
  output between the hold node and a parking node (an M4 replica at two
  units), so nothing large switches at the end of the window.
- With the boost alone the hold loop rang at about 0.8 MHz, because its
  integral time constant at 10 nA (0.18 us) fell below that of the
  Krummenacher return (0.24 us). An rhigh resistor in series with the hold
  capacitor adds a zero, which damps it. A PMOS resistor was tried first and
  failed at slow_cold, where its gate drive is too small. At 0.6 Mohm the
  pre-charge clamp, which acts on the M4 gate, could not pull the capacitor
  down through the resistor within 0.5 us, so the resistor is now
  0.18 Mohm (a zero near 0.1 us), which still damps the loop at 10 nA.
- Without a clamp, a large error at a first enable drove out to a rail and
  the input to within 0.1 V of vdd, from which the normal loop needed more
  than 30 us. Diodes between out and in, switched in only during the window,
  keep the input near its operating point. Their knee moves with the corner
  (they carry 9 pA at 20 mV at tt, 150 pA at fast_hot and almost nothing at
  slow_cold), so they bound the error at tt and fast_hot only.

Behind the 0.6 Mohm resistor the pre-charge clamp could not pull a hold node
at vdd down within 0.5 us (the hold_at_vdd case of the wake_cases testbench
was 687 mV off at tt). Moving the clamp onto the capacitor side met that case
at tt (3.6 mV) but left it 248 mV off at fast_hot. There, while gated, the
clamp's gate node floats, and when the hold node is pulled up it decays until
the clamp turns on and drags the node down to 0.81 V, far below its need. A
PMOS that held the clamp gate at vdd outside pre-charge fixed that case, but
at a first enable at slow_cold the clamp then stopped at the end of
pre-charge, before the unsettled bias lines had let it act, and the high-gain
output stayed at vdd (charge gain 0.001 mV/ke in the function testbench). The
pull-up was removed. The clamp stays on the M4 gate, the resistor was
shortened as above, and the hold_at_vdd case stays open.

Several testbenches stopped with a time step too small at the end of
pre-charge, at one corner or another, in a way that moved with any small
change of the netlist. The nodes that ngspice named were the bench pin
drivers, 1 kohm into 10 fF. With 100 fF on each pin driver, as a pixel
array line has, 2 fF of wiring on each control line between the blocks and
2 fF on each node of the timer logic in bias_gate, the runs that had stopped
completed.

15. Bias lines at the first enable
==================================

At a first enable after a supply ramp the lines start uncharged, and each one
slews at its own leg current into the gates of its diode. The bias start
testbench gave, 2.5 us after enable, 99.6 mV on vbk6, 20.7 mV on vref and
1.4 mV on vbk at tt, and 237, 189 and 19 mV at slow_cold.

vref settles slowly because 25 nA charges 0.15 pF of line capacitance through
a chain of short devices, so the chain's own capacitance is small. During
pre-charge a second chain of the same devices, eight times wider and fed with
eight times the current, is joined to vrr on its own node vb. Its current
density is that of the main chain, so vb settles at vref and the switch opens
without a step. vref is now within 0.04 mV at every corner, and a held line
is not disturbed by more than 0.04 mV at a wake.

vbk6 and vbk cannot be helped in the same way, because their diodes are long
(5 um) and their own gates dominate the line capacitance. A wider diode at a
proportionally higher current has the same time constant (0.42 us for an M6
unit at tt, 0.15 us for a tail unit) and the same slew rate. Three pre-charge
paths were tried on a testbench of the bias cell with the Krummenacher line
loads, outside the sign-off:

- A replica of four M6 units against a 6 nA sink from the reference drove a
  PMOS follower that pulled bk6g down during pre-charge, with a matching NMOS
  follower on the vbk generator. vbk6 came within 1.9 mV at tt and 0.24 mV at
  fast_hot, but stayed 104 mV off at slow_cold, where the follower threshold
  is high and the replica node moves at a few nanoamperes. The wake after a
  gate-off grew from 0.33 to 0.47 mV at tt.
- The followers were biased at their threshold while idle and the replicas
  switched at their drains. The error at tt was 1.75 mV, and 191 mV at
  slow_cold.
- The follower current was limited to 0.8 uA so that the replica could stop
  it before it overshot. The line then reached only 25.6 mV at tt by 2.5 us.

The replica loops were removed. The fault is the ratio of a few nanoamperes in
the replica to about 0.7 pF on the generator node, and a closed loop that is
fast enough needs a replica current, and so a gate area, near that of the
generator. The vbk6 and vbk rows at the first enable stay open.

At the corner crossings the wake after a 50 us gate-off leaves vbk6 0.43 mV
off at ff, 1.08 V, 40 C and 0.55 mV off at ss, 1.32 V, 40 C, against
0.39 mV at fast_hot. The step comes from the vbk6 generator, whose diode gate
floats apart from the held line while gated and is joined to it at wake.

16. Gated current through the mirror legs
=========================================

The supply bench gave 45.7 nA gated at fast_hot. A split of the supply pins
at fast_hot in high gain gave 12.2 nA in bias_gate, 17.0 nA in krum_fb
(M4 included), 1.7 nA in range_sw and 0.5 nA in csa_core, plus 3.1 nA from
the bias DAC through the open reference switch. Of the bias_gate share,
5.1 nA flowed from vcp, which Mcpu pulls to vdd while gated, through the
vcp leg, and 4.3 nA through the pg leg. The long lv NMOS conducts nanoamperes
at zero gate voltage at fast_hot, so clamping rd to vss did not help (it added
0.4 nA).

The vcp leg now has a minimum-length transmission gate at its drain, driven
by on and off, which removes 4.5 nA from the gated current of an amplifier
in high gain at fast_hot. The same gate in the pg leg removed 1.3 nA more,
but it delayed the PMOS distribution at wake and lengthened pre-charge from
0.52 to 0.70 us at fast_hot, so it was left out. The supply bench now gives
41.4 nA gated at fast_hot, short of the 25 nA budget, and the rest of the
bias_gate share is spread over the pg leg, the logic and the reference switch.
17. Contact bar of the narrow long PMOS in the Krummenacher cell
================================================================

The first GDS of krum_fb failed Metal1 spacing (M1.b) at M4 and its three
replicas (0.15 x 10 um PMOS). For a device this narrow and long, the kit's
Magic generator draws the gate contact bar across the whole gate, 0.145 um
from the ends of the source and drain strips, and its contacts stop well
short of the bar's ends. Shortening the contact coverage did not shorten the
bar.

The layout script now erases the two ends of the bar, clear of its contacts,
and takes the gate up through a via in the middle of the bar. The cell then
had no DRC errors in the kit's KLayout deck.

18. Nets shared by device rows of the Krummenacher cell
=======================================================

The first extraction of krum_fb matched no net of the M6b source (s6b), of
the units' M6 sources or of the low-gain switches. Every row of krum_fb is
routed in its own channel, and the script joined the channels only for a
hand-written list of nets, which missed s6b, kb, c1 and c2. The list of nets
that climb between channels is now derived from the rows themselves.

19. Krummenacher margin in the acquisition state, extracted
===========================================================

The Krummenacher stability testbench was run on the extracted krum_fb at the
three corners. The active state held 63 deg or more at every corner. The
acquisition state gave 54.3 deg at tt but 42.2 deg at slow_cold (high gain,
10 nA), below the 45 deg limit. At fast_hot the four acquisition cases gave
no margin: the current-injection ratio at the sense input was negative from
100 Hz down to 1 mHz while the voltage ratio was positive, so the return
ratio read -180 deg at low frequency. In the acquisition state the feedback
clamp (Mcu, Mcd) joins sense to the input, which makes the break at sense
bilateral at DC.

The first cut routes every row in its own channel, and the boost pair's
twenty fingers put 64 fF of wiring on sense and 67 fF on hb. Shorter boost
wiring is the first fix to try at slow_cold. The fast_hot reading needs the
clamp's share of the injected current to be understood before the break
point or the measure is changed. Both items stay open.

20. Charge gain with the extracted Krummenacher cell
====================================================

With krum_fb extracted, the function testbench at tt gave 15.6 mV/ke in high
gain and 7.08 mV/ke in low gain, both below their typical windows. The input
column and its tracks ran beside those of sense and vref, which put 1.5 fF
from the input to sense (in parallel with the 6 fF feedback capacitor) and
4.3 fF to vref.

The input column now sits between the vss and vdd columns, and its tracks
take the lowest level of each channel under vss. The input then couples to
no signal net but the hold node (4.0 fF), and the gains became 20.0 and
7.99 mV/ke. High gain is still below 22.7 mV/ke. The sense node, which is
out, carries 64 fF of wiring from the boost pair's twenty fingers, which
slows the core's rise, so the same boost wiring as in note 19 is the next
fix.

21. Solver stops at the enable and at the end of pre-charge
===========================================================

The wake cases at slow_cold stopped with a time step too small 0.66 us after
the wake, and the first runs of the 2 ms gate-off testbench stopped during the
supply ramp (0.40 us at slow_cold) or 2.65 us after enable (fast_hot), each
naming the enable pin as the node in trouble. More load on the pin (100 fF
and 1 pF), maxord=2, gmin=1e-14, the trapezoidal method and a higher
iteration limit alone all stopped at the same time point. The default charge
tolerance (chgtol, 1e-14 C) is a hundred times the charge on a femtofarad node
of the timer logic, so the step control cannot see those nodes until they
jump. With chgtol=1e-16 (and itl4=200) every run of the whole-circuit
testbenches completed, and these options are now set for the preamplifier
configuration. The wake cases were also split into four testbenches of two or
three amplifiers each, so that a stop in one case can no longer void the rest
and the cases run side by side.

22. Lifted hold node at slow_cold
=================================

The wake_hold testbench at slow_cold (schematic) leaves out at the rail 5 us
after a wake that found the hold node lifted by 0.14 V (548.7 mV of baseline
error), although the same case is met at fast_hot. A transient of that case
shows where the wake runs out of time. During pre-charge the replica node nc
falls at about 0.35 V/us, because the 0.8 IK/2 sink discharges the clamp's
gate and the replica drain (a few femtofarads) at 1 to 2 nA, so the clamp
Mpd is still off when pre-charge ends. The boost then slews the hold node at
about 50 mV/us, its tail current into C_hold, and moves it 104 mV of the 127
mV needed before the window ends 2.8 us after the wake. The normal loop needs
another 7 us for the rest. The hold node pulled to vdd and the first enable,
which start from a node near vdd, fail for the same reason at slow_cold. A
clamp whose gate moves in a fraction of the pre-charge time is the fix.

The replica M4r and its sinks were widened together, so that the clamp level
stays near 0.8 IK/2 while nc moves several times faster. The wake_hold
testbench gave the following baseline errors on the schematic (lifted node,
node at vdd, in mV), in signoff sim runs made before the follower-driven bias
lines and the longer pair were merged.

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

The replica is now seven M4 widths in one finger. A single wide finger has
a lower threshold than the narrow M4, so its clamp level sits a little lower
than a fingered replica's, which the slow_cold cases prefer. The errors are
not monotonic in the width, because a faster clamp overshoots below its
level before nc turns it off and the boost must then pull the node back. The
node at vdd stays 8.4 mV off at slow_cold. The sign-off run of the merged
revision gave 10.5 and 35.4 mV at slow_cold, 4.5 and 304 mV at tt, and 5.2 and
0.32 mV at fast_hot, so the merge moved these cases again and they stay open.

23. Krummenacher cell redrawn for the whole amplifier
=====================================================

The cell is now drawn in ten short rows (about 40 um) instead of six long
ones. The boost pair is four halves of five fingers, ABBA between dummies,
whose strips are joined on Metal2 straps just above the devices. Every net
shared by two rows climbs on a Metal4 column over its own pins, and only the
supplies keep columns left of the rows. The pair row and the M4 row meet
across the well edge, the MIM lies over the PMOS rows and Rz stands right of
the NMOS rows. The cell covers 2926 um2 (5539 um2 before). The following
table gives the extracted wiring capacitance of the nets named in the
earlier notes.

============  =========  =========
net           before     now
============  =========  =========
sense         64 fF      19.4 fF
hs            31 fF      12.9 fF
hb            66 fF      27.1 fF
hnode         61 fF      21.0 fF
in            34 fF      10.0 fF
tb            47 fF      12.2 fF
vref          45 fF      12.9 fF
============  =========  =========

With the first version of this drawing the function testbench gave
20.6 mV/ke in high gain at tt. The extracted netlist was then simulated
outside the sign-off with parts of its capacitance removed. The table below
gives the high-gain charge gain of each variant at tt.

==========================================================  ============
variant                                                     mV/ke
==========================================================  ============
as extracted                                                20.6
every wiring capacitor removed                              23.3
capacitance to vdd and vss removed                          20.6
couplings between signal nets removed                       23.2
couplings of in, cd and cu removed (later version)          23.2
==========================================================  ============

The loss therefore comes from coupling between the input side and nets that
follow out, which adds to the 6 fF feedback capacitor, and not from the load
on sense. cd follows the input through the gate of Mcd, and cu, tb and the
pair tails t1 to t3 follow out. Moving the input column next to its own pins
with 1.75 um of clearance, and a vss track over the whole input track, took
the input from 19.6 to 10.0 fF and the gain to 21.3 mV/ke. The couplings that
remain sum to 1.7 fF: 0.25 fF from each vref-side pair device's drain to its
tail, 0.39 fF from cd to sense at Mcds, 0.28 fF from cu to the input at Mcus
and 0.27 fF from the input to sense. They lie between the strips and risers
of one device, so the next drawing must join the pair tails and the clamp
nodes on Metal1 beside the devices instead of raising every strip to the
channel. High gain stays below 22.7 mV/ke at tt until then.

The wake testbench gave 12.6 mV of baseline error at tt with the first
version. Without the hold node's wiring it gave 5.4 mV, and without the
couplings of acq and acq_n to the quiet nets 2.2 mV. A step of acq couples
onto the hold node, and the difference between the acq and acq_n couplings
is left on C_hold at the end of the window (1 fF of difference moves the
hold node by 2.3 mV, as the acq_edge testbench measured). Columns and tracks
of the control lines now keep 1.75 um from those of the quiet nets, the
control tracks take the upper levels of each channel, and the bus switches
turn their gate risers towards hb. The hold node then sees 1.34 fF from acq
and 0.79 fF from acq_n.

24. Operating point of the Krummenacher stability testbench
===========================================================

The testbench used two amplifiers and node sets on five loop nodes. Newton
failed in every analysis, and ngspice fell back to a 200 us transient
operating point each time, so a corner took more than 30 minutes. One
amplifier is now swept case by case, with its acquisition controls from pin
drivers, and the node sets hold the settled voltage of every named node
that stays within 10 mV across range and state (93 nodes, from a 200 us
transient at tt, as lines in vdd). The nodes of the low-gain branch are left
free, because a guess on the wrong range stops Newton. Newton alone still
fails, but source stepping now completes, so no case falls back to a
transient, and a corner takes about 3 minutes. The extracted cell names its
internal nets with labels, so the node sets reach them.

At tt the eight cases gave 73.4, 69.3, 65.3 and 63.0 deg in the active
state and 73.7, 58.1, 62.2 and 56.3 deg in the acquisition state (high and
low gain, 0 and 10 nA), so the lowest margin is 56.3 deg. Two corners stay
open:

- At fast_hot the active state gives 62.1 to 69.2 deg, but the acquisition
  cases read -160 to -179 deg at 100 Hz. The feedback clamp joins sense to
  the input, so it closes a loop from sense through the pair, M4 and the
  input back to sense that lies wholly on the cell side of the break. Below
  10 kHz this loop makes the current ratio about -1e4 while the voltage
  ratio is +1e4, and the combined loop gain turns negative. Near the 1 MHz
  crossing the current ratio is large and the loop gain follows the voltage
  ratio, whose phase is -111 to -123 deg. The measure refuses a sweep that
  starts near -180 deg, so no margin is printed. A break that keeps the
  clamp's return on the driven side is needed.
- At slow_cold source stepping fails from the tt node sets, and ngspice falls
  back on its short transient operating point. The active cases settle with
  out at vdd, which is a second operating point of the amplifier (the
  function testbench at slow_cold ends there after the first enable, see
  note 25), and hg_acq0 stops with a time step too small. The acquisition
  cases that ran gave 55.1 to 62.6 deg. Node sets taken at slow_cold itself
  are the next step.

25. First enable at slow_cold with the extracted Krummenacher cell
==================================================================

With krum_fb extracted, the function testbench at slow_cold gave
0.0005 mV/ke in high gain: after the first enable the high-gain output rises
to vdd and stays there. The same run with every wiring capacitor of krum_fb
removed gave 22.2 mV/ke, so the drawn wiring steers the start-up into this
state, and the stability testbench finds it as an operating point of the
active state at slow_cold. Without the couplings of the control lines the
run still ends at vdd (0.023 mV/ke), so the coupling that does it lies
elsewhere and was not found yet. The
wake testbench, which enables a second time after a gate-off, settles at
slow_cold (3.87 mV), but its start-up takes 52.3 us against 50 us.

26. Follower-driven bias lines at the first enable
==================================================

The first enable left vbk6 260 mV and vbk 61 mV from their settled values
2.5 us after enable at slow_cold (bias start testbench, schematic). A record
of the lines showed no exponential tail but a straight slew at 34 mV/us on
vbk6 and 56 mV/us on vbk, because each diode gate and its line load (the
Krummenacher units, the boost devices and the line capacitor, 0.6 pF on vbk
and 1.0 pF on vbk6) charge at the 35 nA of the leg alone. The reference
itself starts only 0.35 us after enable at slow_cold.

Each generator is now a loop. The diode's drain no longer drives its own
gate. It drives the gate of a follower (Mkf, NMOS, for the tail diode Mkt
and M6f, PMOS, for the M6 diode M6d) whose source drives the diode gate and
the line, biased at about 0.4 uA. The leg current and the diode fix the DC
value exactly as before, so the settled lines moved by less than 1 mV. The
drain node (bkg, d6) is the loop's dominant pole, with a small MIM capacitor
(Ckc, C6c), and a kit resistor (Rk, R6) isolates the line capacitance from
the follower. The following problems were met on the way.

- With C6c returned to vss, d6 started low after the supply ramp, the
  follower pulled g6 to 0.3 V, d6 then ran to vdd and came back at 35 nA
  into C6c. vbk6 was still 223 mV off at tt. C6c is returned to vdd, so d6
  starts high and falls onto its operating point while the follower turns
  on gently.
- d6 sits one follower VGS below g6, which at slow_cold left the cascoded
  sink 0.25 V and moved vbk6 by 0.8 mV. The follower's body is tied to its
  source, which lifts d6 to 0.31 V and restores the settled value.
- While gated at fast_hot, g6 drifted from 1.14 to 0.31 V in 50 us and kg
  rose by 0.11 V, so the warm wake put 110 mV on vbk6 and 5 mV on vref.
  The follower drains are cut by stacked long switches, and the follower
  bias sources and the vbk leg are cut from qs by their own switches,
  because qs floats low while gated. The warm errors fell under 0.2 mV.
- Follower bias mirrors of 10 x 2 um leaked through their gate area while
  gated and pulled qs to 0.24 V, which added 3.5 nA to the gated current at
  fast_hot. They are now 5 x 0.5 um.

The following table gives the bias start testbench on the schematic after
these changes (signoff sim, one corner a run).

+-------------------------+-------+-----------+----------+-------+
| figure                  | tt    | slow_cold | fast_hot | limit |
+=========================+=======+===========+==========+=======+
| first_vbk_error_mv      | 0.013 | 0.017     | 0.052    | 0.4   |
+-------------------------+-------+-----------+----------+-------+
| first_vbk6_error_mv     | 0.076 | 0.107     | 0.100    | 0.4   |
+-------------------------+-------+-----------+----------+-------+
| first_vref_error_mv     | 0.030 | 0.687     | 0.034    | 1     |
+-------------------------+-------+-----------+----------+-------+
| warm_vbk_error_mv       | 0.050 | 0.002     | 0.091    | 0.4   |
+-------------------------+-------+-----------+----------+-------+
| warm_vbk6_error_mv      | 0.186 | 0.016     | 0.188    | 0.4   |
+-------------------------+-------+-----------+----------+-------+
| warm_vref_error_mv      | 0.111 | 0.097     | 0.086    | 1     |
+-------------------------+-------+-----------+----------+-------+
| acq_end_us              | 2.73  | 3.06      | 2.37     | 3.8   |
+-------------------------+-------+-----------+----------+-------+

With the first form of the followers (10 um bias mirrors), the wake_cases
testbench at slow_cold ran to its end instead of stopping with a time step
too small near 60.66 us. Both first enables, the lifted hold node and the
hold node at vdd still miss there by 560 to 585 mV, so their cause lies
outside the bias lines. With the final followers (5 x 0.5 um bias devices)
the same run stops again with a time step too small, at 60.97 us on the pin
driver node hi, so the slow_cold figures of that testbench come from the
first form only.

27. Gated current of the bias cell
==================================

A split of the supply pins in a transient of the gated state (fast_hot,
high gain, 15 us after gate-off) gave 6.6 nA in bias_gate before the
follower change, spread over the enable inverter (1.7 nA, which also feeds
the gate leakage of every device driven by off), the vcp pull-up (1.1 nA),
the qs switch (0.7 nA), the logic gates (0.1 to 0.6 nA each) and the
pg and vcn legs, plus 3.1 nA that the bias DAC pushes through the open
reference transmission gate. The reference gate and the qs switch are now
stacked pairs of devices of twice the width, which cuts the DAC's share to
1.4 nA. The supply testbench gives 39.0 nA gated at fast_hot (from 43.4 nA
with the first follower commit) and 12.9 uW enabled at tt, where the
followers add 0.8 uA. The rest of the bias cell share is in the logic
gates and the enable inverter's load, which need longer channels in their
leaking devices to reach the 35 nA aim.

28. Clamp replica finger width and the warm wake at 0 nA
========================================================

The whole run of this revision gave 234.7 mV of baseline error for the warm
wake at 0 nA at fast_hot (wake_warm), and the same failure in the range
change to high gain (0 nA) and the 2 ms gate-off at 0 nA. The replica M4r is
drawn as one 1.05 um finger, whose threshold is lower than that of the
0.15 um M4, so the clamp level lies above 0.8 IK/2 and overwrites a state
learned at 0 nA, where M4 carries only IK/2. With the replica as seven
0.15 um fingers the same testbench gave 4.99, 1.49 and 3.87 mV at 0, 1 and
10 nA at fast_hot, and with the unit replica and sinks 4.46, 4.57 and
3.17 mV (signoff sim, schematic). Seven fingers of 10 um in the hold row of
the Krummenacher layout widen the cell to 7581 um2 and fail DRC as drawn, so
this revision keeps the single finger, and the 0 nA rows stay open. The
replica must be folded beside M4 in seven fingers, or M4 and its replicas
drawn with a common finger width.

29. Matching of the Krummenacher pair and the vref chain
========================================================

The baseline sigma was 19.9 mV over 30 samples. Mismatch was switched off on
every device but one group at a time (mm_ok=0 on the rest, one amplifier,
high gain, 0 nA, tt, 10 samples, schematic), which gave the following
shares.

========================================  ========
group                                     sigma
========================================  ========
Krummenacher pair (0.3 x 0.2 um)          22.8 mV
vref replica and its twelve-device chain  5.0 mV
other bias_gate mirror legs               3.5 mV
M6 against its tail                       2.8 mV
core, range_sw and the rest of krum_fb    0.9 mV
========================================  ========

The pair devices are now 0.3 x 1 um, the boost pair keeps ten fingers of the
same length, and vref is set by a chain of 3 um devices, whose higher VGS
keeps the baseline in its window (0.335, 0.423 and 0.258 V at tt, slow_cold
and fast_hot in the baseline testbench). A 2 um pair with a 2 um chain was
tried first and put the baseline at 0.233 V at fast_hot, where high-gain
linearity rose to 4.85 % and the operating points of the noise and stability
testbenches failed. The sign-off run gives 11.4 mV of baseline sigma over 30
samples. The vref chain's gate area is fifteen times larger, so vref now
settles late at a first enable (first_vref_error), and the pre-charge chain
must be scaled with it. M6 against its tail and the mirror legs are next.

30. Testbench step caps and numerical resolution
================================================

The baseline and mismatch_shift testbenches capped the transient step at
10 ns over 80 us, although they read only settled levels, and the 30
baseline samples took a third of the sign-off run's simulation time. With a
200 ns cap the baselines at tt are the same to 0.2 uV (baseline 334.71 mV,
shift 2.108 and 1.440 mV; mismatch_shift 2.943 against 2.947 mV, signoff sim,
schematic), and the baseline testbench runs three times faster. In the next
sign-off run the baseline testbench stopped at slow_cold with a time step
too small 2.9 us after the enable, so its cap is now 100 ns, which completes
at slow_cold with the same figures as a 50 ns cap (1.698 and 1.150 mV).

The same change was tried on the linearity testbench and dropped. The
high-gain linearity error at tt was 0.94 % with a 10 ns or 4 ns cap, 1.10 %
with 2 ns and 1.19 % with 1 ns (signoff sim, schematic). The worst point is
the 1000 e hit, whose 23 mV peak moves by about 0.1 mV with the step, so the
linearity figures carry a numerical spread of about 0.25 points. The sign-off
keeps the 2 ns cap that every earlier figure used.

The mismatch_wake testbench now takes its pins from the wake cases' own
file, which adds the unused range-pin sources to the deck. The circuit is
unchanged, but the nominal first enable at tt went from 393 to 128 mV and
the warm wake from 0.90 to 1.02 mV (signoff sim, schematic). The first
enable from a hold node near vdd ends in a state that the time-step sequence
alone can move, which matches the wide spread of its mismatch samples.

31. Gated supply current
========================

The gated current at fast_hot and 40 C was 49.0 nA in low gain and 38.0 nA
in high gain (signoff sim supply, schematic). Each block was given its own
supply source in a copy of the testbench, and the device currents were read
at the end of the gate-off. The following table gives the shares in low
gain. The three krum_fb rows were read in high gain, where the cell's total
is 0.1 nA higher.

============================================================  ========
path                                                          current
============================================================  ========
M4 into the input node (detector leakage and the clamps)      14.9 nA
boost dummy diode, boost pair and sense node                  9.6 nA
keeper diode and switch                                       2.9 nA
lg driver into the gates of the T-switch and the unit tails   12.1 nA
bias_gate                                                     6.6 nA
core                                                          0.5 nA
============================================================  ========

While gated, the input sits at about -86 mV, so the T-switch devices (1 x 1
um, gate at vdd) leak 3.6 nA each through their thin oxide. The decoder now
holds lg low while gated, which gives 38.4 nA in low gain and 38.0 nA in
high gain at fast_hot (19.0 nA at tt, 40 C). At each enable lg rises with
the pre-charge, while the reset holds in and out together, so the low-gain
units join without a step. The low-gain charge gain at slow_cold went from
7.94 to 7.91 mV/ke.

The boost path is the next share. Its dummy load diode (Mdd) pulls hb near
vdd while gated, and the wide boost device whose gate follows out leaks
from hb into the sense node at zero gate voltage. A switch in series with
the dummy diode, opened while gated, would remove about 9.6 nA, but hb would
then fall towards sense while gated and would not recover within
pre-charge, so the bus would share charge with the hold node when
acquisition starts (review condition DR-16 wants the bus held at its level
while off). The path is left as it is.

32. Settled operating points for the Krummenacher stability testbench
=====================================================================

The node sets of note 24 were copied from a transient of an earlier circuit,
and on the revision with the longer pair and the follower-driven bias lines
Newton, gmin and source stepping failed at tt. The transient operating point
that ngspice then tried started from the values of the failed iterations and
stopped with a time step too small. Three other ways were tried and dropped.
A hold node tied through a large inductor to a swept source still left
Newton failing at most tie voltages, a ramped supply gave no enable edge and
left vref and out far from their levels after 80 us, and an operating point
after a settled transient does not start from the transient's last state.
Node sets on the krum_fb and top-level nodes alone (64 nodes) also failed,
because Newton needs the bias_gate nodes too.

Each case now runs a 100 us transient from rest with the supply present and
the enable pin driven, and the last value of each of 114 named nodes
becomes a node set (alterparam and reset) for the operating point that the
AC analyses use. Nothing is added to the circuit. The post step refuses a
case whose operating point differs from the end of its transient by more
than 2 mV on out or on the hold node. A corner takes one to two minutes.

The sign-off run of the krum_fb configuration (krum_fb extracted, the other
blocks as schematics) on the drawing that preceded note 34 gives the following margins
in degrees. On the redrawn cell of note 34 the lowest margins in the CI run
are 51.8, 49.9 and 55.4 deg at tt, slow_cold and fast_hot.

===========  =====  =========  ========
case         tt     slow_cold  fast_hot
===========  =====  =========  ========
hg_krum0     72.72  74.33      68.04
hg_krum10    69.09  71.26      65.59
lg_krum0     64.61  65.81      64.02
lg_krum10    62.38  65.54      61.63
hg_acq0      73.10  73.58      69.87
hg_acq10     57.07  53.75      62.69
lg_acq0      61.74  62.15      63.56
lg_acq10     55.70  56.47      57.81
===========  =====  =========  ========

The break at sense is not one-way. Mba drains into sense while Mbb's gate
sits on it, and in the acquisition state Mcu and Mcds join sense to the
input, so two local loops close on the cell side of the break. The double
injection still gives the return ratio of the node while the ratio r =
(Tv + 1)/(Ti + 1) stays above -1. It lies between -0.31 and -0.81 at 100 Hz
in the active state and between -0.70 and -0.83 in the acquisition state,
and near the 0.7 to 1.3 MHz crossing the loop gain and the voltage ratio
agree within about 2.5 deg. The -180 deg reading of note 24 does not occur
on this revision. Bringing Mba's drain and the clamp's sense-side terminals
out on a pin of their own, joined to out in the top level, would make the
break one-way.

33. Settling of the vref chain
==============================

The vref chain of twelve 0.3 x 3 um devices at 25 nA (note 29) settles with
a time constant of about 1.3 us at slow_cold, and vref is 13.6 mV off 2.5 us
after a first enable. A pre-charge copy does not help by itself, because a
replica at the same current density and length has the same time constant,
whatever its width. At a fixed voltage the time constant of such a chain
grows with the square of its length.

A chain of devices twice as wide and half as long (two 0.3 x 1.5 um fingers
each) at 100 nA keeps the gate area, and so the matching, and is four times
faster. With it the bias_start testbench gave first-enable vref errors of
0.058, 0.056 and 0.009 mV and warm errors of 0.14, 0.067 and 0.084 mV at
tt, slow_cold and fast_hot (signoff sim, schematic), against 5.9, 13.6 and
2.2 mV and 1.37, 0.96 and 0.94 mV before. The shorter devices have a higher
threshold, so vref rose from 0.354 to 0.375 V at tt and from 0.300 to 0.317
V at fast_hot, and the low-gain linearity at slow_cold went from 1.94 to
2.68 %. The wake testbench at fast_hot, however, gave 6.82 mV of baseline
error against the 5 mV limit (3.37 mV before), and 7.24 mV with the
pre-charge copy at eight times the main chain's current. During the wake
vref overshoots by 9 mV in pre-charge and the boost learns the hold node
against it, and the higher baseline moves the held state. The change was
taken back, and both vref rows stay open in the pending list. A chain whose
voltage stays at the 3 um chain's value (more devices of 1.5 um) is the next
step.

34. krum_fb redrawn for the whole circuit
=========================================

The clamp replica is now seven separate 0.15 x 10 um devices (M4r1 to M4r7)
in two rows around M4, all with M4's orientation and finger width. On the
schematic the warm wakes at fast_hot went from 235, 12.3 and 3.9 mV to 0.29,
2.90 and 3.86 mV at 0, 1 and 10 nA (signoff sim wake_warm, schematic).

The drawing was changed to take the out-side nets away from the input. The
pins of sense and of the pair tails leave the pair row downwards into the
boost channel under a vss track, cu and cd are joined on Metal1 beside their
devices, and short vss pieces cover the joins under the input track. A vss
shield along the whole input track was tried first and raised the input's
capacitance to 12 to 16 fF, which cost more gain than it saved. The
following table gives the extracted wiring before and after.

=========================  ========  =======
net                        before    now
=========================  ========  =======
in, total                  11.9 fF   7.3 fF
in to sense                0.30 fF   0.012 fF
in to cu                   0.27 fF   0.09 fF
in to t1, t2 and t3        0.39 fF   0.06 fF
cd to sense                0.39 fF   0.09 fF
sense, total               27.8 fF   18.1 fF
nc, total                  31.5 fF   12.8 fF
=========================  ========  =======

On the extracted cell the high-gain output was held at vdd after a first
enable at slow_cold. vbk is not up during pre-charge, so the clamp sinks draw
nothing, and nc falls only by sharing charge with the sink drains c1 and c2.
With 31.5 fF of wiring nc stayed at 0.70 V and Mpd stayed off. The sink
switches and Mpd now sit beside the replica, and nc falls to about 0.25 V.
Sinks switched in during acquisition as well were tried and dropped,
because on the schematic they added about 3 mV to the warm wakes at
fast_hot.

The cell is 4710 um2 and passes DRC and LVS, and the signoff run of the
krum_fb configuration gives SIGNOFF PASS. With krum_fb extracted in the whole
circuit (signoff sim, both cells extracted) the high-gain charge gain at tt
is 22.66 mV/ke against at least 22.7 (23.50 on the schematic), slow_cold
gives 21.46 mV/ke, and the warm wakes give 5.93, 5.91 and 2.96 mV at tt and
5.46, 6.79 and 7.13 mV at fast_hot. With every krum_fb wiring capacitor
removed the warm wakes at tt return to 1.09, 1.75 and 0.95 mV, so the wiring
causes them, but the coupling responsible was not found. The whole circuit
therefore still simulates the krum_fb schematic.

35. First acquisition freeze (DR-19), not taken in
==================================================

A freeze cell was built and simulated between bias_gate's acquisition lines
and krum_fb. A comparator of a symmetric 3 x 1 um NMOS pair with a 3:1
PMOS mirror trips at 46, 33 and 50 mV above vref (tt, slow_cold, fast_hot)
and releases at 20, 11 and 25 mV, about 45 ns after a 4000 e hit. A second
comparator near -60 mV makes a two-sided window, and the freeze arms only
after out has stayed inside it for about 0.7 us of acquisition, because a
single upper comparator armed at a first enable while out started below
vref, then blocked the learning when out rose to the rail (218 mV in low
gain at tt). A freeze during acquisition holds the window open about 0.7 us
longer, and that timer is also the hard stop.

The following table gives the acq_edge figures in mV (signoff sim,
schematic).

=============  =======  ==========  ============  ============
row            tt       tt, freeze  fast_hot      fast_hot,
                                                  freeze
=============  =======  ==========  ============  ============
hold step      0.061    0.092       0.360         0.362
hit_1          0.54     0.35        0.84          4.06
hit_2          15.5     1.74        1.66          1.35
hit_3          2.42     2.67        1.41          1.08
hit_4          34.7     4.27        2.14          2.45
=============  =======  ==========  ============  ============

At slow_cold, where the hits miss by most (17.1 and 195 mV), every run of
the cell stopped with a time step too small at the end of the extension,
where the timer node's slow ramp meets the pull-down that snaps it low. At
tt the wake_hold rows lost margin (lifted hold 4.50 to 5.23 mV, hold at vdd
amplitude 4.82 to 6.86 %), and the enabled power at fast_hot rose by 0.4 uW
to 14.41 uW. Earlier versions failed in four ways. A 10:1 pair switched on
only for the window kicked vref by 17 mV at each switch. An 80 mV threshold
was never reached at tt, because out sits 17 mV below vref. Timer current
sources at the bottom of their stacks shared charge with the timed node.
The output gates on vdd leaked 0.17 nA through their gates while gated. The
cell is not in this revision. A Schmitt stage or a stepped timer in place
of the ramp is the next step at slow_cold.

The sign-off run of the whole circuit with the seven-finger replica (krum_fb
schematic) met the warm wakes and the range change to high gain at every
corner, but the lifted hold node at slow_cold went from 10.5 to 49.5 mV and
the hold node at vdd from 35.4 to 131.8 mV, while tt went from 304 to 35.6
mV. The gate area of the replica is unchanged, but the narrow fingers set
the clamp level at 0.8 IK/2 rather than above it, so the clamp leaves more
of a lifted node to the boost. The waveforms at slow_cold were not examined.
