* biaxon fold-back: inputs swept past their range with every weight at full scale of each sign
.include ../analog/core.spice
.include common.inc
.include grid.inc

.option itl2=200

.control
set wr_singlescale
set wr_vecnames
save v(vin0) v(vw0) v(vref) v(sum) v(actp) v(actn)
dc VX -0.3 0.3 0.005 VW -0.4 0.4 0.8
let x = v(vin0) - v(vref)
let w = v(vw0) - v(vref)
let out = v(sum) - v(vref)
let act = v(actp) - v(actn)
wrdata foldback.txt x w out act
.endc
