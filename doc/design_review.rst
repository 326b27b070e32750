=======================================
Design review of the preamplifier plan
=======================================

1. Scope
========

The plan was reviewed before design work by working concrete cases through it
at the worst corner. Each finding below gives the failing case, its severity,
the fix taken and the testbench or run that covers it. Findings DR-1 to DR-11
come from the first review of the plan, DR-12 to DR-14 from a second
reading of the plan and the specification, DR-15 to DR-19 from the review
of the acquisition window that was added to the plan later, and DR-20 to
DR-24 from the review of the drawn cells in the whole circuit. Where the circuit
departed from the plan, the table says so.

2. Findings
===========

The following table lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - Typical, high gain, 4000 e. A 4 uA core leaves the peak at 0.79 to
       0.83 of Q/Cf, below the 22.7 mV/ke window.
     - serious
     - Core at 6 uA, weak-inversion pair at IK = 5 nA. The planned 50 ns
       out-gate low-pass was dropped, because a kit resistor on the core
       output cut the open-loop gain and the charge gain by 13 %
       (design notes, section 2). Linearity without it is within 1.1 % at
       tt on the schematic.
     - function bench (charge_gain rows), linearity bench at every corner,
       tau_r and tau_f printed by the noise bench
   * - DR-2
     - Fast_hot at 40 C, gated. The reference diode keeps the 1 uA bench
       current, so the gated supply current is about 1 uA.
     - serious
     - Series transmission gate on the reference diode, opened by en (an
       NMOS alone starved the reference at slow_cold, design notes,
       section 9). Benches source ibias from vdd through a PMOS mirror.
     - supply bench, off_current at 40 C at every corner
   * - DR-3
     - Supply ramp with en high, 10 nA. Only IK/2 moves the hold node,
       so start-up takes 45 to 100 us.
     - serious
     - C_hold returned to vdd. During pre-charge a one-sided clamp pulls
       the hold node down to an M4 replica at 0.8 IK/2.
     - wake bench, startup row from a supply ramp with no initial condition
   * - DR-4
     - Wake at 10 nA. vref recharges in about 12 us after a gate-off.
     - serious
     - vref replica at ten times the unit current, and the vref line held
       on its own capacitor while gated.
     - wake bench, wake_baseline row
   * - DR-5
     - Low gain at slow_cold. A short-channel T-switch sees 0.58 V of gate
       drive against a threshold near 0.6 V, so a 30 ke hit clips.
     - serious
     - Long-channel T-switch devices (1 um), Ron x 12 fF under 0.5 ns.
     - linearity_low_gain at every corner
   * - DR-6
     - Low gain. Tripling IK in one pair pushes its tail into triode.
     - moderate
     - Three unit pairs, each with its own tail and M6, two enabled in low
       gain, as planned. Reopened by DR-20: one pair for both ranges, whose
       tail takes the tail sources of units 2 and 3 in low gain, so it
       carries 3 IK there.
     - baseline and linearity testbenches in both ranges at every corner
   * - DR-7
     - Both range pins high ground the input through the T-switch.
     - moderate
     - Decode in range_sw. The series switches close only for low_gain = 1
       and low_gain_n = 0.
     - range_pins bench, range_pins_both_high row (high-gain window at
       every corner)
   * - DR-8
     - A range change while gated leaves M4 holding the other range's
       current, so the baseline settles in about 13 us.
     - moderate
     - Treated as a configuration step at first. DR-13 reopens it.
     - wake_range testbench, range_to_low_gain and range_to_high_gain rows
   * - DR-9
     - A full-scale hit moves the hold node by Q/C_hold and the M4 current
       by 10 to 50 %.
     - moderate
     - M4 of 0.15/10 um in strong inversion, hold-loop time constant near
       3 us with 0.5 pF.
     - full_scale bench, full_scale_high_gain and full_scale_low_gain rows
       (10 ke and 30 ke followed by 1 ke hits at 1, 2 and 5 us)
   * - DR-10
     - The ideal leakage source is silent in .noise, so 25 to 30 e of shot
       noise is missing.
     - moderate
     - A 1 Tohm resistor at the temperature that gives 2qI of current noise
       is AC-coupled onto the input in the noise bench.
     - noise bench
   * - DR-11
     - Baseline sigma. Small tail units alone give 7.4 mV.
     - moderate
     - Tail units of 2 x 5 um. The pair devices had to become small
       (0.3 x 0.2 um) to keep vref in its window (design notes, section 1).
       They are now 0.3 x 1 um, with vref set by a chain of 3 um devices,
       and the stretch row is still missed.
     - baseline_sigma, 30 samples at tt, and the own mismatch rows of
       10 samples
   * - DR-12
     - A long gate-off. Leakage towards vss lowers the hold node, and a
       clamp that only pulls down cannot restore it.
     - serious
     - Every device on the held node is a PMOS diffusion or a gate (PMOS
       hold switch, M4 and its replica, PMOS pull-down), so its junctions
       leak towards vdd, where the pre-charge clamp restores it. The node is
       returned to vdd, so it rises with the supply at power-up. An upper
       clamp was tried and removed (design notes, section 4).
     - wake_hold testbench, lifted_hold and hold_at_vdd rows (the node lifted
       by 0.16 V while gated, as 16 pA would in 5 ms, and the node pulled
       to vdd). The clamp restores the node to 0.8 IK/2 and the acquisition
       window of DR-15 learns the rest. A discharged node is not run,
       because no path discharges it. The gate_off testbench runs a 2 ms
       gate-off at 0 and 10 nA (gate_off_2ms rows).
   * - DR-13
     - First enable, and enable after a range change while gated, take 20
       to 30 us because the leakage state has to be learned at IK/2.
     - serious
     - Three attempts failed (design notes, sections 3 and 12). The
       acquisition window of DR-15 to DR-19 replaces them (design notes,
       section 14).
     - wake_first and wake_range testbenches, first_enable_hg,
       first_enable_lg and the range rows
   * - DR-14
     - The phase-margin bench breaks only the core loop, so the
       Krummenacher loop's own margin is never seen.
     - moderate
     - The stability bench also breaks the loop at the Krummenacher sense
       input with the core loop closed, at 0 and 10 nA, in each range, and
       the rows take the lowest margin of all breaks.
     - stability bench
   * - DR-15
     - A pre-charge preset above the lowest need overwrites every learned
       state below it, and acquisition is slowest where M4 carries only
       IK/2 (high gain, 0 nA).
     - serious
     - The preset stays at 0.8 IK/2 and pulls the hold capacitor directly.
       The boost is ten units, so its integral time constant at 0 nA in
       high gain is near 1.4 us, and the window is about 2 us long.
     - wake_warm testbench, warm_0na, warm_1na and warm_10na rows, and
       range_to_high_gain (0 nA) at every corner
   * - DR-16
     - Switching boost units off refills their common-source nodes through
       the drains, and about 5.6 fC lands on the hold node.
     - serious
     - The boost runs whenever the pixel is enabled. Only a minimum
       transmission gate with half-size dummies steers its output between
       the hold node and a parking replica, so no large node switches at the
       end of the window.
     - acq_edge bench, acq_end_hold_step row (0.07 mV at tt, schematic),
       and the warm wake rows of the wake_warm testbench
   * - DR-17
     - A proportional boost of unit copies keeps each unit's source pole
       while the crossing rises, so the boosted loop has 34 to 40 degrees at
       slow_cold.
     - serious
     - The boost is integral only, one compact pair whose source pole
       scales with its current, and a 0.18 Mohm resistor in series with the
       hold capacitor adds a zero near 0.1 us.
     - Krummenacher stability testbench in the acquisition state, both
       ranges, 0 and 10 nA (phase_margin_krummenacher)
   * - DR-18
     - A one-shot that varies by two ends the window at 5 us, where the
       boost's mismatch current has not decayed.
     - serious
     - The window is a second bias-timed ramp in bias_gate, from the same
       current and capacitor type as the pre-charge timer.
     - bias_start bench, acq_end_first and acq_end_wake rows (1.5 to 3.8 us)
       at every corner, and runs at ff 1.08 V 40 C and ss 1.32 V 40 C outside
       the sign-off (1.95 to 3.32 us). A mismatch run of the wake is not done
       yet (listed in signoff/pending).
   * - DR-19
     - A hit just before the end of the window is integrated at the boosted
       rate, and out is 8 to 20 mV off at 5 us.
     - serious
     - Not fixed. The feedback clamp limits out during the window at tt and
       fast_hot only, and no freeze of the boost is built.
     - acq_edge bench, acq_end_hit rows (4000 e 1.5, 2.3 and 2.7 us after
       the wake, 10 ke at 2.3 us). The hits just before the end of the
       window miss and are listed in signoff/pending.
   * - DR-20
     - krum_fb extracted, high gain: the tails t2 and t3 of the off
       low-gain units float, and the 1.2 V step of hold_n at each wake
       couples onto them, so their pairs draw charge from hs, the hold
       node. Warm wakes 5.53 / 5.52 / 2.69 mV at 0 / 1 / 10 nA at tt.
     - serious
     - Fixed by one pair for both ranges: units 2 and 3 keep only their
       tail sources and M6 legs, switched onto the single pair in low
       gain, so no pair is ever off (design notes, section 36). Four ties
       and followers on the off tails were drawn and run first and missed
       locked rows, the Krummenacher margin or the gated current. The
       single pair needed a pre-charge timer on vbk (section 40) and
       shorter clamp diodes and a wider dummy on the hold node (section 41).
       Warm wakes at most 4.01, 2.83 and 0.67 mV at 0, 1 and 10 nA over
       the three corners, both cells extracted (make signoff).
     - wake_warm testbench and every other whole-circuit testbench, both
       cells extracted
   * - DR-21
     - Time over threshold moves with leakage (10 ke high gain: 692 / 679 /
       615 ns at 0 / 1 / 10 nA), because M4 follows the hold node's share
       of each return with its gm.
     - serious
     - Not fixed. Recorded at 0, 1 and 10 nA in both ranges at tt and
       fast_hot (Time over threshold and overload records, section 1).
     - tot testbench, make records (outside CI)
   * - DR-22
     - Leakage changed while gated: the pre-charge clamp only raises M4's
       current, and the boost moves the hold node at its tail current over
       C_hold, so a large change is not learned within the window.
     - serious
     - Not fixed. Own rows for 10 -> 0, 0 -> 10 and 1 -> 2 nA in high gain
       at the three corners; the misses stand in signoff/pending.
     - wake_leak testbench, gated_leak rows
   * - DR-23
     - 300 ke in high gain at 10 nA leaves out far below its baseline for
       tens of microseconds; a 10 nA leakage step in 1 us while enabled
       puts out at vdd for more than 10 us.
     - moderate
     - Not fixed. Recorded at tt and fast_hot (Time over threshold and
       overload records, section 2).
     - overload testbench, make records (outside CI)
   * - DR-24
     - At fast_hot the off tail switches of the low-gain units pass current
       in high gain: with their tail sources off, tau_f went from 134 to
       142 ns and the baseline rose 4 mV (noise testbench).
     - moderate
     - Fixed with DR-20: no pair is off in either range. Noise testbench
       at fast_hot, both cells extracted: tau_f 183.7 ns and baseline
       276.1 mV, against 151.9 ns and 257.9 mV for the three-pair cell
       extracted (design notes, section 36).
     - noise testbench at fast_hot (tau_f, baseline)
