* ==============================================================================
* bias.spice : constant-gm bias with trim, monitor and start-up
* ==============================================================================
.subckt bias vdda vssa pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp

* ------------------------------------------------------------------------------
* Power-down control
* ------------------------------------------------------------------------------
xmpdp    pdb         pd          vdda        vdda  sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmpdn    pdb         pd          vssa        vssa  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
xm1      core1       vbn         vssa        vssa  sky130_fd_pr__nfet_01v8      w=280    l=2     nf=28  ad=40.6     as=43.5     pd=288.12   ps=308.7  $ weak inversion, gm/Id about 23
xm2_0    core2       vbn         rsrc        vssa  sky130_fd_pr__nfet_01v8      w=840    l=2     nf=84  ad=121.8    as=124.7    pd=864.36   ps=884.94  $ two halves make K = 6
xm2_1    core2       vbn         rsrc        vssa  sky130_fd_pr__nfet_01v8      w=840    l=2     nf=84  ad=121.8    as=124.7    pd=864.36   ps=884.94
xm1c     vbn         vbnc        core1       vssa  sky130_fd_pr__nfet_01v8      w=40     l=0.5   nf=4   ad=5.8      as=8.7      pd=41.16    ps=61.74   $ cascode, keeps the core drains equal over supply
xm2c     vbp         vbnc        core2       vssa  sky130_fd_pr__nfet_01v8      w=40     l=0.5   nf=4   ad=5.8      as=8.7      pd=41.16    ps=61.74   $ cascode, keeps the core drains equal over supply
xm3c     vbp         vbpc        top2        vdda  sky130_fd_pr__pfet_01v8_lvt  w=40     l=0.5   nf=4   ad=5.8      as=8.7      pd=41.16    ps=61.74   $ PMOS cascode of the core mirror, lvt for headroom at ss_cold
xm4c     vbn         vbpc        top1        vdda  sky130_fd_pr__pfet_01v8_lvt  w=40     l=0.5   nf=4   ad=5.8      as=8.7      pd=41.16    ps=61.74   $ PMOS cascode of the core mirror, lvt for headroom at ss_cold
* PMOS mirror of 22 unit cells a side, the cell of the trim mirror
xm3_0    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_1    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_2    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_3    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_4    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_5    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_6    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_7    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_8    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_9    top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_10   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_11   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_12   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_13   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_14   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_15   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_16   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_17   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_18   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_19   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_20   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm3_21   top2        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_0    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_1    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_2    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_3    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_4    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_5    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_6    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_7    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_8    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_9    top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_10   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_11   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_12   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_13   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_14   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_15   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_16   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_17   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_18   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_19   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_20   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xm4_21   top1        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
* four wide segments keep local resistor mismatch near 0.1%
xr1      rsrc        rseg1       vssa              sky130_fd_pr__res_high_po    w=5.73   l=23.7
xr2      rseg1       rseg2       vssa              sky130_fd_pr__res_high_po    w=5.73   l=23.7
xr3      rseg2       rseg3       vssa              sky130_fd_pr__res_high_po    w=5.73   l=23.7
xr4      rseg3       vssa        vssa              sky130_fd_pr__res_high_po    w=5.73   l=23.7

