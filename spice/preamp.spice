* ==============================================================================
* preamp.spice    Power-pulsed Krummenacher preamplifier, top level
* ==============================================================================
.subckt preamp in out en low_gain low_gain_n ibias vdd vss

* bias, power gate and sequencing
Xbias  vdd vss ibias en vbp vcp vcn vbk vbk6 vref off on hold hold_n prech prech_n bias_gate

* amplifier
Xcore  vdd vss in out vbp vcp vcn csa_core
Xrange vdd vss in out low_gain low_gain_n hold hold_n off lg lg_n range_sw
Xkrum  vdd vss in out vref vbk vbk6 lg lg_n hold hold_n prech krum_fb

.ends preamp
