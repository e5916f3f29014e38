noise: input-referred thermal noise, .noise on each stage plus sampled kT/C
* ==============================================================================
* noise.spice : input-referred noise estimate of the pipeline
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/bootswitch.spice
.include ../design/mdac.spice
.include ../design/front_amp.spice
.include ../design/miller_amp.spice
.include ../design/comparator.spice
.include ../design/ref_ladder.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd   = 1.8
.param boost = 0.85   $ gate drive of a tracking bootstrapped switch, fraction of vdda

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
* Ideal sources add no noise, so the references and vcm contribute only their 5 ohm.
vsup    vdda      0  {vdd}
vamp    vdda_amp  0  {vdd}
vmil34  vdda_m34  0  {vdd}
vmil56  vdda_m56  0  {vdd}
vrefps  vrefp_s   0  1.3
rrefp   vrefp_s   vrefp  5
vrefns  vrefn_s   0  0.5
rrefn   vrefn_s   vrefn  5
vcms    vcm_s     0  0.9
rcm     vcm_s     vcm    5
vpd     pd        0  0

* Each ib pin sinks the 10 uA unit that the trim procedure sets within 5 % at 27 C.
iibfa   ibfa      0  10u
iibm34  ibm34     0  10u
iibm56  ibm56     0  10u
iiref   vdda      vbncmp  10u
xmvbn   vbncmp  vbncmp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ the bias block's comparator diode

xladder  vrefp vrefn 0 t06 t07 t08 t09 t10 t11 t12  ref_ladder

* junction temperature for kT, read after the operating point
btemp   temperature  0  v = temper

* ------------------------------------------------------------------------------
* Phases, held at DC
* ------------------------------------------------------------------------------
* The deck starts with stages 1, 3 and 5 amplifying (p2); the control section swaps them.
vp1     p1    0  0
vp1b    p1b   0  {vdd}
vp1e    p1e   0  0
vp1eb   p1eb  0  {vdd}
vp2     p2    0  {vdd}
vp2b    p2b   0  0
vp2e    p2e   0  {vdd}
vp2eb   p2eb  0  0

* ------------------------------------------------------------------------------
* Input, 50 ohm a leg
* ------------------------------------------------------------------------------
vinp    inp_s  0  0.9
vinn    inn_s  0  0.9
rinp    inp_s  inp  50
rinn    inn_s  inn  50

* ------------------------------------------------------------------------------
* Stages 1 and 2 around the front amplifier
* ------------------------------------------------------------------------------
* DAC switches at midscale: vcm on Cs during the stage's amplify phase
xmdac1  vdda 0 inp  inn  vg1p vg1n outp outn vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  wcs=15.7  wcf=15.7
xmdac2  vdda 0 outp outn vg2p vg2n outp outn vrefp vrefn vcm p2 p2b p1 p1b 0 vdda p1 p1b 0 vdda  mdac  wcs=15.7  wcf=15.7
xamp    vdda_amp 0 vg1p vg1n vg2p vg2n outp outn vcm ibfa pd p1 p1b p1e p1eb p2 p2b p2e p2eb  front_amp
xcmp12h vdda 0 inp inn outp outn t10 t08 p1 p2 0 vbncmp pd c12hp c12hn  comparator
xcmp12l vdda 0 inp inn outp outn t08 t10 p1 p2 0 vbncmp pd c12lp c12ln  comparator
cw12g1p  vg1p  0  10f
cw12g1n  vg1n  0  10f
cw12g2p  vg2p  0  10f
cw12g2n  vg2n  0  10f
cw12op   outp  0  40f
cw12on   outn  0  40f

* ------------------------------------------------------------------------------
* Stages 3 and 4
* ------------------------------------------------------------------------------
xmdac3  vdda 0 outp  outn  vg3p vg3n out34p out34n vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8
xmdac4  vdda 0 out34p out34n vg4p vg4n out34p out34n vrefp vrefn vcm p2 p2b p1 p1b 0 vdda p1 p1b 0 vdda  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8
xmil34  vdda_m34 0 vg3p vg3n vg4p vg4n out34p out34n vcm ibm34 pd p1 p1b p1e p1eb p2 p2b p2e p2eb  miller_amp
xcmp34h vdda 0 outp outn out34p out34n t10 t08 p1 p2 0 vbncmp pd c34hp c34hn  comparator
xcmp34l vdda 0 outp outn out34p out34n t08 t10 p1 p2 0 vbncmp pd c34lp c34ln  comparator
cw34g3p  vg3p    0  5f
cw34g3n  vg3n    0  5f
cw34g4p  vg4p    0  5f
cw34g4n  vg4n    0  5f
cw34op   out34p  0  30f
cw34on   out34n  0  30f

