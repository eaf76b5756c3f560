* biaxon model bench: output noise of the column core at full-scale weights
.include $netlist
.include $core
.include $benches/common.inc
.include $benches/grid.inc

* the corner's header last, so that its supply overrides the harness default
.include $header

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
alter VW dc = 0.4
alter @VX[acmag] = 1

* the hold switch between SUMF and SUM is fully on, which can give negative thermal noise,
* so the density is read at SUMF, whose noise the switch passes to SUM
noise v(sumf) VX dec 10 100 10meg
setplot noise1
wrdata noise.txt onoise_spectrum

.endc
