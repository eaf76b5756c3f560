Crossings beyond the locked corners
===================================

Each block's shortest bench was run once at eight crossings of process, supply, temperature and
passives, defined in benches/crossings.toml:

=============  =======  ======  =====  ===================
Corner         Process  VDD     Temp   Resistors and caps
=============  =======  ======  =====  ===================
ss_hot_low     ss       2.7 V   85 C   typ
ff_hot_low     ff       2.7 V   85 C   typ
ss_cold_high   ss       3.6 V   -20 C  typ
ff_cold_high   ff       3.6 V   -20 C  typ
ss_cold_bcs    ss       2.7 V   -20 C  bcs
ff_hot_wcs     ff       3.6 V   85 C   wcs
sf_cold        sf       2.7 V   -20 C  wcs
fs_hot         fs       3.6 V   85 C   bcs
=============  =======  ======  =====  ===================

DC and loop benches
-------------------

The figures below are from `signoff sim benches/crossings.toml linearity summation loop replica
--corner ss_hot_low,ff_hot_low,ss_cold_high,ff_cold_high,ss_cold_bcs,ff_hot_wcs,sf_cold,fs_hot
--samples 0`, run on the committed design with the extracted array and schematic blocks around it.
Phase margins are the worst of the bench's loops and weights.

============  ===============  =========  =========  ==============  ===========  ==============
Corner        Grid error % FS  Sign gain  Mirror mV  Sum of eight %  Loop PM deg  Replica PM deg
============  ===============  =========  =========  ==============  ===========  ==============
ss_hot_low    2.2178           0.99443    143.11     0.13595         81.269       68.38
ff_hot_low    2.0596           0.98177    135.73     0.15811         81.151       67.682
ss_cold_high  2.6285           1.0168     123.54     0.16059         81.98        66.217
ff_cold_high  2.0563           0.99863    121.97     0.17253         81.578       65.317
ss_cold_bcs   2.3385           1.0257     101.11     0.17095         79.453       64.652
ff_hot_wcs    2.4773           0.97608    111.32     0.1161          83.334       68.897
sf_cold       2.4924           1.0456     138.96     0.17718         83.908       67.857
fs_hot        2.7894           0.96114    117.73     0.1254          79.101       65.843
============  ===============  =========  =========  ==============  ===========  ==============

Every row is met except sign_gain at sf_cold (1.046) and fs_hot (0.961), where the two betas move
apart in opposite directions. Both stay listed in signoff/pending, and doc/notes/sign-gain.rst
records the attempts. The mirror headroom is least at ss_cold_bcs (101 mV against 100).

Column benches
--------------

The wakeup, phases, mac, supply and activation benches were run at the same crossings on an earlier
commit, with the power-down parking and the repaired reference source in (doc/notes/crossings-column.rst
has those figures and commands). Those runs found the timestep failure on VREF
(doc/notes/reference-timestep.rst) and the late settling at small weights
(doc/notes/small-weight-wake.rst), both fixed since. The output hold, the converter precharge and
the gate bleeds came after those runs, and the column benches were not run again at the crossings
with them. `make crossings` runs every bench at every crossing.
