comparator: trip points of the stage and flash comparators, decision time
* ==============================================================================
* comparator.spice : trip points, decision time and comparator current
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/ref_ladder.spice
.include ../design/comparator.spice
.include ../design/decision.spice
.include ../design/bootswitch.spice
.include ../design/mdac.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd     = 1.8
.param period  = 200n
.param coarse  = 0.16
.param fine    = 0.03

* ------------------------------------------------------------------------------
* Supplies, references and comparator bias
* ------------------------------------------------------------------------------
vcomp   vdda     0  {vdd}
vlogic  vddd     0  {vdd}
vload   vddload  0  {vdd}
vbias   vddbias  0  {vdd}
vrp     refp     0  1.3
vrn     refn     0  0.5
vcmsrc  cmsrc    0  0.9
rrp     refp     vrefp  10
rrn     refn     vrefn  10
rcm     cmsrc    vcm    10
ibias   vddbias  vbn    10u
xmbias  vbn  vbn  0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Phases and strobes, 1 ns edges through 50 ohm
* ------------------------------------------------------------------------------
* st1 rises with the fall of p1e, 1 ns ahead of p1, and st2 likewise in p2
vp1     p1src   0  pulse(0 {vdd} 1n    1n 1n 97n {period})
vp2     p2src   0  pulse(0 {vdd} 101n  1n 1n 97n {period})
vst1    st1src  0  pulse(0 {vdd} 98n   1n 1n 9n  {period})
vst2    st2src  0  pulse(0 {vdd} 198n  1n 1n 9n  {period})
vst     stsrc   0  pulse(0 {vdd} 98n   1n 1n 9n  {period/2})
vpd     pdsrc   0  0
rp1     p1src   p1   50
rp2     p2src   p2   50
rst1    st1src  st1  50
rst2    st2src  st2  50
rst     stsrc   st   50
rpd     pdsrc   pd   1k

* ------------------------------------------------------------------------------
* Inputs through 100 ohm
* ------------------------------------------------------------------------------
* Each comparator input is its threshold plus a shared ramp (mode 0) or plus its
* measured trip and a 2 mV square that flips at every strobe of its own (mode 1).
* 53 mV steps out to 0.19 V, 10 mV steps within 30 mV of the nominal trip
vramp    ramp    0  pwl(0 {-fine-coarse} {3*period} {-fine} {9*period} {fine} {12*period} {fine+coarse})
vsquarea squarea 0  pulse(-1 1 150n 1n 1n 199n {2*period})
vsquareb squareb 0  pulse(-1 1 50n  1n 1n 199n {2*period})
vmode    mode    0  0
.param overdrive = 0.002

.subckt drive outp outn mode ramp square trip sign=1 nominal=0 overdrive=0.002
bdiff  diff  0  v = {nominal} + (1 - v(mode)) * {sign} * v(ramp) + v(mode) * (v(trip) + {overdrive} * v(square))
bp     srcp  0  v = 0.9 + v(diff) / 2
bn     srcn  0  v = 0.9 - v(diff) / 2
rp     srcp  outp  100
rn     srcn  outn  100
.ends drive

vtriphigha  triphigha  0  0
vtriphighb  triphighb  0  0
vtriplowa   triplowa   0  0
vtriplowb   triplowb   0  0
xdrhigha    higha_p    higha_n    mode ramp squarea triphigha  drive  nominal=0.2   sign=1
xdrhighb    highb_p    highb_n    mode ramp squareb triphighb  drive  nominal=0.2   sign=-1
xdrlowa     lowa_p     lowa_n     mode ramp squarea triplowa   drive  nominal=-0.2  sign=1
xdrlowb     lowb_p     lowb_n     mode ramp squareb triplowb   drive  nominal=-0.2  sign=-1
xdrfhigh    fhigh_p    fhigh_n    mode ramp squarea vtripzero  drive  nominal=0.4   sign=1
xdrfmiddle  fmiddle_p  fmiddle_n  mode ramp squarea vtripzero  drive  nominal=0     sign=1
xdrflow     flow_p     flow_n     mode ramp squarea vtripzero  drive  nominal=-0.4  sign=1
vtripzero   vtripzero  0  0

* ------------------------------------------------------------------------------
* Threshold ladder
* ------------------------------------------------------------------------------
xladder  vrefp vrefn 0 t06 t07 t08 t09 t10 t11 t12  ref_ladder

