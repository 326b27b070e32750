* core_stability.sp    Core loop gain by double injection, both ranges, 0 and 10 nA
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/range_sw.spice
.include $ROOT/build/xschem/krum_fb.spice
.include $ROOT/build/xschem/bias_gate.spice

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
Ileak  in 0 10n
Cl     out 0 20f

* ------------------------------------------------------------------------------
* Injection at the core input
* ------------------------------------------------------------------------------
Vcore  in inc dc 0 ac 0
Icore  0 inc dc 0 ac 0
Vkrum  out sense dc 0

* One amplifier is swept case by case, because the hold loop inside the
* Krummenacher loop makes a joint operating point of many copies fragile.
* The node sets are the settled transient values of the wake testbench at
* 10 nA (hold node, out and in at 1.08, 1.2 and 1.32 V), as lines in vdd.
.options rshunt=1e12
.nodeset v(xamp.xkrum.hnode)={0.746+1.61*(vdd-1.2)} v(xamp.xkrum.hs)={0.746+1.61*(vdd-1.2)}
+ v(out)={0.36-(vdd-1.2)} v(sense)={0.36-(vdd-1.2)} v(in)={0.35-0.68*(vdd-1.2)} v(inc)={0.35-0.68*(vdd-1.2)}
+ v(xamp.xkrum.nc)={vdd} v(xamp.xkrum.kr)={vdd-0.3}
.control
* Where Newton fails, the operating point comes from a 200 us transient, so
* that the hold loop has settled as it does after a power-up. Its step is
* 20 ns: 50 ns stopped with a time step too small at slow_cold on the
* extracted core, and so did 10 ns at 0 nA in high gain with the 6 x 0.25 um
* input device.
optran 1 1 1 20n 200u 0
op
let vsup = v(vdd)
set vs = $&vsup

* hg_core0
alter vlg dc = 0
alter vlgn dc = $vs
alter ileak dc = 0
op
let op_out = v(out)
wrdata loop_hg_core0_op.txt op_out
alter vcore acmag = 1
ac dec 20 100 10g
let tv = -v(in)/v(inc)
wrdata loop_hg_core0_tv.txt tv
alter vcore acmag = 0
alter icore acmag = 1
ac dec 20 100 10g
let ti = -i(vcore)/(1 + i(vcore))
wrdata loop_hg_core0_ti.txt ti
alter icore acmag = 0

* hg_core10
alter vlg dc = 0
alter vlgn dc = $vs
alter ileak dc = 10n
op
let op_out = v(out)
wrdata loop_hg_core10_op.txt op_out
alter vcore acmag = 1
ac dec 20 100 10g
let tv = -v(in)/v(inc)
wrdata loop_hg_core10_tv.txt tv
alter vcore acmag = 0
alter icore acmag = 1
ac dec 20 100 10g
let ti = -i(vcore)/(1 + i(vcore))
wrdata loop_hg_core10_ti.txt ti
alter icore acmag = 0

* lg_core0
alter vlg dc = $vs
alter vlgn dc = 0
alter ileak dc = 0
op
let op_out = v(out)
wrdata loop_lg_core0_op.txt op_out
alter vcore acmag = 1
ac dec 20 100 10g
let tv = -v(in)/v(inc)
wrdata loop_lg_core0_tv.txt tv
alter vcore acmag = 0
alter icore acmag = 1
ac dec 20 100 10g
let ti = -i(vcore)/(1 + i(vcore))
wrdata loop_lg_core0_ti.txt ti
alter icore acmag = 0

* lg_core10
alter vlg dc = $vs
alter vlgn dc = 0
alter ileak dc = 10n
op
let op_out = v(out)
wrdata loop_lg_core10_op.txt op_out
alter vcore acmag = 1
ac dec 20 100 10g
let tv = -v(in)/v(inc)
wrdata loop_lg_core10_tv.txt tv
alter vcore acmag = 0
alter icore acmag = 1
ac dec 20 100 10g
let ti = -i(vcore)/(1 + i(vcore))
wrdata loop_lg_core10_ti.txt ti
alter icore acmag = 0
.endc
.end
