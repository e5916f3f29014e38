switches: on-resistance of the MDAC switches at their own signal levels
* ==============================================================================
* switches.spice : on-resistance of every MDAC switch type, clocked
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/bootswitch.spice
.include ../design/mdac.spice

* ------------------------------------------------------------------------------
* Limits proposed for own rows, each from settling or phase margin
* ------------------------------------------------------------------------------
* r_input_spread_ohm  100   1 pF of Cs + Cf moves the tracking delay 0.1 ns a 100 ohm, a third of the 0.3 ns aperture limit
* r_input_max_ohm     320   stage 2 samples 1 pF through it, a pole 20 times the 25 MHz crossover costs under 3 degrees
* r_sample_max_ohm    1300  stages 3 to 6 sample 0.4 pF, 20 times the 15 MHz crossover
* r_series1_max_ohm   640   DAC and feedback switches in series with 0.5 pF during amplify, 20 times 25 MHz
* r_series3_max_ohm   2600  the same with 0.2 pF and 15 MHz

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd    = 1.8
.param period = 200n
.param test   = 100u

* ------------------------------------------------------------------------------
* Supplies and references, sensed after their source resistors
* ------------------------------------------------------------------------------
vsup    vdda    0  {vdd}
vrp     refp    0  1.3
vrn     refn    0  0.5
vcms    cms     0  0.9
rrp     refp    vrefp  5
rrn     refn    vrefn  5
rcm     cms     vcm    5
vtop    top     0  0.9

* ------------------------------------------------------------------------------
* Phases and DAC selects, 1 ns edges through 50 ohm
* ------------------------------------------------------------------------------
* digits cycle +1, 0, -1 over three periods
vp1     p1s    0  pulse(0 {vdd} 1n   1n 1n 97n {period})
vp1b    p1bs   0  pulse({vdd} 0 1n   1n 1n 97n {period})
vp2     p2s    0  pulse(0 {vdd} 101n 1n 1n 97n {period})
vp2b    p2bs   0  pulse({vdd} 0 101n 1n 1n 97n {period})
vsp     sps    0  pulse(0 {vdd} 102n 1n 1n 95n {3*period})
vspb    spbs   0  pulse({vdd} 0 102n 1n 1n 95n {3*period})
vsz     szs    0  pulse(0 {vdd} 302n 1n 1n 95n {3*period})
vszb    szbs   0  pulse({vdd} 0 302n 1n 1n 95n {3*period})
vsn     sns    0  pulse(0 {vdd} 502n 1n 1n 95n {3*period})
vsnb    snbs   0  pulse({vdd} 0 502n 1n 1n 95n {3*period})
rp1     p1s    p1    50
rp1b    p1bs   p1b   50
rp2     p2s    p2    50
rp2b    p2bs   p2b   50
rsp     sps    sp    50
rspb    spbs   spb   50
rsz     szs    sz    50
rszb    szbs   szb   50
rsn     sns    sn    50
rsnb    snbs   snb   50

* ------------------------------------------------------------------------------
* Signal levels, 0.5 to 1.3 V in 0.2 V steps, one a period
* ------------------------------------------------------------------------------
* inputs step in the middle of p2 and outputs in the middle of p1
vinp    inp     0  pwl(0 0.5 150n 0.5 151n 0.7 350n 0.7 351n 0.9 550n 0.9 551n 1.1 750n 1.1 751n 1.3)
vinn    inn     0  pwl(0 1.3 150n 1.3 151n 1.1 350n 1.1 351n 0.9 550n 0.9 551n 0.7 750n 0.7 751n 0.5)
voutp   outp    0  pwl(0 0.5 50n  0.5 51n  0.7 250n 0.7 251n 0.9 450n 0.9 451n 1.1 650n 1.1 651n 1.3)
voutn   outn    0  pwl(0 1.3 50n  1.3 51n  1.1 250n 1.1 251n 0.9 450n 0.9 451n 0.7 650n 0.7 651n 0.5)

* ------------------------------------------------------------------------------
* Stage-1 and stage-3 MDACs, each bottom plate loaded by a test current
* ------------------------------------------------------------------------------
xstage1 vdda  0 inp inn top top outp outn vrefp vrefn vcm p1 p1b p2 p2b sp spb sz szb sn snb  mdac
xstage3 vdda  0 inp inn top top outp outn vrefp vrefn vcm p1 p1b p2 p2b sp spb sz szb sn snb  mdac
+       wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8
itest1sp  xstage1.bsp  0  {test}
itest1fp  xstage1.bfp  0  {test}
itest1sn  xstage1.bsn  0  {test}
itest1fn  xstage1.bfn  0  {test}
itest3sp  xstage3.bsp  0  {test}
itest3fp  xstage3.bfp  0  {test}
itest3sn  xstage3.bsn  0  {test}
itest3fn  xstage3.bfn  0  {test}

