* krummenacher_stability.sp    Krummenacher loop gain, active and acquisition states
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/csa_core.spice
.include $ROOT/build/xschem/range_sw.spice
.include $ROOT/build/xschem/bias_gate.spice

* ------------------------------------------------------------------------------
* Supply, pins and detectors
* ------------------------------------------------------------------------------
* Two amplifiers with the core loop closed (in joined to inc). In xamp the
* acquisition controls of krum_fb are the bias cell's own, low after its
* window. In xacq they are held in the acquisition state by pin drivers.
Vdd    vdd 0 {vdd}
Xen    en pin_driver level={vdd}
Vlg    lg_s 0 0
Rlg    lg_s lg 1k
Vlgn   lgn_s 0 {vdd}
Rlgn   lgn_s lgn 1k

Xdac   vdd vdd ib dac_mirror
Xamp   in in out sense acq acqn acq acqn en lg lgn ib vdd 0 preamp_open
Cd     in 0 100f
Ileak  in 0 10n
Cl     out 0 20f

Xdacq  vdd vdd ibq dac_mirror
Xacqk  acqk pin_driver level={vdd}
Xacqkn acqkn pin_driver level=0
Xacq   inq inq outq senseq acqq acqnq acqk acqkn en lg lgn ibq vdd 0 preamp_open
Cdq    inq 0 100f
Ileakq inq 0 10n
Clq    outq 0 20f

* ------------------------------------------------------------------------------
* Injection at the Krummenacher sense inputs
* ------------------------------------------------------------------------------
Vkrum  out sense dc 0 ac 0
Ikrum  0 sense dc 0 ac 0
Vkrumq outq senseq dc 0 ac 0
Ikrumq 0 senseq dc 0 ac 0

* The node sets are those of the stability testbench, for both amplifiers.
.options rshunt=1e12
.nodeset v(xamp.xkrum.hnode)={0.746+1.61*(vdd-1.2)} v(xamp.xkrum.hs)={0.746+1.61*(vdd-1.2)}
+ v(out)={0.36-(vdd-1.2)} v(sense)={0.36-(vdd-1.2)} v(in)={0.35-0.68*(vdd-1.2)}
+ v(xamp.xkrum.nc)={vdd} v(xamp.xkrum.kr)={vdd-0.3}
+ v(xacq.xkrum.hnode)={0.746+1.61*(vdd-1.2)} v(xacq.xkrum.hs)={0.746+1.61*(vdd-1.2)}
+ v(outq)={0.36-(vdd-1.2)} v(senseq)={0.36-(vdd-1.2)} v(inq)={0.35-0.68*(vdd-1.2)}
+ v(xacq.xkrum.nc)={vdd} v(xacq.xkrum.kr)={vdd-0.3}
.control
* Where Newton fails, the operating point comes from a 200 us transient with
* 20 ns steps, as in the core stability testbench.
optran 1 1 1 20n 200u 0
op
let vsup = v(vdd)
set vs = $&vsup

* hg_krum0
alter vlg dc = 0
alter vlgn dc = $vs
alter ileak dc = 0n
alter ileakq dc = 0n
op
let op_out = v(out)
wrdata loop_hg_krum0_op.txt op_out
alter vkrum acmag = 1
ac dec 20 100 10g
let tv = -v(out)/v(sense)
wrdata loop_hg_krum0_tv.txt tv
alter vkrum acmag = 0
alter ikrum acmag = 1
ac dec 20 100 10g
let ti = -i(vkrum)/(1 + i(vkrum))
wrdata loop_hg_krum0_ti.txt ti
alter ikrum acmag = 0

* hg_krum10
alter vlg dc = 0
alter vlgn dc = $vs
alter ileak dc = 10n
alter ileakq dc = 10n
op
let op_out = v(out)
wrdata loop_hg_krum10_op.txt op_out
alter vkrum acmag = 1
ac dec 20 100 10g
let tv = -v(out)/v(sense)
wrdata loop_hg_krum10_tv.txt tv
alter vkrum acmag = 0
alter ikrum acmag = 1
ac dec 20 100 10g
let ti = -i(vkrum)/(1 + i(vkrum))
wrdata loop_hg_krum10_ti.txt ti
alter ikrum acmag = 0

