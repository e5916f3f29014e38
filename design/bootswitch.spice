* ==============================================================================
* bootswitch.spice : bootstrapped nfet sampling switch
* ==============================================================================
.subckt bootswitch vdda vssa in out ck ckb
+ params: w=20 wc=12

* ------------------------------------------------------------------------------
* Switch and bottom-plate follower
* ------------------------------------------------------------------------------
xmswitch  in     gate  out     vssa  sky130_fd_pr__nfet_01v8      w={w}    l=0.15  nf=4  ad={w*0.145}  as={w*0.145}  pd={w*0.5+2.32}  ps={w*0.5+2.32}   $ w from the stage: 20 um gives 47 to 110 ohm over the input and the corners
xmfollow  in     gate  bottom  vssa  sky130_fd_pr__nfet_01v8      w=2      l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ small copy that carries the input to the bottom of the boost capacitor

* ------------------------------------------------------------------------------
* Boost capacitor, recharged to vdda while ck is low
* ------------------------------------------------------------------------------
xcboost   top    bottom  sky130_fd_pr__cap_mim_m3_1  w={wc}  l={wc}   $ about five times the gate load, so the boost keeps 0.8 of vdda
xmcharge  top    gate  vdda    top   sky130_fd_pr__pfet_01v8      w=1      l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ recharges the boost capacitor within the hold phase
xmground  bottom ckb   vssa    vssa  sky130_fd_pr__nfet_01v8      w=2      l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ pulls the capacitor bottom to vssa while the switch is off

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------
xmtop     gate   pass  top     top   sky130_fd_pr__pfet_01v8      w=4      l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ connects the boosted top to the gate, wide for a fast turn-on
xmpassup  pass   gate  top     top   sky130_fd_pr__pfet_01v8      w=0.42   l=0.5   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ weak, long pull-up keeps the pass gate off while ck is low
xmpassck  pass   ck    bottom  vssa  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ turns the gate drive on with ck
xmpassin  pass   gate  bottom  vssa  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ keeps the pass gate on once the gate is boosted

* Discharge the gate through a cascode held at vdda, because the gate rises to vdda above the input.
xmcascode gate   vdda  drop    vssa  sky130_fd_pr__nfet_01v8      w=2      l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ protects xmoff from the boosted gate
xmoff     drop   ckb   vssa    vssa  sky130_fd_pr__nfet_01v8      w=2      l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ discharges the gate when ckb rises

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cgate     gate   vssa  3f
cbottom   bottom vssa  5f

.ends bootswitch