* ------------------------------------------------------------------------------
* Stages 5 and 6, flash
* ------------------------------------------------------------------------------
xmdac5  vdda 0 out34p out34n vg5p vg5n out56p out56n vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8
xmdac6  vdda 0 out56p out56n vg6p vg6n out56p out56n vrefp vrefn vcm p2 p2b p1 p1b 0 vdda p1 p1b 0 vdda  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8
xmil56  vdda_m56 0 vg5p vg5n vg6p vg6n out56p out56n vcm ibm56 pd p1 p1b p1e p1eb p2 p2b p2e p2eb  miller_amp
xcmp56h vdda 0 out34p out34n out56p out56n t10 t08 p1 p2 0 vbncmp pd c56hp c56hn  comparator
xcmp56l vdda 0 out34p out34n out56p out56n t08 t10 p1 p2 0 vbncmp pd c56lp c56ln  comparator
xflashh vdda 0 out56p out56n out56p out56n t11 t07 p1 0 0 vbncmp pd cfhp cfhn  comparator
xflashm vdda 0 out56p out56n out56p out56n t09 t09 p1 0 0 vbncmp pd cfmp cfmn  comparator
xflashl vdda 0 out56p out56n out56p out56n t07 t11 p1 0 0 vbncmp pd cflp cfln  comparator
cw56g5p  vg5p    0  5f
cw56g5n  vg5n    0  5f
cw56g6p  vg6p    0  5f
cw56g6n  vg6n    0  5f
cw56op   out56p  0  30f
cw56on   out56n  0  30f

* ------------------------------------------------------------------------------
* DC helpers, open at every analysed frequency
* ------------------------------------------------------------------------------
* 1e12 H is open from 1 kHz up and adds no noise. Each helper gives a node the DC level
* that the switched circuit holds on it, where the held phases leave no DC path.

* top plates at the level they were sampled at
lh1p  vg1p  xamp.out_an     1e12
lh1n  vg1n  xamp.out_ap     1e12
lh2p  vg2p  xamp.out_bn     1e12
lh2n  vg2n  xamp.out_bp     1e12
lh3p  vg3p  xmil34.vcmin    1e12
lh3n  vg3n  xmil34.vcmin    1e12
lh4p  vg4p  xmil34.vcmin    1e12
lh4n  vg4n  xmil34.vcmin    1e12
lh5p  vg5p  xmil56.vcmin    1e12
lh5n  vg5n  xmil56.vcmin    1e12
lh6p  vg6p  xmil56.vcmin    1e12
lh6n  vg6n  xmil56.vcmin    1e12

* switched-capacitor CMFB, at the charge balance of its refresh capacitors
lhcm12  xamp.load_gate  hold12  1e12
lhcm34  xmil34.cmfb     hold34  1e12
lhcm56  xmil56.cmfb     hold56  1e12
bhcm12  hold12  0  v = v(xamp.load_reference) + 0.5 * (v(outp) + v(outn)) - v(vcm)
bhcm34  hold34  0  v = v(xmil34.nbias) + 0.5 * (v(out34p) + v(out34n)) - v(vcm)
bhcm56  hold56  0  v = v(xmil56.nbias) + 0.5 * (v(out56p) + v(out56n)) - v(vcm)

* flash inputs, open in p2
rhfhp  xflashh.inp  vcm  1e9
rhfhn  xflashh.inn  vcm  1e9
rhfmp  xflashm.inp  vcm  1e9
rhfmn  xflashm.inn  vcm  1e9
rhflp  xflashl.inp  vcm  1e9
rhfln  xflashl.inn  vcm  1e9

