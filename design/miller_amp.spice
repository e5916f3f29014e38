* ==============================================================================
* miller_amp.spice : shared two-stage Miller amplifier, switched-capacitor CMFB
* ==============================================================================
.subckt miller_amp vdda vssa vgap vgan vgbp vgbn outp outn vcm ib pd
+ p1 p1b p1e p1eb p2 p2b p2e p2eb

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xmpdn     pdb     pd      vssa    vssa    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ logic size; power-down is static
xmpdp     pdb     pd      vdda    vdda    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmiboff   ib      pdb     vdda    vdda    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmnboff   nbias   pd      vssa    vssa    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Local reference and sources
* ------------------------------------------------------------------------------
* Run the unit near a gm/Id of 5, so the diode sits near 0.9 V at 27 C, the drain
* level of the tail and output sources that it feeds. Each device has two fingers
* on a shared drain, to keep the larger area off the output nodes' capacitance.
xmref     ib      ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16   $ 72 um2: 0.9% sigma of the tail against it at a gm/Id of 4.9
xmtail    tail    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmloadp1  outp    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmloadp2  outp    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmloadp3  outp    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmloadp4  outp    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmloadn1  outn    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmloadn2  outn    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmloadn3  outn    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmloadn4  outn    ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=12  l=6  nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmfeed    nbias   ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=6   l=6  nf=2  ad=0.87  as=1.74  pd=6.58   ps=13.16
xmreplsrc vcm     ib      vdda    vdda    sky130_fd_pr__pfet_01v8_lvt  w=6   l=6  nf=2  ad=0.87  as=1.74  pd=6.58   ps=13.16

* ------------------------------------------------------------------------------
* Virtual-ground common mode from a replica input device
* ------------------------------------------------------------------------------
* The architecture takes this level from the bias block, but the bias block has no pin for
* it, and a replica of the input device at the pair's own current density tracks the pair's
* gate-source voltage over process and temperature, so the tail keeps its headroom.
* The replica source sits on vcm and its drain on vcmin, so the tail drain settles at vcm.
* xmreplsrc feeds it the current that xmreplsnk takes, and vcm sees only their mismatch.
xmnbias   nbias   nbias   vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matches xmreplsnk, sets the replica current
xmreplica vcmin   vcmin   vcm     vcm     sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  ad=5.8   as=5.8   pd=40.58  ps=40.58   $ an input device at its own current
xmreplsnk vcmin   nbias   vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ same size as xmnbias, so the replica runs at its own current
xcvcmin   vcmin   vssa    sky130_fd_pr__cap_mim_m3_1  w=12  l=12   $ holds vcmin steady against the top-plate switching

* ------------------------------------------------------------------------------
* Input select and top-plate switches
* ------------------------------------------------------------------------------
xmselap   gp      p2      vgap    vssa    sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ input select into the input pair gates
xmselan   gn      p2      vgan    vssa    sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmselbp   gp      p1      vgbp    vssa    sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmselbn   gn      p1      vgbn    vssa    sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmtopap   vgap    p1e     vcmin   vssa    sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ top-plate reset, small to limit charge injection
xmtopan   vgan    p1e     vcmin   vssa    sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmtopbp   vgbp    p2e     vcmin   vssa    sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmtopbn   vgbn    p2e     vcmin   vssa    sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
xminp     xn      gp      tail    tail    sky130_fd_pr__pfet_01v8_lvt  w=20  l=1     ad=5.8   as=5.8   pd=40.58  ps=40.58   $ own well: no body effect, so vcmin stays off ground at ss_cold
xminn     xp      gn      tail    tail    sky130_fd_pr__pfet_01v8_lvt  w=20  l=1     ad=5.8   as=5.8   pd=40.58  ps=40.58
xmdiodep  xp      xp      vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=1.74  l=2   ad=0.5   as=0.5   pd=4.06   ps=4.06
xmdioden  xn      xn      vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=1.74  l=2   ad=0.5   as=0.5   pd=4.06   ps=4.06
xmcrossp  xp      xn      vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=1.66  l=2   ad=0.48  as=0.48  pd=3.9    ps=3.9    $ 0.95 of the diode: high differential gain, common mode still a diode
xmcrossn  xn      xp      vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=1.66  l=2   ad=0.48  as=0.48  pd=3.9    ps=3.9 

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
xmoutp    outp    xp      vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=17   l=2  ad=4.93  as=4.93  pd=34.58  ps=34.58   $ 30 of the 40 uA; the narrow loads run at a higher threshold
xmoutn    outn    xn      vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=17   l=2  ad=4.93  as=4.93  pd=34.58  ps=34.58
xmcmp     outp    cmfb    vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=8    l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ CMFB device, the last 10 uA of the 40 uA output current
xmcmn     outn    cmfb    vssa    vssa    sky130_fd_pr__nfet_01v8_lvt  w=8    l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
xrzp      xp      zp      vssa    sky130_fd_pr__res_high_po  w=1.41  l=18.5   $ about 4.3 kohm: zero in the left half plane, 57 to 67 degrees over the corners
xrzn      xn      zn      vssa    sky130_fd_pr__res_high_po  w=1.41  l=18.5
xccp      zp      outp    sky130_fd_pr__cap_mim_m3_1  w=11.5  l=11.5   $ 0.27 pF: 15 MHz of loop crossover at a feedback factor near 0.4
xccn      zn      outn    sky130_fd_pr__cap_mim_m3_1  w=11.5  l=11.5

