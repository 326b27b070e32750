* krummenacher_stability.sp    Krummenacher loop gain, active and acquisition states
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/csa_core.spice
.include $ROOT/build/xschem/range_sw.spice
.include $ROOT/build/xschem/bias_gate.spice

* ------------------------------------------------------------------------------
* Supply, pins and detector
* ------------------------------------------------------------------------------
* One amplifier with its core loop closed (in joined to inc), swept case by
* case through the parameters below. The acquisition controls of krum_fb come
* from their own pin drivers: low in the active state, as the bias cell leaves
* them after its window, and asserted in the acquisition state.
.param low_gain=0 acquire=0 leak=0

Vdd    vdd 0 {vdd}
Xen    en pin_driver level={vdd}
Vlg    lg_s 0 {low_gain*vdd}
Rlg    lg_s lg 1k
Clg    lg 0 100f
Vlgn   lgn_s 0 {(1-low_gain)*vdd}
Rlgn   lgn_s lgn 1k
Clgn   lgn 0 100f
Vacq   acqk_s 0 {acquire*vdd}
Racq   acqk_s acqk 1k
Cacq   acqk 0 100f
Vacqn  acqkn_s 0 {(1-acquire)*vdd}
Racqn  acqkn_s acqkn 1k
Cacqn  acqkn 0 100f

Xdac   vdd vdd ib dac_mirror
Xamp   in in out sense acq acqn acqk acqkn en lg lgn ib vdd 0 preamp_open
Cd     in 0 100f
Ileak  in 0 {leak}
Cl     out 0 20f

* ------------------------------------------------------------------------------
* Injection at the Krummenacher sense input
* ------------------------------------------------------------------------------
Vkrum  out sense dc 0 ac 0
Ikrum  0 sense dc 0 ac 0

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Newton fails from scratch on this amplifier, and so does the transient
* operating point that ngspice falls back on. Each case therefore first runs
* a 200 us transient from rest with the supply present, which enables the
* amplifier as a first enable does. The last values of every named node become the
* node sets of the case (alterparam and reset), and Newton then converges on
* the settled state in a few iterations. A named node that is missing here
* leaves Newton to find it alone, and with the bias nodes left out it fails.
* With 100 us, Newton landed at slow_cold in high gain at 0 nA with out at
* vdd, the input at 0.24 V and the tail above vref (M4 and Ma1 both off),
* against 0.42 V for out at the end of the transient.

* bench pins
.param nt_acq=0 nt_acqk=0 nt_acqkn=0 nt_acqn=0 nt_en=0 nt_ib=0 nt_in=0 nt_lg=0
+ nt_lgn=0 nt_out=0 nt_sense=0
.nodeset v(acq)={nt_acq} v(acqk)={nt_acqk} v(acqkn)={nt_acqkn} v(acqn)={nt_acqn}
+ v(en)={nt_en} v(ib)={nt_ib} v(in)={nt_in} v(lg)={nt_lg} v(lgn)={nt_lgn}
+ v(out)={nt_out} v(sense)={nt_sense}

* bias DAC
.param nd_pref=0
.nodeset v(xdac.pref)={nd_pref}

* lines between blocks
.param np_hold=0 np_hold_n=0 np_lg=0 np_lg_n=0 np_off=0 np_on=0 np_prech=0
+ np_prech_n=0 np_vbk=0 np_vbk6=0 np_vbp=0 np_vcn=0 np_vcp=0 np_vref=0
.nodeset v(xamp.hold)={np_hold} v(xamp.hold_n)={np_hold_n} v(xamp.lg)={np_lg}
+ v(xamp.lg_n)={np_lg_n} v(xamp.off)={np_off} v(xamp.on)={np_on}
+ v(xamp.prech)={np_prech} v(xamp.prech_n)={np_prech_n} v(xamp.vbk)={np_vbk}
+ v(xamp.vbk6)={np_vbk6} v(xamp.vbp)={np_vbp} v(xamp.vcn)={np_vcn}
+ v(xamp.vcp)={np_vcp} v(xamp.vref)={np_vref}

* csa_core
.param nc_x=0 nc_y=0
.nodeset v(xamp.xcore.x)={nc_x} v(xamp.xcore.y)={nc_y}

