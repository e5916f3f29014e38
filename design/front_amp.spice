* ==============================================================================
* front_amp.spice : two auto-zeroed preamplifiers sharing one output stage
* ==============================================================================
.subckt front_amp vdda vssa vgap vgan vgbp vgbn outp outn vcm ib pd p1 p1b p1e p1eb p2 p2b p2e p2eb
* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xmenp    enable     pd      vdda  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ logic size; power-down is static
xmenn    enable     pd      vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmoffib  ib         enable  vdda  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmoffld  load_gate  enable  vdda  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmoffrp  replica    pd      vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmoffcn  cascode_n  pd      vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmoffca  control_a  pd      vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmoffcb  control_b  pd      vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmoffgp  gate_p     pd      vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmoffgn  gate_n     pd      vssa  vssa  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Reference and replica
* ------------------------------------------------------------------------------
xmref    reference       ib              vdda         vdda         sky130_fd_pr__pfet_01v8_lvt  w=80    l=4    nf=8   ad=23.2    as=23.2    pd=84.64   ps=84.64   $ one unit, 10 uA; every ib mirror is 4 um long, 320 um2 a unit, for matching
xmrefc   ib              replica         reference    reference    sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.5  nf=4  ad=11.6    as=11.6    pd=42.32  ps=42.32  $ in triode, so the reference drain sits just above ib
xmrsrc   replica_top     ib              vdda         vdda         sky130_fd_pr__pfet_01v8_lvt  w=800   l=4    nf=80  ad=232     as=232     pd=846.4   ps=846.4   $ ten units feed the 100 uA replica branch
* The replica drain is lifted to the output common mode by xrrls, so that xmrep and
* xmonp work at the same drain voltage. xmrsad returns the 2 uA that xmrls draws.
xmrsft   replica_drain   replica         replica_top  replica_top  sky130_fd_pr__pfet_01v8_lvt  w=100   l=0.5  nf=10  ad=29      as=29      pd=105.8   ps=105.8   $ cascode of the replica branch, wide so xmrsrc keeps its headroom at ss_cold
xmrep    replica_drain   replica         vssa         vssa         sky130_fd_pr__nfet_01v8_lvt  w=25    l=1.25 nf=5   ad=7.25    as=7.25    pd=27.9    ps=27.9    $ full copy of the output device at 100 uA, since its offset reaches both outputs through gm/Id
xmrsad   replica_drain   ib              vdda         vdda         sky130_fd_pr__pfet_01v8_lvt  w=16    l=4    nf=2   ad=4.64    as=4.64    pd=17.16   ps=17.16   $ returns the shift current
xmrls    replica         replica         vssa         vssa         sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=1.25 nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58    $ 2 uA
xrrls    replica_drain   replica         vssa         sky130_fd_pr__res_high_po  w=0.35  l=131                                                            $ 0.25 V at 2 uA
xcrls    replica_drain   replica         sky130_fd_pr__cap_mim_m3_1  w=15  l=15   $ bypasses the level-shift resistor at the loop frequencies
xmcnsrc  cascode_n       ib              vdda         vdda         sky130_fd_pr__pfet_01v8_lvt  w=40    l=4    nf=4   ad=11.6    as=11.6    pd=42.32   ps=42.32   $ half a unit, 5 uA for the cascode gate diode
xmcnd    cascode_n       cascode_n       vssa         vssa         sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=2.65 nf=1  ad=0.145   as=0.145   pd=1.58   ps=1.58   $ narrow and long, so the gate sits a vdsat over the fold nodes
xmlrn    load_reference  replica         vssa         vssa         sky130_fd_pr__nfet_01v8_lvt  w=1.25  l=1.25 nf=1   ad=0.3625  as=0.3625  pd=3.08    ps=3.08    $ 1:20 of the output device, a reference for the CMFB load gate
xmlrd    load_reference  load_reference  vdda         vdda         sky130_fd_pr__pfet_01v8_lvt  w=3     l=1    nf=1  ad=0.87    as=0.87    pd=6.58   ps=6.58   $ diode copy of the output loads at the same current density

