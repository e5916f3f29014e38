* ==============================================================================
* adc_core.spice : drumlin-pipe converter core, analog pins to digits
* ==============================================================================
.include pair12.spice
.include pair_miller.spice

.subckt adc_core vdda vssa vddd vssd inp inn vrefp vrefn vcm iref clk pd
+ trim3 trim2 trim1 trim0 mon
+ dh1 dl1 dh2 dl2 dh3 dl3 dh4 dl4 dh5 dl5 dh6 dl6 fhi fmid flo

* ------------------------------------------------------------------------------
* Clocks, bias and thresholds
* ------------------------------------------------------------------------------
xclk     vddd vssd clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st  clockgen
xbias    vdda vssa pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias
xladder  vrefp vrefn vssa t06 t07 t08 t09 t10 t11 t12  ref_ladder

* ------------------------------------------------------------------------------
* Pipeline
* ------------------------------------------------------------------------------
x12  vdda vssa vddd vssd inp inn r12p r12n vrefp vrefn vcm t08 t10 ibfa vbncmp pd
+    p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh1 dl1 dh2 dl2  pair12
x34  vdda vssa vddd vssd r12p r12n r34p r34n vrefp vrefn vcm t08 t10 ibm34 vbncmp pd
+    p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh3 dl3 dh4 dl4  pair_miller
x56  vdda vssa vddd vssd r34p r34n r56p r56n vrefp vrefn vcm t08 t10 ibm56 vbncmp pd
+    p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh5 dl5 dh6 dl6  pair_miller

* ------------------------------------------------------------------------------
* Flash on the stage-6 residue, strobed at the end of p1
* ------------------------------------------------------------------------------
xfhi   vdda vssa r56p r56n r56p r56n t11 t07 p1 vssd st1 vbncmp pd fhip fhin  comparator
xfmid  vdda vssa r56p r56n r56p r56n t09 t09 p1 vssd st1 vbncmp pd fmip fmin  comparator
xflo   vdda vssa r56p r56n r56p r56n t07 t11 p1 vssd st1 vbncmp pd flop flon  comparator
xfl1   vddd vssd fhip fhin flop flon st1 vssd pd fhi flo fsp1 fspb1 fsz1 fszb1 fsn1 fsnb1  decision
xfl2   vddd vssd fmip fmin vssd vssd st1 vssd pd fmid fnc fsp2 fspb2 fsz2 fszb2 fsn2 fsnb2  decision

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw1  p1    vssd  60f      $ phases cross all three pairs
cw2  p1b   vssd  60f
cw3  p2    vssd  60f
cw4  p2b   vssd  60f
cw5  p1e   vssd  30f
cw6  p1eb  vssd  30f
cw7  p2e   vssd  30f
cw8  p2eb  vssd  30f

.ends adc_core