.control
set num_threads=1
save inp inn outp outn vrefp vrefn vcm
save xstage1.bsp xstage1.bfp xstage1.bsn xstage1.bfn xstage3.bsp xstage3.bfp xstage3.bsn xstage3.bfn
tran 0.5n 1u 0 2n
let amps = 100e-6

* ------------------------------------------------------------------------------
* Sampling switches at the end of each p1, five input levels
* ------------------------------------------------------------------------------
let drop_1bsp = (v(inp) - v(xstage1.bsp)) / amps
let drop_1bfp = (v(inp) - v(xstage1.bfp)) / amps
let drop_1bsn = (v(inn) - v(xstage1.bsn)) / amps
let drop_1bfn = (v(inn) - v(xstage1.bfn)) / amps
let fb_1bfp = (v(outp) - v(xstage1.bfp)) / amps
let fb_1bfn = (v(outn) - v(xstage1.bfn)) / amps
let vrefp_1bsp = (v(vrefp) - v(xstage1.bsp)) / amps
let vrefp_1bsn = (v(vrefp) - v(xstage1.bsn)) / amps
let vrefn_1bsp = (v(vrefn) - v(xstage1.bsp)) / amps
let vrefn_1bsn = (v(vrefn) - v(xstage1.bsn)) / amps
let vcm_1bsp = (v(vcm) - v(xstage1.bsp)) / amps
let vcm_1bsn = (v(vcm) - v(xstage1.bsn)) / amps
let drop_3bsp = (v(inp) - v(xstage3.bsp)) / amps
let drop_3bfp = (v(inp) - v(xstage3.bfp)) / amps
let drop_3bsn = (v(inn) - v(xstage3.bsn)) / amps
let drop_3bfn = (v(inn) - v(xstage3.bfn)) / amps
let fb_3bfp = (v(outp) - v(xstage3.bfp)) / amps
let fb_3bfn = (v(outn) - v(xstage3.bfn)) / amps
let vrefp_3bsp = (v(vrefp) - v(xstage3.bsp)) / amps
let vrefp_3bsn = (v(vrefp) - v(xstage3.bsn)) / amps
let vrefn_3bsp = (v(vrefn) - v(xstage3.bsp)) / amps
let vrefn_3bsn = (v(vrefn) - v(xstage3.bsn)) / amps
let vcm_3bsp = (v(vcm) - v(xstage3.bsp)) / amps
let vcm_3bsn = (v(vcm) - v(xstage3.bsn)) / amps

let input_high = 0
let input_low = 1e9
let r = 1e9
meas tran r find drop_1bsp at=95e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsp at=295e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsp at=495e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsp at=695e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsp at=895e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfp at=95e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfp at=295e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfp at=495e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfp at=695e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfp at=895e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsn at=95e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsn at=295e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsn at=495e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsn at=695e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bsn at=895e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfn at=95e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfn at=295e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfn at=495e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfn at=695e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low
let r = 1e9
meas tran r find drop_1bfn at=895e-9
let input_high = (r gt input_high) * r + (r le input_high) * input_high
let input_low = (r lt input_low) * r + (r ge input_low) * input_low

let sample_high = 0
let sample_low = 1e9
let r = 1e9
meas tran r find drop_3bsp at=95e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsp at=295e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsp at=495e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsp at=695e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsp at=895e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfp at=95e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfp at=295e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfp at=495e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfp at=695e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfp at=895e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsn at=95e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsn at=295e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsn at=495e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsn at=695e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bsn at=895e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfn at=95e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfn at=295e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfn at=495e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfn at=695e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low
let r = 1e9
meas tran r find drop_3bfn at=895e-9
let sample_high = (r gt sample_high) * r + (r le sample_high) * sample_high
let sample_low = (r lt sample_low) * r + (r ge sample_low) * sample_low

