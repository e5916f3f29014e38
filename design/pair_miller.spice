* ==============================================================================
* pair_miller.spice : stages 3-4 or 5-6 around a shared Miller amplifier
* ==============================================================================
.subckt pair_miller vdda vssa vddd vssd inp inn outp outn vrefp vrefn vcm t08 t10 ib vbn pd
+ p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dhodd dlodd dheven dleven

* ------------------------------------------------------------------------------
* Odd stage, samples the pair input in p1
* ------------------------------------------------------------------------------
xmdacodd   vdda vssa inp inn vgoddp vgoddn outp outn vrefp vrefn vcm p1 p1b p2 p2b
+          spodd spbodd szodd szbodd snodd snbodd  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8

* ------------------------------------------------------------------------------
* Even stage, samples the odd residue in p2
* ------------------------------------------------------------------------------
xmdaceven  vdda vssa outp outn vgevenp vgevenn outp outn vrefp vrefn vcm p2 p2b p1 p1b
+          speven spbeven szeven szbeven sneven snbeven  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8

* ------------------------------------------------------------------------------
* Shared amplifier
* ------------------------------------------------------------------------------
xamp  vdda vssa vgoddp vgoddn vgevenp vgevenn outp outn vcm ib pd p1 p1b p1e p1eb p2 p2b p2e p2eb  miller_amp

* ------------------------------------------------------------------------------
* Shared comparators and decision latches
* ------------------------------------------------------------------------------
xcmphigh  vdda vssa inp inn outp outn t10 t08 p1 p2 st vbn pd highp highn  comparator
xcmplow   vdda vssa inp inn outp outn t08 t10 p1 p2 st vbn pd lowp  lown   comparator
xdecodd   vddd vssd highp highn lowp lown st1 p2 pd dhodd  dlodd  spodd  spbodd  szodd  szbodd  snodd  snbodd   decision
xdeceven  vddd vssd highp highn lowp lown st2 p1 pd dheven dleven speven spbeven szeven szbeven sneven snbeven  decision

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw1  vgoddp   vssa  5f
cw2  vgoddn   vssa  5f
cw3  vgevenp  vssa  5f
cw4  vgevenn  vssa  5f
cw5  outp     vssa  30f   $ residue runs to the next pair and two comparators
cw6  outn     vssa  30f

.ends pair_miller
