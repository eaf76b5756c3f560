# Pins: controls in on the west edge, outputs on the east edge

set_io_pin_constraint -pin_names {PD CLK} -region left:*
set_io_pin_constraint -pin_names {EN EN_N CLAMP CLAMP_N HOLD HOLD_N READY} -region right:*