* ------------------------------------------------------------------------------
* Cascode gate bias
* ------------------------------------------------------------------------------
xm5      vbnc        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=2.5    l=5     nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58   $ small copy of the core current for the cascode gate
xm6      vbnc        vbnc        vssa        vssa  sky130_fd_pr__nfet_01v8      w=1.2    l=4     nf=1   ad=0.348    as=0.348    pd=2.98     ps=2.98   $ long diode for the NMOS cascode gate
xm7      vbpc        vbn         vssa        vssa  sky130_fd_pr__nfet_01v8      w=70     l=2     nf=7   ad=8.7      as=11.6     pd=61.74    ps=82.32   $ copy of the core current for the PMOS cascode gate
xm8      vbpc        vbpc        vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.1    l=4     nf=1   ad=0.319    as=0.319    pd=2.78     ps=2.78   $ long diode, sets the PMOS cascode gate

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* start stays high until the core conducts, and pulls both PMOS gates down in DC
xms1     start       pd          vdda        vdda  sky130_fd_pr__pfet_01v8      w=0.42   l=8     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42   $ weak long pull-up, so start draws little once the core runs
xms2     start       vbn         vssa        vssa  sky130_fd_pr__nfet_01v8      w=70     l=2     nf=7   ad=8.7      as=11.6     pd=61.74    ps=82.32   $ turns the start-up off once vbn rises
xms3     vbp         start       vssa        vssa  sky130_fd_pr__nfet_01v8      w=0.42   l=5     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42   $ pulls vbp down to start the core
xms4     vbpc        start       vssa        vssa  sky130_fd_pr__nfet_01v8      w=0.42   l=8     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42   $ pulls vbpc down with vbp

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
xmq1     vbp         pdb         vdda        vdda  sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmq2     vbpc        pdb         vdda        vdda  sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmq3     vbn         pd          vssa        vssa  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmq4     vbnc        pd          vssa        vssa  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmq5     start       pd          vssa        vssa  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmq6     unit        pd          vssa        vssa  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmq7     vbno        pd          vssa        vssa  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmq8     vbncmp      pd          vssa        vssa  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58

* ------------------------------------------------------------------------------
* Trim mirror
* ------------------------------------------------------------------------------
* base of 35 unit cells and bits of 1, 2, 4 and 8, all one cell size so the weights hold at every corner
xmt_0    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_1    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_2    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_3    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_4    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_5    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_6    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_7    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_8    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_9    tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_10   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_11   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_12   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_13   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_14   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_15   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_16   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_17   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_18   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_19   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_20   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_21   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_22   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_23   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_24   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_25   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_26   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_27   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_28   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_29   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_30   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_31   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_32   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_33   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt_34   tbase       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmtc     unit        vbpc        tbase       vdda  sky130_fd_pr__pfet_01v8_lvt  w=63     l=0.5   nf=6   ad=9.135    as=12.18    pd=64.74    ps=86.32   $ cascode of the base, same cell size as the bits
xmt0_0   tbit0       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmtc0    unit        gate0       tbit0       vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=0.5   nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt1_0   tbit1       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt1_1   tbit1       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmtc1    unit        gate1       tbit1       vdda  sky130_fd_pr__pfet_01v8_lvt  w=3.6    l=0.5   nf=1   ad=1.044    as=1.044    pd=7.78     ps=7.78
xmt2_0   tbit2       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt2_1   tbit2       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt2_2   tbit2       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt2_3   tbit2       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmtc2    unit        gate2       tbit2       vdda  sky130_fd_pr__pfet_01v8_lvt  w=7.2    l=0.5   nf=1   ad=2.088    as=2.088    pd=14.98    ps=14.98
xmt3_0   tbit3       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt3_1   tbit3       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt3_2   tbit3       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt3_3   tbit3       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt3_4   tbit3       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt3_5   tbit3       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt3_6   tbit3       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmt3_7   tbit3       vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=1.8    l=20    nf=1   ad=0.522    as=0.522    pd=4.18     ps=4.18
xmtc3    unit        gate3       tbit3       vdda  sky130_fd_pr__pfet_01v8_lvt  w=14.4   l=0.5   nf=1   ad=4.176    as=4.176    pd=29.38    ps=29.38

* ------------------------------------------------------------------------------
* Trim switches
* ------------------------------------------------------------------------------
* a bit's cascode gate goes to vbpc when set and to vdda when clear
xms0n    gate0       trim0       vbpc        vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms0p    gate0       trim0       vdda        vdda  sky130_fd_pr__pfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms1n    gate1       trim1       vbpc        vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms1p    gate1       trim1       vdda        vdda  sky130_fd_pr__pfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms2n    gate2       trim2       vbpc        vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms2p    gate2       trim2       vdda        vdda  sky130_fd_pr__pfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms3n    gate3       trim3       vbpc        vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms3p    gate3       trim3       vdda        vdda  sky130_fd_pr__pfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58

