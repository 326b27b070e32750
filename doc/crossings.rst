==========================
Corner crossings
==========================

The shortest testbench of each block was run once at the corners that cross
the specification's ranges, outside CI, by ``make crossings`` (the corners are
defined in ``tools/crossings.toml``). Each figure below comes from that run on
23 December 2026, on the schematic of bias_gate, range_sw and krum_fb with the
extracted csa_core. The rows named typical (22.7 to 29.4 and 7.57 to 9.79
mV/ke) hold at tt only, so their windows are not applied here.

1. Corners
==========

The following table defines the crossing corners.

============  =======  =======  =====  ========
corner        devices  supply   temp   passives
============  =======  =======  =====  ========
ff_1v08_40c   ff       1.08 V   40 C   bcs
ss_1v32_40c   ss       1.32 V   40 C   wcs
ss_bcs        ss       1.08 V   -40 C  bcs
ff_wcs        ff       1.32 V   40 C   wcs
============  =======  =======  =====  ========

2. Results
==========

The following table holds the figures of the function, wake and bias_start
testbenches.

==========================  ===========  ===========  ======  ======  =====
figure                      ff_1v08_40c  ss_1v32_40c  ss_bcs  ff_wcs  limit
==========================  ===========  ===========  ======  ======  =====
charge gain, high (mV/ke)   23.9         21.6         25.7    16.0    20.0 to 30.7
charge gain, low (mV/ke)    9.10         7.80         9.33    7.34    6.68 to 10.24
wake baseline (mV)          2.95         0.21         0.07    6.43    5
wake amplitude (%)          0.11         0.03         0.02    4.89    5
start-up (us)               6.9          11.1         9.1     9.5     50
acquisition end (us)        2.02         3.33         2.58    2.87    1.5 to 3.8
first vref error (mV)       3.08         10.9         11.5    2.46    1
warm vref error (mV)        1.54         1.55         0.75    0.90    1
==========================  ===========  ===========  ======  ======  =====

The vbk and vbk6 errors stay under 0.16 mV at every crossing.

3. Misses
=========

Fast devices with wcs passives lose a third of the high-gain charge gain
(16.0 mV/ke against 20.0) and miss the wake baseline (6.43 mV). The same
devices with bcs passives at the same supply and temperature (the fast_hot
corner of the sign-off run) give 23.9 mV/ke, so the passives move the
circuit. Two further runs of the function testbench at fast_hot split the
passives: wcs capacitors with bcs resistors gave 20.6 mV/ke (the feedback
MIM capacitor is larger, and the gain scales as 1/Cf), and wcs resistors with
bcs capacitors gave 18.3 mV/ke.

The resistor was found by lengthening one rhigh resistor at a time by the
ratio of the wcs to the bcs sheet resistance (1700 to 1020 ohm/sq) in the
function testbench at fast_hot (ngspice on a copy of the sign-off deck,
schematic with the extracted csa_core, 24 December 2026). The following
table gives the high-gain charge gain of each run.

========================================  ============
resistor at wcs                           mV/ke
========================================  ============
none (fast_hot)                           23.9
Rcp, vcp leg                              24.0
Rf, vbp filter                            23.9
Rcn, vcn leg                              17.9
Rk, vbk follower                          23.9
R6, vbk6 follower                         23.9
Rz, hold node                             23.9
========================================  ============

vcn is the VGS of an M2 replica over the drop of Rcn, and that drop sets the
drain voltage of the input device M1. In the same runs, read 39 us after
the enable, M1's drain sits at 0.123 V at fast_hot and at 0.191 V with Rcn
at wcs, while the output stays at 0.257 V, so the cascode M2 keeps only 65
mV, leaves saturation and the open-loop gain falls. M1 has only 0.123 V at
fast_hot itself, so a shorter Rcn cannot hold both devices in saturation
over the resistor spread. The mend needs a drain-voltage reference that
tracks the devices (a triode replica of M1 in place of Rcn) or a higher
baseline at fast corners, and is open in the pending list.

The present circuit, with both cells extracted, misses at fast devices with
wcs passives too, in high-gain charge gain and in high-gain linearity, for
the same cause. The figures of this record are those of the earlier circuit;
``make crossings`` has not been run on the present one.

The first-enable vref error misses at every crossing, as
at the sign-off corners, because the vref chain lengthened for matching
settles late. Both are open in the pending list.