* ------------------------------------------------------------------------------
* Preamplifier A
* ------------------------------------------------------------------------------
xmatail  tail_a   ib         vdda       vdda                       sky130_fd_pr__pfet_01v8_lvt  w=320  l=4    nf=32  ad=92.8  as=92.8  pd=338.56  ps=338.56   $ four units, 40 uA
xradg1   tail_a   source_a1  vssa       sky130_fd_pr__res_high_po  w=2.85                       l=0.5                                                    $ about 0.2 kohm, gm R near 0.05, so the fold noise is not magnified
xradg2   tail_a   source_a2  vssa       sky130_fd_pr__res_high_po  w=2.85                       l=0.5
xmain1   fold_a1  vgap       source_a1  tail_a                     sky130_fd_pr__pfet_01v8_lvt  w=80  l=0.5  nf=8  ad=23.2  as=23.2  pd=84.64  ps=84.64   $ 20 uA each; wide for a high gm/Id, which leaves the tail its headroom at ss_cold
xmain2   fold_a2  vgan       source_a2  tail_a                     sky130_fd_pr__pfet_01v8_lvt  w=80  l=0.5  nf=8  ad=23.2  as=23.2  pd=84.64  ps=84.64
* sinks of eight equal units a side
xmask1a  fold_a1  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 2.5 um long for a low gm/Id, since the sinks dominate the noise
xmask1b  fold_a1  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask1c  fold_a1  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask1d  fold_a1  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask1e  fold_a1  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask1f  fold_a1  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask1g  fold_a1  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask1h  fold_a1  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask2a  fold_a2  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask2b  fold_a2  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask2c  fold_a2  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask2d  fold_a2  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask2e  fold_a2  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask2f  fold_a2  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask2g  fold_a2  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmask2h  fold_a2  control_a  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmanc1   out_an   cascode_n  fold_a1    vssa                       sky130_fd_pr__nfet_01v8_lvt  w=16  l=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58   $ wide for a low vdsat, which leaves the long sinks their headroom at ff_hot
xmanc2   out_ap   cascode_n  fold_a2    vssa                       sky130_fd_pr__nfet_01v8_lvt  w=16  l=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xmapc1   out_an   replica    load_a1    load_a1                    sky130_fd_pr__pfet_01v8_lvt  w=40  l=1    nf=4  ad=11.6  as=11.6  pd=42.32  ps=42.32  $ 1 um: output resistance for 80 dB at 105 C
xmapc2   out_ap   replica    load_a2    load_a2                    sky130_fd_pr__pfet_01v8_lvt  w=40  l=1    nf=4  ad=11.6  as=11.6  pd=42.32  ps=42.32
* The output branch carries less than half the tail, so a full input step cuts the
* cascode off and the output slews at the load current in that direction.
xmald1   load_a1  ib         vdda       vdda                       sky130_fd_pr__pfet_01v8_lvt  w=120 l=4    nf=12 ad=34.8  as=34.8  pd=126.96  ps=126.96   $ one and a half units, 15 uA a side into the output branch
xmald2   load_a2  ib         vdda       vdda                       sky130_fd_pr__pfet_01v8_lvt  w=120 l=4    nf=12 ad=34.8  as=34.8  pd=126.96  ps=126.96