* ------------------------------------------------------------------------------
* Unit current and output cascode gate
* ------------------------------------------------------------------------------
* two output cells in parallel: the outputs carry half the trim mirror's current
xmu_0    usrc        unit        vssa        vssa  sky130_fd_pr__nfet_01v8      w=21     l=16    nf=2   ad=3.045    as=6.09     pd=21.58    ps=43.16  $ 336 um2 a cell: 0.2% sigma against each output
xmu_1    usrc        unit        vssa        vssa  sky130_fd_pr__nfet_01v8      w=21     l=16    nf=2   ad=3.045    as=6.09     pd=21.58    ps=43.16
xmuc     unit        vbno        usrc        vssa  sky130_fd_pr__nfet_01v8      w=20     l=0.5   nf=4   ad=2.9      as=4.35     pd=21.16    ps=31.74   $ cascode of the unit diode
xm9      nsrc        vbp         vdda        vdda  sky130_fd_pr__pfet_01v8_lvt  w=2.5    l=5     nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58   $ copy of the core current for the output cascode gate
xm9c     vbno        vbpc        nsrc        vdda  sky130_fd_pr__pfet_01v8_lvt  w=10     l=0.5   nf=1   ad=2.9      as=2.9      pd=20.58    ps=20.58   $ cascode of that copy
xm10     vbno        vbno        vssa        vssa  sky130_fd_pr__nfet_01v8      w=0.42   l=4     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42   $ long diode, sets the output cascode gate vbno

* ------------------------------------------------------------------------------
* Unit current sinks
* ------------------------------------------------------------------------------
* no virtual-ground common mode here: each miller_amp makes its own from a replica of its input pair
xmo1     osrc1       unit        vssa        vssa  sky130_fd_pr__nfet_01v8      w=21     l=16    nf=2   ad=3.045    as=6.09     pd=21.58    ps=43.16   $ 336 um2 each, for close matching of the four outputs
xmoc1    mon         vbno        osrc1       vssa  sky130_fd_pr__nfet_01v8      w=10     l=0.5   nf=2   ad=1.45     as=2.9      pd=10.58    ps=21.16   $ output cascode, holds the unit over supply
xmo2     osrc2       unit        vssa        vssa  sky130_fd_pr__nfet_01v8      w=21     l=16    nf=2   ad=3.045    as=6.09     pd=21.58    ps=43.16
xmoc2    ibfa        vbno        osrc2       vssa  sky130_fd_pr__nfet_01v8      w=10     l=0.5   nf=2   ad=1.45     as=2.9      pd=10.58    ps=21.16
xmo3     osrc3       unit        vssa        vssa  sky130_fd_pr__nfet_01v8      w=21     l=16    nf=2   ad=3.045    as=6.09     pd=21.58    ps=43.16
xmoc3    ibm34       vbno        osrc3       vssa  sky130_fd_pr__nfet_01v8      w=10     l=0.5   nf=2   ad=1.45     as=2.9      pd=10.58    ps=21.16
xmo4     osrc4       unit        vssa        vssa  sky130_fd_pr__nfet_01v8      w=21     l=16    nf=2   ad=3.045    as=6.09     pd=21.58    ps=43.16
xmoc4    ibm56       vbno        osrc4       vssa  sky130_fd_pr__nfet_01v8      w=10     l=0.5   nf=2   ad=1.45     as=2.9      pd=10.58    ps=21.16

* ------------------------------------------------------------------------------
* Comparator bias diode
* ------------------------------------------------------------------------------
* The diode sits on iref, so the pin keeps a defined voltage in power-down, and vbncmp
* follows it through a switch that carries no DC current.
xmk      iref        iref        vssa        vssa  sky130_fd_pr__nfet_01v8      w=4      l=2     nf=1   ad=1.16     as=1.16     pd=8.58     ps=8.58   $ comparator bias diode, 10 uA from iref
xmkw     vbncmp      pdb         iref        vssa  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58   $ power-down switch in the comparator bias, carries no current

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw1      vbp         vdda        40f
cw2      vbn         vssa        20f
cw3      unit        vssa        30f
cw4      vbncmp      vssa        20f

.ends bias