* output swing clamps
* Each clamp conducts once the outputs part by about one pfet_01v8 threshold, and feeds the
* first-stage node of the high side, so that output device stays on. A saturated residue then
* stops about one threshold apart instead of at the rails, and the next phase slews back in time.
* The bodies stay at vdda, since a well on a low output would forward-bias to the drain.
xmlimp    xp      outn    outp    vdda    sky130_fd_pr__pfet_01v8      w=64   l=0.5  ad=18.56  as=18.56  pd=129.16  ps=129.16   $ high threshold: nearly off at the 0.8 V full scale; 64 by 0.5 um lowers the bound enough for ss_cold with nominal devices
xmlimn    xn      outp    outn    vdda    sky130_fd_pr__pfet_01v8      w=64   l=0.5  ad=18.56  as=18.56  pd=129.16  ps=129.16

* Stage 6 drives only the flash comparators, so its loop keeps about 9 degrees more
* margin than stages 3 to 5 (66 to 76). It needs far less accuracy than they do.

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
xcsensep  outp    cmfb    sky130_fd_pr__cap_mim_m3_1  w=5  l=5   $ CMFB sense, about a tenth of the stage load
xcsensen  outn    cmfb    sky130_fd_pr__cap_mim_m3_1  w=5  l=5

* set one: refreshed in p1, on the output in p2
xc1p      l1p     r1p     sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5   $ refresh capacitor, half of the sense capacitor
xc1n      l1n     r1n     sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5
xm1lpn    l1p     p1      vcm     vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58   $ CMFB refresh switch at the smallest size
xm1lpp    l1p     p1b     vcm     vdda    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm1lnn    l1n     p1      vcm     vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm1lnp    l1n     p1b     vcm     vdda    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm1rp     r1p     p1      nbias   vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm1rn     r1n     p1      nbias   vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm1opn    l1p     p2      outp    vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm1opp    l1p     p2b     outp    vdda    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm1onn    l1n     p2      outn    vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm1onp    l1n     p2b     outn    vdda    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm1fp     r1p     p2      cmfb    vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm1fn     r1n     p2      cmfb    vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58

* set two: refreshed in p2, on the output in p1
xc2p      l2p     r2p     sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5
xc2n      l2n     r2n     sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5
xm2lpn    l2p     p2      vcm     vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58   $ CMFB refresh switch at the smallest size
xm2lpp    l2p     p2b     vcm     vdda    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2lnn    l2n     p2      vcm     vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm2lnp    l2n     p2b     vcm     vdda    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2rp     r2p     p2      nbias   vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm2rn     r2n     p2      nbias   vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm2opn    l2p     p1      outp    vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm2opp    l2p     p1b     outp    vdda    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2onn    l2n     p1      outn    vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm2onp    l2n     p1b     outn    vdda    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm2fp     r2p     p1      cmfb    vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xm2fn     r2n     p1      cmfb    vssa    sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwgp      gp      vssa  5f
cwgn      gn      vssa  5f
cwoutp    outp    vssa  10f
cwoutn    outn    vssa  10f

.ends miller_amp
