* ==============================================================================
* mdac.spice : flip-around 1.5-bit MDAC with bottom-plate switches
* ==============================================================================
.subckt mdac vdda vssa inp inn vgp vgn outp outn vrefp vrefn vcm ps psb pa pab
+ sp spb sz szb sn snb
+ params: wcs=15.7 wcf=15.7 wn=12 wp=24 wr=8 wb=20 wbc=12

* ------------------------------------------------------------------------------
* Capacitors, top plate (c0) on the virtual ground
* ------------------------------------------------------------------------------
xcsp  vgp  bsp  sky130_fd_pr__cap_mim_m3_1  w={wcs}  l={wcs}   $ 15.7 um: 0.5 pF, 9.9 um: 0.2 pF
xcfp  vgp  bfp  sky130_fd_pr__cap_mim_m3_1  w={wcf}  l={wcf}   $ Cs = Cf for a gain of two
xcsn  vgn  bsn  sky130_fd_pr__cap_mim_m3_1  w={wcs}  l={wcs}
xcfn  vgn  bfn  sky130_fd_pr__cap_mim_m3_1  w={wcf}  l={wcf}

* ------------------------------------------------------------------------------
* Sampling, both bottom plates to the input while ps
* ------------------------------------------------------------------------------
* Bootstrapped in every stage: the kit library does not load beside a netlist .if, so one
* file cannot choose a switch type per stage, and a constant gate drive holds its on-resistance
* flat over the input at ss_cold where an lvt gate loses it near 0.9 V.
xbsp  vdda vssa inp bsp ps psb  bootswitch  w={wb}  wc={wbc}
xbfp  vdda vssa inp bfp ps psb  bootswitch  w={wb}  wc={wbc}
xbsn  vdda vssa inn bsn ps psb  bootswitch  w={wb}  wc={wbc}
xbfn  vdda vssa inn bfn ps psb  bootswitch  w={wb}  wc={wbc}

* ------------------------------------------------------------------------------
* Feedback, Cf bottom plate to the output while pa
* ------------------------------------------------------------------------------
xmfp1  outp  pa   bfp  vssa  sky130_fd_pr__nfet_01v8_lvt  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}   $ wn/wp from the stage: on-resistance under the switch rows at ss_cold
xmfp2  outp  pab  bfp  vdda  sky130_fd_pr__pfet_01v8_lvt  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
xmfn1  outn  pa   bfn  vssa  sky130_fd_pr__nfet_01v8_lvt  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmfn2  outn  pab  bfn  vdda  sky130_fd_pr__pfet_01v8_lvt  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}

* ------------------------------------------------------------------------------
* DAC, Cs bottom plate to vrefp, vcm or vrefn
* ------------------------------------------------------------------------------
* single devices to the references, lvt for 0.3 V of overdrive at ss_cold
xmdp1  bsp  spb  vrefp  vdda  sky130_fd_pr__pfet_01v8_lvt  w={2.5*wr}  l=0.35  ad={wr*0.725}  as={wr*0.725}  pd={5*wr+0.58}  ps={5*wr+0.58}   $ wr from the stage: vrefp switch at 0.3 V or more of overdrive
xmdp2  bsp  sn   vrefn  vssa  sky130_fd_pr__nfet_01v8_lvt  w={wr}      l=0.15  ad={wr*0.29}   as={wr*0.29}   pd={2*wr+0.58}  ps={2*wr+0.58}   $ wr from the stage: vrefn switch at 0.3 V or more of overdrive
xmdn1  bsn  sp   vrefn  vssa  sky130_fd_pr__nfet_01v8_lvt  w={wr}      l=0.15  ad={wr*0.29}   as={wr*0.29}   pd={2*wr+0.58}  ps={2*wr+0.58}
xmdn2  bsn  snb  vrefp  vdda  sky130_fd_pr__pfet_01v8_lvt  w={2.5*wr}  l=0.35  ad={wr*0.725}  as={wr*0.725}  pd={5*wr+0.58}  ps={5*wr+0.58}

* midscale
xmdp3  bsp  sz   vcm    vssa  sky130_fd_pr__nfet_01v8_lvt  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}   $ vcm switch, the feedback switch size
xmdp4  bsp  szb  vcm    vdda  sky130_fd_pr__pfet_01v8_lvt  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
xmdn3  bsn  sz   vcm    vssa  sky130_fd_pr__nfet_01v8_lvt  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmdn4  bsn  szb  vcm    vdda  sky130_fd_pr__pfet_01v8_lvt  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwsp  bsp  vssa  {wcs*0.4e-15}
cwfp  bfp  vssa  {wcf*0.4e-15}
cwsn  bsn  vssa  {wcs*0.4e-15}
cwfn  bfn  vssa  {wcf*0.4e-15}

.ends mdac