* output common mode against the replica
xmacs1  common_a1  ib         vdda       vdda       sky130_fd_pr__pfet_01v8_lvt  w=40    l=4  nf=4  ad=11.6    as=11.6    pd=42.32  ps=42.32   $ 5 uA a side for the common-mode pairs
xmacs2  common_a2  ib         vdda       vdda       sky130_fd_pr__pfet_01v8_lvt  w=40    l=4  nf=4  ad=11.6    as=11.6    pd=42.32  ps=42.32
xmacm1  dump_a     out_ap     common_a1  common_a1  sky130_fd_pr__pfet_01v8_lvt  w=64     l=1  nf=8  ad=18.56   as=18.56   pd=68.64   ps=68.64   $ 64 um2 a device: pair offset under 1% of the output current
xmacm2  control_a  replica    common_a1  common_a1  sky130_fd_pr__pfet_01v8_lvt  w=64     l=1  nf=8  ad=18.56   as=18.56   pd=68.64   ps=68.64
xmacm3  dump_a     out_an     common_a2  common_a2  sky130_fd_pr__pfet_01v8_lvt  w=64     l=1  nf=8  ad=18.56   as=18.56   pd=68.64   ps=68.64
xmacm4  control_a  replica    common_a2  common_a2  sky130_fd_pr__pfet_01v8_lvt  w=64     l=1  nf=8  ad=18.56   as=18.56   pd=68.64   ps=68.64
* The mirror makes control_a a high-impedance node, so the fold-sink, load and tail
* errors no longer reach the output stage. xracz and xcacz give the loop its zero.
xmacmx  dump_a     dump_a     vssa       vssa       sky130_fd_pr__nfet_01v8_lvt  w=2.28  l=5    nf=1  ad=0.661  as=0.661  pd=5.14  ps=5.14     $ 5 uA at a sink unit's current per square, so dump and control sit near one voltage; 11.4 um2, since its offset reaches the output stage
xmacmd  control_a  dump_a     vssa       vssa       sky130_fd_pr__nfet_01v8_lvt  w=2.28  l=5    nf=1  ad=0.661  as=0.661  pd=5.14  ps=5.14
xracz   control_a  zero_a     vssa       sky130_fd_pr__res_high_po  w=0.35  l=6.5                                                         $ 6 kohm sets the crossover
xcacz   zero_a     vssa         sky130_fd_pr__cap_mim_m3_1  w=54  l=54                                                                       $ 5.8 pF, zero near 4.5 MHz

* auto-zero, open from the early phase
xmazn1  vgap  p1e   out_an  vssa  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ auto-zero switch, small to limit charge injection
xmazp1  vgap  p1eb  out_an  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmazn2  vgan  p1e   out_ap  vssa  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmazp2  vgan  p1eb  out_ap  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* top-plate reset for the first part of sampling
* The top plates are shorted while the bottom plates jump to the input, because that
* kick of up to 0.6 V would otherwise leave the preamplifier slewing into the sample.
xmadp   delay_a  p1b      pull_a   pull_a  sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmadn   delay_a  p1b      vssa     vssa    sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmarp1  stack_a  p1b      vdda     vdda    sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xmarp2  reset_a  delay_a  stack_a  vdda    sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xmarn1  reset_a  p1b      vssa     vssa    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmarn2  reset_a  delay_a  vssa     vssa    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmash   vgap     reset_a  vgan     vssa    sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ shorts the top plates while the reset lasts

* reset length, 10 ns at tt and 20 ns at ss_cold
xradl  vdda     pull_a  vssa                        sky130_fd_pr__res_high_po  w=0.35  l=80
xcadl  delay_a  vssa    sky130_fd_pr__cap_mim_m3_1  w=8                        l=8

