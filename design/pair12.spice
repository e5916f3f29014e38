* ==============================================================================
* pair12.spice : stages 1 and 2 around the front amplifier
* ==============================================================================
.subckt pair12 vdda vssa vddd vssd inp inn outp outn vrefp vrefn vcm t08 t10 ib vbn pd
+ p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh1 dl1 dh2 dl2

* ------------------------------------------------------------------------------
* Stage 1, samples the input in p1
* ------------------------------------------------------------------------------
xmdac1  vdda vssa inp inn vg1p vg1n outp outn vrefp vrefn vcm p1 p1b p2 p2b
+       sp1 spb1 sz1 szb1 sn1 snb1  mdac  wcs=15.7  wcf=15.7

* ------------------------------------------------------------------------------
* Stage 2, samples the stage-1 residue in p2
* ------------------------------------------------------------------------------
xmdac2  vdda vssa outp outn vg2p vg2n outp outn vrefp vrefn vcm p2 p2b p1 p1b
+       sp2 spb2 sz2 szb2 sn2 snb2  mdac  wcs=15.7  wcf=15.7

* ------------------------------------------------------------------------------
* Front amplifier, A on stage 1 and B on stage 2
* ------------------------------------------------------------------------------
xamp  vdda vssa vg1p vg1n vg2p vg2n outp outn vcm ib pd p1 p1b p1e p1eb p2 p2b p2e p2eb  front_amp

* ------------------------------------------------------------------------------
* Shared comparators and decision latches
* ------------------------------------------------------------------------------
xcmphi  vdda vssa inp inn outp outn t10 t08 p1 p2 st vbn pd hip hin  comparator
xcmplo  vdda vssa inp inn outp outn t08 t10 p1 p2 st vbn pd lop lon  comparator
xdec1   vddd vssd hip hin lop lon st1 p2 pd dh1 dl1 sp1 spb1 sz1 szb1 sn1 snb1  decision
xdec2   vddd vssd hip hin lop lon st2 p1 pd dh2 dl2 sp2 spb2 sz2 szb2 sn2 snb2  decision

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw1  vg1p  vssa  10f
cw2  vg1n  vssa  10f
cw3  vg2p  vssa  10f
cw4  vg2n  vssa  10f
cw5  outp  vssa  40f     $ residue runs to stage 3 and four comparators
cw6  outn  vssa  40f

.ends pair12