* ------------------------------------------------------------------------------
* Stage comparators, shared between inputs a and b
* ------------------------------------------------------------------------------
xcmphigh  vdda 0 higha_p higha_n highb_p highb_n t10 t08 p1 p2 st vbn pd hp hn  comparator
xcmplow   vdda 0 lowa_p  lowa_n  lowb_p  lowb_n  t08 t10 p1 p2 st vbn pd lp ln  comparator

* ------------------------------------------------------------------------------
* Flash comparators, input a only
* ------------------------------------------------------------------------------
xcmpfhigh    vdda 0 fhigh_p   fhigh_n   vcm vcm t11 t07 p1 0 st1 vbn pd fhp fhn  comparator
xcmpfmiddle  vdda 0 fmiddle_p fmiddle_n vcm vcm t09 t09 p1 0 st1 vbn pd fmp fmn  comparator
xcmpflow     vdda 0 flow_p    flow_n    vcm vcm t07 t11 p1 0 st1 vbn pd flp fln  comparator

* ------------------------------------------------------------------------------
* Decision latches
* ------------------------------------------------------------------------------
xdeca   vddd 0 hp  hn  lp  ln  st1 p2 pd dha  dla  spa  spba  sza  szba  sna  snba   decision
xdecb   vddd 0 hp  hn  lp  ln  st2 p1 pd dhb  dlb  spb  spbb  szb  szbb  snb  snbb   decision
xdecf1  vddd 0 fhp fhn flp fln st1 0  pd dhf1 dlf1 spf1 spbf1 szf1 szbf1 snf1 snbf1  decision

* ------------------------------------------------------------------------------
* Loads: stage-1 MDACs on the stage latches, logic inputs on the digits
* ------------------------------------------------------------------------------
xmdaca  vddload 0 vcm vcm vga vga outa outa vrefp vrefn vcm 0 vddload p2 0
+       spa spba sza szba sna snba  mdac
xmdacb  vddload 0 vcm vcm vgb vgb outb outb vrefp vrefn vcm 0 vddload p1 0
+       spb spbb szb szbb snb snbb  mdac
rvga    vga   vcm  1k
rvgb    vgb   vcm  1k
routa   outa  vcm  1k
routb   outb  vcm  1k
cdha    dha   0  10f
cdla    dla   0  10f
cdhb    dhb   0  10f
cdlb    dlb   0  10f
cdhf1   dhf1  0  10f
cdlf1   dlf1  0  10f

.control
set num_threads=1
save vdda ramp st st1 st2 dha dla dhb dlb dhf1 dlf1 fmp i(vcomp)
save spa sza sna spba szba snba spb szb snb spbb szbb snbb

* ------------------------------------------------------------------------------
* Trip points on a slow ramp
* ------------------------------------------------------------------------------
tran 1n 2.4u 0 10n
let half = 0.5 * v(vdda)[0]
meas tran t_high_a   when v(dha)=$&half  rise=1
meas tran t_high_b   when v(dhb)=$&half  fall=1
meas tran t_low_a    when v(dla)=$&half  rise=1
meas tran t_low_b    when v(dlb)=$&half  fall=1
meas tran t_fhigh    when v(dhf1)=$&half rise=1
meas tran t_fmiddle  when v(fmp)=$&half rise=1
meas tran t_flow     when v(dlf1)=$&half rise=1
let before = t_high_a - 200e-9
meas tran r_high_a   find v(ramp) at=$&t_high_a
meas tran q_high_a   find v(ramp) at=$&before
let before = t_high_b - 200e-9
meas tran r_high_b   find v(ramp) at=$&t_high_b
meas tran q_high_b   find v(ramp) at=$&before
let before = t_low_a - 200e-9
meas tran r_low_a    find v(ramp) at=$&t_low_a
meas tran q_low_a    find v(ramp) at=$&before
let before = t_low_b - 200e-9
meas tran r_low_b    find v(ramp) at=$&t_low_b
meas tran q_low_b    find v(ramp) at=$&before
let before = t_fhigh - 200e-9
meas tran r_fhigh    find v(ramp) at=$&t_fhigh
meas tran q_fhigh    find v(ramp) at=$&before
let before = t_fmiddle - 200e-9
meas tran r_fmiddle  find v(ramp) at=$&t_fmiddle
meas tran q_fmiddle  find v(ramp) at=$&before
let before = t_flow - 200e-9
meas tran r_flow     find v(ramp) at=$&t_flow
meas tran q_flow     find v(ramp) at=$&before
meas tran i_comp     avg i(vcomp) from=0.4u to=2.4u