* ------------------------------------------------------------------------------
* Preamplifier B
* ------------------------------------------------------------------------------
xmbtail  tail_b   ib         vdda       vdda                       sky130_fd_pr__pfet_01v8_lvt  w=320  l=4    nf=32  ad=92.8  as=92.8  pd=338.56  ps=338.56   $ four units, 40 uA
xrbdg1   tail_b   source_b1  vssa       sky130_fd_pr__res_high_po  w=2.85                       l=0.5                                                    $ about 0.2 kohm, gm R near 0.05, so the fold noise is not magnified
xrbdg2   tail_b   source_b2  vssa       sky130_fd_pr__res_high_po  w=2.85                       l=0.5
xmbin1   fold_b1  vgbp       source_b1  tail_b                     sky130_fd_pr__pfet_01v8_lvt  w=80  l=0.5  nf=8  ad=23.2  as=23.2  pd=84.64  ps=84.64   $ 20 uA each; wide for a high gm/Id, which leaves the tail its headroom at ss_cold
xmbin2   fold_b2  vgbn       source_b2  tail_b                     sky130_fd_pr__pfet_01v8_lvt  w=80  l=0.5  nf=8  ad=23.2  as=23.2  pd=84.64  ps=84.64
* sinks of eight equal units a side
xmbsk1a  fold_b1  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 2.5 um long for a low gm/Id, since the sinks dominate the noise
xmbsk1b  fold_b1  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk1c  fold_b1  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk1d  fold_b1  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk1e  fold_b1  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk1f  fold_b1  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk1g  fold_b1  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk1h  fold_b1  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk2a  fold_b2  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk2b  fold_b2  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk2c  fold_b2  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk2d  fold_b2  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk2e  fold_b2  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk2f  fold_b2  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk2g  fold_b2  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbsk2h  fold_b2  control_b  vssa       vssa                       sky130_fd_pr__nfet_01v8_lvt  w=1   l=2.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbnc1   out_bn   cascode_n  fold_b1    vssa                       sky130_fd_pr__nfet_01v8_lvt  w=16  l=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58   $ wide for a low vdsat, which leaves the long sinks their headroom at ff_hot
xmbnc2   out_bp   cascode_n  fold_b2    vssa                       sky130_fd_pr__nfet_01v8_lvt  w=16  l=1    nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
xmbpc1   out_bn   replica    load_b1    load_b1                    sky130_fd_pr__pfet_01v8_lvt  w=40  l=1    nf=4  ad=11.6  as=11.6  pd=42.32  ps=42.32  $ 1 um: output resistance for 80 dB at 105 C
xmbpc2   out_bp   replica    load_b2    load_b2                    sky130_fd_pr__pfet_01v8_lvt  w=40  l=1    nf=4  ad=11.6  as=11.6  pd=42.32  ps=42.32
* The output branch carries less than half the tail, so a full input step cuts the
* cascode off and the output slews at the load current in that direction.
xmbld1   load_b1  ib         vdda       vdda                       sky130_fd_pr__pfet_01v8_lvt  w=120 l=4    nf=12 ad=34.8  as=34.8  pd=126.96  ps=126.96   $ one and a half units, 15 uA a side into the output branch
xmbld2   load_b2  ib         vdda       vdda                       sky130_fd_pr__pfet_01v8_lvt  w=120 l=4    nf=12 ad=34.8  as=34.8  pd=126.96  ps=126.96

