* biaxon model bench: 9 x 9 grid of the column core, and its operating point at x = w = 0
.include $netlist
.include $core
.include $benches/common.inc
.include $benches/grid.inc

* the corner's header last, so that its supply overrides the harness default
.include $header

* The first point of each w row follows a jump from the end of the last row, which can need more
* than the default 50 Newton iterations. The gmin-stepping fallback has settled on a wrong point there.
.option itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point that the block sweeps are biased from
dc VX 0 0 1
let vref = v(vref)
let sn = v(sn)
let sp = v(sp)
let vpre = v(xc.vpre)
let vprep = v(xc.vprep)
let nb = v(xc.nb)
let vbn2 = v(xc.vbn2)
let vbc = v(xc.vbc)
let dp = v(xc.xa.dp)
let dn = v(xc.xa.dn)
let sumn = v(xc.sumn)
wrdata op.txt vref sn sp vpre vprep nb vbn2 vbc dp dn sumn

* grid
dc VX -0.1 0.1 0.025 VW -0.4 0.4 0.1
let x = v(vin0) - v(vref)
let w = v(vw0) - v(vref)
let out = v(sum) - v(vref)
wrdata grid.txt x w out
.endc
