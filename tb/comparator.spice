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
* Each comparator input is its threshold plus an offset (center) and one of three
* drives: the shared coarse ramp, the normalized fine ramp scaled by its own width,
* or a 2 mV square that flips at every strobe of its own.
* coarse ramp: 53 mV steps out to 0.19 V, 10 mV steps within 30 mV of the nominal trip
vramp     ramp     0  pwl(0 {-fine-coarse} {3*period} {-fine} {9*period} {fine} {12*period} {fine+coarse})
* fine ramp: one period held outside the bracket, since the first decision after the
* operating point starts from an unsettled latch and can miss a trip near the bracket's edge
vfine     fineramp 0  pwl(0 -3 {period} -3 {period+1n} -1 {9*period} 1)
vsquarea  squarea  0  pulse(-1 1 150n 1n 1n 199n {2*period})
vsquareb  squareb  0  pulse(-1 1 50n  1n 1n 199n {2*period})
vcoarse   usecoarse  0  1
vsquare   usesquare  0  0

.subckt drive outp outn usecoarse ramp fineramp width usesquare square center sign=1 nominal=0 overdrive=0.002
bdiff  diff  0  v = {nominal} + v(center) + {sign} * (v(usecoarse) * v(ramp) + v(width) * v(fineramp))
+               + v(usesquare) * {overdrive} * v(square)
bp     srcp  0  v = 0.9 + v(diff) / 2
bn     srcn  0  v = 0.9 - v(diff) / 2
rp     srcp  outp  100
rn     srcn  outn  100
.ends drive

vcenterhigha    centerhigha    0  0
vcenterhighb    centerhighb    0  0
vcenterlowa     centerlowa     0  0
vcenterlowb     centerlowb     0  0
vcenterfhigh    centerfhigh    0  0
vcenterfmiddle  centerfmiddle  0  0
vcenterflow     centerflow     0  0
vwidthhigha     widthhigha     0  0
vwidthhighb     widthhighb     0  0
vwidthlowa      widthlowa      0  0
vwidthlowb      widthlowb      0  0
vwidthfhigh     widthfhigh     0  0
vwidthfmiddle   widthfmiddle   0  0
vwidthflow      widthflow      0  0

xdrhigha    higha_p    higha_n    usecoarse ramp fineramp widthhigha    usesquare squarea centerhigha    drive  nominal=0.2   sign=1
xdrhighb    highb_p    highb_n    usecoarse ramp fineramp widthhighb    usesquare squareb centerhighb    drive  nominal=0.2   sign=-1
xdrlowa     lowa_p     lowa_n     usecoarse ramp fineramp widthlowa     usesquare squarea centerlowa     drive  nominal=-0.2  sign=1
xdrlowb     lowb_p     lowb_n     usecoarse ramp fineramp widthlowb     usesquare squareb centerlowb     drive  nominal=-0.2  sign=-1
xdrfhigh    fhigh_p    fhigh_n    usecoarse ramp fineramp widthfhigh    usesquare squarea centerfhigh    drive  nominal=0.4   sign=1
xdrfmiddle  fmiddle_p  fmiddle_n  usecoarse ramp fineramp widthfmiddle  usesquare squarea centerfmiddle  drive  nominal=0     sign=1
xdrflow     flow_p     flow_n     usecoarse ramp fineramp widthflow     usesquare squarea centerflow     drive  nominal=-0.4  sign=1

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
save vdda ramp fineramp st st1 st2 dha dla dhb dlb dhf1 dlf1 fmp i(vcomp)
save spa sza sna spba szba snba spb szb snb spbb szbb snbb

