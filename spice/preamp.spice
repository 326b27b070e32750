* ==============================================================================
* preamp.spice    Power-pulsed Krummenacher preamplifier, top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Open-loop level
* ------------------------------------------------------------------------------
* The core input (inc) and the Krummenacher sense input (sense) are ports of
* their own, so a stability testbench can break either loop. preamp closes
* both.
.subckt preamp_open in inc out sense en low_gain low_gain_n ibias vdd vss

* bias, power gate and sequencing
Xbias  vdd vss ibias en vbp vcp vcn vbk vbk6 vref off on hold hold_n prech prech_n acq acq_n
+      bias_gate

* amplifier
Xcore  vdd vss inc out vbp vcp vcn csa_core
Xrange vdd vss in out low_gain low_gain_n hold hold_n off lg lg_n range_sw
Xkrum  vdd vss in sense vref vbk vbk6 lg lg_n hold hold_n prech krum_fb

.ends preamp_open

* ------------------------------------------------------------------------------
* Closed loop
* ------------------------------------------------------------------------------
.subckt preamp in out en low_gain low_gain_n ibias vdd vss
Xloop  in in out out en low_gain low_gain_n ibias vdd vss preamp_open
.ends preamp