let input_spread = input_high - input_low
let sample_spread = sample_high - sample_low
echo "r_input_max_ohm = $&input_high"
echo "r_input_min_ohm = $&input_low"
echo "r_input_spread_ohm = $&input_spread"
echo "r_sample_max_ohm = $&sample_high"
echo "r_sample_spread_ohm = $&sample_spread"

* ------------------------------------------------------------------------------
* Feedback and DAC switches at the end of each p2
* ------------------------------------------------------------------------------
* digit +1 in the first period, 0 in the second, -1 in the third
let feedback1 = 0
let vrefp1 = 0
let vrefn1 = 0
let vcm1 = 0
let r = 1e9
meas tran r find fb_1bfp at=195e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfp at=395e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfp at=595e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfp at=795e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfp at=995e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfn at=195e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfn at=395e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfn at=595e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfn at=795e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find fb_1bfn at=995e-9
let feedback1 = (r gt feedback1) * r + (r le feedback1) * feedback1
let r = 1e9
meas tran r find vrefp_1bsp at=195e-9
let vrefp1 = (r gt vrefp1) * r + (r le vrefp1) * vrefp1
let r = 1e9
meas tran r find vrefn_1bsn at=195e-9
let vrefn1 = (r gt vrefn1) * r + (r le vrefn1) * vrefn1
let r = 1e9
meas tran r find vcm_1bsp at=395e-9
let vcm1 = (r gt vcm1) * r + (r le vcm1) * vcm1
let r = 1e9
meas tran r find vcm_1bsn at=395e-9
let vcm1 = (r gt vcm1) * r + (r le vcm1) * vcm1
let r = 1e9
meas tran r find vrefn_1bsp at=595e-9
let vrefn1 = (r gt vrefn1) * r + (r le vrefn1) * vrefn1
let r = 1e9
meas tran r find vrefp_1bsn at=595e-9
let vrefp1 = (r gt vrefp1) * r + (r le vrefp1) * vrefp1
let series1 = (feedback1 gt vcm1) * feedback1 + (feedback1 le vcm1) * vcm1
let series1 = (vrefp1 gt series1) * vrefp1 + (vrefp1 le series1) * series1
let series1 = (vrefn1 gt series1) * vrefn1 + (vrefn1 le series1) * series1
echo "r_feedback1_ohm = $&feedback1"
echo "r_vrefp1_ohm = $&vrefp1"
echo "r_vrefn1_ohm = $&vrefn1"
echo "r_vcm1_ohm = $&vcm1"
echo "r_series1_max_ohm = $&series1"

let feedback3 = 0
let vrefp3 = 0
let vrefn3 = 0
let vcm3 = 0
let r = 1e9
meas tran r find fb_3bfp at=195e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfp at=395e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfp at=595e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfp at=795e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfp at=995e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfn at=195e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfn at=395e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfn at=595e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfn at=795e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find fb_3bfn at=995e-9
let feedback3 = (r gt feedback3) * r + (r le feedback3) * feedback3
let r = 1e9
meas tran r find vrefp_3bsp at=195e-9
let vrefp3 = (r gt vrefp3) * r + (r le vrefp3) * vrefp3
let r = 1e9
meas tran r find vrefn_3bsn at=195e-9
let vrefn3 = (r gt vrefn3) * r + (r le vrefn3) * vrefn3
let r = 1e9
meas tran r find vcm_3bsp at=395e-9
let vcm3 = (r gt vcm3) * r + (r le vcm3) * vcm3
let r = 1e9
meas tran r find vcm_3bsn at=395e-9
let vcm3 = (r gt vcm3) * r + (r le vcm3) * vcm3
let r = 1e9
meas tran r find vrefn_3bsp at=595e-9
let vrefn3 = (r gt vrefn3) * r + (r le vrefn3) * vrefn3
let r = 1e9
meas tran r find vrefp_3bsn at=595e-9
let vrefp3 = (r gt vrefp3) * r + (r le vrefp3) * vrefp3
let series3 = (feedback3 gt vcm3) * feedback3 + (feedback3 le vcm3) * vcm3
let series3 = (vrefp3 gt series3) * vrefp3 + (vrefp3 le series3) * series3
let series3 = (vrefn3 gt series3) * vrefn3 + (vrefn3 le series3) * series3
echo "r_feedback3_ohm = $&feedback3"
echo "r_vrefp3_ohm = $&vrefp3"
echo "r_vrefn3_ohm = $&vrefn3"
echo "r_vcm3_ohm = $&vcm3"
echo "r_series3_max_ohm = $&series3"

.endc
.end
