* Weight DAC: rppd string centred on VREF, 127 taps, 7-level transmission-gate tree
.subckt wdac VDD VSS VREF NB PB D0 D0B D1 D1B D2 D2B D3 D3B D4 D4B D5 D5B D6 D6B TAP

* string current, 4 uA in at the top and out at the bottom
* Parked PB and NB turn both off, and the string then rests at VREF through its midpoint.
XM1 T127 PB VDD VDD sg13_hv_pmos w=15.7u l=4u ng=2      ; four PB units, W trimmed 2% down so the top current equals the sink's
XM2 T1 NB VSS VSS sg13_hv_nmos w=8u l=4u ng=2        ; four NMOS units of 2u/4u

* string, tap 64 is VREF
XR1 T1 T2 VSS rppd w=1u l=5.39u                     ; 1u wide for matching, length sets 1.45 kohm, 5.77 mV at 4 uA
XR2 T2 T3 VSS rppd w=1u l=5.39u
XR3 T3 T4 VSS rppd w=1u l=5.39u
XR4 T4 T5 VSS rppd w=1u l=5.39u
XR5 T5 T6 VSS rppd w=1u l=5.39u
XR6 T6 T7 VSS rppd w=1u l=5.39u
XR7 T7 T8 VSS rppd w=1u l=5.39u
XR8 T8 T9 VSS rppd w=1u l=5.39u
XR9 T9 T10 VSS rppd w=1u l=5.39u
XR10 T10 T11 VSS rppd w=1u l=5.39u
XR11 T11 T12 VSS rppd w=1u l=5.39u
XR12 T12 T13 VSS rppd w=1u l=5.39u
XR13 T13 T14 VSS rppd w=1u l=5.39u
XR14 T14 T15 VSS rppd w=1u l=5.39u
XR15 T15 T16 VSS rppd w=1u l=5.39u
XR16 T16 T17 VSS rppd w=1u l=5.39u
XR17 T17 T18 VSS rppd w=1u l=5.39u
XR18 T18 T19 VSS rppd w=1u l=5.39u
XR19 T19 T20 VSS rppd w=1u l=5.39u
XR20 T20 T21 VSS rppd w=1u l=5.39u
XR21 T21 T22 VSS rppd w=1u l=5.39u
XR22 T22 T23 VSS rppd w=1u l=5.39u
XR23 T23 T24 VSS rppd w=1u l=5.39u
XR24 T24 T25 VSS rppd w=1u l=5.39u
XR25 T25 T26 VSS rppd w=1u l=5.39u
XR26 T26 T27 VSS rppd w=1u l=5.39u
XR27 T27 T28 VSS rppd w=1u l=5.39u
XR28 T28 T29 VSS rppd w=1u l=5.39u
XR29 T29 T30 VSS rppd w=1u l=5.39u
XR30 T30 T31 VSS rppd w=1u l=5.39u
XR31 T31 T32 VSS rppd w=1u l=5.39u
XR32 T32 T33 VSS rppd w=1u l=5.39u
XR33 T33 T34 VSS rppd w=1u l=5.39u
XR34 T34 T35 VSS rppd w=1u l=5.39u
XR35 T35 T36 VSS rppd w=1u l=5.39u
XR36 T36 T37 VSS rppd w=1u l=5.39u
XR37 T37 T38 VSS rppd w=1u l=5.39u
XR38 T38 T39 VSS rppd w=1u l=5.39u
XR39 T39 T40 VSS rppd w=1u l=5.39u
XR40 T40 T41 VSS rppd w=1u l=5.39u
XR41 T41 T42 VSS rppd w=1u l=5.39u
XR42 T42 T43 VSS rppd w=1u l=5.39u
XR43 T43 T44 VSS rppd w=1u l=5.39u
XR44 T44 T45 VSS rppd w=1u l=5.39u
XR45 T45 T46 VSS rppd w=1u l=5.39u
XR46 T46 T47 VSS rppd w=1u l=5.39u
XR47 T47 T48 VSS rppd w=1u l=5.39u
XR48 T48 T49 VSS rppd w=1u l=5.39u
XR49 T49 T50 VSS rppd w=1u l=5.39u
XR50 T50 T51 VSS rppd w=1u l=5.39u
XR51 T51 T52 VSS rppd w=1u l=5.39u
XR52 T52 T53 VSS rppd w=1u l=5.39u
XR53 T53 T54 VSS rppd w=1u l=5.39u
XR54 T54 T55 VSS rppd w=1u l=5.39u
XR55 T55 T56 VSS rppd w=1u l=5.39u
XR56 T56 T57 VSS rppd w=1u l=5.39u
XR57 T57 T58 VSS rppd w=1u l=5.39u
XR58 T58 T59 VSS rppd w=1u l=5.39u
XR59 T59 T60 VSS rppd w=1u l=5.39u
XR60 T60 T61 VSS rppd w=1u l=5.39u
XR61 T61 T62 VSS rppd w=1u l=5.39u
XR62 T62 T63 VSS rppd w=1u l=5.39u
* midpoint on VREF
XR63 T63 VREF VSS rppd w=1u l=5.39u
XR64 VREF T65 VSS rppd w=1u l=5.39u
XR65 T65 T66 VSS rppd w=1u l=5.39u
XR66 T66 T67 VSS rppd w=1u l=5.39u
XR67 T67 T68 VSS rppd w=1u l=5.39u
XR68 T68 T69 VSS rppd w=1u l=5.39u
XR69 T69 T70 VSS rppd w=1u l=5.39u
XR70 T70 T71 VSS rppd w=1u l=5.39u
XR71 T71 T72 VSS rppd w=1u l=5.39u
XR72 T72 T73 VSS rppd w=1u l=5.39u
XR73 T73 T74 VSS rppd w=1u l=5.39u
XR74 T74 T75 VSS rppd w=1u l=5.39u
XR75 T75 T76 VSS rppd w=1u l=5.39u
XR76 T76 T77 VSS rppd w=1u l=5.39u
XR77 T77 T78 VSS rppd w=1u l=5.39u
XR78 T78 T79 VSS rppd w=1u l=5.39u
XR79 T79 T80 VSS rppd w=1u l=5.39u
XR80 T80 T81 VSS rppd w=1u l=5.39u
XR81 T81 T82 VSS rppd w=1u l=5.39u
XR82 T82 T83 VSS rppd w=1u l=5.39u
XR83 T83 T84 VSS rppd w=1u l=5.39u
XR84 T84 T85 VSS rppd w=1u l=5.39u
XR85 T85 T86 VSS rppd w=1u l=5.39u
XR86 T86 T87 VSS rppd w=1u l=5.39u
XR87 T87 T88 VSS rppd w=1u l=5.39u
XR88 T88 T89 VSS rppd w=1u l=5.39u
XR89 T89 T90 VSS rppd w=1u l=5.39u
XR90 T90 T91 VSS rppd w=1u l=5.39u
XR91 T91 T92 VSS rppd w=1u l=5.39u
XR92 T92 T93 VSS rppd w=1u l=5.39u
XR93 T93 T94 VSS rppd w=1u l=5.39u
XR94 T94 T95 VSS rppd w=1u l=5.39u
XR95 T95 T96 VSS rppd w=1u l=5.39u
XR96 T96 T97 VSS rppd w=1u l=5.39u
XR97 T97 T98 VSS rppd w=1u l=5.39u
XR98 T98 T99 VSS rppd w=1u l=5.39u
XR99 T99 T100 VSS rppd w=1u l=5.39u
XR100 T100 T101 VSS rppd w=1u l=5.39u
XR101 T101 T102 VSS rppd w=1u l=5.39u
XR102 T102 T103 VSS rppd w=1u l=5.39u
XR103 T103 T104 VSS rppd w=1u l=5.39u
XR104 T104 T105 VSS rppd w=1u l=5.39u
XR105 T105 T106 VSS rppd w=1u l=5.39u
XR106 T106 T107 VSS rppd w=1u l=5.39u
XR107 T107 T108 VSS rppd w=1u l=5.39u
XR108 T108 T109 VSS rppd w=1u l=5.39u
XR109 T109 T110 VSS rppd w=1u l=5.39u
XR110 T110 T111 VSS rppd w=1u l=5.39u
XR111 T111 T112 VSS rppd w=1u l=5.39u
XR112 T112 T113 VSS rppd w=1u l=5.39u
XR113 T113 T114 VSS rppd w=1u l=5.39u
XR114 T114 T115 VSS rppd w=1u l=5.39u
XR115 T115 T116 VSS rppd w=1u l=5.39u
XR116 T116 T117 VSS rppd w=1u l=5.39u
XR117 T117 T118 VSS rppd w=1u l=5.39u
XR118 T118 T119 VSS rppd w=1u l=5.39u
XR119 T119 T120 VSS rppd w=1u l=5.39u
XR120 T120 T121 VSS rppd w=1u l=5.39u
XR121 T121 T122 VSS rppd w=1u l=5.39u
XR122 T122 T123 VSS rppd w=1u l=5.39u
XR123 T123 T124 VSS rppd w=1u l=5.39u
XR124 T124 T125 VSS rppd w=1u l=5.39u
XR125 T125 T126 VSS rppd w=1u l=5.39u
XR126 T126 T127 VSS rppd w=1u l=5.39u