* bootstrapped gates at the input plus the boost while their clock is high, else at ground
lb1sp  xmdac1.xbsp.gate  boot1sp  1e12
lb1fp  xmdac1.xbfp.gate  boot1fp  1e12
lb1sn  xmdac1.xbsn.gate  boot1sn  1e12
lb1fn  xmdac1.xbfn.gate  boot1fn  1e12
lb2sp  xmdac2.xbsp.gate  boot2sp  1e12
lb2fp  xmdac2.xbfp.gate  boot2fp  1e12
lb2sn  xmdac2.xbsn.gate  boot2sn  1e12
lb2fn  xmdac2.xbfn.gate  boot2fn  1e12
lb3sp  xmdac3.xbsp.gate  boot3sp  1e12
lb3fp  xmdac3.xbfp.gate  boot3fp  1e12
lb3sn  xmdac3.xbsn.gate  boot3sn  1e12
lb3fn  xmdac3.xbfn.gate  boot3fn  1e12
lb4sp  xmdac4.xbsp.gate  boot4sp  1e12
lb4fp  xmdac4.xbfp.gate  boot4fp  1e12
lb4sn  xmdac4.xbsn.gate  boot4sn  1e12
lb4fn  xmdac4.xbfn.gate  boot4fn  1e12
lb5sp  xmdac5.xbsp.gate  boot5sp  1e12
lb5fp  xmdac5.xbfp.gate  boot5fp  1e12
lb5sn  xmdac5.xbsn.gate  boot5sn  1e12
lb5fn  xmdac5.xbfn.gate  boot5fn  1e12
lb6sp  xmdac6.xbsp.gate  boot6sp  1e12
lb6fp  xmdac6.xbfp.gate  boot6fp  1e12
lb6sn  xmdac6.xbsn.gate  boot6sn  1e12
lb6fn  xmdac6.xbfn.gate  boot6fn  1e12
bb1sp  boot1sp  0  v = v(p1) * ({boost} + v(inp) / {vdd})
bb1fp  boot1fp  0  v = v(p1) * ({boost} + v(inp) / {vdd})
bb1sn  boot1sn  0  v = v(p1) * ({boost} + v(inn) / {vdd})
bb1fn  boot1fn  0  v = v(p1) * ({boost} + v(inn) / {vdd})
bb2sp  boot2sp  0  v = v(p2) * ({boost} + v(outp) / {vdd})
bb2fp  boot2fp  0  v = v(p2) * ({boost} + v(outp) / {vdd})
bb2sn  boot2sn  0  v = v(p2) * ({boost} + v(outn) / {vdd})
bb2fn  boot2fn  0  v = v(p2) * ({boost} + v(outn) / {vdd})
bb3sp  boot3sp  0  v = v(p1) * ({boost} + v(outp) / {vdd})
bb3fp  boot3fp  0  v = v(p1) * ({boost} + v(outp) / {vdd})
bb3sn  boot3sn  0  v = v(p1) * ({boost} + v(outn) / {vdd})
bb3fn  boot3fn  0  v = v(p1) * ({boost} + v(outn) / {vdd})
bb4sp  boot4sp  0  v = v(p2) * ({boost} + v(out34p) / {vdd})
bb4fp  boot4fp  0  v = v(p2) * ({boost} + v(out34p) / {vdd})
bb4sn  boot4sn  0  v = v(p2) * ({boost} + v(out34n) / {vdd})
bb4fn  boot4fn  0  v = v(p2) * ({boost} + v(out34n) / {vdd})
bb5sp  boot5sp  0  v = v(p1) * ({boost} + v(out34p) / {vdd})
bb5fp  boot5fp  0  v = v(p1) * ({boost} + v(out34p) / {vdd})
bb5sn  boot5sn  0  v = v(p1) * ({boost} + v(out34n) / {vdd})
bb5fn  boot5fn  0  v = v(p1) * ({boost} + v(out34n) / {vdd})
bb6sp  boot6sp  0  v = v(p2) * ({boost} + v(out56p) / {vdd})
bb6fp  boot6fp  0  v = v(p2) * ({boost} + v(out56p) / {vdd})
bb6sn  boot6sn  0  v = v(p2) * ({boost} + v(out56n) / {vdd})
bb6fn  boot6fn  0  v = v(p2) * ({boost} + v(out56n) / {vdd})