* lg_krum0
alter vlg dc = $vs
alter vlgn dc = 0
alter ileak dc = 0n
alter ileakq dc = 0n
op
let op_out = v(out)
wrdata loop_lg_krum0_op.txt op_out
alter vkrum acmag = 1
ac dec 20 100 10g
let tv = -v(out)/v(sense)
wrdata loop_lg_krum0_tv.txt tv
alter vkrum acmag = 0
alter ikrum acmag = 1
ac dec 20 100 10g
let ti = -i(vkrum)/(1 + i(vkrum))
wrdata loop_lg_krum0_ti.txt ti
alter ikrum acmag = 0

* lg_krum10
alter vlg dc = $vs
alter vlgn dc = 0
alter ileak dc = 10n
alter ileakq dc = 10n
op
let op_out = v(out)
wrdata loop_lg_krum10_op.txt op_out
alter vkrum acmag = 1
ac dec 20 100 10g
let tv = -v(out)/v(sense)
wrdata loop_lg_krum10_tv.txt tv
alter vkrum acmag = 0
alter ikrum acmag = 1
ac dec 20 100 10g
let ti = -i(vkrum)/(1 + i(vkrum))
wrdata loop_lg_krum10_ti.txt ti
alter ikrum acmag = 0

* hg_acq0
alter vlg dc = 0
alter vlgn dc = $vs
alter ileakq dc = 0n
op
let op_out = v(outq)
wrdata loop_hg_acq0_op.txt op_out
let boost = v(xacq.xkrum.hb) - v(xacq.xkrum.hnode)
wrdata loop_hg_acq0_boost.txt boost
alter vkrumq acmag = 1
ac dec 20 100 10g
let tv = -v(outq)/v(senseq)
wrdata loop_hg_acq0_tv.txt tv
alter vkrumq acmag = 0
alter ikrumq acmag = 1
ac dec 20 100 10g
let ti = -i(vkrumq)/(1 + i(vkrumq))
wrdata loop_hg_acq0_ti.txt ti
alter ikrumq acmag = 0

* hg_acq10
alter vlg dc = 0
alter vlgn dc = $vs
alter ileakq dc = 10n
op
let op_out = v(outq)
wrdata loop_hg_acq10_op.txt op_out
let boost = v(xacq.xkrum.hb) - v(xacq.xkrum.hnode)
wrdata loop_hg_acq10_boost.txt boost
alter vkrumq acmag = 1
ac dec 20 100 10g
let tv = -v(outq)/v(senseq)
wrdata loop_hg_acq10_tv.txt tv
alter vkrumq acmag = 0
alter ikrumq acmag = 1
ac dec 20 100 10g
let ti = -i(vkrumq)/(1 + i(vkrumq))
wrdata loop_hg_acq10_ti.txt ti
alter ikrumq acmag = 0

* lg_acq0
alter vlg dc = $vs
alter vlgn dc = 0
alter ileakq dc = 0n
op
let op_out = v(outq)
wrdata loop_lg_acq0_op.txt op_out
let boost = v(xacq.xkrum.hb) - v(xacq.xkrum.hnode)
wrdata loop_lg_acq0_boost.txt boost
alter vkrumq acmag = 1
ac dec 20 100 10g
let tv = -v(outq)/v(senseq)
wrdata loop_lg_acq0_tv.txt tv
alter vkrumq acmag = 0
alter ikrumq acmag = 1
ac dec 20 100 10g
let ti = -i(vkrumq)/(1 + i(vkrumq))
wrdata loop_lg_acq0_ti.txt ti
alter ikrumq acmag = 0

* lg_acq10
alter vlg dc = $vs
alter vlgn dc = 0
alter ileakq dc = 10n
op
let op_out = v(outq)
wrdata loop_lg_acq10_op.txt op_out
let boost = v(xacq.xkrum.hb) - v(xacq.xkrum.hnode)
wrdata loop_lg_acq10_boost.txt boost
alter vkrumq acmag = 1
ac dec 20 100 10g
let tv = -v(outq)/v(senseq)
wrdata loop_lg_acq10_tv.txt tv
alter vkrumq acmag = 0
alter ikrumq acmag = 1
ac dec 20 100 10g
let ti = -i(vkrumq)/(1 + i(vkrumq))
wrdata loop_lg_acq10_ti.txt ti
alter ikrumq acmag = 0
.endc
.end
