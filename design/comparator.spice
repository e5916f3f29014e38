* ==============================================================================
* comparator.spice : two-pair preamplifier, regenerative latch, input select
* ==============================================================================
.subckt comparator vdda vssa inap inan inbp inbn thp thn sela selb st vbn pd outp outn

* ------------------------------------------------------------------------------
* Power-down and select gates
* ------------------------------------------------------------------------------
* A select opens while st is high. The next stage's input, switched in during the
* strobe window, flipped decided latches in the converter bench at tt.
xmpdn     pdb    pd     vssa   vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ logic size; select and power-down are static in a phase
xmpdp     pdb    pd     vdda   vdda  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmstn     stb    st     vssa   vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ logic size, the strobe inverted for the select gates
xmstp     stb    st     vdda   vdda  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
* selab = nand(sela, stb), selaon = not selab
xmselan1  selab  sela   selam  vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26   $ twice width for the series stack
xmselan2  selam  stb    vssa   vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmselap1  selab  sela   vdda   vdda  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmselap2  selab  stb    vdda   vdda  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmselaon  selaon selab  vssa   vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ logic size, drives two switch gates
xmselaop  selaon selab  vdda   vdda  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
* selbb = nand(selb, stb), selbon = not selbb
xmselbn1  selbb  selb   selbm  vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmselbn2  selbm  stb    vssa   vssa  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmselbp1  selbb  selb   vdda   vdda  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmselbp2  selbb  stb    vdda   vdda  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xmselbon  selbon selbb  vssa   vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ logic size, drives two switch gates
xmselbop  selbon selbb  vdda   vdda  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Input select, lvt gates
* ------------------------------------------------------------------------------
xmapn     inp    selaon inap   vssa  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input select into the preamplifier gates, near minimum size
xmapp     inp    selab  inap   vdda  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmann     inn    selaon inan   vssa  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmanp     inn    selab  inan   vdda  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbpn     inp    selbon inbp   vssa  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbpp     inp    selbb  inbp   vdda  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbnn     inn    selbon inbn   vssa  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbnp     inn    selbb  inbn   vdda  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Tail bias, mirrored from the bias block's diode
* ------------------------------------------------------------------------------
xmbiason  gatebias  pdb   vbn    vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ switch in the tail bias, carries no current
xmbiasoff gatebias  pd    vssa   vssa  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmtaila   sourcea   gatebias  vssa  vssa  sky130_fd_pr__nfet_01v8  w=3     l=2     ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 7.5 uA a pair at 10 uA into 4/2
xmtailb   sourceb   gatebias  vssa  vssa  sky130_fd_pr__nfet_01v8  w=3     l=2     ad=0.87  as=0.87  pd=6.58  ps=6.58

* ------------------------------------------------------------------------------
* Preamplifier, one pair a tap
* ------------------------------------------------------------------------------
xminp     preampn  inp   sourcea  vssa  sky130_fd_pr__nfet_01v8_lvt  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ weak inversion, so the source clears the tail at the 0.7 V tap
xmthp     preampp  thp   sourcea  vssa  sky130_fd_pr__nfet_01v8_lvt  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xminn     preampp  inn   sourceb  vssa  sky130_fd_pr__nfet_01v8_lvt  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmthn     preampn  thn   sourceb  vssa  sky130_fd_pr__nfet_01v8_lvt  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmloadp   preampp  preampp  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=1  l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ diode load, preamplifier gain near 3 with the cross pair
xmloadn   preampn  preampn  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=1  l=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmcrossp  preampp  preampn  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.7  l=1  ad=0.2  as=0.2  pd=1.98  ps=1.98   $ 0.7 of the diode: gain near 3x, no hysteresis
xmcrossn  preampn  preampp  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=0.7  l=1  ad=0.2  as=0.2  pd=1.98  ps=1.98

* ------------------------------------------------------------------------------
* Regenerative latch, reset while st is low
* ------------------------------------------------------------------------------
xmclock   tail     st       vssa     vssa  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ latch tail switch
xmlatchp  drainp   preampp  tail     vssa  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ latch input, driven by the preamplifier
xmlatchn  drainn   preampn  tail     vssa  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcrossnp latchn   latchp   drainp   vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cross-coupled pair, half the input device for fast regeneration
xmcrossnn latchp   latchn   drainn   vssa  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmcrosspp latchn   latchp   vdda     vdda  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cross-coupled pair, full supply on the gates
xmcrosspn latchp   latchn   vdda     vdda  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmresetp  latchp   st       vdda     vdda  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58   $ reset of the latch nodes while st is low
xmresetn  latchn   st       vdda     vdda  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmresetdp drainp   st       vdda     vdda  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmresetdn drainn   st       vdda     vdda  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Output inverters, both low in reset
* ------------------------------------------------------------------------------
xmoutpn   outp     latchn   vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58   $ output inverter into the decision latch
xmoutpp   outp     latchn   vdda     vdda  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmoutnn   outn     latchp   vssa     vssa  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58
xmoutnp   outn     latchp   vdda     vdda  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwinp     inp      vssa  5f
cwinn     inn      vssa  5f
cwoutp    outp     vssa  10f
cwoutn    outn     vssa  10f

.ends comparator
