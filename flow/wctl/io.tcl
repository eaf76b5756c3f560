# Pins: clock, controls and the write port on the west edge, the DAC code and strobes on the east edge

set_io_pin_constraint -pin_names {CLK PD RST RUN RDY_IN WE WADDR* WDATA* RDATA* READY} -region left:*
set_io_pin_constraint -pin_names {D* D_N* WS* WS_N*} -region right:*