* ------------------------------------------------------------------------------
* Sampled charges and probes
* ------------------------------------------------------------------------------
* Noise is read on what each stage samples, the mean of its bottom plates less its top plate,
* and not on the amplifier output. An auto-zeroed top plate follows its bottom plates through
* the preamplifier's output impedance, so stage 2 sees the stage-1 noise low-pass filtered.
bsample1  sample1  0  v = 0.5 * (v(xmdac1.bsp) + v(xmdac1.bfp) - v(xmdac1.bsn) - v(xmdac1.bfn)) - v(vg1p) + v(vg1n)
bsample2  sample2  0  v = 0.5 * (v(xmdac2.bsp) + v(xmdac2.bfp) - v(xmdac2.bsn) - v(xmdac2.bfn)) - v(vg2p) + v(vg2n)
bsample3  sample3  0  v = 0.5 * (v(xmdac3.bsp) + v(xmdac3.bfp) - v(xmdac3.bsn) - v(xmdac3.bfn)) - v(vg3p) + v(vg3n)
bsample4  sample4  0  v = 0.5 * (v(xmdac4.bsp) + v(xmdac4.bfp) - v(xmdac4.bsn) - v(xmdac4.bfn)) - v(vg4p) + v(vg4n)
bsample5  sample5  0  v = 0.5 * (v(xmdac5.bsp) + v(xmdac5.bfp) - v(xmdac5.bsn) - v(xmdac5.bfn)) - v(vg5p) + v(vg5n)
bsample6  sample6  0  v = 0.5 * (v(xmdac6.bsp) + v(xmdac6.bfp) - v(xmdac6.bsn) - v(xmdac6.bfn)) - v(vg6p) + v(vg6n)
esample7  sample7  0  out56p  out56n  1   $ the flash samples the stage-6 output

* .noise needs an input with gain to its output, and every bench source is common to both
* sides, so each output gets an open current source on one side.
iprobe1  0  vg1p    dc 0  ac 1
iprobe2  0  vg2p    dc 0  ac 1
iprobe3  0  vg3p    dc 0  ac 1
iprobe4  0  vg4p    dc 0  ac 1
iprobe5  0  vg5p    dc 0  ac 1
iprobe6  0  vg6p    dc 0  ac 1
iprobe7  0  out56p  dc 0  ac 1

* ------------------------------------------------------------------------------
* Poly resistor and closed switch against 4kT
* ------------------------------------------------------------------------------
* the output-stage zero resistor of front_amp, and a stage-1 vcm switch at 0.9 V
ipoly     0  poly    dc 0  ac 1
xrpoly    poly  0  0  sky130_fd_pr__res_high_po  w=0.35  l=5.5
iswitch   0  switch  dc 0  ac 1
xmswitch  switch  vdda  vcm_s  0  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58

.control
set num_threads=1
set sqrnoise

* The front amplifier at ss, 1.71 V and 105 C loses both operating points with the default
* settings, as gmin and source stepping fail. Going straight to gmin stepping with up to 1000
* iterations finds both.
option itl1=1000
option noopiter

* ------------------------------------------------------------------------------
* Switch lists for the noise check
* ------------------------------------------------------------------------------
set nfet_lvt = ( )
set pfet_lvt = ( )
set nfet_boot = ( )
foreach stage xmdac1 xmdac2 xmdac3 xmdac4 xmdac5 xmdac6
  foreach device xmfp1 xmfn1 xmdp2 xmdn1 xmdp3 xmdn3
    set nfet_lvt = ( $nfet_lvt {$stage}.{$device} )
  end
  foreach device xmfp2 xmfn2 xmdp1 xmdn2 xmdp4 xmdn4
    set pfet_lvt = ( $pfet_lvt {$stage}.{$device} )
  end
  foreach device xbsp xbfp xbsn xbfn
    set nfet_boot = ( $nfet_boot {$stage}.{$device}.xmswitch )
  end
end
foreach device xmazn1 xmazn2 xmbzn1 xmbzn2 xmash xmbsh xms1np xms1nn xms2np xms2nn xmrnp1 xmrnn1 xmtnp1 xmtnn1 xmrnp2 xmrnn2 xmtnp2 xmtnn2
  set nfet_lvt = ( $nfet_lvt xamp.{$device} )
