* ==============================================================================
* preamp.spice    Power-pulsed Krummenacher preamplifier, top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Open-loop level
* ------------------------------------------------------------------------------
* The core input (inc), the Krummenacher sense input (sense: the unit and
* boost pairs; the acquisition clamp joins out on a pin of its own) and the
* acquisition controls into krum_fb (acqk, acqk_n) are ports of their own, so
* a stability testbench can break either loop and hold the acquisition state.
* preamp closes all of them.
.subckt preamp_open in inc out sense acq acq_n acqk acqk_n en low_gain low_gain_n
+ ibias vdd vss

* bias, power gate and sequencing
Xbias  vdd vss ibias en vbp vcp vcn vbk vbk6 vref off on hold hold_n prech prech_n acq acq_n
+      bias_gate

* amplifier
Xcore  vdd vss inc out vbp vcp vcn csa_core
Xrange vdd vss in out low_gain low_gain_n hold hold_n off lg lg_n range_sw
Xkrum  vdd vss in sense vref vbk vbk6 lg lg_n hold hold_n prech acqk acqk_n on off
+      out krum_fb

* wiring between blocks, about 20 um of control line each
Cw_acq     acqk     vss 2f
Cw_acq_n   acqk_n   vss 2f
Cw_hold    hold     vss 2f
Cw_hold_n  hold_n   vss 2f
Cw_prech   prech    vss 2f
Cw_on      on       vss 2f
Cw_off     off      vss 2f
Cw_lg      lg       vss 2f
Cw_lg_n    lg_n     vss 2f

.ends preamp_open

* ------------------------------------------------------------------------------
* Closed loop
* ------------------------------------------------------------------------------
.subckt preamp in out en low_gain low_gain_n ibias vdd vss
Xloop  in in out out acq acq_n acq acq_n en low_gain low_gain_n ibias vdd vss
+      preamp_open
.ends preamp
