* biaxon model bench: thermal noise of the kit's rppd, a divider of two equal halves
.include $header

VRC rc 0 dc 1 ac 1
XR1 rc rm 0 rppd w=1u l=20u
XR2 rm 0 0 rppd w=1u l=20u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
op
let rhalf = (v(rc) - v(rm)) / (-i(VRC))
print rhalf > rppd_op.txt
noise v(rm) VRC dec 10 10k 1meg
setplot noise1
wrdata rppd_noise.txt onoise_spectrum
.endc