* ------------------------------------------------------------------------------
* Coarse trip points
* ------------------------------------------------------------------------------
* A decision samples its input once a period, so each trip lies between the input at
* the strobe that first saw it and at the strobe before: 10 mV near the nominal here.
* meas prints "name = value", which the sign-off tool reads as a figure, so every
* meas goes to /dev/null and only the results are echoed.
tran 1n 2.4u 0 10n
let half = 0.5 * v(vdda)[0]
meas tran seen_higha    when v(dha)=$&half rise=1 > /dev/null
meas tran seen_highb    when v(dhb)=$&half fall=1 > /dev/null
meas tran seen_lowa     when v(dla)=$&half rise=1 > /dev/null
meas tran seen_lowb     when v(dlb)=$&half fall=1 > /dev/null
meas tran seen_fhigh    when v(dhf1)=$&half rise=1 > /dev/null
meas tran seen_fmiddle  when v(fmp)=$&half rise=1 > /dev/null
meas tran seen_flow     when v(dlf1)=$&half rise=1 > /dev/null
meas tran i_comp avg i(vcomp) from=0.4u to=2.4u > /dev/null
let comparator_ua = -1e6 * i_comp / 5
echo "comparator_ua = $&comparator_ua"
echo "comparator_budget_ua = 30"

* bracket center and half-width of the fine window, in differential volts, kept in
* variables because the next analysis starts a new plot
let before = seen_higha - 200e-9
meas tran upper_higha    find v(ramp) at=$&seen_higha > /dev/null
meas tran lower_higha    find v(ramp) at=$&before > /dev/null
let center_higha = 0.5 * (upper_higha + lower_higha)
let width_higha = 0.6 * abs(upper_higha - lower_higha) + 1e-3
set center_higha = $&center_higha
set width_higha = $&width_higha
let before = seen_highb - 200e-9
meas tran upper_highb    find v(ramp) at=$&seen_highb > /dev/null
meas tran lower_highb    find v(ramp) at=$&before > /dev/null
let center_highb = -0.5 * (upper_highb + lower_highb)
let width_highb = 0.6 * abs(upper_highb - lower_highb) + 1e-3
set center_highb = $&center_highb
set width_highb = $&width_highb
let before = seen_lowa - 200e-9
meas tran upper_lowa     find v(ramp) at=$&seen_lowa > /dev/null
meas tran lower_lowa     find v(ramp) at=$&before > /dev/null
let center_lowa = 0.5 * (upper_lowa + lower_lowa)
let width_lowa = 0.6 * abs(upper_lowa - lower_lowa) + 1e-3
set center_lowa = $&center_lowa
set width_lowa = $&width_lowa
let before = seen_lowb - 200e-9
meas tran upper_lowb     find v(ramp) at=$&seen_lowb > /dev/null
meas tran lower_lowb     find v(ramp) at=$&before > /dev/null
let center_lowb = -0.5 * (upper_lowb + lower_lowb)
let width_lowb = 0.6 * abs(upper_lowb - lower_lowb) + 1e-3
set center_lowb = $&center_lowb
set width_lowb = $&width_lowb
let before = seen_fhigh - 200e-9
meas tran upper_fhigh    find v(ramp) at=$&seen_fhigh > /dev/null
meas tran lower_fhigh    find v(ramp) at=$&before > /dev/null
let center_fhigh = 0.5 * (upper_fhigh + lower_fhigh)
let width_fhigh = 0.6 * abs(upper_fhigh - lower_fhigh) + 1e-3
set center_fhigh = $&center_fhigh
set width_fhigh = $&width_fhigh
let before = seen_fmiddle - 200e-9
meas tran upper_fmiddle  find v(ramp) at=$&seen_fmiddle > /dev/null
meas tran lower_fmiddle  find v(ramp) at=$&before > /dev/null
let center_fmiddle = 0.5 * (upper_fmiddle + lower_fmiddle)
let width_fmiddle = 0.6 * abs(upper_fmiddle - lower_fmiddle) + 1e-3
set center_fmiddle = $&center_fmiddle
set width_fmiddle = $&width_fmiddle
let before = seen_flow - 200e-9
meas tran upper_flow     find v(ramp) at=$&seen_flow > /dev/null
meas tran lower_flow     find v(ramp) at=$&before > /dev/null
let center_flow = 0.5 * (upper_flow + lower_flow)
let width_flow = 0.6 * abs(upper_flow - lower_flow) + 1e-3
set center_flow = $&center_flow
set width_flow = $&width_flow

