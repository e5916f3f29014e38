* drumlin-pipe clockgen bench: phases, gaps, leads and strobes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/clockgen.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd    = 1.8
.param period = 200n
.param edge   = 1n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupd   vddd_s  0       {vdd}
rsupd   vddd_s  vddd    1
vclk    clk_s   0       pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk    clk_s   clk     50
vpd     pd_s    0       0
rpd     pd_s    pd      1k
vsig    sig_s   0       0.9      $ switch channels sit near mid-supply
rsig    sig_s   sig     10

* ------------------------------------------------------------------------------
* Device under test and its loads in the converter
* ------------------------------------------------------------------------------
xclk  vddd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st  clockgen

* switch gates of the six MDACs, both amplifiers and the comparator selection
xl1   sig  p1    sig  0     sky130_fd_pr__nfet_01v8  w=77  l=0.15  nf=8  ad=11.2  as=13.4  pd=80.8  ps=96.2
xl2   sig  p2    sig  0     sky130_fd_pr__nfet_01v8  w=77  l=0.15  nf=8  ad=11.2  as=13.4  pd=80.8  ps=96.2
xl3   sig  p1b   sig  vddd  sky130_fd_pr__pfet_01v8  w=96  l=0.15  nf=8  ad=13.9  as=16.7  pd=100   ps=120
xl4   sig  p2b   sig  vddd  sky130_fd_pr__pfet_01v8  w=96  l=0.15  nf=8  ad=13.9  as=16.7  pd=100   ps=120
xl5   sig  p1e   sig  0     sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=2  ad=2.9   as=5.8   pd=21.2  ps=42.3
xl6   sig  p2e   sig  0     sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=2  ad=2.9   as=5.8   pd=21.2  ps=42.3
xl7   sig  p1eb  sig  vddd  sky130_fd_pr__pfet_01v8  w=40  l=0.15  nf=4  ad=5.8   as=8.7   pd=41.2  ps=61.7
xl8   sig  p2eb  sig  vddd  sky130_fd_pr__pfet_01v8  w=40  l=0.15  nf=4  ad=5.8   as=8.7   pd=41.2  ps=61.7

* strobe inputs of the decision latches and comparators
xl9   0    st1   0    0     sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=2  ad=1.74  as=3.48  pd=13.2  ps=26.3
xl10  0    st2   0    0     sky130_fd_pr__nfet_01v8  w=8   l=0.15  nf=2  ad=1.16  as=2.32  pd=9.2   ps=18.3
xl11  0    st    0    0     sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=4  ad=3.48  as=5.22  pd=25.2  ps=37.7

* wires across the three stage pairs
cw1   p1    0  60f
cw2   p2    0  60f
cw3   p1b   0  60f
cw4   p2b   0  60f
cw5   p1e   0  30f
cw6   p2e   0  30f
cw7   p1eb  0  30f
cw8   p2eb  0  30f
cw9   st1   0  40f
cw10  st2   0  40f
cw11  st    0  40f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vddd p1 p2 p1e p2e st1 st2 st vsupd#branch
tran 20p 600n

* waveforms as fractions of the supply
let p1n  = v(p1) / v(vddd)
let p2n  = v(p2) / v(vddd)
let p1en = v(p1e) / v(vddd)
let p2en = v(p2e) / v(vddd)
let st1n = v(st1) / v(vddd)
let st2n = v(st2) / v(vddd)
let stn  = v(st) / v(vddd)

* non-overlap between 10% crossings, at the clk edges of 300 ns and 400 ns
meas tran p2_off when p2n=0.1 fall=2
meas tran p1_on  when p1n=0.1 rise=2
meas tran p1_off when p1n=0.1 fall=2
meas tran p2_on  when p2n=0.1 rise=2
let gap_ns = 1e9 * min(p1_on - p2_off, p2_on - p1_off)

* early phases lead the main phases at 50%
meas tran p2e_fall when p2en=0.5 fall=2
meas tran p2_fall  when p2n=0.5 fall=2
meas tran p1e_fall when p1en=0.5 fall=2
meas tran p1_fall  when p1n=0.5 fall=2
let lead_ns = 1e9 * min(p1_fall - p1e_fall, p2_fall - p2e_fall)

* strobes after the early phases fall
meas tran st2_rise when st2n=0.5 rise=2
meas tran st2_fall when st2n=0.5 fall=2
meas tran st1_rise when st1n=0.5 rise=2
meas tran st1_fall when st1n=0.5 fall=2
meas tran st_rise  when stn=0.5 rise=4
meas tran st_fall  when stn=0.5 fall=4
let strobe_width_ns     = 1e9 * min(st1_fall - st1_rise, st2_fall - st2_rise)
let strobe_width_max_ns = 1e9 * max(st1_fall - st1_rise, st2_fall - st2_rise)
let strobe_delay_ns     = 1e9 * min(st1_rise - p1e_fall, st2_rise - p2e_fall)
let st_width_ns         = 1e9 * (st_fall - st_rise)

* average supply current over two whole periods
meas tran supply_avg avg vsupd#branch from=200n to=600n
let clockgen_ua = -1e6 * supply_avg

print gap_ns lead_ns strobe_width_ns strobe_width_max_ns strobe_delay_ns st_width_ns clockgen_ua
echo "clockgen_budget_ua = 60"
.endc

.end