* output common mode against the replica
xmbcs1  common_b1  ib         vdda       vdda       sky130_fd_pr__pfet_01v8_lvt  w=40    l=4  nf=4  ad=11.6    as=11.6    pd=42.32  ps=42.32   $ 5 uA a side for the common-mode pairs
xmbcs2  common_b2  ib         vdda       vdda       sky130_fd_pr__pfet_01v8_lvt  w=40    l=4  nf=4  ad=11.6    as=11.6    pd=42.32  ps=42.32
xmbcm1  dump_b     out_bp     common_b1  common_b1  sky130_fd_pr__pfet_01v8_lvt  w=64     l=1  nf=8  ad=18.56   as=18.56   pd=68.64   ps=68.64   $ 64 um2 a device: pair offset under 1% of the output current
xmbcm2  control_b  replica    common_b1  common_b1  sky130_fd_pr__pfet_01v8_lvt  w=64     l=1  nf=8  ad=18.56   as=18.56   pd=68.64   ps=68.64
xmbcm3  dump_b     out_bn     common_b2  common_b2  sky130_fd_pr__pfet_01v8_lvt  w=64     l=1  nf=8  ad=18.56   as=18.56   pd=68.64   ps=68.64
xmbcm4  control_b  replica    common_b2  common_b2  sky130_fd_pr__pfet_01v8_lvt  w=64     l=1  nf=8  ad=18.56   as=18.56   pd=68.64   ps=68.64
* The mirror makes control_b a high-impedance node, so the fold-sink, load and tail
* errors no longer reach the output stage. xrbcz and xcbcz give the loop its zero.
xmbcmx  dump_b     dump_b     vssa       vssa       sky130_fd_pr__nfet_01v8_lvt  w=2.28  l=5    nf=1  ad=0.661  as=0.661  pd=5.14  ps=5.14     $ 5 uA at a sink unit's current per square, so dump and control sit near one voltage; 11.4 um2, since its offset reaches the output stage
xmbcmd  control_b  dump_b     vssa       vssa       sky130_fd_pr__nfet_01v8_lvt  w=2.28  l=5    nf=1  ad=0.661  as=0.661  pd=5.14  ps=5.14
xrbcz   control_b  zero_b     vssa       sky130_fd_pr__res_high_po  w=0.35  l=6.5                                                         $ 6 kohm sets the crossover
xcbcz   zero_b     vssa         sky130_fd_pr__cap_mim_m3_1  w=54  l=54                                                                       $ 5.8 pF, zero near 4.5 MHz

* auto-zero, open from the early phase
xmbzn1  vgbp  p2e   out_bn  vssa  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ auto-zero switch, small to limit charge injection
xmbzp1  vgbp  p2eb  out_bn  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmbzn2  vgbn  p2e   out_bp  vssa  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbzp2  vgbn  p2eb  out_bp  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* top-plate reset for the first part of sampling
* The top plates are shorted while the bottom plates jump to the input, because that
* kick of up to 0.6 V would otherwise leave the preamplifier slewing into the sample.
xmbdp   delay_b  p2b      pull_b   pull_b  sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmbdn   delay_b  p2b      vssa     vssa    sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmbrp1  stack_b  p2b      vdda     vdda    sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xmbrp2  reset_b  delay_b  stack_b  vdda    sky130_fd_pr__pfet_01v8      w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xmbrn1  reset_b  p2b      vssa     vssa    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmbrn2  reset_b  delay_b  vssa     vssa    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmbsh   vgbp     reset_b  vgbn     vssa    sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ shorts the top plates while the reset lasts

* reset length, 10 ns at tt and 20 ns at ss_cold
xrbdl  vdda     pull_b  vssa                        sky130_fd_pr__res_high_po  w=0.35  l=80
xcbdl  delay_b  vssa    sky130_fd_pr__cap_mim_m3_1  w=8                        l=8

