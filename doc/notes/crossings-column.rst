Column figures at the corners and their crossings
=================================================

These are the figures of the column benches at the three locked corners and at the eight
crossings of benches/crossings.toml. They are schematic figures: every block is simulated from its
schematic except the synapse array, which comes from its extracted layout, and no other layout
exists yet. Mismatch is off in all of them.

Every run was made on commit 62c7306 with one of these commands, BENCH being wakeup, phases, mac,
supply or activation::

    signoff sim signoff/biaxon.toml BENCH --corner CORNER --samples 0       # tt, ss_cold, ff_hot
    signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0    # the crossings

Wake-up
-------

The wakeup bench wakes the column five times. PD falls a quarter period after a rising clock edge,
except in the second wake-up, where it falls 20 ns before one (the early READY). The phases bench
drops PD at seven phases (15 ns before and 15 ns after a rising edge, a quarter, half and three
quarters of the period, and 100 ns before an edge) with full-scale weights of both signs. Each
figure is the worst of the bench's wake-ups, except READY, which is the same in every quarter-period
wake-up.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 10 12 12 16

   * - Corner
     - READY, periods (early / quarter)
     - Settling at READY, %
     - VREF pull, mV
     - SUM excursion, mV
     - Settling, 7 phases, %
     - READY span, periods
   * - tt
     - 4.0206 / 4.7505
     - 0.4473
     - 0.79565
     - 1006.1
     - 0.43323
     - 4.0156 to 4.9855
   * - ss_cold
     - 4.0209 / 4.7509
     - 0.34221
     - 0.74974
     - 1063.6
     - 0.33381
     - 4.0159 to 4.9859
   * - ff_hot
     - 4.0204 / 4.7504
     - 0.61682
     - 0.83726
     - 940.99
     - 0.59971
     - 4.0154 to 4.9854
   * - ss_hot_low
     - 4.0209 / 4.7508
     - 0.7166
     - 0.65043
     - 1037.1
     - 0.70415
     - 4.0159 to 4.9859
   * - ff_hot_low
     - 4.0205 / 4.7505
     - 0.64986
     - 0.6719
     - 926.14
     - 0.63803
     - 4.0155 to 4.9855
   * - ss_cold_high
     - 4.0206 / 4.7505
     - 0.33308
     - 0.83248
     - 1073.8
     - 0.33926
     - 4.0156 to 4.9855
   * - ff_cold_high
     - 4.0204 / 4.7504
     - 0.29703
     - 0.98123
     - 963.91
     - 0.31106
     - 4.0154 to 4.9854
   * - ss_cold_bcs
     - 4.0209 / 4.7509
     - 0.33259
     - 0.74711
     - 1069.7
     - 0.3242
     - 4.0159 to 4.9859
   * - ff_hot_wcs
     - 4.0204 / 4.7504
     - 0.63353
     - 0.83311
     - 934.97
     - 0.61733
     - 4.0154 to 4.9854
   * - sf_cold
     - 4.0208 / 4.7508
     - 0.31881
     - 0.72891
     - 1037.1
     - 0.38474
     - 4.0158 to 4.9858
   * - fs_hot
     - 4.0204 / 4.7504
     - 0.6569
     - 0.83361
     - 968.38
     - 0.6476
     - 4.0154 to 4.9854

The READY delay spans 4.02 to 4.99 periods over the phases, as it must, since READY rises at the
fifth rising edge after PD falls. Settling at READY holds the 1 % rows everywhere, but the array's
precharge of its mirror gates (commit ecbfb9e) raised it from below 0.1 % to 0.3 to 0.7 %, and
ss_hot_low is the worst case at 0.72 %. The pull on VREF reaches 0.98 mV at ff_cold_high, against
a limit of 1 mV.

SUM leaves the band between VREF and its final value by 0.9 to 1.1 V at every corner, so the
sum_excursion row (25 mV) is missed everywhere. The cause and the attempts so far are in
wake-up-excursion.rst.

Accuracy, supply and activation
-------------------------------

The mac error is the worst of three vectors against the all-positive calibration vector: two mixed
vectors and one with every weight at -400 mV. The power-down current is at the corner's own
temperature. The row holds it at 85 C on typical process only, which is the second figure at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 12 14 14 12

   * - Corner
     - mac error, % FS
     - All-negative vector, % FS
     - Active current, uA
     - Power-down current, nA
     - Activation asymmetry, %
     - Tail margin, mV
   * - tt
     - 0.50588
     - 0.18447
     - 180.57
     - 0.018883 (27 C), 0.40095 (85 C)
     - 0.61912
     - 367.47
   * - ss_cold
     - 4.4811
     - 4.4811
     - 186.67
     - 0.00019874
     - 1.1779
     - 89.393
   * - ff_hot
     - 3.3373
     - 3.3373
     - 172.25
     - 1.6578
     - 0.48335
     - 530.08
   * - ss_hot_low
     - 0.84778
     - 0.18736
     - 164.29
     - 0.16536
     - 1.1105
     - 81.132
   * - ff_hot_low
     - 1.4062
     - 1.4062
     - 169.76
     - 0.94179
     - 0.7957
     - 171.06
   * - ss_cold_high
     - 2.3553
     - 2.3553
     - 189.71
     - 0.00050044
     - 0.60727
     - 445.04
   * - ff_cold_high
     - 0.59672
     - 0.59672
     - 197.52
     - 0.20804
     - 0.57774
     - 542.66
   * - ss_cold_bcs
     - 4.5095
     - 4.5095
     - 186.64
     - 0.00021799
     - 1.1766
     - 89.642
   * - ff_hot_wcs
     - 3.3679
     - 3.3679
     - 172.27
     - 1.7582
     - 0.48496
     - 529.85
   * - sf_cold
     - 6.6449
     - 6.6449
     - 191.52
     - 0.0038202
     - 1.0946
     - 111.29
   * - fs_hot
     - 4.8686
     - 4.8686
     - 168.96
     - 0.40574
     - 0.491
     - 505.07
The all-negative vector sets the mac error at every corner except tt and ss_hot_low, which shows
the gain difference between the two weight signs of the array. It is largest at sf_cold (6.6 % FS)
and stays within the 8 % limit. The active current is 164 to 198 uA, within the 400 uA limit at
tt but above the 150 uA stretch goal everywhere. The power-down current is below 2 nA at every
corner. The activation rows hold at every corner (doc/notes/activation-tail.rst).