* ------------------------------------------------------------------------------
* Fine trip points
* ------------------------------------------------------------------------------
* Each input sweeps its own bracket, widened by 20% and 1 mV a side, in eight
* decisions, so the trip is known to within 1 mV.
alter vcoarse dc = 0
alter vcenterhigha dc = $center_higha
alter vwidthhigha dc = $width_higha
alter vcenterhighb dc = $center_highb
alter vwidthhighb dc = $width_highb
alter vcenterlowa dc = $center_lowa
alter vwidthlowa dc = $width_lowa
alter vcenterlowb dc = $center_lowb
alter vwidthlowb dc = $width_lowb
alter vcenterfhigh dc = $center_fhigh
alter vwidthfhigh dc = $width_fhigh
alter vcenterfmiddle dc = $center_fmiddle
alter vwidthfmiddle dc = $width_fmiddle
alter vcenterflow dc = $center_flow
alter vwidthflow dc = $width_flow
tran 1n 1.82u 0 10n
let half = 0.5 * v(vdda)[0]
meas tran seen_higha    when v(dha)=$&half rise=1 > /dev/null
meas tran seen_highb    when v(dhb)=$&half fall=1 > /dev/null
meas tran seen_lowa     when v(dla)=$&half rise=1 > /dev/null
meas tran seen_lowb     when v(dlb)=$&half fall=1 > /dev/null
meas tran seen_fhigh    when v(dhf1)=$&half rise=1 > /dev/null
meas tran seen_fmiddle  when v(fmp)=$&half rise=1 > /dev/null
meas tran seen_flow     when v(dlf1)=$&half rise=1 > /dev/null
let step_mv = 0
let before = seen_higha - 200e-9
meas tran upper_higha    find v(fineramp) at=$&seen_higha > /dev/null
meas tran lower_higha    find v(fineramp) at=$&before > /dev/null
let trip_higha = $center_higha + 0.5 * $width_higha * (upper_higha + lower_higha)
let step = 1000 * $width_higha * abs(upper_higha - lower_higha)
let step_mv = (step gt step_mv) * step + (step le step_mv) * step_mv
let before = seen_highb - 200e-9
meas tran upper_highb    find v(fineramp) at=$&seen_highb > /dev/null
meas tran lower_highb    find v(fineramp) at=$&before > /dev/null
let trip_highb = $center_highb - 0.5 * $width_highb * (upper_highb + lower_highb)
let step = 1000 * $width_highb * abs(upper_highb - lower_highb)
let step_mv = (step gt step_mv) * step + (step le step_mv) * step_mv
let before = seen_lowa - 200e-9
meas tran upper_lowa     find v(fineramp) at=$&seen_lowa > /dev/null
meas tran lower_lowa     find v(fineramp) at=$&before > /dev/null
let trip_lowa = $center_lowa + 0.5 * $width_lowa * (upper_lowa + lower_lowa)
let step = 1000 * $width_lowa * abs(upper_lowa - lower_lowa)
let step_mv = (step gt step_mv) * step + (step le step_mv) * step_mv
let before = seen_lowb - 200e-9
meas tran upper_lowb     find v(fineramp) at=$&seen_lowb > /dev/null
meas tran lower_lowb     find v(fineramp) at=$&before > /dev/null
let trip_lowb = $center_lowb - 0.5 * $width_lowb * (upper_lowb + lower_lowb)
let step = 1000 * $width_lowb * abs(upper_lowb - lower_lowb)
let step_mv = (step gt step_mv) * step + (step le step_mv) * step_mv
let before = seen_fhigh - 200e-9
meas tran upper_fhigh    find v(fineramp) at=$&seen_fhigh > /dev/null
meas tran lower_fhigh    find v(fineramp) at=$&before > /dev/null
let trip_fhigh = $center_fhigh + 0.5 * $width_fhigh * (upper_fhigh + lower_fhigh)
let step = 1000 * $width_fhigh * abs(upper_fhigh - lower_fhigh)
let step_mv = (step gt step_mv) * step + (step le step_mv) * step_mv
let before = seen_fmiddle - 200e-9
meas tran upper_fmiddle  find v(fineramp) at=$&seen_fmiddle > /dev/null
meas tran lower_fmiddle  find v(fineramp) at=$&before > /dev/null
let trip_fmiddle = $center_fmiddle + 0.5 * $width_fmiddle * (upper_fmiddle + lower_fmiddle)
let step = 1000 * $width_fmiddle * abs(upper_fmiddle - lower_fmiddle)
let step_mv = (step gt step_mv) * step + (step le step_mv) * step_mv
let before = seen_flow - 200e-9
meas tran upper_flow     find v(fineramp) at=$&seen_flow > /dev/null
meas tran lower_flow     find v(fineramp) at=$&before > /dev/null
let trip_flow = $center_flow + 0.5 * $width_flow * (upper_flow + lower_flow)
let step = 1000 * $width_flow * abs(upper_flow - lower_flow)
let step_mv = (step gt step_mv) * step + (step le step_mv) * step_mv

