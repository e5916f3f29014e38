* ==============================================================================
* decision.spice : decision latch and DAC switch drivers
* ==============================================================================
.subckt decision vddd vssd hp hn lp ln en pa pd dh dl sp spb sz szb sn snb

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
xmpdn    pdb     pd      vssd    vssd  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmpdp    pdb     pd      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Gated set and reset, low while en and the comparator output are high
* ------------------------------------------------------------------------------
xmhsn1   hsetb   hp      hsetm   vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmhsn2   hsetm   en      vssd    vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmhsp1   hsetb   hp      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmhsp2   hsetb   en      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmhrn1   hresb   hn      hresm   vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmhrn2   hresm   en      vssd    vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmhrp1   hresb   hn      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmhrp2   hresb   en      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmlsn1   lsetb   lp      lsetm   vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmlsn2   lsetm   en      vssd    vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmlsp1   lsetb   lp      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmlsp2   lsetb   en      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmlrn1   lresb   ln      lresm   vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmlrn2   lresm   en      vssd    vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmlrp1   lresb   ln      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmlrp2   lresb   en      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* NAND latches, cleared while pd
* ------------------------------------------------------------------------------
* qh = nand(hsetb, qhb)
xmqhn1   qh      hsetb   qhm     vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmqhn2   qhm     qhb     vssd    vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmqhp1   qh      hsetb   vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmqhp2   qh      qhb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
* qhb = nand(hresb, qh, pdb)
xmqhbn1  qhb     hresb   qhbm1   vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmqhbn2  qhbm1   qh      qhbm2   vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmqhbn3  qhbm2   pdb     vssd    vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmqhbp1  qhb     hresb   vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmqhbp2  qhb     qh      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmqhbp3  qhb     pdb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
* ql = nand(lsetb, qlb)
xmqln1   ql      lsetb   qlm     vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmqln2   qlm     qlb     vssd    vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmqlp1   ql      lsetb   vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmqlp2   ql      qlb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
* qlb = nand(lresb, ql, pdb)
xmqlbn1  qlb     lresb   qlbm1   vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmqlbn2  qlbm1   ql      qlbm2   vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmqlbn3  qlbm2   pdb     vssd    vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmqlbp1  qlb     lresb   vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmqlbp2  qlb     ql      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmqlbp3  qlb     pdb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Digit outputs
* ------------------------------------------------------------------------------
xmdhn    dh      qhb     vssd    vssd  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmdhp    dh      qhb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmdln    dl      qlb     vssd    vssd  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmdlp    dl      qlb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Digit decode, gated by pa
* ------------------------------------------------------------------------------
* A split digit (dh without dl) takes midscale, so vrefp and vrefn never meet on Cs.
* plus = nand(pa, qh, ql)
xmplusn1 plus    pa      plusm1  vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmplusn2 plusm1  qh      plusm2  vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmplusn3 plusm2  ql      vssd    vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmplusp1 plus    pa      vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmplusp2 plus    qh      vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmplusp3 plus    ql      vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
* minus = nand(pa, qhb, qlb)
xmminn1  minus   pa      minusm1 vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmminn2  minusm1 qhb     minusm2 vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmminn3  minusm2 qlb     vssd    vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmminp1  minus   pa      vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmminp2  minus   qhb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmminp3  minus   qlb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
* split = nand(qh, ql) and nand(qhb, qlb), both high for a split digit
xmsplhn1 splith  qh      splithm vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmsplhn2 splithm ql      vssd    vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmsplhp1 splith  qh      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmsplhp2 splith  ql      vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmspllnl splitl  qhb     splitlm vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmspllnm splitlm qlb     vssd    vssd  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmspllp1 splitl  qhb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmspllp2 splitl  qlb     vddd    vddd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
* zero = nand(pa, splith, splitl)
xmzeron1 zero    pa      zerom1  vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmzeron2 zerom1  splith  zerom2  vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmzeron3 zerom2  splitl  vssd    vssd  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.44  as=0.44  pd=3.58  ps=3.58
xmzerop1 zero    pa      vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmzerop2 zero    splith  vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmzerop3 zero    splitl  vddd    vddd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* twice the gate size, for the DAC switch gates of a stage-1 MDAC
xmspn    sp      plus    vssd    vssd  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmspp    sp      plus    vddd    vddd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmspbn   spb     sp      vssd    vssd  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmspbp   spb     sp      vddd    vddd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmszn    sz      zero    vssd    vssd  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmszp    sz      zero    vddd    vddd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmszbn   szb     sz      vssd    vssd  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmszbp   szb     sz      vddd    vddd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmsnn    sn      minus   vssd    vssd  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmsnp    sn      minus   vddd    vddd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmsnbn   snb     sn      vssd    vssd  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmsnbp   snb     sn      vddd    vddd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends decision
