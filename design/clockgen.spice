* ==============================================================================
* clockgen.spice : non-overlapping phases, early phases and strobes
* ==============================================================================
.subckt clockgen vddd vssd clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st

* ------------------------------------------------------------------------------
* Clock input and power-down
* ------------------------------------------------------------------------------
xminn1   clkb        clk         vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xminn2   clkb        pd          vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xminp1   clkb_s1     clk         vddd        vddd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58
xminp2   clkb        pd          clkb_s1     vddd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58
xmibn    clkbuf      clkb        vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xmibp    clkbuf      clkb        vddd        vddd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58

* ------------------------------------------------------------------------------
* Non-overlap latch
* ------------------------------------------------------------------------------
* each phase waits for the other's own output to fall, so the gap holds under any load
xmr1n1   raw1        clkb        vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xmr1n2   raw1        feedback2   vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xmr1n3   raw1        pd          vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xmr1p1   raw1_s1     clkb        vddd        vddd  sky130_fd_pr__pfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmr1p2   raw1_s2     feedback2   raw1_s1     vddd  sky130_fd_pr__pfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmr1p3   raw1        pd          raw1_s2     vddd  sky130_fd_pr__pfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmr2n1   raw2        clkbuf      vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xmr2n2   raw2        feedback1   vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xmr2p1   raw2_s1     clkbuf      vddd        vddd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58
xmr2p2   raw2        feedback1   raw2_s1     vddd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58

