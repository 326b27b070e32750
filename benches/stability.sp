* stability.sp    Loop gain by double injection, core and Krummenacher loops
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Supply, pins and detector
* ------------------------------------------------------------------------------
Vdd    vdd 0 {vdd}
Xen    en pin_driver level={vdd}
Vlg    lg_s 0 0
Rlg    lg_s lg 1k
Vlgn   lgn_s 0 {vdd}
Rlgn   lgn_s lgn 1k
Xdac   vdd vdd ib dac_mirror
Xamp   in inc out sense acq acqn acq acqn en lg lgn ib vdd 0 preamp_open
Cd     in 0 100f
Ileak  in 0 1n
Cl     out 0 20f

* A second amplifier, with the core loop closed, holds krum_fb in the
* acquisition state through pin drivers on its acquisition controls.
Xdacq  vdd vdd ibq dac_mirror
Xacqk  acqk pin_driver level={vdd}
Xacqkn acqkn pin_driver level=0
Xacq   inq inq outq senseq acqq acqnq acqk acqkn en lg lgn ibq vdd 0 preamp_open
Cdq    inq 0 100f
Ileakq inq 0 0
Clq    outq 0 20f

* ------------------------------------------------------------------------------
* Injection at both breaks, the core input and the Krummenacher sense input
* ------------------------------------------------------------------------------
Vcore  in inc dc 0 ac 0
Icore  0 inc dc 0 ac 0
Vkrum  out sense dc 0 ac 0
Ikrum  0 sense dc 0 ac 0
Vkrumq outq senseq dc 0 ac 0
Ikrumq 0 senseq dc 0 ac 0

* One amplifier is swept case by case, because the hold loop inside the
* Krummenacher loop makes a joint operating point of many copies fragile.
* The node sets are the settled transient values of the wake testbench at
* 10 nA (hold node, out and in at 1.08, 1.2 and 1.32 V), as lines in vdd.
.options rshunt=1e12
.nodeset v(xamp.xkrum.hnode)={0.746+1.61*(vdd-1.2)} v(xamp.xkrum.hs)={0.746+1.61*(vdd-1.2)}
+ v(out)={0.36-(vdd-1.2)} v(sense)={0.36-(vdd-1.2)} v(in)={0.35-0.68*(vdd-1.2)} v(inc)={0.35-0.68*(vdd-1.2)}
+ v(xamp.xkrum.nc)={vdd} v(xamp.xkrum.kr)={vdd-0.3}
+ v(xacq.xkrum.hnode)={0.746+1.61*(vdd-1.2)} v(xacq.xkrum.hs)={0.746+1.61*(vdd-1.2)}
+ v(outq)={0.36-(vdd-1.2)} v(senseq)={0.36-(vdd-1.2)} v(inq)={0.35-0.68*(vdd-1.2)}
+ v(xacq.xkrum.nc)={vdd} v(xacq.xkrum.kr)={vdd-0.3}
.control
* Where Newton fails, the operating point comes from a 200 us transient, so
* that the hold loop has settled as it does after a power-up.
optran 1 1 1 50n 200u 0
op
let vsup = v(vdd)
set vs = $&vsup

* hg_core
alter vlg dc = 0
alter vlgn dc = $vs
alter ileak dc = 1n
op
let op_out = v(out)
wrdata loop_hg_core_op.txt op_out
alter vcore acmag = 1
ac dec 20 100 10g
let tv = -v(in)/v(inc)
wrdata loop_hg_core_tv.txt tv
alter vcore acmag = 0
alter icore acmag = 1
ac dec 20 100 10g
let ti = -i(vcore)/(1 + i(vcore))
wrdata loop_hg_core_ti.txt ti
alter icore acmag = 0

* lg_core
alter vlg dc = $vs
alter vlgn dc = 0
alter ileak dc = 1n
op
let op_out = v(out)
wrdata loop_lg_core_op.txt op_out
alter vcore acmag = 1
ac dec 20 100 10g
let tv = -v(in)/v(inc)
wrdata loop_lg_core_tv.txt tv
alter vcore acmag = 0
alter icore acmag = 1
ac dec 20 100 10g
let ti = -i(vcore)/(1 + i(vcore))
wrdata loop_lg_core_ti.txt ti
alter icore acmag = 0

* hg_krum0
alter vlg dc = 0
alter vlgn dc = $vs
alter ileak dc = 0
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
alter ileak dc = 0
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
op
let op_out = v(outq)
wrdata loop_hg_acq0_op.txt op_out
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

* lg_acq0
alter vlg dc = $vs
alter vlgn dc = 0
op
let op_out = v(outq)
wrdata loop_lg_acq0_op.txt op_out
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
.endc
.end