* level 1, leaves, D0 picks one of two adjacent taps
* Leaf 0 repeats tap 1, so every level-1 node sees the same load.
XM3 N1_0 D0B T1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1       ; small, the tap resistance of up to 91 kohm sets the settling, so C counts more than Ron
XM4 N1_0 D0 T1 VDD sg13_hv_pmos w=1u l=0.5u ng=1          ; twice the NMOS, carries most near the top taps
XM5 N1_0 D0 T1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM6 N1_0 D0B T1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM7 N1_1 D0B T2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM8 N1_1 D0 T2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM9 N1_1 D0 T3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM10 N1_1 D0B T3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM11 N1_2 D0B T4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM12 N1_2 D0 T4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM13 N1_2 D0 T5 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM14 N1_2 D0B T5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM15 N1_3 D0B T6 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM16 N1_3 D0 T6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM17 N1_3 D0 T7 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM18 N1_3 D0B T7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM19 N1_4 D0B T8 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM20 N1_4 D0 T8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM21 N1_4 D0 T9 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM22 N1_4 D0B T9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM23 N1_5 D0B T10 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM24 N1_5 D0 T10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM25 N1_5 D0 T11 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM26 N1_5 D0B T11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM27 N1_6 D0B T12 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM28 N1_6 D0 T12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM29 N1_6 D0 T13 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM30 N1_6 D0B T13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM31 N1_7 D0B T14 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM32 N1_7 D0 T14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM33 N1_7 D0 T15 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM34 N1_7 D0B T15 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM35 N1_8 D0B T16 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM36 N1_8 D0 T16 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM37 N1_8 D0 T17 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM38 N1_8 D0B T17 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM39 N1_9 D0B T18 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM40 N1_9 D0 T18 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM41 N1_9 D0 T19 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM42 N1_9 D0B T19 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM43 N1_10 D0B T20 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM44 N1_10 D0 T20 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM45 N1_10 D0 T21 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM46 N1_10 D0B T21 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM47 N1_11 D0B T22 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM48 N1_11 D0 T22 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM49 N1_11 D0 T23 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM50 N1_11 D0B T23 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM51 N1_12 D0B T24 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM52 N1_12 D0 T24 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM53 N1_12 D0 T25 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM54 N1_12 D0B T25 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM55 N1_13 D0B T26 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM56 N1_13 D0 T26 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM57 N1_13 D0 T27 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM58 N1_13 D0B T27 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM59 N1_14 D0B T28 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM60 N1_14 D0 T28 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM61 N1_14 D0 T29 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM62 N1_14 D0B T29 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM63 N1_15 D0B T30 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM64 N1_15 D0 T30 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM65 N1_15 D0 T31 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM66 N1_15 D0B T31 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM67 N1_16 D0B T32 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM68 N1_16 D0 T32 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM69 N1_16 D0 T33 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM70 N1_16 D0B T33 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM71 N1_17 D0B T34 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM72 N1_17 D0 T34 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM73 N1_17 D0 T35 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM74 N1_17 D0B T35 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM75 N1_18 D0B T36 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM76 N1_18 D0 T36 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM77 N1_18 D0 T37 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM78 N1_18 D0B T37 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM79 N1_19 D0B T38 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM80 N1_19 D0 T38 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM81 N1_19 D0 T39 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM82 N1_19 D0B T39 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM83 N1_20 D0B T40 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM84 N1_20 D0 T40 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM85 N1_20 D0 T41 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM86 N1_20 D0B T41 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM87 N1_21 D0B T42 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM88 N1_21 D0 T42 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM89 N1_21 D0 T43 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM90 N1_21 D0B T43 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM91 N1_22 D0B T44 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM92 N1_22 D0 T44 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM93 N1_22 D0 T45 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM94 N1_22 D0B T45 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM95 N1_23 D0B T46 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM96 N1_23 D0 T46 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM97 N1_23 D0 T47 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM98 N1_23 D0B T47 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM99 N1_24 D0B T48 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM100 N1_24 D0 T48 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM101 N1_24 D0 T49 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM102 N1_24 D0B T49 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM103 N1_25 D0B T50 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM104 N1_25 D0 T50 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM105 N1_25 D0 T51 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM106 N1_25 D0B T51 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM107 N1_26 D0B T52 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM108 N1_26 D0 T52 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM109 N1_26 D0 T53 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM110 N1_26 D0B T53 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM111 N1_27 D0B T54 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM112 N1_27 D0 T54 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM113 N1_27 D0 T55 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM114 N1_27 D0B T55 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM115 N1_28 D0B T56 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM116 N1_28 D0 T56 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM117 N1_28 D0 T57 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM118 N1_28 D0B T57 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM119 N1_29 D0B T58 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM120 N1_29 D0 T58 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM121 N1_29 D0 T59 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM122 N1_29 D0B T59 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM123 N1_30 D0B T60 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM124 N1_30 D0 T60 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM125 N1_30 D0 T61 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM126 N1_30 D0B T61 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM127 N1_31 D0B T62 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM128 N1_31 D0 T62 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM129 N1_31 D0 T63 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM130 N1_31 D0B T63 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM131 N1_32 D0B VREF VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM132 N1_32 D0 VREF VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM133 N1_32 D0 T65 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM134 N1_32 D0B T65 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM135 N1_33 D0B T66 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM136 N1_33 D0 T66 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM137 N1_33 D0 T67 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM138 N1_33 D0B T67 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM139 N1_34 D0B T68 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM140 N1_34 D0 T68 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM141 N1_34 D0 T69 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM142 N1_34 D0B T69 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM143 N1_35 D0B T70 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM144 N1_35 D0 T70 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM145 N1_35 D0 T71 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM146 N1_35 D0B T71 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM147 N1_36 D0B T72 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM148 N1_36 D0 T72 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM149 N1_36 D0 T73 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM150 N1_36 D0B T73 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM151 N1_37 D0B T74 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM152 N1_37 D0 T74 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM153 N1_37 D0 T75 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM154 N1_37 D0B T75 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM155 N1_38 D0B T76 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM156 N1_38 D0 T76 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM157 N1_38 D0 T77 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM158 N1_38 D0B T77 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM159 N1_39 D0B T78 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM160 N1_39 D0 T78 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM161 N1_39 D0 T79 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM162 N1_39 D0B T79 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM163 N1_40 D0B T80 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM164 N1_40 D0 T80 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM165 N1_40 D0 T81 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM166 N1_40 D0B T81 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM167 N1_41 D0B T82 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM168 N1_41 D0 T82 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM169 N1_41 D0 T83 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM170 N1_41 D0B T83 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM171 N1_42 D0B T84 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM172 N1_42 D0 T84 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM173 N1_42 D0 T85 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM174 N1_42 D0B T85 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM175 N1_43 D0B T86 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM176 N1_43 D0 T86 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM177 N1_43 D0 T87 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM178 N1_43 D0B T87 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM179 N1_44 D0B T88 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM180 N1_44 D0 T88 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM181 N1_44 D0 T89 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM182 N1_44 D0B T89 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM183 N1_45 D0B T90 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM184 N1_45 D0 T90 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM185 N1_45 D0 T91 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM186 N1_45 D0B T91 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM187 N1_46 D0B T92 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM188 N1_46 D0 T92 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM189 N1_46 D0 T93 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM190 N1_46 D0B T93 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM191 N1_47 D0B T94 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM192 N1_47 D0 T94 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM193 N1_47 D0 T95 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM194 N1_47 D0B T95 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM195 N1_48 D0B T96 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM196 N1_48 D0 T96 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM197 N1_48 D0 T97 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM198 N1_48 D0B T97 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM199 N1_49 D0B T98 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM200 N1_49 D0 T98 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM201 N1_49 D0 T99 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM202 N1_49 D0B T99 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM203 N1_50 D0B T100 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM204 N1_50 D0 T100 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM205 N1_50 D0 T101 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM206 N1_50 D0B T101 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM207 N1_51 D0B T102 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM208 N1_51 D0 T102 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM209 N1_51 D0 T103 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM210 N1_51 D0B T103 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM211 N1_52 D0B T104 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM212 N1_52 D0 T104 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM213 N1_52 D0 T105 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM214 N1_52 D0B T105 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM215 N1_53 D0B T106 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM216 N1_53 D0 T106 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM217 N1_53 D0 T107 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM218 N1_53 D0B T107 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM219 N1_54 D0B T108 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM220 N1_54 D0 T108 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM221 N1_54 D0 T109 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM222 N1_54 D0B T109 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM223 N1_55 D0B T110 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM224 N1_55 D0 T110 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM225 N1_55 D0 T111 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM226 N1_55 D0B T111 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM227 N1_56 D0B T112 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM228 N1_56 D0 T112 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM229 N1_56 D0 T113 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM230 N1_56 D0B T113 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM231 N1_57 D0B T114 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM232 N1_57 D0 T114 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM233 N1_57 D0 T115 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM234 N1_57 D0B T115 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM235 N1_58 D0B T116 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM236 N1_58 D0 T116 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM237 N1_58 D0 T117 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM238 N1_58 D0B T117 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM239 N1_59 D0B T118 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM240 N1_59 D0 T118 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM241 N1_59 D0 T119 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM242 N1_59 D0B T119 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM243 N1_60 D0B T120 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM244 N1_60 D0 T120 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM245 N1_60 D0 T121 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM246 N1_60 D0B T121 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM247 N1_61 D0B T122 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM248 N1_61 D0 T122 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM249 N1_61 D0 T123 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM250 N1_61 D0B T123 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM251 N1_62 D0B T124 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM252 N1_62 D0 T124 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM253 N1_62 D0 T125 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM254 N1_62 D0B T125 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM255 N1_63 D0B T126 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM256 N1_63 D0 T126 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM257 N1_63 D0 T127 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM258 N1_63 D0B T127 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* level 2, D1
XM259 N2_0 D1B N1_0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM260 N2_0 D1 N1_0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM261 N2_0 D1 N1_1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM262 N2_0 D1B N1_1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM263 N2_1 D1B N1_2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM264 N2_1 D1 N1_2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM265 N2_1 D1 N1_3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM266 N2_1 D1B N1_3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM267 N2_2 D1B N1_4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM268 N2_2 D1 N1_4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM269 N2_2 D1 N1_5 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM270 N2_2 D1B N1_5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM271 N2_3 D1B N1_6 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM272 N2_3 D1 N1_6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM273 N2_3 D1 N1_7 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM274 N2_3 D1B N1_7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM275 N2_4 D1B N1_8 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM276 N2_4 D1 N1_8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM277 N2_4 D1 N1_9 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM278 N2_4 D1B N1_9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM279 N2_5 D1B N1_10 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM280 N2_5 D1 N1_10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM281 N2_5 D1 N1_11 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM282 N2_5 D1B N1_11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM283 N2_6 D1B N1_12 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM284 N2_6 D1 N1_12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM285 N2_6 D1 N1_13 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM286 N2_6 D1B N1_13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM287 N2_7 D1B N1_14 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM288 N2_7 D1 N1_14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM289 N2_7 D1 N1_15 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM290 N2_7 D1B N1_15 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM291 N2_8 D1B N1_16 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM292 N2_8 D1 N1_16 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM293 N2_8 D1 N1_17 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM294 N2_8 D1B N1_17 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM295 N2_9 D1B N1_18 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM296 N2_9 D1 N1_18 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM297 N2_9 D1 N1_19 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM298 N2_9 D1B N1_19 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM299 N2_10 D1B N1_20 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM300 N2_10 D1 N1_20 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM301 N2_10 D1 N1_21 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM302 N2_10 D1B N1_21 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM303 N2_11 D1B N1_22 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM304 N2_11 D1 N1_22 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM305 N2_11 D1 N1_23 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM306 N2_11 D1B N1_23 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM307 N2_12 D1B N1_24 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM308 N2_12 D1 N1_24 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM309 N2_12 D1 N1_25 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM310 N2_12 D1B N1_25 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM311 N2_13 D1B N1_26 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM312 N2_13 D1 N1_26 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM313 N2_13 D1 N1_27 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM314 N2_13 D1B N1_27 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM315 N2_14 D1B N1_28 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM316 N2_14 D1 N1_28 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM317 N2_14 D1 N1_29 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM318 N2_14 D1B N1_29 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM319 N2_15 D1B N1_30 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM320 N2_15 D1 N1_30 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM321 N2_15 D1 N1_31 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM322 N2_15 D1B N1_31 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM323 N2_16 D1B N1_32 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM324 N2_16 D1 N1_32 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM325 N2_16 D1 N1_33 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM326 N2_16 D1B N1_33 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM327 N2_17 D1B N1_34 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM328 N2_17 D1 N1_34 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM329 N2_17 D1 N1_35 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM330 N2_17 D1B N1_35 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM331 N2_18 D1B N1_36 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM332 N2_18 D1 N1_36 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM333 N2_18 D1 N1_37 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM334 N2_18 D1B N1_37 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM335 N2_19 D1B N1_38 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM336 N2_19 D1 N1_38 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM337 N2_19 D1 N1_39 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM338 N2_19 D1B N1_39 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM339 N2_20 D1B N1_40 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM340 N2_20 D1 N1_40 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM341 N2_20 D1 N1_41 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM342 N2_20 D1B N1_41 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM343 N2_21 D1B N1_42 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM344 N2_21 D1 N1_42 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM345 N2_21 D1 N1_43 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM346 N2_21 D1B N1_43 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM347 N2_22 D1B N1_44 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM348 N2_22 D1 N1_44 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM349 N2_22 D1 N1_45 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM350 N2_22 D1B N1_45 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM351 N2_23 D1B N1_46 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM352 N2_23 D1 N1_46 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM353 N2_23 D1 N1_47 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM354 N2_23 D1B N1_47 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM355 N2_24 D1B N1_48 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM356 N2_24 D1 N1_48 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM357 N2_24 D1 N1_49 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM358 N2_24 D1B N1_49 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM359 N2_25 D1B N1_50 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM360 N2_25 D1 N1_50 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM361 N2_25 D1 N1_51 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM362 N2_25 D1B N1_51 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM363 N2_26 D1B N1_52 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM364 N2_26 D1 N1_52 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM365 N2_26 D1 N1_53 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM366 N2_26 D1B N1_53 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM367 N2_27 D1B N1_54 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM368 N2_27 D1 N1_54 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM369 N2_27 D1 N1_55 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM370 N2_27 D1B N1_55 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM371 N2_28 D1B N1_56 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM372 N2_28 D1 N1_56 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM373 N2_28 D1 N1_57 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM374 N2_28 D1B N1_57 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM375 N2_29 D1B N1_58 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM376 N2_29 D1 N1_58 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM377 N2_29 D1 N1_59 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM378 N2_29 D1B N1_59 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM379 N2_30 D1B N1_60 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM380 N2_30 D1 N1_60 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM381 N2_30 D1 N1_61 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM382 N2_30 D1B N1_61 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM383 N2_31 D1B N1_62 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM384 N2_31 D1 N1_62 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM385 N2_31 D1 N1_63 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM386 N2_31 D1B N1_63 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* level 3, D2
XM387 N3_0 D2B N2_0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM388 N3_0 D2 N2_0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM389 N3_0 D2 N2_1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM390 N3_0 D2B N2_1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM391 N3_1 D2B N2_2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM392 N3_1 D2 N2_2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM393 N3_1 D2 N2_3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM394 N3_1 D2B N2_3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM395 N3_2 D2B N2_4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM396 N3_2 D2 N2_4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM397 N3_2 D2 N2_5 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM398 N3_2 D2B N2_5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM399 N3_3 D2B N2_6 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM400 N3_3 D2 N2_6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM401 N3_3 D2 N2_7 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM402 N3_3 D2B N2_7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM403 N3_4 D2B N2_8 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM404 N3_4 D2 N2_8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM405 N3_4 D2 N2_9 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM406 N3_4 D2B N2_9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM407 N3_5 D2B N2_10 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM408 N3_5 D2 N2_10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM409 N3_5 D2 N2_11 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM410 N3_5 D2B N2_11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM411 N3_6 D2B N2_12 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM412 N3_6 D2 N2_12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM413 N3_6 D2 N2_13 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM414 N3_6 D2B N2_13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM415 N3_7 D2B N2_14 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM416 N3_7 D2 N2_14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM417 N3_7 D2 N2_15 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM418 N3_7 D2B N2_15 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM419 N3_8 D2B N2_16 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM420 N3_8 D2 N2_16 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM421 N3_8 D2 N2_17 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM422 N3_8 D2B N2_17 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM423 N3_9 D2B N2_18 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM424 N3_9 D2 N2_18 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM425 N3_9 D2 N2_19 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM426 N3_9 D2B N2_19 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM427 N3_10 D2B N2_20 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM428 N3_10 D2 N2_20 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM429 N3_10 D2 N2_21 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM430 N3_10 D2B N2_21 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM431 N3_11 D2B N2_22 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM432 N3_11 D2 N2_22 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM433 N3_11 D2 N2_23 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM434 N3_11 D2B N2_23 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM435 N3_12 D2B N2_24 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM436 N3_12 D2 N2_24 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM437 N3_12 D2 N2_25 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM438 N3_12 D2B N2_25 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM439 N3_13 D2B N2_26 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM440 N3_13 D2 N2_26 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM441 N3_13 D2 N2_27 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM442 N3_13 D2B N2_27 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM443 N3_14 D2B N2_28 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM444 N3_14 D2 N2_28 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM445 N3_14 D2 N2_29 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM446 N3_14 D2B N2_29 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM447 N3_15 D2B N2_30 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM448 N3_15 D2 N2_30 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM449 N3_15 D2 N2_31 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM450 N3_15 D2B N2_31 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* level 4, D3
XM451 N4_0 D3B N3_0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM452 N4_0 D3 N3_0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM453 N4_0 D3 N3_1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM454 N4_0 D3B N3_1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM455 N4_1 D3B N3_2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM456 N4_1 D3 N3_2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM457 N4_1 D3 N3_3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM458 N4_1 D3B N3_3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM459 N4_2 D3B N3_4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM460 N4_2 D3 N3_4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM461 N4_2 D3 N3_5 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM462 N4_2 D3B N3_5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM463 N4_3 D3B N3_6 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM464 N4_3 D3 N3_6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM465 N4_3 D3 N3_7 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM466 N4_3 D3B N3_7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM467 N4_4 D3B N3_8 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM468 N4_4 D3 N3_8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM469 N4_4 D3 N3_9 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM470 N4_4 D3B N3_9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM471 N4_5 D3B N3_10 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM472 N4_5 D3 N3_10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM473 N4_5 D3 N3_11 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM474 N4_5 D3B N3_11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM475 N4_6 D3B N3_12 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM476 N4_6 D3 N3_12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM477 N4_6 D3 N3_13 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM478 N4_6 D3B N3_13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM479 N4_7 D3B N3_14 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM480 N4_7 D3 N3_14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM481 N4_7 D3 N3_15 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM482 N4_7 D3B N3_15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* level 5, D4
XM483 N5_0 D4B N4_0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM484 N5_0 D4 N4_0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM485 N5_0 D4 N4_1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM486 N5_0 D4B N4_1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM487 N5_1 D4B N4_2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM488 N5_1 D4 N4_2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM489 N5_1 D4 N4_3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM490 N5_1 D4B N4_3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM491 N5_2 D4B N4_4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM492 N5_2 D4 N4_4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM493 N5_2 D4 N4_5 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM494 N5_2 D4B N4_5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM495 N5_3 D4B N4_6 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM496 N5_3 D4 N4_6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM497 N5_3 D4 N4_7 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM498 N5_3 D4B N4_7 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* level 6, D5
XM499 N6_0 D5B N5_0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM500 N6_0 D5 N5_0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM501 N6_0 D5 N5_1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM502 N6_0 D5B N5_1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM503 N6_1 D5B N5_2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM504 N6_1 D5 N5_2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM505 N6_1 D5 N5_3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM506 N6_1 D5B N5_3 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* level 7, root, D6 picks the lower or upper half
XM507 TAP D6B N6_0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM508 TAP D6 N6_0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM509 TAP D6 N6_1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XM510 TAP D6B N6_1 VDD sg13_hv_pmos w=1u l=0.5u ng=1

.ends wdac
