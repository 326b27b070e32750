* ==============================================================================
* fixture.spice    Bench periphery for the preamplifier
* ==============================================================================

* ------------------------------------------------------------------------------
* Column bias DAC, 1 uA sourced from vdd
* ------------------------------------------------------------------------------
* The reference diode takes its own supply pin, so a bench can leave the
* shared periphery reference out of the pixel's power.
.subckt dac_mirror vdd vdd_ref out
Iref   pref 0 1u
XMref  pref pref vdd_ref vdd sg13_lv_pmos w=2u l=2u
XMout  out  pref vdd     vdd sg13_lv_pmos w=2u l=2u
.ends dac_mirror

* ------------------------------------------------------------------------------
* Detector, capacitance and leakage drawn out of the input
* ------------------------------------------------------------------------------
.subckt detector in cd=50f ileak=1n
Cd     in 0 {cd}
Il     in 0 {ileak}
.ends detector

* ------------------------------------------------------------------------------
* Pin driver, 1 kohm source into 100 fF of pad and array wiring
* ------------------------------------------------------------------------------
.subckt pin_driver out level=0
Vpin   src 0 {level}
Rpin   src out 1k
Cpin   out 0 100f
.ends pin_driver

* ------------------------------------------------------------------------------
* Detector whose leakage ramps to a new value
* ------------------------------------------------------------------------------
.subckt detector_step in cd=50f ileak=1n ileak_after=1n tstep=50u tramp=1u
Cd     in 0 {cd}
Il     in 0 pwl(0 {ileak} {tstep} {ileak} {tstep+tramp} {ileak_after})
.ends detector_step
