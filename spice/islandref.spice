* islandref: the level that the sampling capacitors' top plates sample, 0.82 V
.subckt islandref vcm vrefn vtop vss
* The top plates sample vtop, nine elevenths of the way from vrefn to vcm, so the islands settle
* near 0.82 V. At ss the NMOS island switches stop passing the preset lift near 1.05 V, and from
* vcm (0.9 V) that left too little room above the threshold. Much lower and the ZCD's input pair
* runs short of tail headroom at ss.
* C3's bottom plate rides vo1 through the preset and the ramp while its top plate sits here, so
* about 0.47 uA of ramp current flows into vtop. The divider's source resistance (38 kOhm) lets
* that offset settle within the ramp, so it is the same for every transfer and not a gain error.
xrt1 vcm vtm vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 23 kOhm unit, 2:9 against vrefn, 1.8 uA from vcm into vrefn
xrt2 vtm vtop vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb1 vtop vbm1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb2 vbm1 vbm2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb3 vbm2 vbm3 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb4 vbm3 vbm4 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb5 vbm4 vbm5 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb6 vbm5 vbm6 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb7 vbm6 vbm7 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb8 vbm7 vbm8 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xrb9 vbm8 vrefn vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
xdvtop vtop vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF holds vtop while the top plates sample
cw_vtop vtop vss 10f $ estimated wire load to both integrators
.ends islandref
