===========================================
Time over threshold and overload records
===========================================

These records are too long for CI. ``make records`` runs the tot and overload
testbenches (configuration ``tools/records.toml``, which takes every block,
corner and option of the whole-circuit sign-off) at tt and fast_hot. Each
figure below comes from that run on 25 December 2026, on the extracted
csa_core and krum_fb with the schematics of bias_gate and range_sw. Nothing here is
held to a limit; the findings are DR-21 and DR-23 of the design review, and
neither is fixed in this revision.

1. Time over threshold
======================

Each amplifier takes a 1000 e hit at 40 us, whose peak above the baseline sets
the threshold, and then a full-scale hit at 50 us (10 ke in high gain, 30 ke
in low gain). The time over threshold is the time between the rising and the
falling crossing of that threshold above the baseline just before the
full-scale hit (tot testbench, detector 50 fF).

=================  ===========  =========  =========  =========
range, charge      corner       0 nA       1 nA       10 nA
=================  ===========  =========  =========  =========
high gain, 10 ke   tt           716.9 ns   707.6 ns   629.5 ns
high gain, 10 ke   fast_hot     573.1 ns   565.1 ns   513.7 ns
low gain, 30 ke    tt           813.7 ns   802.6 ns   727.1 ns
low gain, 30 ke    fast_hot     692.0 ns   680.7 ns   628.7 ns
=================  ===========  =========  =========  =========

The threshold was 23.2 mV in high gain and 8.39 mV in low gain at tt (24.3 mV
and 9.01 mV at fast_hot). At tt the time over threshold falls by 12 % in high
gain and 11 % in low gain from 0 to 10 nA (DR-21, which traces it to the hold
node's share of each return, followed by M4 with a gm that grows with the
leakage). At fast_hot in high gain it is 80 % of its tt value; with one pair
for both ranges no off pair carries current there (DR-24).

2. Overload and leakage step
============================

The overload case takes a 300 ke hit in high gain at 10 nA at 40 us. The step
case ramps the detector leakage from 0 to 10 nA in 1 us at 40 us on an enabled
amplifier in high gain. The band is 5 mV around the 10 nA baseline before the
hit; the settling time counts from 40 us to the last crossing of a band edge.

==============================================  =========  =========
figure (overload testbench)                     tt         fast_hot
==============================================  =========  =========
undershoot below the baseline after 300 ke      329.1 mV   262.2 mV
out against its baseline 20 us after the hit    -329.0 mV  -261.9 mV
300 ke hit back within 5 mV                     44.2 us    42.2 us
time with out within 0.1 V of vdd, 10 nA step   11.9 us    6.2 us
10 nA step back within 5 mV                     24.5 us    11.8 us
==============================================  =========  =========

After 300 ke, out still sits 12 mV (tt) and 15 mV (fast_hot) above vss 20 us
after the hit; DR-23 traces this to the hold node's share of the hit, which
is restored at IK/2 over C_hold. The leakage step holds out within 0.1 V of
vdd for 11.9 us at tt and 6.2 us at fast_hot.