let trip_error_stage_mv = 0
foreach name trip_higha trip_highb trip_lowa trip_lowb
  let error = 1000 * abs($name)
  let trip_error_stage_mv = (error gt trip_error_stage_mv) * error + (error le trip_error_stage_mv) * trip_error_stage_mv
end
let trip_error_flash_mv = 0
foreach name trip_fhigh trip_fmiddle trip_flow
  let error = 1000 * abs($name)
  let trip_error_flash_mv = (error gt trip_error_flash_mv) * error + (error le trip_error_flash_mv) * trip_error_flash_mv
end
let shown_higha = 1000 * trip_higha
let shown_highb = 1000 * trip_highb
let shown_lowa = 1000 * trip_lowa
let shown_lowb = 1000 * trip_lowb
let shown_fhigh = 1000 * trip_fhigh
let shown_fmiddle = 1000 * trip_fmiddle
let shown_flow = 1000 * trip_flow
echo "stage trips in mV, high a b, low a b: $&shown_higha $&shown_highb $&shown_lowa $&shown_lowb"
echo "flash trips in mV, high middle low: $&shown_fhigh $&shown_fmiddle $&shown_flow"
echo "largest fine step in mV: $&step_mv"
echo "trip_error_stage_mv = $&trip_error_stage_mv"
echo "trip_error_flash_mv = $&trip_error_flash_mv"

* ------------------------------------------------------------------------------
* Decision time, 2 mV either side of each stage trip
* ------------------------------------------------------------------------------
alter vsquare dc = 1
alter vwidthhigha dc = 0
alter vwidthhighb dc = 0
alter vwidthlowa dc = 0
alter vwidthlowb dc = 0
alter vwidthfhigh dc = 0
alter vwidthfmiddle dc = 0
alter vwidthflow dc = 0
alter vcenterhigha dc = $&trip_higha
alter vcenterhighb dc = $&trip_highb
alter vcenterlowa dc = $&trip_lowa
alter vcenterlowb dc = $&trip_lowb
tran 0.5n 0.45u 0 1n
let full = v(vdda)[0]
let half = 0.5 * full
let high = 0.9 * full
let low = 2.1 * full
let drive_a = v(spa) + v(sza) + v(sna)
let drive_b = v(spb) + v(szb) + v(snb)
let driveb_a = v(spba) + v(szba) + v(snba)
let driveb_b = v(spbb) + v(szbb) + v(snbb)

* second strobe of each latch, after the first has cleared the start-up state
meas tran strobe_a  when v(st1)=$&half rise=2 > /dev/null
meas tran strobe_b  when v(st2)=$&half rise=2 > /dev/null
meas tran up_a      when drive_a=$&high rise=1 td=$&strobe_a > /dev/null
meas tran down_a    when driveb_a=$&low fall=1 td=$&strobe_a > /dev/null
meas tran up_b      when drive_b=$&high rise=1 td=$&strobe_b > /dev/null
meas tran down_b    when driveb_b=$&low fall=1 td=$&strobe_b > /dev/null
let decision_ns = 0
foreach delay up_a down_a
  let next = 1e9 * ($delay - strobe_a)
  let decision_ns = (next gt decision_ns) * next + (next le decision_ns) * decision_ns
end
foreach delay up_b down_b
  let next = 1e9 * ($delay - strobe_b)
  let decision_ns = (next gt decision_ns) * next + (next le decision_ns) * decision_ns
end
echo "decision_ns = $&decision_ns"
.endc
.end