* ------------------------------------------------------------------------------
* Preamplifier selection
* ------------------------------------------------------------------------------
xms1np  gate_p  p2   out_ap  vssa  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ selection switch into the output device gate, no DC current
xms1pp  gate_p  p2b  out_ap  vdda  sky130_fd_pr__pfet_01v8_lvt  w=6  l=0.35  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xms1nn  gate_n  p2   out_an  vssa  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
xms1pn  gate_n  p2b  out_an  vdda  sky130_fd_pr__pfet_01v8_lvt  w=6  l=0.35  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xms2np  gate_p  p1   out_bp  vssa  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
xms2pp  gate_p  p1b  out_bp  vdda  sky130_fd_pr__pfet_01v8_lvt  w=6  l=0.35  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xms2nn  gate_n  p1   out_bn  vssa  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
xms2pn  gate_n  p1b  out_bn  vdda  sky130_fd_pr__pfet_01v8_lvt  w=6  l=0.35  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xmonp  outp    gate_p     vssa                        vssa                       sky130_fd_pr__nfet_01v8_lvt  w=25   l=1.25  nf=5   ad=7.25   as=7.25   pd=27.9    ps=27.9    $ 100 uA a side at tt, gm for the loop crossover; 1.25 um long, as the replica
xmonn  outn    gate_n     vssa                        vssa                       sky130_fd_pr__nfet_01v8_lvt  w=25   l=1.25  nf=5   ad=7.25   as=7.25   pd=27.9    ps=27.9
xmopp  outp    load_gate  vdda                        vdda                       sky130_fd_pr__pfet_01v8_lvt  w=144  l=2     nf=16  ad=41.76  as=41.76  pd=153.28  ps=153.28  $ 2 um: output-stage gain at ff and 105 C
xmopn  outn    load_gate  vdda                        vdda                       sky130_fd_pr__pfet_01v8_lvt  w=144  l=2     nf=16  ad=41.76  as=41.76  pd=153.28  ps=153.28
xrzp   outp    zero_p     vssa                        sky130_fd_pr__res_high_po  w=0.35                       l=5.5   $ 6.4 kohm at tt, moves the right-half-plane zero past crossover
xrzn   outn    zero_n     vssa                        sky130_fd_pr__res_high_po  w=0.35                       l=5.5
xccp   zero_p  gate_p     sky130_fd_pr__cap_mim_m3_1  w=13.5                       l=13.5   $ 0.37 pF Miller capacitor, sets the margin of both stages
xccn   zero_n  gate_n     sky130_fd_pr__cap_mim_m3_1  w=13.5                       l=13.5

* ------------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
xcmp  outp  load_gate  sky130_fd_pr__cap_mim_m3_1  w=12.2  l=12.2   $ CMFB sense, about a fifth of the stage load: at half this size the common mode fell into a cycle-long sawtooth after pd at ss_cold_low_rc
xcmn  outn  load_gate  sky130_fd_pr__cap_mim_m3_1  w=12.2  l=12.2

* refresh capacitors, set 1
xcsp1   sense_p1  drive_1  sky130_fd_pr__cap_mim_m3_1  w=7.1   l=7.1   $ refresh capacitor, a third of the sense capacitor
xcsn1   sense_n1  drive_1  sky130_fd_pr__cap_mim_m3_1  w=7.1   l=7.1
xmrnp1  sense_p1  p1       vcm                         vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ CMFB refresh switch at the smallest size
xmrpp1  sense_p1  p1b      vcm                         vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmrnn1  sense_n1  p1       vcm                         vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmrpn1  sense_n1  p1b      vcm                         vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtnp1  sense_p1  p2       outp                        vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmtpp1  sense_p1  p2b      outp                        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtnn1  sense_n1  p2       outn                        vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmtpn1  sense_n1  p2b      outn                        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmrd1   drive_1   p1b      load_reference              vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ CMFB refresh switch at the smallest size
xmtd1   drive_1   p2b      load_gate                   vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58

* refresh capacitors, set 2
xcsp2   sense_p2  drive_2  sky130_fd_pr__cap_mim_m3_1  w=7.1   l=7.1
xcsn2   sense_n2  drive_2  sky130_fd_pr__cap_mim_m3_1  w=7.1   l=7.1
xmrnp2  sense_p2  p2       vcm                         vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmrpp2  sense_p2  p2b      vcm                         vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmrnn2  sense_n2  p2       vcm                         vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmrpn2  sense_n2  p2b      vcm                         vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtnp2  sense_p2  p1       outp                        vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmtpp2  sense_p2  p1b      outp                        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtnn2  sense_n2  p1       outn                        vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xmtpn2  sense_n2  p1b      outn                        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmrd2   drive_2   p2b      load_reference              vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtd2   drive_2   p1b      load_gate                   vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwgp  gate_p  vssa  10f  $ both preamplifiers reach the output stage
cwgn  gate_n  vssa  10f

.ends front_amp