* range_sw
.param nr_cap=0 nr_lgb=0 nr_mid=0 nr_n1=0 nr_n2=0
.nodeset v(xamp.xrange.cap)={nr_cap} v(xamp.xrange.lgb)={nr_lgb}
+ v(xamp.xrange.mid)={nr_mid} v(xamp.xrange.n1)={nr_n1}
+ v(xamp.xrange.n2)={nr_n2}

* bias_gate
.param nb_a1=0 nb_a2=0 nb_b6o=0 nb_bkg=0 nb_bkq=0 nb_bp1=0 nb_bpf=0 nb_bpg=0
+ nb_cn1=0 nb_cp1=0 nb_d6=0 nb_done=0 nb_done_n=0 nb_end_n=0 nb_f6d=0 nb_f6m=0
+ nb_g6=0 nb_g6r=0 nb_h1=0 nb_kbs=0 nb_kd=0 nb_kfd=0 nb_kfm=0 nb_kg=0 nb_ko=0
+ nb_kr=0 nb_kt=0 nb_l6=0 nb_l6c=0 nb_lc=0 nb_lcs=0 nb_lp=0 nb_lq=0 nb_p1=0
+ nb_pg=0 nb_qf=0 nb_qs=0 nb_qsm=0 nb_rd=0 nb_ro=0 nb_rsm=0 nb_rt=0 nb_rxs=0
+ nb_s6=0 nb_tacq=0 nb_tacqm=0 nb_tramp=0 nb_vb=0 nb_vrr=0 nb_vrs=0 nb_vx=0
+ nb_vxb=0
.nodeset v(xamp.xbias.a1)={nb_a1} v(xamp.xbias.a2)={nb_a2}
+ v(xamp.xbias.b6o)={nb_b6o} v(xamp.xbias.bkg)={nb_bkg}
+ v(xamp.xbias.bkq)={nb_bkq} v(xamp.xbias.bp1)={nb_bp1}
+ v(xamp.xbias.bpf)={nb_bpf} v(xamp.xbias.bpg)={nb_bpg}
+ v(xamp.xbias.cn1)={nb_cn1} v(xamp.xbias.cp1)={nb_cp1} v(xamp.xbias.d6)={nb_d6}
+ v(xamp.xbias.done)={nb_done} v(xamp.xbias.done_n)={nb_done_n}
+ v(xamp.xbias.end_n)={nb_end_n} v(xamp.xbias.f6d)={nb_f6d}
+ v(xamp.xbias.f6m)={nb_f6m} v(xamp.xbias.g6)={nb_g6} v(xamp.xbias.g6r)={nb_g6r}
+ v(xamp.xbias.h1)={nb_h1} v(xamp.xbias.kbs)={nb_kbs} v(xamp.xbias.kd)={nb_kd}
+ v(xamp.xbias.kfd)={nb_kfd} v(xamp.xbias.kfm)={nb_kfm} v(xamp.xbias.kg)={nb_kg}
+ v(xamp.xbias.ko)={nb_ko} v(xamp.xbias.kr)={nb_kr} v(xamp.xbias.kt)={nb_kt}
+ v(xamp.xbias.l6)={nb_l6} v(xamp.xbias.l6c)={nb_l6c} v(xamp.xbias.lc)={nb_lc}
+ v(xamp.xbias.lcs)={nb_lcs} v(xamp.xbias.lp)={nb_lp} v(xamp.xbias.lq)={nb_lq}
+ v(xamp.xbias.p1)={nb_p1} v(xamp.xbias.pg)={nb_pg} v(xamp.xbias.qf)={nb_qf}
+ v(xamp.xbias.qs)={nb_qs} v(xamp.xbias.qsm)={nb_qsm} v(xamp.xbias.rd)={nb_rd}
+ v(xamp.xbias.ro)={nb_ro} v(xamp.xbias.rsm)={nb_rsm} v(xamp.xbias.rt)={nb_rt}
+ v(xamp.xbias.rxs)={nb_rxs} v(xamp.xbias.s6)={nb_s6}
+ v(xamp.xbias.tacq)={nb_tacq} v(xamp.xbias.tacqm)={nb_tacqm}
+ v(xamp.xbias.tramp)={nb_tramp} v(xamp.xbias.vb)={nb_vb}
+ v(xamp.xbias.vrr)={nb_vrr} v(xamp.xbias.vrs)={nb_vrs} v(xamp.xbias.vx)={nb_vx}
+ v(xamp.xbias.vxb)={nb_vxb}