end
foreach device xmazp1 xmazp2 xmbzp1 xmbzp2 xms1pp xms1pn xms2pp xms2pn xmrpp1 xmrpn1 xmtpp1 xmtpn1 xmrd1 xmtd1 xmrpp2 xmrpn2 xmtpp2 xmtpn2 xmrd2 xmtd2
  set pfet_lvt = ( $pfet_lvt xamp.{$device} )
end
foreach amplifier xmil34 xmil56
  foreach device xmselap xmselan xmselbp xmselbn xmtopap xmtopan xmtopbp xmtopbn xm1lpn xm1lnn xm1rp xm1rn xm1opn xm1onn xm1fp xm1fn xm2lpn xm2lnn xm2rp xm2rn xm2opn xm2onn xm2fp xm2fn
    set nfet_lvt = ( $nfet_lvt {$amplifier}.{$device} )
  end
  foreach device xm1lpp xm1lnp xm1opp xm1onp xm2lpp xm2lnp xm2opp xm2onp
    set pfet_lvt = ( $pfet_lvt {$amplifier}.{$device} )
  end
end
foreach comparator xcmp12h xcmp12l xcmp34h xcmp34l xcmp56h xcmp56l xflashh xflashm xflashl
  foreach device xmapn xmann xmbpn xmbnn
    set nfet_lvt = ( $nfet_lvt {$comparator}.{$device} )
  end
  foreach device xmapp xmanp xmbpp xmbnp
    set pfet_lvt = ( $pfet_lvt {$comparator}.{$device} )
  end
end
let count = 0
foreach device $nfet_lvt $pfet_lvt $nfet_boot
  let count = count + 1
end
set switch_count = "$&count"
set switch_faults = 0
set switch_checks = 0

