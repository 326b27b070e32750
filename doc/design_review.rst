=======================================
Design review of the preamplifier plan
=======================================

1. Scope
========

The plan was reviewed before design work by working concrete cases through it
at the worst corner. Each finding below gives the failing case, its severity,
the fix taken and the testbench or run that covers it. Findings DR-1 to DR-11
come from the first review of the plan, and DR-12 to DR-14 from a second
reading of the plan and the specification. Where the circuit later departed
from the plan, the table says so.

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
       gain.
     - baseline bench in both ranges at every corner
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
     - wake_cases bench, range_change_wake row (missed, listed in
       signoff/pending)
   * - DR-9
     - A full-scale hit moves the hold node by Q/C_hold and the M4 current
       by 10 to 50 %.
     - moderate
     - M4 of 0.15/10 um in strong inversion, hold-loop time constant near
       3 us with 0.5 pF.
     - not run yet (listed in signoff/pending)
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
       (0.3 x 0.2 um) to keep vref in its window (design notes, section 1),
       so the stretch row is missed.
     - baseline_sigma, 30 samples at tt
   * - DR-12
     - A long gate-off. Leakage towards vss lowers the hold node, and a
       clamp that only pulls down cannot restore it.
     - serious
     - Every device on the held node is a PMOS diffusion or a gate (PMOS
       hold switch, M4 and its replica, PMOS pull-down), so its junctions
       leak towards vdd, where the pre-charge clamp restores it. The node is
       returned to vdd, so it rises with the supply at power-up. An upper
       clamp was tried and removed (design notes, section 4).
     - wake_cases bench, lifted_hold_wake row (the node lifted by 0.16 V
       while gated, as 16 pA would in 5 ms). The clamp restores the node to
       0.8 IK/2, and the remaining 10 nA is learned as in DR-13, so the row
       is missed and listed. A discharged node is not run, because no path
       discharges it.
   * - DR-13
     - First enable, and enable after a range change while gated, take 20
       to 30 us because the leakage state has to be learned at IK/2.
     - serious
     - Not fixed after three attempts. A learning pair rang with the
       Krummenacher loop (design notes, section 3). A transconductor with a
       mirror load settled off the null, and three learning units met the
       range change and the lifted node at tt but learned against unsettled
       bias lines at a first enable (design notes, section 12).
     - wake_cases bench, first_enable and range_change_wake rows, both open
       and listed in signoff/pending
   * - DR-14
     - The phase-margin bench breaks only the core loop, so the
       Krummenacher loop's own margin is never seen.
     - moderate
     - The stability bench also breaks the loop at the Krummenacher sense
       input with the core loop closed, at 0 and 10 nA, in each range, and
       the rows take the lowest margin of all breaks.
     - stability bench