* krum_fb
.param nk_c1=0 nk_c2=0 nk_c3=0 nk_cd=0 nk_cu=0 nk_hb=0 nk_hc=0 nk_hnode=0
+ nk_hs=0 nk_j2=0 nk_j3=0 nk_k1=0 nk_k2=0 nk_k3=0 nk_kb=0 nk_kd=0 nk_kq=0
+ nk_kr=0 nk_ks=0 nk_nc=0 nk_r62=0 nk_r63=0 nk_s6b=0 nk_s61=0 nk_s62=0 nk_s63=0
+ nk_t1=0 nk_tb=0
.nodeset v(xamp.xkrum.c1)={nk_c1} v(xamp.xkrum.c2)={nk_c2}
+ v(xamp.xkrum.c3)={nk_c3} v(xamp.xkrum.cd)={nk_cd} v(xamp.xkrum.cu)={nk_cu}
+ v(xamp.xkrum.hb)={nk_hb} v(xamp.xkrum.hc)={nk_hc}
+ v(xamp.xkrum.hnode)={nk_hnode} v(xamp.xkrum.hs)={nk_hs}
+ v(xamp.xkrum.j2)={nk_j2} v(xamp.xkrum.j3)={nk_j3} v(xamp.xkrum.k1)={nk_k1}
+ v(xamp.xkrum.k2)={nk_k2} v(xamp.xkrum.k3)={nk_k3} v(xamp.xkrum.kb)={nk_kb}
+ v(xamp.xkrum.kd)={nk_kd} v(xamp.xkrum.kq)={nk_kq} v(xamp.xkrum.kr)={nk_kr}
+ v(xamp.xkrum.ks)={nk_ks} v(xamp.xkrum.nc)={nk_nc} v(xamp.xkrum.r62)={nk_r62}
+ v(xamp.xkrum.r63)={nk_r63} v(xamp.xkrum.s6b)={nk_s6b}
+ v(xamp.xkrum.s61)={nk_s61} v(xamp.xkrum.s62)={nk_s62}
+ v(xamp.xkrum.s63)={nk_s63} v(xamp.xkrum.t1)={nk_t1} v(xamp.xkrum.tb)={nk_tb}

* A 1 Tohm shunt on every node, as in the core and whole-circuit stability
* testbenches: without it the settling transient from uic stopped at tt with
* a time step too small where the pre-charge timer ends.
.options rshunt=1e12
.control
* loop signals and the named nodes
save vkrum#branch acq acqk acqkn acqn en ib in lg lgn out sense xdac.pref
+ xamp.hold xamp.hold_n xamp.lg xamp.lg_n xamp.off xamp.on xamp.prech xamp.prech_n
+ xamp.vbk xamp.vbk6 xamp.vbp xamp.vcn xamp.vcp xamp.vref xamp.xcore.x
+ xamp.xcore.y xamp.xrange.cap xamp.xrange.lgb xamp.xrange.mid xamp.xrange.n1
+ xamp.xrange.n2
+ xamp.xbias.a1 xamp.xbias.a2 xamp.xbias.b6o xamp.xbias.bkg xamp.xbias.bkq
+ xamp.xbias.bp1 xamp.xbias.bpf xamp.xbias.bpg xamp.xbias.cn1 xamp.xbias.cp1
+ xamp.xbias.d6 xamp.xbias.done xamp.xbias.done_n xamp.xbias.end_n
+ xamp.xbias.f6d xamp.xbias.f6m xamp.xbias.g6 xamp.xbias.g6r xamp.xbias.h1
+ xamp.xbias.kbs xamp.xbias.kd xamp.xbias.kfd xamp.xbias.kfm xamp.xbias.kg
+ xamp.xbias.ko xamp.xbias.kr xamp.xbias.kt xamp.xbias.l6 xamp.xbias.l6c
+ xamp.xbias.lc xamp.xbias.lcs xamp.xbias.lp xamp.xbias.lq xamp.xbias.p1
+ xamp.xbias.pg xamp.xbias.qf xamp.xbias.qs xamp.xbias.qsm xamp.xbias.rd
+ xamp.xbias.ro xamp.xbias.rsm xamp.xbias.rt xamp.xbias.rxs xamp.xbias.s6
+ xamp.xbias.tacq xamp.xbias.tacqm xamp.xbias.tramp xamp.xbias.vb xamp.xbias.vrr
+ xamp.xbias.vrs xamp.xbias.vx xamp.xbias.vxb xamp.xkrum.c1 xamp.xkrum.c2
+ xamp.xkrum.c3 xamp.xkrum.cd xamp.xkrum.cu xamp.xkrum.hb xamp.xkrum.hc
+ xamp.xkrum.hnode xamp.xkrum.hs xamp.xkrum.j2 xamp.xkrum.j3 xamp.xkrum.k1
+ xamp.xkrum.k2 xamp.xkrum.k3 xamp.xkrum.kb xamp.xkrum.kd xamp.xkrum.kq
+ xamp.xkrum.kr xamp.xkrum.ks xamp.xkrum.nc xamp.xkrum.r62 xamp.xkrum.r63
+ xamp.xkrum.s6b xamp.xkrum.s61 xamp.xkrum.s62 xamp.xkrum.s63 xamp.xkrum.t1
+ xamp.xkrum.tb