* the trip lies between the ramp at the strobe that first saw it and at the one before
let trip_high_a_mv  = 500 * (r_high_a + q_high_a)
let trip_high_b_mv  = -500 * (r_high_b + q_high_b)
let trip_low_a_mv   = 500 * (r_low_a + q_low_a)
let trip_low_b_mv   = -500 * (r_low_b + q_low_b)
let trip_fhigh_mv   = 500 * (r_fhigh + q_fhigh)
let trip_fmiddle_mv = 500 * (r_fmiddle + q_fmiddle)
let trip_flow_mv    = 500 * (r_flow + q_flow)
let trip_error_stage_mv = 0
foreach name trip_high_a_mv trip_high_b_mv trip_low_a_mv trip_low_b_mv
  let error = abs($name)
  let trip_error_stage_mv = (error gt trip_error_stage_mv) * error + (error le trip_error_stage_mv) * trip_error_stage_mv
end
let trip_error_flash_mv = 0
foreach name trip_fhigh_mv trip_fmiddle_mv trip_flow_mv
  let error = abs($name)
  let trip_error_flash_mv = (error gt trip_error_flash_mv) * error + (error le trip_error_flash_mv) * trip_error_flash_mv
end
let comparator_ua = -1e6 * i_comp / 5
echo "trip_high_a_mv = $&trip_high_a_mv"
echo "trip_high_b_mv = $&trip_high_b_mv"
echo "trip_low_a_mv = $&trip_low_a_mv"
echo "trip_low_b_mv = $&trip_low_b_mv"
echo "trip_fhigh_mv = $&trip_fhigh_mv"
echo "trip_fmiddle_mv = $&trip_fmiddle_mv"
echo "trip_flow_mv = $&trip_flow_mv"
echo "trip_error_stage_mv = $&trip_error_stage_mv"
echo "trip_error_flash_mv = $&trip_error_flash_mv"
echo "comparator_ua = $&comparator_ua"
echo "comparator_budget_ua = 30"

* ------------------------------------------------------------------------------
* Decision time, 2 mV either side of each stage trip
* ------------------------------------------------------------------------------
alter vmode dc = 1
let trip = trip_high_a_mv / 1000
alter vtriphigha dc = $&trip
let trip = trip_high_b_mv / 1000
alter vtriphighb dc = $&trip
let trip = trip_low_a_mv / 1000
alter vtriplowa dc = $&trip
let trip = trip_low_b_mv / 1000
alter vtriplowb dc = $&trip
tran 0.5n 0.45u 0 1n
let full = v(vdda)[0]
let half = 0.5 * full
let drive_a = v(spa) + v(sza) + v(sna)
let drive_b = v(spb) + v(szb) + v(snb)
let driveb_a = v(spba) + v(szba) + v(snba)
let driveb_b = v(spbb) + v(szbb) + v(snbb)
let high = 0.9 * full
let low = 2.1 * full
let decision_ns = 0
foreach n 2
  let strobe = 0
  let driven = 1
  meas tran strobe when v(st1)=$&half rise=$n
  meas tran driven when drive_a=$&high rise=1 td=$&strobe
  let delay = driven - strobe
  let decision_ns = (delay gt decision_ns) * delay + (delay le decision_ns) * decision_ns

  let strobe = 0
  let driven = 1
  meas tran strobe when v(st1)=$&half rise=$n
  meas tran driven when driveb_a=$&low fall=1 td=$&strobe
  let delay = driven - strobe
  let decision_ns = (delay gt decision_ns) * delay + (delay le decision_ns) * decision_ns

  let strobe = 0
  let driven = 1
  meas tran strobe when v(st2)=$&half rise=$n
  meas tran driven when drive_b=$&high rise=1 td=$&strobe
  let delay = driven - strobe
  let decision_ns = (delay gt decision_ns) * delay + (delay le decision_ns) * decision_ns

  let strobe = 0
  let driven = 1
  meas tran strobe when v(st2)=$&half rise=$n
  meas tran driven when driveb_b=$&low fall=1 td=$&strobe
  let delay = driven - strobe
  let decision_ns = (delay gt decision_ns) * delay + (delay le decision_ns) * decision_ns
end
let decision_ns = 1e9 * decision_ns
echo "decision_ns = $&decision_ns"
.endc
.end
