* ==============================================================================
* mdac.spice : flip-around 1.5-bit MDAC, bottom-plate switches
* ==============================================================================
.subckt mdac vdda vssa inp inn vgp vgn outp outn vrefp vrefn vcm ps psb pa pab
+ sp spb sz szb sn snb
+ params: wc=15.7 wn=4 wp=8

* ------------------------------------------------------------------------------
* Capacitors, top plate (c0) on the virtual ground
* ------------------------------------------------------------------------------
xcsp  vgp  bsp  sky130_fd_pr__cap_mim_m3_1  w={wc}  l={wc}   $ 15.7 um: 0.5 pF, 9.9 um: 0.2 pF
xcfp  vgp  bfp  sky130_fd_pr__cap_mim_m3_1  w={wc}  l={wc}
xcsn  vgn  bsn  sky130_fd_pr__cap_mim_m3_1  w={wc}  l={wc}
xcfn  vgn  bfn  sky130_fd_pr__cap_mim_m3_1  w={wc}  l={wc}

* ------------------------------------------------------------------------------
* Sampling, both bottom plates to the input
* ------------------------------------------------------------------------------
xmsp1  inp  ps   bsp  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}  $ 1 pF through 50 ohm and 150 ohm: 0.2 ns
xmsp2  inp  psb  bsp  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
xmsp3  inp  ps   bfp  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmsp4  inp  psb  bfp  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
xmsn1  inn  ps   bsn  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmsn2  inn  psb  bsn  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
xmsn3  inn  ps   bfn  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmsn4  inn  psb  bfn  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}

* ------------------------------------------------------------------------------
* Feedback, Cf bottom plate to the output
* ------------------------------------------------------------------------------
xmfp1  outp  pa   bfp  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmfp2  outp  pab  bfp  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
xmfn1  outn  pa   bfn  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmfn2  outn  pab  bfn  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}

* ------------------------------------------------------------------------------
* DAC, Cs bottom plate to vrefp, vcm or vrefn
* ------------------------------------------------------------------------------
xmdp1  vrefp  spb  bsp  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}  $ pmos alone: 1.3 V leaves 1.3 V of drive
xmdp2  vrefn  sn   bsp  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmdp3  vcm    sz   bsp  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmdp4  vcm    szb  bsp  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
xmdn1  vrefn  sp   bsn  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmdn2  vrefp  snb  bsn  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
xmdn3  vcm    sz   bsn  vssa  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmdn4  vcm    szb  bsn  vdda  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}

.ends mdac