* ------------------------------------------------------------------------------
* Sampled noise, p2 then p1
* ------------------------------------------------------------------------------
* In p2 stages 2, 4 and 6 sample while stages 1, 3 and 5 amplify, and preamplifier B
* auto-zeroes on the stage-2 top plates; p1 swaps the roles.
foreach phase 2 1
  if $phase eq 1
    alter vp1   dc = $supply
    alter vp1b  dc = 0
    alter vp1e  dc = $supply
    alter vp1eb dc = 0
    alter vp2   dc = 0
    alter vp2b  dc = $supply
    alter vp2e  dc = 0
    alter vp2eb dc = $supply
  end

  * A failed operating point falls back to a transient one, which the helpers break,
  * so the held levels are checked before any noise is read. An unreadable level leaves
  * healthy at 0.
  let healthy = 0
  op
  let offset = abs(v(outp) - v(outn)) + abs(v(out34p) - v(out34n)) + abs(v(out56p) - v(out56n))
  let common = abs(v(outp) + v(outn) - 2 * v(vcm)) + abs(v(out34p) + v(out34n) - 2 * v(vcm))
  let common = common + abs(v(out56p) + v(out56n) - 2 * v(vcm))
  let top = abs(v(vg1p) - v(xamp.out_an)) + abs(v(vg2p) - v(xamp.out_bn))
  let healthy = (offset lt 0.01) * (common lt 0.3) * (top lt 0.01) * (v(xamp.gate_p) gt 0.3)
  if healthy eq 0
    echo "error: operating point in p$phase is off (output offset $&offset V, common-mode error $&common V)"
    quit 1
  end

  if $phase eq 2
    let supply = v(vdda)
    let celsius = v(temperature)
    let kt = 1.380649e-23 * (celsius + 273.15)
    let front_ua = -i(vamp) * 1e6
    let miller34_ua = -i(vmil34) * 1e6
    let miller56_ua = -i(vmil56) * 1e6
    set supply = "$&supply"
    set celsius = "$&celsius"
    set kt = "$&kt"
    set front_ua = "$&front_ua"
    set miller34_ua = "$&miller34_ua"
    set miller56_ua = "$&miller56_ua"

    * kT/C of each stage, both sides, from the capacitor values of the operating point
    foreach stage 1 2 3 4 5 6
      let side_p = @c.xmdac{$stage}.xcsp.c1[capacitance] + @c.xmdac{$stage}.xcfp.c1[capacitance]
      let side_n = @c.xmdac{$stage}.xcsn.c1[capacitance] + @c.xmdac{$stage}.xcfn.c1[capacitance]
      let sampled = $kt / side_p + $kt / side_n
      let cs_pf = 0.5e12 * side_p
      set ktc{$stage} = "$&sampled"
      set cs{$stage} = "$&cs_pf"
    end

    * Over a flat band, onoise times inoise of a passive node is (4kT R)(4kT / R).
    * A closed MOS switch reads below 1, which is why sampling counts kT/C instead.
    noise v(poly) ipoly lin 2 1meg 2meg
    let ratio = sqrt(onoise_total * inoise_total) / (4 * $kt * 1e6)
    set poly_ratio = "$&ratio"
    destroy all
    noise v(switch) iswitch lin 2 1meg 2meg
    let ratio = sqrt(onoise_total * inoise_total) / (4 * $kt * 1e6)
    set switch_ratio = "$&ratio"
    destroy all
    set events = ( 2 4 6 )
  else
    set events = ( 1 3 5 7 )
  end

  * The band starts at 1 kHz, so flicker noise stays in the sum, although auto-zero would
  * remove most of it in the converter.
  foreach event $events
    noise v(sample{$event}) iprobe{$event} dec 20 1k 10g 1
    let power = onoise_total
    set total{$event} = "$&power"

    * .noise share of the stage's own sampling switches, replaced by kT/C below
    if $event lt 7
      let share = 0
      foreach device xbsp xbfp xbsn xbfn
        let share = share + onoise_total.m.xmdac{$event}.{$device}.xmswitch.msky130_fd_pr__nfet_01v8
      end
      if $event eq 1
        let share = share + onoise_total_rinp + onoise_total_rinn
      end
      if $event gt 2
        if $event lt 5
          set amplifier = xmil34
        else
          set amplifier = xmil56
        end
        if ($event eq 3) | ($event eq 5)
          set side = a
        else
          set side = b
        end
        let share = share + onoise_total.m.{$amplifier}.xmtop{$side}p.msky130_fd_pr__nfet_01v8_lvt
        let share = share + onoise_total.m.{$amplifier}.xmtop{$side}n.msky130_fd_pr__nfet_01v8_lvt
      end
      set switches{$event} = "$&share"
    end

    * Preamplifier B's share of what stage 2 samples is its auto-zero noise. A device
    * added to preamplifier B must join these lists, or its noise counts as stage 1's.
    if $event eq 2
      let share = 0
      foreach device xmbtail xmbin1 xmbin2 xmbpc1 xmbpc2 xmbld1 xmbld2 xmbcs1 xmbcs2 xmbcm1 xmbcm2 xmbcm3 xmbcm4 xmbzp1 xmbzp2
        let share = share + onoise_total.m.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt
      end
      foreach device xmbsk1a xmbsk1b xmbsk1c xmbsk1d xmbsk1e xmbsk1f xmbsk1g xmbsk1h xmbsk2a xmbsk2b xmbsk2c xmbsk2d xmbsk2e xmbsk2f xmbsk2g xmbsk2h xmbnc1 xmbnc2 xmbcmx xmbcmd xmbzn1 xmbzn2 xmbsh
        let share = share + onoise_total.m.xamp.{$device}.msky130_fd_pr__nfet_01v8_lvt
      end
      foreach device xmbdp xmbrp1 xmbrp2
        let share = share + onoise_total.m.xamp.{$device}.msky130_fd_pr__pfet_01v8
      end
      foreach device xmbdn xmbrn1 xmbrn2
        let share = share + onoise_total.m.xamp.{$device}.msky130_fd_pr__nfet_01v8
      end
      foreach device xrbdg1 xrbdg2 xrbcz xrbdl
        let share = share + onoise_total_r.xamp.{$device}.rbody + onoise_total_r.xamp.{$device}.rhead
      end
      set preamp_b = "$&share"
    end

    * A negative or nan reading belongs to the noise source, whatever its path to the
    * output, so the first run of each phase checks every switch.
    if $event lt 3
      let faults = $switch_faults
      foreach device $nfet_lvt
        let faults = faults + ((onoise_total.m.{$device}.msky130_fd_pr__nfet_01v8_lvt.id ge 0) eq 0)
      end
      foreach device $pfet_lvt
        let faults = faults + ((onoise_total.m.{$device}.msky130_fd_pr__pfet_01v8_lvt.id ge 0) eq 0)
      end
      foreach device $nfet_boot
        let faults = faults + ((onoise_total.m.{$device}.msky130_fd_pr__nfet_01v8.id ge 0) eq 0)
      end
      set switch_faults = "$&faults"
      let checks = $switch_checks + $switch_count
      set switch_checks = "$&checks"
    end
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
let poly_ratio = $poly_ratio
if (poly_ratio lt 0.9) | (poly_ratio gt 1.1) | ((poly_ratio ge 0) eq 0)
  echo "error: res_high_po makes $&poly_ratio of 4kTR in .noise, so resistor noise is not counted"
  quit 1