foreach acquire 0 1
  foreach low_gain 0 1
    foreach leak 0 10

      * case
      if $low_gain = 1
        set gain = lg
      else
        set gain = hg
      end
      if $acquire = 1
        set state = acq
      else
        set state = krum
      end
      set case = loop_{$gain}_{$state}{$leak}
      alterparam low_gain = $low_gain
      alterparam acquire = $acquire
      alterparam leak = {$leak}n
      reset

      * settling transient
      tran 50n 200u uic
      let last = length(time) - 1
      let value = v(out)[last]
      set settled_out = $&value
      let value = v(xamp.xkrum.hnode)[last]
      set settled_hold = $&value
      foreach node acq acqk acqkn acqn en ib in lg lgn out sense
        let value = v({$node})[last]
        set volts = $&value
        alterparam nt_{$node} = $volts
      end
      foreach node pref
        let value = v(xdac.{$node})[last]
        set volts = $&value
        alterparam nd_{$node} = $volts
      end
      foreach node hold hold_n lg lg_n off on prech prech_n vbk vbk6 vbp vcn vcp
+       vref
        let value = v(xamp.{$node})[last]
        set volts = $&value
        alterparam np_{$node} = $volts
      end
      foreach node x y
        let value = v(xamp.xcore.{$node})[last]
        set volts = $&value
        alterparam nc_{$node} = $volts
      end
      foreach node cap lgb mid n1 n2
        let value = v(xamp.xrange.{$node})[last]
        set volts = $&value
        alterparam nr_{$node} = $volts
      end
      foreach node a1 a2 b6o bkg bkq bp1 bpf bpg cn1 cp1 d6 done done_n end_n
+       f6d f6m g6 g6r h1 kbs kd kfd kfm kg ko kr kt l6 l6c lc lcs lp lq p1 pg qf qs
+       qsm rd ro rsm rt rxs s6 tacq tacqm tramp vb vrr vrs vx vxb
        let value = v(xamp.xbias.{$node})[last]
        set volts = $&value
        alterparam nb_{$node} = $volts
      end
      foreach node c1 c2 c3 cd cu hb hc hnode hs j2 j3 k1 k2 k3 kb kd kq kr ks
+       nc r62 r63 s6b s61 s62 s63 t1 tb
        let value = v(xamp.xkrum.{$node})[last]
        set volts = $&value
        alterparam nk_{$node} = $volts
      end
      reset

      * operating point
      op
      let op_out = v(out)
      let op_hold = v(xamp.xkrum.hnode)
      let tran_out = $settled_out
      let tran_hold = $settled_hold
      wrdata {$case}_op.txt op_out op_hold tran_out tran_hold
      if $acquire = 1
        let boost = v(xamp.xkrum.hb) - v(xamp.xkrum.hnode)
        wrdata {$case}_boost.txt boost
      end

      * double injection
      alter vkrum acmag = 1
      ac dec 20 100 10g
      let tv = -v(out)/v(sense)
      wrdata {$case}_tv.txt tv
      alter vkrum acmag = 0
      alter ikrum acmag = 1
      ac dec 20 100 10g
      let ti = -i(vkrum)/(1 + i(vkrum))
      wrdata {$case}_ti.txt ti
      alter ikrum acmag = 0
      destroy all

    end
  end
end
.endc
.end
