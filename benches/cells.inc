* Stored cells start uncharged, at VREF. A cell held only by picoamperes of leakage gives the operating
* point nothing to settle it, so every VW node is set here.
.ic v(xst.vw0)={vdd/2}
.ic v(xst.vw1)={vdd/2}
.ic v(xst.vw2)={vdd/2}
.ic v(xst.vw3)={vdd/2}
.ic v(xst.vw4)={vdd/2}
.ic v(xst.vw5)={vdd/2}
.ic v(xst.vw6)={vdd/2}
.ic v(xst.vw7)={vdd/2}
.ic v(xst.vw8)={vdd/2}
.ic v(xst.vw9)={vdd/2}
.ic v(xst.vw10)={vdd/2}
.ic v(xst.vw11)={vdd/2}
.ic v(xst.vw12)={vdd/2}
.ic v(xst.vw13)={vdd/2}
.ic v(xst.vw14)={vdd/2}
.ic v(xst.vw15)={vdd/2}
