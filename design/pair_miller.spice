* ==============================================================================
* pair_miller.spice : stages 3-4 or 5-6 around a shared Miller amplifier
* ==============================================================================
.subckt pair_miller vdda vssa vddd vssd inp inn outp outn vrefp vrefn vcm t08 t10 ib vbn pd
+ p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dha dla dhb dlb

* ------------------------------------------------------------------------------
* Odd stage, samples in p1
* ------------------------------------------------------------------------------
xmdaca  vdda vssa inp inn vgap vgan outp outn vrefp vrefn vcm p1 p1b p2 p2b
+       spa spba sza szba sna snba  mdac  wc=9.9  wn=2  wp=4

* ------------------------------------------------------------------------------
* Even stage, samples the odd residue in p2
* ------------------------------------------------------------------------------
xmdacb  vdda vssa outp outn vgbp vgbn outp outn vrefp vrefn vcm p2 p2b p1 p1b
+       spb sbpb szb szbb snb snbb  mdac  wc=9.9  wn=2  wp=4

* ------------------------------------------------------------------------------
* Shared amplifier
* ------------------------------------------------------------------------------
xamp  vdda vssa vgap vgan vgbp vgbn outp outn vcm ib pd p1 p1b p1e p1eb p2 p2b p2e p2eb  miller_amp

* ------------------------------------------------------------------------------
* Shared comparators and decision latches
* ------------------------------------------------------------------------------
xcmphi  vdda vssa inp inn outp outn t10 t08 p1 p2 st vbn pd hip hin  comparator
xcmplo  vdda vssa inp inn outp outn t08 t10 p1 p2 st vbn pd lop lon  comparator
xdeca   vddd vssd hip hin lop lon st1 p2 pd dha dla spa spba sza szba sna snba  decision
xdecb   vddd vssd hip hin lop lon st2 p1 pd dhb dlb spb sbpb szb szbb snb snbb  decision

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw1  vgap  vssa  5f
cw2  vgan  vssa  5f
cw3  vgbp  vssa  5f
cw4  vgbn  vssa  5f
cw5  outp  vssa  30f
cw6  outn  vssa  30f

.ends pair_miller