end
let switch_faults = $switch_faults
if switch_faults ne 0
  echo "error: $&switch_faults MOS switches read negative or nan thermal noise"
  quit 1
end

* ------------------------------------------------------------------------------
* Input-referred sum
* ------------------------------------------------------------------------------
* What stage k samples is divided by 2^(k-1), and the flash by 64. Each stage's own
* switches are counted as kT/C of its capacitors, in place of their .noise share. In
* stages 1 and 2 the preamplifier's output impedance, not the switch, sets most of the
* sampling band, so its noise already holds part of that kT/C and the sum reads high.
let ktc_stage1 = $ktc1
let autozero = $total1 - $switches1
let amp_stage1 = ($total2 - $switches2 - $preamp_b) / 4
let ktc_stage2 = $ktc2 / 4
let autozero_stage2 = $preamp_b / 4
let amp_stage2 = ($total3 - $switches3) / 16
let stage2 = ktc_stage2 + autozero_stage2 + amp_stage2
let ktc_later = $ktc3 / 16 + $ktc4 / 64 + $ktc5 / 256 + $ktc6 / 1024
let amp_later = ($total4 - $switches4) / 64 + ($total5 - $switches5) / 256 + ($total6 - $switches6) / 1024 + $total7 / 4096
let later = ktc_later + amp_later
let total = ktc_stage1 + autozero + amp_stage1 + stage2 + later
if (autozero lt 0) | (amp_stage1 lt 0) | (amp_stage2 lt 0) | (amp_later lt 0)
  echo "error: a switch or preamplifier share exceeds the noise it was taken from"
  quit 1
end

let noise_uv = 1e6 * sqrt(total)
let ktc_stage1_uv = 1e6 * sqrt(ktc_stage1)
let autozero_uv = 1e6 * sqrt(autozero)
let amp_stage1_uv = 1e6 * sqrt(amp_stage1)
let stage2_uv = 1e6 * sqrt(stage2)
let ktc_stage2_uv = 1e6 * sqrt(ktc_stage2)
let autozero_stage2_uv = 1e6 * sqrt(autozero_stage2)
let amp_stage2_uv = 1e6 * sqrt(amp_stage2)
let later_uv = 1e6 * sqrt(later)
let ktc_later_uv = 1e6 * sqrt(ktc_later)
let amp_later_uv = 1e6 * sqrt(amp_later)

echo "noise_uv is an estimate from .noise and sampled kT/C: ngspice has no periodic noise analysis, and devices are silent in transient"
echo "temperature_c = $celsius"
echo "supply_v = $supply"
echo "cs_stage1_pf = $cs1"
echo "cs_stage3_pf = $cs3"
echo "ktc_stage1_uv = $&ktc_stage1_uv"
echo "autozero_uv = $&autozero_uv"
echo "amp_stage1_uv = $&amp_stage1_uv"
echo "ktc_stage2_uv = $&ktc_stage2_uv"
echo "autozero_stage2_uv = $&autozero_stage2_uv"
echo "amp_stage2_uv = $&amp_stage2_uv"
echo "stage2_uv = $&stage2_uv"
echo "ktc_later_uv = $&ktc_later_uv"
echo "amp_later_uv = $&amp_later_uv"
echo "later_uv = $&later_uv"
echo "noise_uv = $&noise_uv"
echo "poly_noise_ratio = $poly_ratio"
echo "switch_noise_ratio = $switch_ratio"
echo "switch_noise_checks = $switch_checks"
echo "front_amp_ua = $front_ua"
echo "front_amp_budget_ua = 450"
echo "miller34_ua = $miller34_ua"
echo "miller56_ua = $miller56_ua"
echo "miller_budget_ua = 150"
.endc
.end
