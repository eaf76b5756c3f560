Hold time of a parked storage cell
==================================

The storage plan allowed 3.5 pA of leakage a cell at 85 C on fast process and wrote that a cell then
drifts by 0.7 mV over a 100 ms frame. That figure is off by a factor of a thousand: 3.5 pA on 0.5 pF
moves a cell at 7 V/s, which is 0.7 mV in 100 us. A cell therefore cannot hold its weight across a
sensor frame of power-down, and the stored mode must refresh every cell after any sleep of more than a
few hundred microseconds.

The leakage bench (an operating point of a parked cell, its write line held by the parked buffer)
gives 1.09 pA at ff_hot with VW at VREF - 0.4 V, the worst of the three levels, so a cell drifts 1 mV
in 0.46 ms there. We size the sleep timer of wctl from the 3.5 pA budget instead of the measured
figure, so the timer still holds when leakage grows: HOLD_CYCLES is 128 clock periods (128 us at
1 MHz), after which a cell has drifted at most 0.9 mV at 3.5 pA. A longer sleep clears the valid
flag, and READY of the stored mode then waits for one complete refresh pass (16 periods) after the
wake-up, as it does after power-up or a write. A sleep of up to 128 periods keeps READY at the fifth
edge.

The timer needs 7 bits instead of the 17 that a 131 ms hold time would have taken.
