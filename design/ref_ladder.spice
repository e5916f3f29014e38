* ==============================================================================
* ref_ladder.spice : res_high_po threshold ladder, 0.1 V taps
* ==============================================================================
.subckt ref_ladder vrefp vrefn vssa t06 t07 t08 t09 t10 t11 t12

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
xr1  vrefp  t12    vssa  sky130_fd_pr__res_high_po  w=1.41  l=20.5   $ 4.79 kohm body and 0.22 kohm head: 20 uA
xr2  t12    t11    vssa  sky130_fd_pr__res_high_po  w=1.41  l=20.5
xr3  t11    t10    vssa  sky130_fd_pr__res_high_po  w=1.41  l=20.5
xr4  t10    t09    vssa  sky130_fd_pr__res_high_po  w=1.41  l=20.5
xr5  t09    t08    vssa  sky130_fd_pr__res_high_po  w=1.41  l=20.5
xr6  t08    t07    vssa  sky130_fd_pr__res_high_po  w=1.41  l=20.5
xr7  t07    t06    vssa  sky130_fd_pr__res_high_po  w=1.41  l=20.5
xr8  t06    vrefn  vssa  sky130_fd_pr__res_high_po  w=1.41  l=20.5

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw1  t06  vssa  20f
cw2  t07  vssa  20f
cw3  t08  vssa  20f
cw4  t09  vssa  20f
cw5  t10  vssa  20f
cw6  t11  vssa  20f
cw7  t12  vssa  20f

.ends ref_ladder