* ------------------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------------------
* Gates are near minimum size with the PMOS about twice the NMOS. The phase drivers
* (3 um and 7 um) carry the switch gates of a stage pair.
* early phase
xma1n    raw1b       raw1        vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xma1p    raw1b       raw1        vddd        vddd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xme1n    early1      raw1b       vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xme1p    early1      raw1b       vddd        vddd  sky130_fd_pr__pfet_01v8      w=2.5    l=0.15  nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58
xmf1n    early1b     early1      vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmf1p    early1b     early1      vddd        vddd  sky130_fd_pr__pfet_01v8      w=2.5    l=0.15  nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58
xmpe1n   p1e         early1b     vssd        vssd  sky130_fd_pr__nfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmpe1p   p1e         early1b     vddd        vddd  sky130_fd_pr__pfet_01v8      w=7      l=0.15  nf=1   ad=2.03     as=2.03     pd=14.58    ps=14.58
xmpb1n   p1eb        early1      vssd        vssd  sky130_fd_pr__nfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmpb1p   p1eb        early1      vddd        vddd  sky130_fd_pr__pfet_01v8      w=7      l=0.15  nf=1   ad=2.03     as=2.03     pd=14.58    ps=14.58
* fall delay of the main phase, long channels for 0.5 ns or more of lead at ff_hot
xmd11n   delay1_1    early1      vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmd11p   delay1_1    early1      vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1     nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xmd12n   delay1_2    delay1_1    vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmd12p   delay1_2    delay1_1    vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1     nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xmd13n   delay1_3    delay1_2    vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmd13p   delay1_3    delay1_2    vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1     nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xmd14n   delay1_4    delay1_3    vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmd14p   delay1_4    delay1_3    vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1     nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
* main phase rises with the early phase and falls after the delay
xmm1n1   late1b      early1      vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmm1n2   late1b      delay1_4    vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmm1p1   late1b_s1   early1      vddd        vddd  sky130_fd_pr__pfet_01v8      w=4      l=0.15  nf=1   ad=1.16     as=1.16     pd=8.58     ps=8.58
xmm1p2   late1b      delay1_4    late1b_s1   vddd  sky130_fd_pr__pfet_01v8      w=4      l=0.15  nf=1   ad=1.16     as=1.16     pd=8.58     ps=8.58
xmp1n    p1          late1b      vssd        vssd  sky130_fd_pr__nfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmp1p    p1          late1b      vddd        vddd  sky130_fd_pr__pfet_01v8      w=7      l=0.15  nf=1   ad=2.03     as=2.03     pd=14.58    ps=14.58
xml1n    late1       late1b      vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xml1p    late1       late1b      vddd        vddd  sky130_fd_pr__pfet_01v8      w=2.5    l=0.15  nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58
xmq1n    p1b         late1       vssd        vssd  sky130_fd_pr__nfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmq1p    p1b         late1       vddd        vddd  sky130_fd_pr__pfet_01v8      w=7      l=0.15  nf=1   ad=2.03     as=2.03     pd=14.58    ps=14.58
* feedback taken from the loaded phase itself
xmg1n    feedback1b  p1          vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1.5   nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmg1p    feedback1b  p1          vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1.5   nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xmh1n    feedback1   feedback1b  vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1.5   nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmh1p    feedback1   feedback1b  vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1.5   nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
* strobe window: an RC delay of the early phase's fall
xmw1n    window1d    p1e         vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmw1p    window1d    p1e         vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xr1      window1d    window1rc   vssd              sky130_fd_pr__res_high_po    w=0.35   l=90  $ about 90 kohm into 0.2 pF: 8 to 20 ns of strobe at every corner
xc1      window1rc   vssd                          sky130_fd_pr__cap_mim_m3_1   w=10     l=10
xmt1n    window1b    window1rc   vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmt1p    window1b    window1rc   vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42  $ long channel limits crowbar on the slow edge
xmu1n    window1     window1b    vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmu1p    window1     window1b    vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xms1n1   pulse1      p1e         vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms1n2   pulse1      window1     vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms1p1   pulse1_s1   p1e         vddd        vddd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58
xms1p2   pulse1      window1     pulse1_s1   vddd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58
xmv1n    pulse1b     pulse1      vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xmv1p    pulse1b     pulse1      vddd        vddd  sky130_fd_pr__pfet_01v8      w=1.2    l=0.15  nf=1   ad=0.348    as=0.348    pd=2.98     ps=2.98
xmst1n   st1         pulse1b     vssd        vssd  sky130_fd_pr__nfet_01v8      w=1.5    l=0.15  nf=1   ad=0.435    as=0.435    pd=3.58     ps=3.58
xmst1p   st1         pulse1b     vddd        vddd  sky130_fd_pr__pfet_01v8      w=3.5    l=0.15  nf=1   ad=1.015    as=1.015    pd=7.58     ps=7.58

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------
* early phase
xma2n    raw2b       raw2        vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xma2p    raw2b       raw2        vddd        vddd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xme2n    early2      raw2b       vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xme2p    early2      raw2b       vddd        vddd  sky130_fd_pr__pfet_01v8      w=2.5    l=0.15  nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58
xmf2n    early2b     early2      vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmf2p    early2b     early2      vddd        vddd  sky130_fd_pr__pfet_01v8      w=2.5    l=0.15  nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58
xmpe2n   p2e         early2b     vssd        vssd  sky130_fd_pr__nfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmpe2p   p2e         early2b     vddd        vddd  sky130_fd_pr__pfet_01v8      w=7      l=0.15  nf=1   ad=2.03     as=2.03     pd=14.58    ps=14.58
xmpb2n   p2eb        early2      vssd        vssd  sky130_fd_pr__nfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmpb2p   p2eb        early2      vddd        vddd  sky130_fd_pr__pfet_01v8      w=7      l=0.15  nf=1   ad=2.03     as=2.03     pd=14.58    ps=14.58
* fall delay of the main phase, long channels for 0.5 ns or more of lead at ff_hot
xmd21n   delay2_1    early2      vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmd21p   delay2_1    early2      vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1     nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xmd22n   delay2_2    delay2_1    vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmd22p   delay2_2    delay2_1    vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1     nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xmd23n   delay2_3    delay2_2    vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmd23p   delay2_3    delay2_2    vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1     nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xmd24n   delay2_4    delay2_3    vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmd24p   delay2_4    delay2_3    vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1     nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
* main phase rises with the early phase and falls after the delay
xmm2n1   late2b      early2      vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmm2n2   late2b      delay2_4    vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmm2p1   late2b_s1   early2      vddd        vddd  sky130_fd_pr__pfet_01v8      w=4      l=0.15  nf=1   ad=1.16     as=1.16     pd=8.58     ps=8.58
xmm2p2   late2b      delay2_4    late2b_s1   vddd  sky130_fd_pr__pfet_01v8      w=4      l=0.15  nf=1   ad=1.16     as=1.16     pd=8.58     ps=8.58
xmp2n    p2          late2b      vssd        vssd  sky130_fd_pr__nfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmp2p    p2          late2b      vddd        vddd  sky130_fd_pr__pfet_01v8      w=7      l=0.15  nf=1   ad=2.03     as=2.03     pd=14.58    ps=14.58
xml2n    late2       late2b      vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xml2p    late2       late2b      vddd        vddd  sky130_fd_pr__pfet_01v8      w=2.5    l=0.15  nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58
xmq2n    p2b         late2       vssd        vssd  sky130_fd_pr__nfet_01v8      w=3      l=0.15  nf=1   ad=0.87     as=0.87     pd=6.58     ps=6.58
xmq2p    p2b         late2       vddd        vddd  sky130_fd_pr__pfet_01v8      w=7      l=0.15  nf=1   ad=2.03     as=2.03     pd=14.58    ps=14.58
* feedback taken from the loaded phase itself
xmg2n    feedback2b  p2          vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1.5   nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmg2p    feedback2b  p2          vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1.5   nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xmh2n    feedback2   feedback2b  vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1.5   nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmh2p    feedback2   feedback2b  vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=1.5   nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
* strobe window: an RC delay of the early phase's fall
xmw2n    window2d    p2e         vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmw2p    window2d    p2e         vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xr2      window2d    window2rc   vssd              sky130_fd_pr__res_high_po    w=0.35   l=90
xc2      window2rc   vssd                          sky130_fd_pr__cap_mim_m3_1   w=10     l=10
xmt2n    window2b    window2rc   vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmt2p    window2b    window2rc   vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.42   l=1     nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42  $ long channel limits crowbar on the slow edge
xmu2n    window2     window2b    vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  nf=1   ad=0.1218   as=0.1218   pd=1.42     ps=1.42
xmu2p    window2     window2b    vddd        vddd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  nf=1   ad=0.2436   as=0.2436   pd=2.26     ps=2.26
xms2n1   pulse2      p2e         vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms2n2   pulse2      window2     vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xms2p1   pulse2_s1   p2e         vddd        vddd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58
xms2p2   pulse2      window2     pulse2_s1   vddd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58
xmv2n    pulse2b     pulse2      vssd        vssd  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145    as=0.145    pd=1.58     ps=1.58
xmv2p    pulse2b     pulse2      vddd        vddd  sky130_fd_pr__pfet_01v8      w=1.2    l=0.15  nf=1   ad=0.348    as=0.348    pd=2.98     ps=2.98
xmst2n   st2         pulse2b     vssd        vssd  sky130_fd_pr__nfet_01v8      w=1.5    l=0.15  nf=1   ad=0.435    as=0.435    pd=3.58     ps=3.58
xmst2p   st2         pulse2b     vddd        vddd  sky130_fd_pr__pfet_01v8      w=3.5    l=0.15  nf=1   ad=1.015    as=1.015    pd=7.58     ps=7.58

* ------------------------------------------------------------------------------
* Shared comparator strobe
* ------------------------------------------------------------------------------
xmon1    stb         pulse1      vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmon2    stb         pulse2      vssd        vssd  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
xmop1    stb_s1      pulse1      vddd        vddd  sky130_fd_pr__pfet_01v8      w=4      l=0.15  nf=1   ad=1.16     as=1.16     pd=8.58     ps=8.58
xmop2    stb         pulse2      stb_s1      vddd  sky130_fd_pr__pfet_01v8      w=4      l=0.15  nf=1   ad=1.16     as=1.16     pd=8.58     ps=8.58
xmstn    st          stb         vssd        vssd  sky130_fd_pr__nfet_01v8      w=2      l=0.15  nf=1   ad=0.58     as=0.58     pd=4.58     ps=4.58
xmstp    st          stb         vddd        vddd  sky130_fd_pr__pfet_01v8      w=5      l=0.15  nf=1   ad=1.45     as=1.45     pd=10.58    ps=10.58

.ends clockgen
