* dahcorr CDAC capacitor array, typed out by tools/gen_cdac.tcl; do not edit
.subckt cdac_array top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avss

* unit capacitor 3.3 um square, about 16 fF, which puts low-range full scale near 280 LSB
XC0_0 top bot0 cap_cmim w=3.3u l=3.3u
XC1_0 top bot1 cap_cmim w=3.3u l=3.3u
XC1_1 top bot1 cap_cmim w=3.3u l=3.3u
XC2_0 top bot2 cap_cmim w=3.3u l=3.3u
XC2_1 top bot2 cap_cmim w=3.3u l=3.3u
XC2_2 top bot2 cap_cmim w=3.3u l=3.3u
XC2_3 top bot2 cap_cmim w=3.3u l=3.3u
XC3_0 top bot3 cap_cmim w=3.3u l=3.3u
XC3_1 top bot3 cap_cmim w=3.3u l=3.3u
XC3_2 top bot3 cap_cmim w=3.3u l=3.3u
XC3_3 top bot3 cap_cmim w=3.3u l=3.3u
XC3_4 top bot3 cap_cmim w=3.3u l=3.3u
XC3_5 top bot3 cap_cmim w=3.3u l=3.3u
XC3_6 top bot3 cap_cmim w=3.3u l=3.3u
XC3_7 top bot3 cap_cmim w=3.3u l=3.3u
XC4_0 top bot4 cap_cmim w=3.3u l=3.3u
XC4_1 top bot4 cap_cmim w=3.3u l=3.3u
XC4_2 top bot4 cap_cmim w=3.3u l=3.3u
XC4_3 top bot4 cap_cmim w=3.3u l=3.3u
XC4_4 top bot4 cap_cmim w=3.3u l=3.3u
XC4_5 top bot4 cap_cmim w=3.3u l=3.3u
XC4_6 top bot4 cap_cmim w=3.3u l=3.3u
XC4_7 top bot4 cap_cmim w=3.3u l=3.3u
XC4_8 top bot4 cap_cmim w=3.3u l=3.3u
XC4_9 top bot4 cap_cmim w=3.3u l=3.3u
XC4_10 top bot4 cap_cmim w=3.3u l=3.3u
XC4_11 top bot4 cap_cmim w=3.3u l=3.3u
XC4_12 top bot4 cap_cmim w=3.3u l=3.3u
XC4_13 top bot4 cap_cmim w=3.3u l=3.3u
XC4_14 top bot4 cap_cmim w=3.3u l=3.3u
XC4_15 top bot4 cap_cmim w=3.3u l=3.3u
XC5_0 top bot5 cap_cmim w=3.3u l=3.3u
XC5_1 top bot5 cap_cmim w=3.3u l=3.3u
XC5_2 top bot5 cap_cmim w=3.3u l=3.3u
XC5_3 top bot5 cap_cmim w=3.3u l=3.3u
XC5_4 top bot5 cap_cmim w=3.3u l=3.3u
XC5_5 top bot5 cap_cmim w=3.3u l=3.3u
XC5_6 top bot5 cap_cmim w=3.3u l=3.3u
XC5_7 top bot5 cap_cmim w=3.3u l=3.3u
XC5_8 top bot5 cap_cmim w=3.3u l=3.3u
XC5_9 top bot5 cap_cmim w=3.3u l=3.3u
XC5_10 top bot5 cap_cmim w=3.3u l=3.3u
XC5_11 top bot5 cap_cmim w=3.3u l=3.3u
XC5_12 top bot5 cap_cmim w=3.3u l=3.3u
XC5_13 top bot5 cap_cmim w=3.3u l=3.3u
XC5_14 top bot5 cap_cmim w=3.3u l=3.3u
XC5_15 top bot5 cap_cmim w=3.3u l=3.3u
XC5_16 top bot5 cap_cmim w=3.3u l=3.3u
XC5_17 top bot5 cap_cmim w=3.3u l=3.3u
XC5_18 top bot5 cap_cmim w=3.3u l=3.3u
XC5_19 top bot5 cap_cmim w=3.3u l=3.3u
XC5_20 top bot5 cap_cmim w=3.3u l=3.3u
XC5_21 top bot5 cap_cmim w=3.3u l=3.3u
XC5_22 top bot5 cap_cmim w=3.3u l=3.3u
XC5_23 top bot5 cap_cmim w=3.3u l=3.3u
XC5_24 top bot5 cap_cmim w=3.3u l=3.3u
XC5_25 top bot5 cap_cmim w=3.3u l=3.3u
XC5_26 top bot5 cap_cmim w=3.3u l=3.3u
XC5_27 top bot5 cap_cmim w=3.3u l=3.3u
XC5_28 top bot5 cap_cmim w=3.3u l=3.3u
XC5_29 top bot5 cap_cmim w=3.3u l=3.3u
XC5_30 top bot5 cap_cmim w=3.3u l=3.3u
XC5_31 top bot5 cap_cmim w=3.3u l=3.3u
XC6_0 top bot6 cap_cmim w=3.3u l=3.3u
XC6_1 top bot6 cap_cmim w=3.3u l=3.3u
XC6_2 top bot6 cap_cmim w=3.3u l=3.3u
XC6_3 top bot6 cap_cmim w=3.3u l=3.3u
XC6_4 top bot6 cap_cmim w=3.3u l=3.3u
XC6_5 top bot6 cap_cmim w=3.3u l=3.3u
XC6_6 top bot6 cap_cmim w=3.3u l=3.3u
XC6_7 top bot6 cap_cmim w=3.3u l=3.3u
XC6_8 top bot6 cap_cmim w=3.3u l=3.3u
XC6_9 top bot6 cap_cmim w=3.3u l=3.3u
XC6_10 top bot6 cap_cmim w=3.3u l=3.3u
XC6_11 top bot6 cap_cmim w=3.3u l=3.3u
XC6_12 top bot6 cap_cmim w=3.3u l=3.3u
XC6_13 top bot6 cap_cmim w=3.3u l=3.3u
XC6_14 top bot6 cap_cmim w=3.3u l=3.3u
XC6_15 top bot6 cap_cmim w=3.3u l=3.3u
XC6_16 top bot6 cap_cmim w=3.3u l=3.3u
XC6_17 top bot6 cap_cmim w=3.3u l=3.3u
XC6_18 top bot6 cap_cmim w=3.3u l=3.3u
XC6_19 top bot6 cap_cmim w=3.3u l=3.3u
XC6_20 top bot6 cap_cmim w=3.3u l=3.3u
XC6_21 top bot6 cap_cmim w=3.3u l=3.3u
XC6_22 top bot6 cap_cmim w=3.3u l=3.3u
XC6_23 top bot6 cap_cmim w=3.3u l=3.3u
XC6_24 top bot6 cap_cmim w=3.3u l=3.3u
XC6_25 top bot6 cap_cmim w=3.3u l=3.3u
XC6_26 top bot6 cap_cmim w=3.3u l=3.3u
XC6_27 top bot6 cap_cmim w=3.3u l=3.3u
XC6_28 top bot6 cap_cmim w=3.3u l=3.3u
XC6_29 top bot6 cap_cmim w=3.3u l=3.3u
XC6_30 top bot6 cap_cmim w=3.3u l=3.3u
XC6_31 top bot6 cap_cmim w=3.3u l=3.3u
XC6_32 top bot6 cap_cmim w=3.3u l=3.3u
XC6_33 top bot6 cap_cmim w=3.3u l=3.3u
XC6_34 top bot6 cap_cmim w=3.3u l=3.3u
XC6_35 top bot6 cap_cmim w=3.3u l=3.3u
XC6_36 top bot6 cap_cmim w=3.3u l=3.3u
XC6_37 top bot6 cap_cmim w=3.3u l=3.3u
XC6_38 top bot6 cap_cmim w=3.3u l=3.3u
XC6_39 top bot6 cap_cmim w=3.3u l=3.3u
XC6_40 top bot6 cap_cmim w=3.3u l=3.3u
XC6_41 top bot6 cap_cmim w=3.3u l=3.3u
XC6_42 top bot6 cap_cmim w=3.3u l=3.3u
XC6_43 top bot6 cap_cmim w=3.3u l=3.3u
XC6_44 top bot6 cap_cmim w=3.3u l=3.3u
XC6_45 top bot6 cap_cmim w=3.3u l=3.3u
XC6_46 top bot6 cap_cmim w=3.3u l=3.3u
XC6_47 top bot6 cap_cmim w=3.3u l=3.3u
XC6_48 top bot6 cap_cmim w=3.3u l=3.3u
XC6_49 top bot6 cap_cmim w=3.3u l=3.3u
XC6_50 top bot6 cap_cmim w=3.3u l=3.3u
XC6_51 top bot6 cap_cmim w=3.3u l=3.3u
XC6_52 top bot6 cap_cmim w=3.3u l=3.3u
XC6_53 top bot6 cap_cmim w=3.3u l=3.3u
XC6_54 top bot6 cap_cmim w=3.3u l=3.3u
XC6_55 top bot6 cap_cmim w=3.3u l=3.3u
XC6_56 top bot6 cap_cmim w=3.3u l=3.3u
XC6_57 top bot6 cap_cmim w=3.3u l=3.3u
XC6_58 top bot6 cap_cmim w=3.3u l=3.3u
XC6_59 top bot6 cap_cmim w=3.3u l=3.3u
XC6_60 top bot6 cap_cmim w=3.3u l=3.3u
XC6_61 top bot6 cap_cmim w=3.3u l=3.3u
XC6_62 top bot6 cap_cmim w=3.3u l=3.3u
XC6_63 top bot6 cap_cmim w=3.3u l=3.3u
XC7_0 top bot7 cap_cmim w=3.3u l=3.3u
XC7_1 top bot7 cap_cmim w=3.3u l=3.3u
XC7_2 top bot7 cap_cmim w=3.3u l=3.3u
XC7_3 top bot7 cap_cmim w=3.3u l=3.3u
XC7_4 top bot7 cap_cmim w=3.3u l=3.3u
XC7_5 top bot7 cap_cmim w=3.3u l=3.3u
XC7_6 top bot7 cap_cmim w=3.3u l=3.3u
XC7_7 top bot7 cap_cmim w=3.3u l=3.3u
XC7_8 top bot7 cap_cmim w=3.3u l=3.3u
XC7_9 top bot7 cap_cmim w=3.3u l=3.3u
XC7_10 top bot7 cap_cmim w=3.3u l=3.3u
XC7_11 top bot7 cap_cmim w=3.3u l=3.3u
XC7_12 top bot7 cap_cmim w=3.3u l=3.3u
XC7_13 top bot7 cap_cmim w=3.3u l=3.3u
XC7_14 top bot7 cap_cmim w=3.3u l=3.3u
XC7_15 top bot7 cap_cmim w=3.3u l=3.3u
XC7_16 top bot7 cap_cmim w=3.3u l=3.3u
XC7_17 top bot7 cap_cmim w=3.3u l=3.3u
XC7_18 top bot7 cap_cmim w=3.3u l=3.3u
XC7_19 top bot7 cap_cmim w=3.3u l=3.3u
XC7_20 top bot7 cap_cmim w=3.3u l=3.3u
XC7_21 top bot7 cap_cmim w=3.3u l=3.3u
XC7_22 top bot7 cap_cmim w=3.3u l=3.3u
XC7_23 top bot7 cap_cmim w=3.3u l=3.3u
XC7_24 top bot7 cap_cmim w=3.3u l=3.3u
XC7_25 top bot7 cap_cmim w=3.3u l=3.3u
XC7_26 top bot7 cap_cmim w=3.3u l=3.3u
XC7_27 top bot7 cap_cmim w=3.3u l=3.3u
XC7_28 top bot7 cap_cmim w=3.3u l=3.3u
XC7_29 top bot7 cap_cmim w=3.3u l=3.3u
XC7_30 top bot7 cap_cmim w=3.3u l=3.3u
XC7_31 top bot7 cap_cmim w=3.3u l=3.3u
XC7_32 top bot7 cap_cmim w=3.3u l=3.3u
XC7_33 top bot7 cap_cmim w=3.3u l=3.3u
XC7_34 top bot7 cap_cmim w=3.3u l=3.3u
XC7_35 top bot7 cap_cmim w=3.3u l=3.3u
XC7_36 top bot7 cap_cmim w=3.3u l=3.3u
XC7_37 top bot7 cap_cmim w=3.3u l=3.3u
XC7_38 top bot7 cap_cmim w=3.3u l=3.3u
XC7_39 top bot7 cap_cmim w=3.3u l=3.3u
XC7_40 top bot7 cap_cmim w=3.3u l=3.3u
XC7_41 top bot7 cap_cmim w=3.3u l=3.3u
XC7_42 top bot7 cap_cmim w=3.3u l=3.3u
XC7_43 top bot7 cap_cmim w=3.3u l=3.3u
XC7_44 top bot7 cap_cmim w=3.3u l=3.3u
XC7_45 top bot7 cap_cmim w=3.3u l=3.3u
XC7_46 top bot7 cap_cmim w=3.3u l=3.3u
XC7_47 top bot7 cap_cmim w=3.3u l=3.3u
XC7_48 top bot7 cap_cmim w=3.3u l=3.3u
XC7_49 top bot7 cap_cmim w=3.3u l=3.3u
XC7_50 top bot7 cap_cmim w=3.3u l=3.3u
XC7_51 top bot7 cap_cmim w=3.3u l=3.3u
XC7_52 top bot7 cap_cmim w=3.3u l=3.3u
XC7_53 top bot7 cap_cmim w=3.3u l=3.3u
XC7_54 top bot7 cap_cmim w=3.3u l=3.3u
XC7_55 top bot7 cap_cmim w=3.3u l=3.3u
XC7_56 top bot7 cap_cmim w=3.3u l=3.3u
XC7_57 top bot7 cap_cmim w=3.3u l=3.3u
XC7_58 top bot7 cap_cmim w=3.3u l=3.3u
XC7_59 top bot7 cap_cmim w=3.3u l=3.3u
XC7_60 top bot7 cap_cmim w=3.3u l=3.3u
XC7_61 top bot7 cap_cmim w=3.3u l=3.3u
XC7_62 top bot7 cap_cmim w=3.3u l=3.3u
XC7_63 top bot7 cap_cmim w=3.3u l=3.3u
XC7_64 top bot7 cap_cmim w=3.3u l=3.3u
XC7_65 top bot7 cap_cmim w=3.3u l=3.3u
XC7_66 top bot7 cap_cmim w=3.3u l=3.3u
XC7_67 top bot7 cap_cmim w=3.3u l=3.3u
XC7_68 top bot7 cap_cmim w=3.3u l=3.3u
XC7_69 top bot7 cap_cmim w=3.3u l=3.3u
XC7_70 top bot7 cap_cmim w=3.3u l=3.3u
XC7_71 top bot7 cap_cmim w=3.3u l=3.3u
XC7_72 top bot7 cap_cmim w=3.3u l=3.3u
XC7_73 top bot7 cap_cmim w=3.3u l=3.3u
XC7_74 top bot7 cap_cmim w=3.3u l=3.3u
XC7_75 top bot7 cap_cmim w=3.3u l=3.3u
XC7_76 top bot7 cap_cmim w=3.3u l=3.3u
XC7_77 top bot7 cap_cmim w=3.3u l=3.3u
XC7_78 top bot7 cap_cmim w=3.3u l=3.3u
XC7_79 top bot7 cap_cmim w=3.3u l=3.3u
XC7_80 top bot7 cap_cmim w=3.3u l=3.3u
XC7_81 top bot7 cap_cmim w=3.3u l=3.3u
XC7_82 top bot7 cap_cmim w=3.3u l=3.3u
XC7_83 top bot7 cap_cmim w=3.3u l=3.3u
XC7_84 top bot7 cap_cmim w=3.3u l=3.3u
XC7_85 top bot7 cap_cmim w=3.3u l=3.3u
XC7_86 top bot7 cap_cmim w=3.3u l=3.3u
XC7_87 top bot7 cap_cmim w=3.3u l=3.3u
XC7_88 top bot7 cap_cmim w=3.3u l=3.3u
XC7_89 top bot7 cap_cmim w=3.3u l=3.3u
XC7_90 top bot7 cap_cmim w=3.3u l=3.3u
XC7_91 top bot7 cap_cmim w=3.3u l=3.3u
XC7_92 top bot7 cap_cmim w=3.3u l=3.3u
XC7_93 top bot7 cap_cmim w=3.3u l=3.3u
XC7_94 top bot7 cap_cmim w=3.3u l=3.3u
XC7_95 top bot7 cap_cmim w=3.3u l=3.3u
XC7_96 top bot7 cap_cmim w=3.3u l=3.3u
XC7_97 top bot7 cap_cmim w=3.3u l=3.3u
XC7_98 top bot7 cap_cmim w=3.3u l=3.3u
XC7_99 top bot7 cap_cmim w=3.3u l=3.3u
XC7_100 top bot7 cap_cmim w=3.3u l=3.3u
XC7_101 top bot7 cap_cmim w=3.3u l=3.3u
XC7_102 top bot7 cap_cmim w=3.3u l=3.3u
XC7_103 top bot7 cap_cmim w=3.3u l=3.3u
XC7_104 top bot7 cap_cmim w=3.3u l=3.3u
XC7_105 top bot7 cap_cmim w=3.3u l=3.3u
XC7_106 top bot7 cap_cmim w=3.3u l=3.3u
XC7_107 top bot7 cap_cmim w=3.3u l=3.3u
XC7_108 top bot7 cap_cmim w=3.3u l=3.3u
XC7_109 top bot7 cap_cmim w=3.3u l=3.3u
XC7_110 top bot7 cap_cmim w=3.3u l=3.3u
XC7_111 top bot7 cap_cmim w=3.3u l=3.3u
XC7_112 top bot7 cap_cmim w=3.3u l=3.3u
XC7_113 top bot7 cap_cmim w=3.3u l=3.3u
XC7_114 top bot7 cap_cmim w=3.3u l=3.3u
XC7_115 top bot7 cap_cmim w=3.3u l=3.3u
XC7_116 top bot7 cap_cmim w=3.3u l=3.3u
XC7_117 top bot7 cap_cmim w=3.3u l=3.3u
XC7_118 top bot7 cap_cmim w=3.3u l=3.3u
XC7_119 top bot7 cap_cmim w=3.3u l=3.3u
XC7_120 top bot7 cap_cmim w=3.3u l=3.3u
XC7_121 top bot7 cap_cmim w=3.3u l=3.3u
XC7_122 top bot7 cap_cmim w=3.3u l=3.3u
XC7_123 top bot7 cap_cmim w=3.3u l=3.3u
XC7_124 top bot7 cap_cmim w=3.3u l=3.3u
XC7_125 top bot7 cap_cmim w=3.3u l=3.3u
XC7_126 top bot7 cap_cmim w=3.3u l=3.3u
XC7_127 top bot7 cap_cmim w=3.3u l=3.3u
XC8_0 top bot8 cap_cmim w=3.3u l=3.3u
XC8_1 top bot8 cap_cmim w=3.3u l=3.3u
XC8_2 top bot8 cap_cmim w=3.3u l=3.3u
XC8_3 top bot8 cap_cmim w=3.3u l=3.3u
XC8_4 top bot8 cap_cmim w=3.3u l=3.3u
XC8_5 top bot8 cap_cmim w=3.3u l=3.3u
XC8_6 top bot8 cap_cmim w=3.3u l=3.3u
XC8_7 top bot8 cap_cmim w=3.3u l=3.3u
XC8_8 top bot8 cap_cmim w=3.3u l=3.3u
XC8_9 top bot8 cap_cmim w=3.3u l=3.3u
XC8_10 top bot8 cap_cmim w=3.3u l=3.3u
XC8_11 top bot8 cap_cmim w=3.3u l=3.3u
XC8_12 top bot8 cap_cmim w=3.3u l=3.3u
XC8_13 top bot8 cap_cmim w=3.3u l=3.3u
XC8_14 top bot8 cap_cmim w=3.3u l=3.3u
XC8_15 top bot8 cap_cmim w=3.3u l=3.3u
XC8_16 top bot8 cap_cmim w=3.3u l=3.3u
XC8_17 top bot8 cap_cmim w=3.3u l=3.3u
XC8_18 top bot8 cap_cmim w=3.3u l=3.3u
XC8_19 top bot8 cap_cmim w=3.3u l=3.3u
XC8_20 top bot8 cap_cmim w=3.3u l=3.3u
XC8_21 top bot8 cap_cmim w=3.3u l=3.3u
XC8_22 top bot8 cap_cmim w=3.3u l=3.3u
XC8_23 top bot8 cap_cmim w=3.3u l=3.3u
XC8_24 top bot8 cap_cmim w=3.3u l=3.3u
XC8_25 top bot8 cap_cmim w=3.3u l=3.3u
XC8_26 top bot8 cap_cmim w=3.3u l=3.3u
XC8_27 top bot8 cap_cmim w=3.3u l=3.3u
XC8_28 top bot8 cap_cmim w=3.3u l=3.3u
XC8_29 top bot8 cap_cmim w=3.3u l=3.3u
XC8_30 top bot8 cap_cmim w=3.3u l=3.3u
XC8_31 top bot8 cap_cmim w=3.3u l=3.3u
XC8_32 top bot8 cap_cmim w=3.3u l=3.3u
XC8_33 top bot8 cap_cmim w=3.3u l=3.3u
XC8_34 top bot8 cap_cmim w=3.3u l=3.3u
XC8_35 top bot8 cap_cmim w=3.3u l=3.3u
XC8_36 top bot8 cap_cmim w=3.3u l=3.3u
XC8_37 top bot8 cap_cmim w=3.3u l=3.3u
XC8_38 top bot8 cap_cmim w=3.3u l=3.3u
XC8_39 top bot8 cap_cmim w=3.3u l=3.3u
XC8_40 top bot8 cap_cmim w=3.3u l=3.3u
XC8_41 top bot8 cap_cmim w=3.3u l=3.3u
XC8_42 top bot8 cap_cmim w=3.3u l=3.3u
XC8_43 top bot8 cap_cmim w=3.3u l=3.3u
XC8_44 top bot8 cap_cmim w=3.3u l=3.3u
XC8_45 top bot8 cap_cmim w=3.3u l=3.3u
XC8_46 top bot8 cap_cmim w=3.3u l=3.3u
XC8_47 top bot8 cap_cmim w=3.3u l=3.3u
XC8_48 top bot8 cap_cmim w=3.3u l=3.3u
XC8_49 top bot8 cap_cmim w=3.3u l=3.3u
XC8_50 top bot8 cap_cmim w=3.3u l=3.3u
XC8_51 top bot8 cap_cmim w=3.3u l=3.3u
XC8_52 top bot8 cap_cmim w=3.3u l=3.3u
XC8_53 top bot8 cap_cmim w=3.3u l=3.3u
XC8_54 top bot8 cap_cmim w=3.3u l=3.3u
XC8_55 top bot8 cap_cmim w=3.3u l=3.3u
XC8_56 top bot8 cap_cmim w=3.3u l=3.3u
XC8_57 top bot8 cap_cmim w=3.3u l=3.3u
XC8_58 top bot8 cap_cmim w=3.3u l=3.3u
XC8_59 top bot8 cap_cmim w=3.3u l=3.3u
XC8_60 top bot8 cap_cmim w=3.3u l=3.3u
XC8_61 top bot8 cap_cmim w=3.3u l=3.3u
XC8_62 top bot8 cap_cmim w=3.3u l=3.3u
XC8_63 top bot8 cap_cmim w=3.3u l=3.3u
XC8_64 top bot8 cap_cmim w=3.3u l=3.3u
XC8_65 top bot8 cap_cmim w=3.3u l=3.3u
XC8_66 top bot8 cap_cmim w=3.3u l=3.3u
XC8_67 top bot8 cap_cmim w=3.3u l=3.3u
XC8_68 top bot8 cap_cmim w=3.3u l=3.3u
XC8_69 top bot8 cap_cmim w=3.3u l=3.3u
XC8_70 top bot8 cap_cmim w=3.3u l=3.3u
XC8_71 top bot8 cap_cmim w=3.3u l=3.3u
XC8_72 top bot8 cap_cmim w=3.3u l=3.3u
XC8_73 top bot8 cap_cmim w=3.3u l=3.3u
XC8_74 top bot8 cap_cmim w=3.3u l=3.3u
XC8_75 top bot8 cap_cmim w=3.3u l=3.3u
XC8_76 top bot8 cap_cmim w=3.3u l=3.3u
XC8_77 top bot8 cap_cmim w=3.3u l=3.3u
XC8_78 top bot8 cap_cmim w=3.3u l=3.3u
XC8_79 top bot8 cap_cmim w=3.3u l=3.3u
XC8_80 top bot8 cap_cmim w=3.3u l=3.3u
XC8_81 top bot8 cap_cmim w=3.3u l=3.3u
XC8_82 top bot8 cap_cmim w=3.3u l=3.3u
XC8_83 top bot8 cap_cmim w=3.3u l=3.3u
XC8_84 top bot8 cap_cmim w=3.3u l=3.3u
XC8_85 top bot8 cap_cmim w=3.3u l=3.3u
XC8_86 top bot8 cap_cmim w=3.3u l=3.3u
XC8_87 top bot8 cap_cmim w=3.3u l=3.3u
XC8_88 top bot8 cap_cmim w=3.3u l=3.3u
XC8_89 top bot8 cap_cmim w=3.3u l=3.3u
XC8_90 top bot8 cap_cmim w=3.3u l=3.3u
XC8_91 top bot8 cap_cmim w=3.3u l=3.3u
XC8_92 top bot8 cap_cmim w=3.3u l=3.3u
XC8_93 top bot8 cap_cmim w=3.3u l=3.3u
XC8_94 top bot8 cap_cmim w=3.3u l=3.3u
XC8_95 top bot8 cap_cmim w=3.3u l=3.3u
XC8_96 top bot8 cap_cmim w=3.3u l=3.3u
XC8_97 top bot8 cap_cmim w=3.3u l=3.3u
XC8_98 top bot8 cap_cmim w=3.3u l=3.3u
XC8_99 top bot8 cap_cmim w=3.3u l=3.3u
XC8_100 top bot8 cap_cmim w=3.3u l=3.3u
XC8_101 top bot8 cap_cmim w=3.3u l=3.3u
XC8_102 top bot8 cap_cmim w=3.3u l=3.3u
XC8_103 top bot8 cap_cmim w=3.3u l=3.3u
XC8_104 top bot8 cap_cmim w=3.3u l=3.3u
XC8_105 top bot8 cap_cmim w=3.3u l=3.3u
XC8_106 top bot8 cap_cmim w=3.3u l=3.3u
XC8_107 top bot8 cap_cmim w=3.3u l=3.3u
XC8_108 top bot8 cap_cmim w=3.3u l=3.3u
XC8_109 top bot8 cap_cmim w=3.3u l=3.3u
XC8_110 top bot8 cap_cmim w=3.3u l=3.3u
XC8_111 top bot8 cap_cmim w=3.3u l=3.3u
XC8_112 top bot8 cap_cmim w=3.3u l=3.3u
XC8_113 top bot8 cap_cmim w=3.3u l=3.3u
XC8_114 top bot8 cap_cmim w=3.3u l=3.3u
XC8_115 top bot8 cap_cmim w=3.3u l=3.3u
XC8_116 top bot8 cap_cmim w=3.3u l=3.3u
XC8_117 top bot8 cap_cmim w=3.3u l=3.3u
XC8_118 top bot8 cap_cmim w=3.3u l=3.3u
XC8_119 top bot8 cap_cmim w=3.3u l=3.3u
XC8_120 top bot8 cap_cmim w=3.3u l=3.3u
XC8_121 top bot8 cap_cmim w=3.3u l=3.3u
XC8_122 top bot8 cap_cmim w=3.3u l=3.3u
XC8_123 top bot8 cap_cmim w=3.3u l=3.3u
XC8_124 top bot8 cap_cmim w=3.3u l=3.3u
XC8_125 top bot8 cap_cmim w=3.3u l=3.3u
XC8_126 top bot8 cap_cmim w=3.3u l=3.3u
XC8_127 top bot8 cap_cmim w=3.3u l=3.3u
XC8_128 top bot8 cap_cmim w=3.3u l=3.3u
XC8_129 top bot8 cap_cmim w=3.3u l=3.3u
XC8_130 top bot8 cap_cmim w=3.3u l=3.3u
XC8_131 top bot8 cap_cmim w=3.3u l=3.3u
XC8_132 top bot8 cap_cmim w=3.3u l=3.3u
XC8_133 top bot8 cap_cmim w=3.3u l=3.3u
XC8_134 top bot8 cap_cmim w=3.3u l=3.3u
XC8_135 top bot8 cap_cmim w=3.3u l=3.3u
XC8_136 top bot8 cap_cmim w=3.3u l=3.3u
XC8_137 top bot8 cap_cmim w=3.3u l=3.3u
XC8_138 top bot8 cap_cmim w=3.3u l=3.3u
XC8_139 top bot8 cap_cmim w=3.3u l=3.3u
XC8_140 top bot8 cap_cmim w=3.3u l=3.3u
XC8_141 top bot8 cap_cmim w=3.3u l=3.3u
XC8_142 top bot8 cap_cmim w=3.3u l=3.3u
XC8_143 top bot8 cap_cmim w=3.3u l=3.3u
XC8_144 top bot8 cap_cmim w=3.3u l=3.3u
XC8_145 top bot8 cap_cmim w=3.3u l=3.3u
XC8_146 top bot8 cap_cmim w=3.3u l=3.3u
XC8_147 top bot8 cap_cmim w=3.3u l=3.3u
XC8_148 top bot8 cap_cmim w=3.3u l=3.3u
XC8_149 top bot8 cap_cmim w=3.3u l=3.3u
XC8_150 top bot8 cap_cmim w=3.3u l=3.3u
XC8_151 top bot8 cap_cmim w=3.3u l=3.3u
XC8_152 top bot8 cap_cmim w=3.3u l=3.3u
XC8_153 top bot8 cap_cmim w=3.3u l=3.3u
XC8_154 top bot8 cap_cmim w=3.3u l=3.3u
XC8_155 top bot8 cap_cmim w=3.3u l=3.3u
XC8_156 top bot8 cap_cmim w=3.3u l=3.3u
XC8_157 top bot8 cap_cmim w=3.3u l=3.3u
XC8_158 top bot8 cap_cmim w=3.3u l=3.3u
XC8_159 top bot8 cap_cmim w=3.3u l=3.3u
XC8_160 top bot8 cap_cmim w=3.3u l=3.3u
XC8_161 top bot8 cap_cmim w=3.3u l=3.3u
XC8_162 top bot8 cap_cmim w=3.3u l=3.3u
XC8_163 top bot8 cap_cmim w=3.3u l=3.3u
XC8_164 top bot8 cap_cmim w=3.3u l=3.3u
XC8_165 top bot8 cap_cmim w=3.3u l=3.3u
XC8_166 top bot8 cap_cmim w=3.3u l=3.3u
XC8_167 top bot8 cap_cmim w=3.3u l=3.3u
XC8_168 top bot8 cap_cmim w=3.3u l=3.3u
XC8_169 top bot8 cap_cmim w=3.3u l=3.3u
XC8_170 top bot8 cap_cmim w=3.3u l=3.3u
XC8_171 top bot8 cap_cmim w=3.3u l=3.3u
XC8_172 top bot8 cap_cmim w=3.3u l=3.3u
XC8_173 top bot8 cap_cmim w=3.3u l=3.3u
XC8_174 top bot8 cap_cmim w=3.3u l=3.3u
XC8_175 top bot8 cap_cmim w=3.3u l=3.3u
XC8_176 top bot8 cap_cmim w=3.3u l=3.3u
XC8_177 top bot8 cap_cmim w=3.3u l=3.3u
XC8_178 top bot8 cap_cmim w=3.3u l=3.3u
XC8_179 top bot8 cap_cmim w=3.3u l=3.3u
XC8_180 top bot8 cap_cmim w=3.3u l=3.3u
XC8_181 top bot8 cap_cmim w=3.3u l=3.3u
XC8_182 top bot8 cap_cmim w=3.3u l=3.3u
XC8_183 top bot8 cap_cmim w=3.3u l=3.3u
XC8_184 top bot8 cap_cmim w=3.3u l=3.3u
XC8_185 top bot8 cap_cmim w=3.3u l=3.3u
XC8_186 top bot8 cap_cmim w=3.3u l=3.3u
XC8_187 top bot8 cap_cmim w=3.3u l=3.3u
XC8_188 top bot8 cap_cmim w=3.3u l=3.3u
XC8_189 top bot8 cap_cmim w=3.3u l=3.3u
XC8_190 top bot8 cap_cmim w=3.3u l=3.3u
XC8_191 top bot8 cap_cmim w=3.3u l=3.3u
XC8_192 top bot8 cap_cmim w=3.3u l=3.3u
XC8_193 top bot8 cap_cmim w=3.3u l=3.3u
XC8_194 top bot8 cap_cmim w=3.3u l=3.3u
XC8_195 top bot8 cap_cmim w=3.3u l=3.3u
XC8_196 top bot8 cap_cmim w=3.3u l=3.3u
XC8_197 top bot8 cap_cmim w=3.3u l=3.3u
XC8_198 top bot8 cap_cmim w=3.3u l=3.3u
XC8_199 top bot8 cap_cmim w=3.3u l=3.3u
XC8_200 top bot8 cap_cmim w=3.3u l=3.3u
XC8_201 top bot8 cap_cmim w=3.3u l=3.3u
XC8_202 top bot8 cap_cmim w=3.3u l=3.3u
XC8_203 top bot8 cap_cmim w=3.3u l=3.3u
XC8_204 top bot8 cap_cmim w=3.3u l=3.3u
XC8_205 top bot8 cap_cmim w=3.3u l=3.3u
XC8_206 top bot8 cap_cmim w=3.3u l=3.3u
XC8_207 top bot8 cap_cmim w=3.3u l=3.3u
XC8_208 top bot8 cap_cmim w=3.3u l=3.3u
XC8_209 top bot8 cap_cmim w=3.3u l=3.3u
XC8_210 top bot8 cap_cmim w=3.3u l=3.3u
XC8_211 top bot8 cap_cmim w=3.3u l=3.3u
XC8_212 top bot8 cap_cmim w=3.3u l=3.3u
XC8_213 top bot8 cap_cmim w=3.3u l=3.3u
XC8_214 top bot8 cap_cmim w=3.3u l=3.3u
XC8_215 top bot8 cap_cmim w=3.3u l=3.3u
XC8_216 top bot8 cap_cmim w=3.3u l=3.3u
XC8_217 top bot8 cap_cmim w=3.3u l=3.3u
XC8_218 top bot8 cap_cmim w=3.3u l=3.3u
XC8_219 top bot8 cap_cmim w=3.3u l=3.3u
XC8_220 top bot8 cap_cmim w=3.3u l=3.3u
XC8_221 top bot8 cap_cmim w=3.3u l=3.3u
XC8_222 top bot8 cap_cmim w=3.3u l=3.3u
XC8_223 top bot8 cap_cmim w=3.3u l=3.3u
XC8_224 top bot8 cap_cmim w=3.3u l=3.3u
XC8_225 top bot8 cap_cmim w=3.3u l=3.3u
XC8_226 top bot8 cap_cmim w=3.3u l=3.3u
XC8_227 top bot8 cap_cmim w=3.3u l=3.3u
XC8_228 top bot8 cap_cmim w=3.3u l=3.3u
XC8_229 top bot8 cap_cmim w=3.3u l=3.3u
XC8_230 top bot8 cap_cmim w=3.3u l=3.3u
XC8_231 top bot8 cap_cmim w=3.3u l=3.3u
XC8_232 top bot8 cap_cmim w=3.3u l=3.3u
XC8_233 top bot8 cap_cmim w=3.3u l=3.3u
XC8_234 top bot8 cap_cmim w=3.3u l=3.3u
XC8_235 top bot8 cap_cmim w=3.3u l=3.3u
XC8_236 top bot8 cap_cmim w=3.3u l=3.3u
XC8_237 top bot8 cap_cmim w=3.3u l=3.3u
XC8_238 top bot8 cap_cmim w=3.3u l=3.3u
XC8_239 top bot8 cap_cmim w=3.3u l=3.3u
XC8_240 top bot8 cap_cmim w=3.3u l=3.3u
XC8_241 top bot8 cap_cmim w=3.3u l=3.3u
XC8_242 top bot8 cap_cmim w=3.3u l=3.3u
XC8_243 top bot8 cap_cmim w=3.3u l=3.3u
XC8_244 top bot8 cap_cmim w=3.3u l=3.3u
XC8_245 top bot8 cap_cmim w=3.3u l=3.3u
XC8_246 top bot8 cap_cmim w=3.3u l=3.3u
XC8_247 top bot8 cap_cmim w=3.3u l=3.3u
XC8_248 top bot8 cap_cmim w=3.3u l=3.3u
XC8_249 top bot8 cap_cmim w=3.3u l=3.3u
XC8_250 top bot8 cap_cmim w=3.3u l=3.3u
XC8_251 top bot8 cap_cmim w=3.3u l=3.3u
XC8_252 top bot8 cap_cmim w=3.3u l=3.3u
XC8_253 top bot8 cap_cmim w=3.3u l=3.3u
XC8_254 top bot8 cap_cmim w=3.3u l=3.3u
XC8_255 top bot8 cap_cmim w=3.3u l=3.3u
XC9_0 top bot9 cap_cmim w=3.3u l=3.3u
XC9_1 top bot9 cap_cmim w=3.3u l=3.3u
XC9_2 top bot9 cap_cmim w=3.3u l=3.3u
XC9_3 top bot9 cap_cmim w=3.3u l=3.3u
XC9_4 top bot9 cap_cmim w=3.3u l=3.3u
XC9_5 top bot9 cap_cmim w=3.3u l=3.3u
XC9_6 top bot9 cap_cmim w=3.3u l=3.3u
XC9_7 top bot9 cap_cmim w=3.3u l=3.3u
XC9_8 top bot9 cap_cmim w=3.3u l=3.3u
XC9_9 top bot9 cap_cmim w=3.3u l=3.3u
XC9_10 top bot9 cap_cmim w=3.3u l=3.3u
XC9_11 top bot9 cap_cmim w=3.3u l=3.3u
XC9_12 top bot9 cap_cmim w=3.3u l=3.3u
XC9_13 top bot9 cap_cmim w=3.3u l=3.3u
XC9_14 top bot9 cap_cmim w=3.3u l=3.3u
XC9_15 top bot9 cap_cmim w=3.3u l=3.3u
XC9_16 top bot9 cap_cmim w=3.3u l=3.3u
XC9_17 top bot9 cap_cmim w=3.3u l=3.3u
XC9_18 top bot9 cap_cmim w=3.3u l=3.3u
XC9_19 top bot9 cap_cmim w=3.3u l=3.3u
XC9_20 top bot9 cap_cmim w=3.3u l=3.3u
XC9_21 top bot9 cap_cmim w=3.3u l=3.3u
XC9_22 top bot9 cap_cmim w=3.3u l=3.3u
XC9_23 top bot9 cap_cmim w=3.3u l=3.3u
XC9_24 top bot9 cap_cmim w=3.3u l=3.3u
XC9_25 top bot9 cap_cmim w=3.3u l=3.3u
XC9_26 top bot9 cap_cmim w=3.3u l=3.3u
XC9_27 top bot9 cap_cmim w=3.3u l=3.3u
XC9_28 top bot9 cap_cmim w=3.3u l=3.3u
XC9_29 top bot9 cap_cmim w=3.3u l=3.3u
XC9_30 top bot9 cap_cmim w=3.3u l=3.3u
XC9_31 top bot9 cap_cmim w=3.3u l=3.3u
XC9_32 top bot9 cap_cmim w=3.3u l=3.3u
XC9_33 top bot9 cap_cmim w=3.3u l=3.3u
XC9_34 top bot9 cap_cmim w=3.3u l=3.3u
XC9_35 top bot9 cap_cmim w=3.3u l=3.3u
XC9_36 top bot9 cap_cmim w=3.3u l=3.3u
XC9_37 top bot9 cap_cmim w=3.3u l=3.3u
XC9_38 top bot9 cap_cmim w=3.3u l=3.3u
XC9_39 top bot9 cap_cmim w=3.3u l=3.3u
XC9_40 top bot9 cap_cmim w=3.3u l=3.3u
XC9_41 top bot9 cap_cmim w=3.3u l=3.3u
XC9_42 top bot9 cap_cmim w=3.3u l=3.3u
XC9_43 top bot9 cap_cmim w=3.3u l=3.3u
XC9_44 top bot9 cap_cmim w=3.3u l=3.3u
XC9_45 top bot9 cap_cmim w=3.3u l=3.3u
XC9_46 top bot9 cap_cmim w=3.3u l=3.3u
XC9_47 top bot9 cap_cmim w=3.3u l=3.3u
XC9_48 top bot9 cap_cmim w=3.3u l=3.3u
XC9_49 top bot9 cap_cmim w=3.3u l=3.3u
XC9_50 top bot9 cap_cmim w=3.3u l=3.3u
XC9_51 top bot9 cap_cmim w=3.3u l=3.3u
XC9_52 top bot9 cap_cmim w=3.3u l=3.3u
XC9_53 top bot9 cap_cmim w=3.3u l=3.3u
XC9_54 top bot9 cap_cmim w=3.3u l=3.3u
XC9_55 top bot9 cap_cmim w=3.3u l=3.3u
XC9_56 top bot9 cap_cmim w=3.3u l=3.3u
XC9_57 top bot9 cap_cmim w=3.3u l=3.3u
XC9_58 top bot9 cap_cmim w=3.3u l=3.3u
XC9_59 top bot9 cap_cmim w=3.3u l=3.3u
XC9_60 top bot9 cap_cmim w=3.3u l=3.3u
XC9_61 top bot9 cap_cmim w=3.3u l=3.3u
XC9_62 top bot9 cap_cmim w=3.3u l=3.3u
XC9_63 top bot9 cap_cmim w=3.3u l=3.3u
XC9_64 top bot9 cap_cmim w=3.3u l=3.3u
XC9_65 top bot9 cap_cmim w=3.3u l=3.3u
XC9_66 top bot9 cap_cmim w=3.3u l=3.3u
XC9_67 top bot9 cap_cmim w=3.3u l=3.3u
XC9_68 top bot9 cap_cmim w=3.3u l=3.3u
XC9_69 top bot9 cap_cmim w=3.3u l=3.3u
XC9_70 top bot9 cap_cmim w=3.3u l=3.3u
XC9_71 top bot9 cap_cmim w=3.3u l=3.3u
XC9_72 top bot9 cap_cmim w=3.3u l=3.3u
XC9_73 top bot9 cap_cmim w=3.3u l=3.3u
XC9_74 top bot9 cap_cmim w=3.3u l=3.3u
XC9_75 top bot9 cap_cmim w=3.3u l=3.3u
XC9_76 top bot9 cap_cmim w=3.3u l=3.3u
XC9_77 top bot9 cap_cmim w=3.3u l=3.3u
XC9_78 top bot9 cap_cmim w=3.3u l=3.3u
XC9_79 top bot9 cap_cmim w=3.3u l=3.3u
XC9_80 top bot9 cap_cmim w=3.3u l=3.3u
XC9_81 top bot9 cap_cmim w=3.3u l=3.3u
XC9_82 top bot9 cap_cmim w=3.3u l=3.3u
XC9_83 top bot9 cap_cmim w=3.3u l=3.3u
XC9_84 top bot9 cap_cmim w=3.3u l=3.3u
XC9_85 top bot9 cap_cmim w=3.3u l=3.3u
XC9_86 top bot9 cap_cmim w=3.3u l=3.3u
XC9_87 top bot9 cap_cmim w=3.3u l=3.3u
XC9_88 top bot9 cap_cmim w=3.3u l=3.3u
XC9_89 top bot9 cap_cmim w=3.3u l=3.3u
XC9_90 top bot9 cap_cmim w=3.3u l=3.3u
XC9_91 top bot9 cap_cmim w=3.3u l=3.3u
XC9_92 top bot9 cap_cmim w=3.3u l=3.3u
XC9_93 top bot9 cap_cmim w=3.3u l=3.3u
XC9_94 top bot9 cap_cmim w=3.3u l=3.3u
XC9_95 top bot9 cap_cmim w=3.3u l=3.3u
XC9_96 top bot9 cap_cmim w=3.3u l=3.3u
XC9_97 top bot9 cap_cmim w=3.3u l=3.3u
XC9_98 top bot9 cap_cmim w=3.3u l=3.3u
XC9_99 top bot9 cap_cmim w=3.3u l=3.3u
XC9_100 top bot9 cap_cmim w=3.3u l=3.3u
XC9_101 top bot9 cap_cmim w=3.3u l=3.3u
XC9_102 top bot9 cap_cmim w=3.3u l=3.3u
XC9_103 top bot9 cap_cmim w=3.3u l=3.3u
XC9_104 top bot9 cap_cmim w=3.3u l=3.3u
XC9_105 top bot9 cap_cmim w=3.3u l=3.3u
XC9_106 top bot9 cap_cmim w=3.3u l=3.3u
XC9_107 top bot9 cap_cmim w=3.3u l=3.3u
XC9_108 top bot9 cap_cmim w=3.3u l=3.3u
XC9_109 top bot9 cap_cmim w=3.3u l=3.3u
XC9_110 top bot9 cap_cmim w=3.3u l=3.3u
XC9_111 top bot9 cap_cmim w=3.3u l=3.3u
XC9_112 top bot9 cap_cmim w=3.3u l=3.3u
XC9_113 top bot9 cap_cmim w=3.3u l=3.3u
XC9_114 top bot9 cap_cmim w=3.3u l=3.3u
XC9_115 top bot9 cap_cmim w=3.3u l=3.3u
XC9_116 top bot9 cap_cmim w=3.3u l=3.3u
XC9_117 top bot9 cap_cmim w=3.3u l=3.3u
XC9_118 top bot9 cap_cmim w=3.3u l=3.3u
XC9_119 top bot9 cap_cmim w=3.3u l=3.3u
XC9_120 top bot9 cap_cmim w=3.3u l=3.3u
XC9_121 top bot9 cap_cmim w=3.3u l=3.3u
XC9_122 top bot9 cap_cmim w=3.3u l=3.3u
XC9_123 top bot9 cap_cmim w=3.3u l=3.3u
XC9_124 top bot9 cap_cmim w=3.3u l=3.3u
XC9_125 top bot9 cap_cmim w=3.3u l=3.3u
XC9_126 top bot9 cap_cmim w=3.3u l=3.3u
XC9_127 top bot9 cap_cmim w=3.3u l=3.3u
XC9_128 top bot9 cap_cmim w=3.3u l=3.3u
XC9_129 top bot9 cap_cmim w=3.3u l=3.3u
XC9_130 top bot9 cap_cmim w=3.3u l=3.3u
XC9_131 top bot9 cap_cmim w=3.3u l=3.3u
XC9_132 top bot9 cap_cmim w=3.3u l=3.3u
XC9_133 top bot9 cap_cmim w=3.3u l=3.3u
XC9_134 top bot9 cap_cmim w=3.3u l=3.3u
XC9_135 top bot9 cap_cmim w=3.3u l=3.3u
XC9_136 top bot9 cap_cmim w=3.3u l=3.3u
XC9_137 top bot9 cap_cmim w=3.3u l=3.3u
XC9_138 top bot9 cap_cmim w=3.3u l=3.3u
XC9_139 top bot9 cap_cmim w=3.3u l=3.3u
XC9_140 top bot9 cap_cmim w=3.3u l=3.3u
XC9_141 top bot9 cap_cmim w=3.3u l=3.3u
XC9_142 top bot9 cap_cmim w=3.3u l=3.3u
XC9_143 top bot9 cap_cmim w=3.3u l=3.3u
XC9_144 top bot9 cap_cmim w=3.3u l=3.3u
XC9_145 top bot9 cap_cmim w=3.3u l=3.3u
XC9_146 top bot9 cap_cmim w=3.3u l=3.3u
XC9_147 top bot9 cap_cmim w=3.3u l=3.3u
XC9_148 top bot9 cap_cmim w=3.3u l=3.3u
XC9_149 top bot9 cap_cmim w=3.3u l=3.3u
XC9_150 top bot9 cap_cmim w=3.3u l=3.3u
XC9_151 top bot9 cap_cmim w=3.3u l=3.3u
XC9_152 top bot9 cap_cmim w=3.3u l=3.3u
XC9_153 top bot9 cap_cmim w=3.3u l=3.3u
XC9_154 top bot9 cap_cmim w=3.3u l=3.3u
XC9_155 top bot9 cap_cmim w=3.3u l=3.3u
XC9_156 top bot9 cap_cmim w=3.3u l=3.3u
XC9_157 top bot9 cap_cmim w=3.3u l=3.3u
XC9_158 top bot9 cap_cmim w=3.3u l=3.3u
XC9_159 top bot9 cap_cmim w=3.3u l=3.3u
XC9_160 top bot9 cap_cmim w=3.3u l=3.3u
XC9_161 top bot9 cap_cmim w=3.3u l=3.3u
XC9_162 top bot9 cap_cmim w=3.3u l=3.3u
XC9_163 top bot9 cap_cmim w=3.3u l=3.3u
XC9_164 top bot9 cap_cmim w=3.3u l=3.3u
XC9_165 top bot9 cap_cmim w=3.3u l=3.3u
XC9_166 top bot9 cap_cmim w=3.3u l=3.3u
XC9_167 top bot9 cap_cmim w=3.3u l=3.3u
XC9_168 top bot9 cap_cmim w=3.3u l=3.3u
XC9_169 top bot9 cap_cmim w=3.3u l=3.3u
XC9_170 top bot9 cap_cmim w=3.3u l=3.3u
XC9_171 top bot9 cap_cmim w=3.3u l=3.3u
XC9_172 top bot9 cap_cmim w=3.3u l=3.3u
XC9_173 top bot9 cap_cmim w=3.3u l=3.3u
XC9_174 top bot9 cap_cmim w=3.3u l=3.3u
XC9_175 top bot9 cap_cmim w=3.3u l=3.3u
XC9_176 top bot9 cap_cmim w=3.3u l=3.3u
XC9_177 top bot9 cap_cmim w=3.3u l=3.3u
XC9_178 top bot9 cap_cmim w=3.3u l=3.3u
XC9_179 top bot9 cap_cmim w=3.3u l=3.3u
XC9_180 top bot9 cap_cmim w=3.3u l=3.3u
XC9_181 top bot9 cap_cmim w=3.3u l=3.3u
XC9_182 top bot9 cap_cmim w=3.3u l=3.3u
XC9_183 top bot9 cap_cmim w=3.3u l=3.3u
XC9_184 top bot9 cap_cmim w=3.3u l=3.3u
XC9_185 top bot9 cap_cmim w=3.3u l=3.3u
XC9_186 top bot9 cap_cmim w=3.3u l=3.3u
XC9_187 top bot9 cap_cmim w=3.3u l=3.3u
XC9_188 top bot9 cap_cmim w=3.3u l=3.3u
XC9_189 top bot9 cap_cmim w=3.3u l=3.3u
XC9_190 top bot9 cap_cmim w=3.3u l=3.3u
XC9_191 top bot9 cap_cmim w=3.3u l=3.3u
XC9_192 top bot9 cap_cmim w=3.3u l=3.3u
XC9_193 top bot9 cap_cmim w=3.3u l=3.3u
XC9_194 top bot9 cap_cmim w=3.3u l=3.3u
XC9_195 top bot9 cap_cmim w=3.3u l=3.3u
XC9_196 top bot9 cap_cmim w=3.3u l=3.3u
XC9_197 top bot9 cap_cmim w=3.3u l=3.3u
XC9_198 top bot9 cap_cmim w=3.3u l=3.3u
XC9_199 top bot9 cap_cmim w=3.3u l=3.3u
XC9_200 top bot9 cap_cmim w=3.3u l=3.3u
XC9_201 top bot9 cap_cmim w=3.3u l=3.3u
XC9_202 top bot9 cap_cmim w=3.3u l=3.3u
XC9_203 top bot9 cap_cmim w=3.3u l=3.3u
XC9_204 top bot9 cap_cmim w=3.3u l=3.3u
XC9_205 top bot9 cap_cmim w=3.3u l=3.3u
XC9_206 top bot9 cap_cmim w=3.3u l=3.3u
XC9_207 top bot9 cap_cmim w=3.3u l=3.3u
XC9_208 top bot9 cap_cmim w=3.3u l=3.3u
XC9_209 top bot9 cap_cmim w=3.3u l=3.3u
XC9_210 top bot9 cap_cmim w=3.3u l=3.3u
XC9_211 top bot9 cap_cmim w=3.3u l=3.3u
XC9_212 top bot9 cap_cmim w=3.3u l=3.3u
XC9_213 top bot9 cap_cmim w=3.3u l=3.3u
XC9_214 top bot9 cap_cmim w=3.3u l=3.3u
XC9_215 top bot9 cap_cmim w=3.3u l=3.3u
XC9_216 top bot9 cap_cmim w=3.3u l=3.3u
XC9_217 top bot9 cap_cmim w=3.3u l=3.3u
XC9_218 top bot9 cap_cmim w=3.3u l=3.3u
XC9_219 top bot9 cap_cmim w=3.3u l=3.3u
XC9_220 top bot9 cap_cmim w=3.3u l=3.3u
XC9_221 top bot9 cap_cmim w=3.3u l=3.3u
XC9_222 top bot9 cap_cmim w=3.3u l=3.3u
XC9_223 top bot9 cap_cmim w=3.3u l=3.3u
XC9_224 top bot9 cap_cmim w=3.3u l=3.3u
XC9_225 top bot9 cap_cmim w=3.3u l=3.3u
XC9_226 top bot9 cap_cmim w=3.3u l=3.3u
XC9_227 top bot9 cap_cmim w=3.3u l=3.3u
XC9_228 top bot9 cap_cmim w=3.3u l=3.3u
XC9_229 top bot9 cap_cmim w=3.3u l=3.3u
XC9_230 top bot9 cap_cmim w=3.3u l=3.3u
XC9_231 top bot9 cap_cmim w=3.3u l=3.3u
XC9_232 top bot9 cap_cmim w=3.3u l=3.3u
XC9_233 top bot9 cap_cmim w=3.3u l=3.3u
XC9_234 top bot9 cap_cmim w=3.3u l=3.3u
XC9_235 top bot9 cap_cmim w=3.3u l=3.3u
XC9_236 top bot9 cap_cmim w=3.3u l=3.3u
XC9_237 top bot9 cap_cmim w=3.3u l=3.3u
XC9_238 top bot9 cap_cmim w=3.3u l=3.3u
XC9_239 top bot9 cap_cmim w=3.3u l=3.3u
XC9_240 top bot9 cap_cmim w=3.3u l=3.3u
XC9_241 top bot9 cap_cmim w=3.3u l=3.3u
XC9_242 top bot9 cap_cmim w=3.3u l=3.3u
XC9_243 top bot9 cap_cmim w=3.3u l=3.3u
XC9_244 top bot9 cap_cmim w=3.3u l=3.3u
XC9_245 top bot9 cap_cmim w=3.3u l=3.3u
XC9_246 top bot9 cap_cmim w=3.3u l=3.3u
XC9_247 top bot9 cap_cmim w=3.3u l=3.3u
XC9_248 top bot9 cap_cmim w=3.3u l=3.3u
XC9_249 top bot9 cap_cmim w=3.3u l=3.3u
XC9_250 top bot9 cap_cmim w=3.3u l=3.3u
XC9_251 top bot9 cap_cmim w=3.3u l=3.3u
XC9_252 top bot9 cap_cmim w=3.3u l=3.3u
XC9_253 top bot9 cap_cmim w=3.3u l=3.3u
XC9_254 top bot9 cap_cmim w=3.3u l=3.3u
XC9_255 top bot9 cap_cmim w=3.3u l=3.3u
XC9_256 top bot9 cap_cmim w=3.3u l=3.3u
XC9_257 top bot9 cap_cmim w=3.3u l=3.3u
XC9_258 top bot9 cap_cmim w=3.3u l=3.3u
XC9_259 top bot9 cap_cmim w=3.3u l=3.3u
XC9_260 top bot9 cap_cmim w=3.3u l=3.3u
XC9_261 top bot9 cap_cmim w=3.3u l=3.3u
XC9_262 top bot9 cap_cmim w=3.3u l=3.3u
XC9_263 top bot9 cap_cmim w=3.3u l=3.3u
XC9_264 top bot9 cap_cmim w=3.3u l=3.3u
XC9_265 top bot9 cap_cmim w=3.3u l=3.3u
XC9_266 top bot9 cap_cmim w=3.3u l=3.3u
XC9_267 top bot9 cap_cmim w=3.3u l=3.3u
XC9_268 top bot9 cap_cmim w=3.3u l=3.3u
XC9_269 top bot9 cap_cmim w=3.3u l=3.3u
XC9_270 top bot9 cap_cmim w=3.3u l=3.3u
XC9_271 top bot9 cap_cmim w=3.3u l=3.3u
XC9_272 top bot9 cap_cmim w=3.3u l=3.3u
XC9_273 top bot9 cap_cmim w=3.3u l=3.3u
XC9_274 top bot9 cap_cmim w=3.3u l=3.3u
XC9_275 top bot9 cap_cmim w=3.3u l=3.3u
XC9_276 top bot9 cap_cmim w=3.3u l=3.3u
XC9_277 top bot9 cap_cmim w=3.3u l=3.3u
XC9_278 top bot9 cap_cmim w=3.3u l=3.3u
XC9_279 top bot9 cap_cmim w=3.3u l=3.3u
XC9_280 top bot9 cap_cmim w=3.3u l=3.3u
XC9_281 top bot9 cap_cmim w=3.3u l=3.3u
XC9_282 top bot9 cap_cmim w=3.3u l=3.3u
XC9_283 top bot9 cap_cmim w=3.3u l=3.3u
XC9_284 top bot9 cap_cmim w=3.3u l=3.3u
XC9_285 top bot9 cap_cmim w=3.3u l=3.3u
XC9_286 top bot9 cap_cmim w=3.3u l=3.3u
XC9_287 top bot9 cap_cmim w=3.3u l=3.3u
XC9_288 top bot9 cap_cmim w=3.3u l=3.3u
XC9_289 top bot9 cap_cmim w=3.3u l=3.3u
XC9_290 top bot9 cap_cmim w=3.3u l=3.3u
XC9_291 top bot9 cap_cmim w=3.3u l=3.3u
XC9_292 top bot9 cap_cmim w=3.3u l=3.3u
XC9_293 top bot9 cap_cmim w=3.3u l=3.3u
XC9_294 top bot9 cap_cmim w=3.3u l=3.3u
XC9_295 top bot9 cap_cmim w=3.3u l=3.3u
XC9_296 top bot9 cap_cmim w=3.3u l=3.3u
XC9_297 top bot9 cap_cmim w=3.3u l=3.3u
XC9_298 top bot9 cap_cmim w=3.3u l=3.3u
XC9_299 top bot9 cap_cmim w=3.3u l=3.3u
XC9_300 top bot9 cap_cmim w=3.3u l=3.3u
XC9_301 top bot9 cap_cmim w=3.3u l=3.3u
XC9_302 top bot9 cap_cmim w=3.3u l=3.3u
XC9_303 top bot9 cap_cmim w=3.3u l=3.3u
XC9_304 top bot9 cap_cmim w=3.3u l=3.3u
XC9_305 top bot9 cap_cmim w=3.3u l=3.3u
XC9_306 top bot9 cap_cmim w=3.3u l=3.3u
XC9_307 top bot9 cap_cmim w=3.3u l=3.3u
XC9_308 top bot9 cap_cmim w=3.3u l=3.3u
XC9_309 top bot9 cap_cmim w=3.3u l=3.3u
XC9_310 top bot9 cap_cmim w=3.3u l=3.3u
XC9_311 top bot9 cap_cmim w=3.3u l=3.3u
XC9_312 top bot9 cap_cmim w=3.3u l=3.3u
XC9_313 top bot9 cap_cmim w=3.3u l=3.3u
XC9_314 top bot9 cap_cmim w=3.3u l=3.3u
XC9_315 top bot9 cap_cmim w=3.3u l=3.3u
XC9_316 top bot9 cap_cmim w=3.3u l=3.3u
XC9_317 top bot9 cap_cmim w=3.3u l=3.3u
XC9_318 top bot9 cap_cmim w=3.3u l=3.3u
XC9_319 top bot9 cap_cmim w=3.3u l=3.3u
XC9_320 top bot9 cap_cmim w=3.3u l=3.3u
XC9_321 top bot9 cap_cmim w=3.3u l=3.3u
XC9_322 top bot9 cap_cmim w=3.3u l=3.3u
XC9_323 top bot9 cap_cmim w=3.3u l=3.3u
XC9_324 top bot9 cap_cmim w=3.3u l=3.3u
XC9_325 top bot9 cap_cmim w=3.3u l=3.3u
XC9_326 top bot9 cap_cmim w=3.3u l=3.3u
XC9_327 top bot9 cap_cmim w=3.3u l=3.3u
XC9_328 top bot9 cap_cmim w=3.3u l=3.3u
XC9_329 top bot9 cap_cmim w=3.3u l=3.3u
XC9_330 top bot9 cap_cmim w=3.3u l=3.3u
XC9_331 top bot9 cap_cmim w=3.3u l=3.3u
XC9_332 top bot9 cap_cmim w=3.3u l=3.3u
XC9_333 top bot9 cap_cmim w=3.3u l=3.3u
XC9_334 top bot9 cap_cmim w=3.3u l=3.3u
XC9_335 top bot9 cap_cmim w=3.3u l=3.3u
XC9_336 top bot9 cap_cmim w=3.3u l=3.3u
XC9_337 top bot9 cap_cmim w=3.3u l=3.3u
XC9_338 top bot9 cap_cmim w=3.3u l=3.3u
XC9_339 top bot9 cap_cmim w=3.3u l=3.3u
XC9_340 top bot9 cap_cmim w=3.3u l=3.3u
XC9_341 top bot9 cap_cmim w=3.3u l=3.3u
XC9_342 top bot9 cap_cmim w=3.3u l=3.3u
XC9_343 top bot9 cap_cmim w=3.3u l=3.3u
XC9_344 top bot9 cap_cmim w=3.3u l=3.3u
XC9_345 top bot9 cap_cmim w=3.3u l=3.3u
XC9_346 top bot9 cap_cmim w=3.3u l=3.3u
XC9_347 top bot9 cap_cmim w=3.3u l=3.3u
XC9_348 top bot9 cap_cmim w=3.3u l=3.3u
XC9_349 top bot9 cap_cmim w=3.3u l=3.3u
XC9_350 top bot9 cap_cmim w=3.3u l=3.3u
XC9_351 top bot9 cap_cmim w=3.3u l=3.3u
XC9_352 top bot9 cap_cmim w=3.3u l=3.3u
XC9_353 top bot9 cap_cmim w=3.3u l=3.3u
XC9_354 top bot9 cap_cmim w=3.3u l=3.3u
XC9_355 top bot9 cap_cmim w=3.3u l=3.3u
XC9_356 top bot9 cap_cmim w=3.3u l=3.3u
XC9_357 top bot9 cap_cmim w=3.3u l=3.3u
XC9_358 top bot9 cap_cmim w=3.3u l=3.3u
XC9_359 top bot9 cap_cmim w=3.3u l=3.3u
XC9_360 top bot9 cap_cmim w=3.3u l=3.3u
XC9_361 top bot9 cap_cmim w=3.3u l=3.3u
XC9_362 top bot9 cap_cmim w=3.3u l=3.3u
XC9_363 top bot9 cap_cmim w=3.3u l=3.3u
XC9_364 top bot9 cap_cmim w=3.3u l=3.3u
XC9_365 top bot9 cap_cmim w=3.3u l=3.3u
XC9_366 top bot9 cap_cmim w=3.3u l=3.3u
XC9_367 top bot9 cap_cmim w=3.3u l=3.3u
XC9_368 top bot9 cap_cmim w=3.3u l=3.3u
XC9_369 top bot9 cap_cmim w=3.3u l=3.3u
XC9_370 top bot9 cap_cmim w=3.3u l=3.3u
XC9_371 top bot9 cap_cmim w=3.3u l=3.3u
XC9_372 top bot9 cap_cmim w=3.3u l=3.3u
XC9_373 top bot9 cap_cmim w=3.3u l=3.3u
XC9_374 top bot9 cap_cmim w=3.3u l=3.3u
XC9_375 top bot9 cap_cmim w=3.3u l=3.3u
XC9_376 top bot9 cap_cmim w=3.3u l=3.3u
XC9_377 top bot9 cap_cmim w=3.3u l=3.3u
XC9_378 top bot9 cap_cmim w=3.3u l=3.3u
XC9_379 top bot9 cap_cmim w=3.3u l=3.3u
XC9_380 top bot9 cap_cmim w=3.3u l=3.3u
XC9_381 top bot9 cap_cmim w=3.3u l=3.3u
XC9_382 top bot9 cap_cmim w=3.3u l=3.3u
XC9_383 top bot9 cap_cmim w=3.3u l=3.3u
XC9_384 top bot9 cap_cmim w=3.3u l=3.3u
XC9_385 top bot9 cap_cmim w=3.3u l=3.3u
XC9_386 top bot9 cap_cmim w=3.3u l=3.3u
XC9_387 top bot9 cap_cmim w=3.3u l=3.3u
XC9_388 top bot9 cap_cmim w=3.3u l=3.3u
XC9_389 top bot9 cap_cmim w=3.3u l=3.3u
XC9_390 top bot9 cap_cmim w=3.3u l=3.3u
XC9_391 top bot9 cap_cmim w=3.3u l=3.3u
XC9_392 top bot9 cap_cmim w=3.3u l=3.3u
XC9_393 top bot9 cap_cmim w=3.3u l=3.3u
XC9_394 top bot9 cap_cmim w=3.3u l=3.3u
XC9_395 top bot9 cap_cmim w=3.3u l=3.3u
XC9_396 top bot9 cap_cmim w=3.3u l=3.3u
XC9_397 top bot9 cap_cmim w=3.3u l=3.3u
XC9_398 top bot9 cap_cmim w=3.3u l=3.3u
XC9_399 top bot9 cap_cmim w=3.3u l=3.3u
XC9_400 top bot9 cap_cmim w=3.3u l=3.3u
XC9_401 top bot9 cap_cmim w=3.3u l=3.3u
XC9_402 top bot9 cap_cmim w=3.3u l=3.3u
XC9_403 top bot9 cap_cmim w=3.3u l=3.3u
XC9_404 top bot9 cap_cmim w=3.3u l=3.3u
XC9_405 top bot9 cap_cmim w=3.3u l=3.3u
XC9_406 top bot9 cap_cmim w=3.3u l=3.3u
XC9_407 top bot9 cap_cmim w=3.3u l=3.3u
XC9_408 top bot9 cap_cmim w=3.3u l=3.3u
XC9_409 top bot9 cap_cmim w=3.3u l=3.3u
XC9_410 top bot9 cap_cmim w=3.3u l=3.3u
XC9_411 top bot9 cap_cmim w=3.3u l=3.3u
XC9_412 top bot9 cap_cmim w=3.3u l=3.3u
XC9_413 top bot9 cap_cmim w=3.3u l=3.3u
XC9_414 top bot9 cap_cmim w=3.3u l=3.3u
XC9_415 top bot9 cap_cmim w=3.3u l=3.3u
XC9_416 top bot9 cap_cmim w=3.3u l=3.3u
XC9_417 top bot9 cap_cmim w=3.3u l=3.3u
XC9_418 top bot9 cap_cmim w=3.3u l=3.3u
XC9_419 top bot9 cap_cmim w=3.3u l=3.3u
XC9_420 top bot9 cap_cmim w=3.3u l=3.3u
XC9_421 top bot9 cap_cmim w=3.3u l=3.3u
XC9_422 top bot9 cap_cmim w=3.3u l=3.3u
XC9_423 top bot9 cap_cmim w=3.3u l=3.3u
XC9_424 top bot9 cap_cmim w=3.3u l=3.3u
XC9_425 top bot9 cap_cmim w=3.3u l=3.3u
XC9_426 top bot9 cap_cmim w=3.3u l=3.3u
XC9_427 top bot9 cap_cmim w=3.3u l=3.3u
XC9_428 top bot9 cap_cmim w=3.3u l=3.3u
XC9_429 top bot9 cap_cmim w=3.3u l=3.3u
XC9_430 top bot9 cap_cmim w=3.3u l=3.3u
XC9_431 top bot9 cap_cmim w=3.3u l=3.3u
XC9_432 top bot9 cap_cmim w=3.3u l=3.3u
XC9_433 top bot9 cap_cmim w=3.3u l=3.3u
XC9_434 top bot9 cap_cmim w=3.3u l=3.3u
XC9_435 top bot9 cap_cmim w=3.3u l=3.3u
XC9_436 top bot9 cap_cmim w=3.3u l=3.3u
XC9_437 top bot9 cap_cmim w=3.3u l=3.3u
XC9_438 top bot9 cap_cmim w=3.3u l=3.3u
XC9_439 top bot9 cap_cmim w=3.3u l=3.3u
XC9_440 top bot9 cap_cmim w=3.3u l=3.3u
XC9_441 top bot9 cap_cmim w=3.3u l=3.3u
XC9_442 top bot9 cap_cmim w=3.3u l=3.3u
XC9_443 top bot9 cap_cmim w=3.3u l=3.3u
XC9_444 top bot9 cap_cmim w=3.3u l=3.3u
XC9_445 top bot9 cap_cmim w=3.3u l=3.3u
XC9_446 top bot9 cap_cmim w=3.3u l=3.3u
XC9_447 top bot9 cap_cmim w=3.3u l=3.3u
XC9_448 top bot9 cap_cmim w=3.3u l=3.3u
XC9_449 top bot9 cap_cmim w=3.3u l=3.3u
XC9_450 top bot9 cap_cmim w=3.3u l=3.3u
XC9_451 top bot9 cap_cmim w=3.3u l=3.3u
XC9_452 top bot9 cap_cmim w=3.3u l=3.3u
XC9_453 top bot9 cap_cmim w=3.3u l=3.3u
XC9_454 top bot9 cap_cmim w=3.3u l=3.3u
XC9_455 top bot9 cap_cmim w=3.3u l=3.3u
XC9_456 top bot9 cap_cmim w=3.3u l=3.3u
XC9_457 top bot9 cap_cmim w=3.3u l=3.3u
XC9_458 top bot9 cap_cmim w=3.3u l=3.3u
XC9_459 top bot9 cap_cmim w=3.3u l=3.3u
XC9_460 top bot9 cap_cmim w=3.3u l=3.3u
XC9_461 top bot9 cap_cmim w=3.3u l=3.3u
XC9_462 top bot9 cap_cmim w=3.3u l=3.3u
XC9_463 top bot9 cap_cmim w=3.3u l=3.3u
XC9_464 top bot9 cap_cmim w=3.3u l=3.3u
XC9_465 top bot9 cap_cmim w=3.3u l=3.3u
XC9_466 top bot9 cap_cmim w=3.3u l=3.3u
XC9_467 top bot9 cap_cmim w=3.3u l=3.3u
XC9_468 top bot9 cap_cmim w=3.3u l=3.3u
XC9_469 top bot9 cap_cmim w=3.3u l=3.3u
XC9_470 top bot9 cap_cmim w=3.3u l=3.3u
XC9_471 top bot9 cap_cmim w=3.3u l=3.3u
XC9_472 top bot9 cap_cmim w=3.3u l=3.3u
XC9_473 top bot9 cap_cmim w=3.3u l=3.3u
XC9_474 top bot9 cap_cmim w=3.3u l=3.3u
XC9_475 top bot9 cap_cmim w=3.3u l=3.3u
XC9_476 top bot9 cap_cmim w=3.3u l=3.3u
XC9_477 top bot9 cap_cmim w=3.3u l=3.3u
XC9_478 top bot9 cap_cmim w=3.3u l=3.3u
XC9_479 top bot9 cap_cmim w=3.3u l=3.3u
XC9_480 top bot9 cap_cmim w=3.3u l=3.3u
XC9_481 top bot9 cap_cmim w=3.3u l=3.3u
XC9_482 top bot9 cap_cmim w=3.3u l=3.3u
XC9_483 top bot9 cap_cmim w=3.3u l=3.3u
XC9_484 top bot9 cap_cmim w=3.3u l=3.3u
XC9_485 top bot9 cap_cmim w=3.3u l=3.3u
XC9_486 top bot9 cap_cmim w=3.3u l=3.3u
XC9_487 top bot9 cap_cmim w=3.3u l=3.3u
XC9_488 top bot9 cap_cmim w=3.3u l=3.3u
XC9_489 top bot9 cap_cmim w=3.3u l=3.3u
XC9_490 top bot9 cap_cmim w=3.3u l=3.3u
XC9_491 top bot9 cap_cmim w=3.3u l=3.3u
XC9_492 top bot9 cap_cmim w=3.3u l=3.3u
XC9_493 top bot9 cap_cmim w=3.3u l=3.3u
XC9_494 top bot9 cap_cmim w=3.3u l=3.3u
XC9_495 top bot9 cap_cmim w=3.3u l=3.3u
XC9_496 top bot9 cap_cmim w=3.3u l=3.3u
XC9_497 top bot9 cap_cmim w=3.3u l=3.3u
XC9_498 top bot9 cap_cmim w=3.3u l=3.3u
XC9_499 top bot9 cap_cmim w=3.3u l=3.3u
XC9_500 top bot9 cap_cmim w=3.3u l=3.3u
XC9_501 top bot9 cap_cmim w=3.3u l=3.3u
XC9_502 top bot9 cap_cmim w=3.3u l=3.3u
XC9_503 top bot9 cap_cmim w=3.3u l=3.3u
XC9_504 top bot9 cap_cmim w=3.3u l=3.3u
XC9_505 top bot9 cap_cmim w=3.3u l=3.3u
XC9_506 top bot9 cap_cmim w=3.3u l=3.3u
XC9_507 top bot9 cap_cmim w=3.3u l=3.3u
XC9_508 top bot9 cap_cmim w=3.3u l=3.3u
XC9_509 top bot9 cap_cmim w=3.3u l=3.3u
XC9_510 top bot9 cap_cmim w=3.3u l=3.3u
XC9_511 top bot9 cap_cmim w=3.3u l=3.3u

* termination unit
XCTERM top avss cap_cmim w=3.3u l=3.3u

* dummy ring, both plates on avss
XCD0 avss avss cap_cmim w=3.3u l=3.3u
XCD1 avss avss cap_cmim w=3.3u l=3.3u
XCD2 avss avss cap_cmim w=3.3u l=3.3u
XCD3 avss avss cap_cmim w=3.3u l=3.3u
XCD4 avss avss cap_cmim w=3.3u l=3.3u
XCD5 avss avss cap_cmim w=3.3u l=3.3u
XCD6 avss avss cap_cmim w=3.3u l=3.3u
XCD7 avss avss cap_cmim w=3.3u l=3.3u
XCD8 avss avss cap_cmim w=3.3u l=3.3u
XCD9 avss avss cap_cmim w=3.3u l=3.3u
XCD10 avss avss cap_cmim w=3.3u l=3.3u
XCD11 avss avss cap_cmim w=3.3u l=3.3u
XCD12 avss avss cap_cmim w=3.3u l=3.3u
XCD13 avss avss cap_cmim w=3.3u l=3.3u
XCD14 avss avss cap_cmim w=3.3u l=3.3u
XCD15 avss avss cap_cmim w=3.3u l=3.3u
XCD16 avss avss cap_cmim w=3.3u l=3.3u
XCD17 avss avss cap_cmim w=3.3u l=3.3u
XCD18 avss avss cap_cmim w=3.3u l=3.3u
XCD19 avss avss cap_cmim w=3.3u l=3.3u
XCD20 avss avss cap_cmim w=3.3u l=3.3u
XCD21 avss avss cap_cmim w=3.3u l=3.3u
XCD22 avss avss cap_cmim w=3.3u l=3.3u
XCD23 avss avss cap_cmim w=3.3u l=3.3u
XCD24 avss avss cap_cmim w=3.3u l=3.3u
XCD25 avss avss cap_cmim w=3.3u l=3.3u
XCD26 avss avss cap_cmim w=3.3u l=3.3u
XCD27 avss avss cap_cmim w=3.3u l=3.3u
XCD28 avss avss cap_cmim w=3.3u l=3.3u
XCD29 avss avss cap_cmim w=3.3u l=3.3u
XCD30 avss avss cap_cmim w=3.3u l=3.3u
XCD31 avss avss cap_cmim w=3.3u l=3.3u
XCD32 avss avss cap_cmim w=3.3u l=3.3u
XCD33 avss avss cap_cmim w=3.3u l=3.3u
XCD34 avss avss cap_cmim w=3.3u l=3.3u
XCD35 avss avss cap_cmim w=3.3u l=3.3u
XCD36 avss avss cap_cmim w=3.3u l=3.3u
XCD37 avss avss cap_cmim w=3.3u l=3.3u
XCD38 avss avss cap_cmim w=3.3u l=3.3u
XCD39 avss avss cap_cmim w=3.3u l=3.3u
XCD40 avss avss cap_cmim w=3.3u l=3.3u
XCD41 avss avss cap_cmim w=3.3u l=3.3u
XCD42 avss avss cap_cmim w=3.3u l=3.3u
XCD43 avss avss cap_cmim w=3.3u l=3.3u
XCD44 avss avss cap_cmim w=3.3u l=3.3u
XCD45 avss avss cap_cmim w=3.3u l=3.3u
XCD46 avss avss cap_cmim w=3.3u l=3.3u
XCD47 avss avss cap_cmim w=3.3u l=3.3u
XCD48 avss avss cap_cmim w=3.3u l=3.3u
XCD49 avss avss cap_cmim w=3.3u l=3.3u
XCD50 avss avss cap_cmim w=3.3u l=3.3u
XCD51 avss avss cap_cmim w=3.3u l=3.3u
XCD52 avss avss cap_cmim w=3.3u l=3.3u
XCD53 avss avss cap_cmim w=3.3u l=3.3u
XCD54 avss avss cap_cmim w=3.3u l=3.3u
XCD55 avss avss cap_cmim w=3.3u l=3.3u
XCD56 avss avss cap_cmim w=3.3u l=3.3u
XCD57 avss avss cap_cmim w=3.3u l=3.3u
XCD58 avss avss cap_cmim w=3.3u l=3.3u
XCD59 avss avss cap_cmim w=3.3u l=3.3u
XCD60 avss avss cap_cmim w=3.3u l=3.3u
XCD61 avss avss cap_cmim w=3.3u l=3.3u
XCD62 avss avss cap_cmim w=3.3u l=3.3u
XCD63 avss avss cap_cmim w=3.3u l=3.3u
XCD64 avss avss cap_cmim w=3.3u l=3.3u
XCD65 avss avss cap_cmim w=3.3u l=3.3u
XCD66 avss avss cap_cmim w=3.3u l=3.3u
XCD67 avss avss cap_cmim w=3.3u l=3.3u
XCD68 avss avss cap_cmim w=3.3u l=3.3u
XCD69 avss avss cap_cmim w=3.3u l=3.3u
XCD70 avss avss cap_cmim w=3.3u l=3.3u
XCD71 avss avss cap_cmim w=3.3u l=3.3u
XCD72 avss avss cap_cmim w=3.3u l=3.3u
XCD73 avss avss cap_cmim w=3.3u l=3.3u
XCD74 avss avss cap_cmim w=3.3u l=3.3u
XCD75 avss avss cap_cmim w=3.3u l=3.3u
XCD76 avss avss cap_cmim w=3.3u l=3.3u
XCD77 avss avss cap_cmim w=3.3u l=3.3u
XCD78 avss avss cap_cmim w=3.3u l=3.3u
XCD79 avss avss cap_cmim w=3.3u l=3.3u
XCD80 avss avss cap_cmim w=3.3u l=3.3u
XCD81 avss avss cap_cmim w=3.3u l=3.3u
XCD82 avss avss cap_cmim w=3.3u l=3.3u
XCD83 avss avss cap_cmim w=3.3u l=3.3u
XCD84 avss avss cap_cmim w=3.3u l=3.3u
XCD85 avss avss cap_cmim w=3.3u l=3.3u
XCD86 avss avss cap_cmim w=3.3u l=3.3u
XCD87 avss avss cap_cmim w=3.3u l=3.3u
XCD88 avss avss cap_cmim w=3.3u l=3.3u
XCD89 avss avss cap_cmim w=3.3u l=3.3u
XCD90 avss avss cap_cmim w=3.3u l=3.3u
XCD91 avss avss cap_cmim w=3.3u l=3.3u
XCD92 avss avss cap_cmim w=3.3u l=3.3u
XCD93 avss avss cap_cmim w=3.3u l=3.3u
XCD94 avss avss cap_cmim w=3.3u l=3.3u
XCD95 avss avss cap_cmim w=3.3u l=3.3u
XCD96 avss avss cap_cmim w=3.3u l=3.3u
XCD97 avss avss cap_cmim w=3.3u l=3.3u
XCD98 avss avss cap_cmim w=3.3u l=3.3u
XCD99 avss avss cap_cmim w=3.3u l=3.3u
XCD100 avss avss cap_cmim w=3.3u l=3.3u
XCD101 avss avss cap_cmim w=3.3u l=3.3u
XCD102 avss avss cap_cmim w=3.3u l=3.3u
XCD103 avss avss cap_cmim w=3.3u l=3.3u
XCD104 avss avss cap_cmim w=3.3u l=3.3u
XCD105 avss avss cap_cmim w=3.3u l=3.3u
XCD106 avss avss cap_cmim w=3.3u l=3.3u
XCD107 avss avss cap_cmim w=3.3u l=3.3u
XCD108 avss avss cap_cmim w=3.3u l=3.3u
XCD109 avss avss cap_cmim w=3.3u l=3.3u
XCD110 avss avss cap_cmim w=3.3u l=3.3u
XCD111 avss avss cap_cmim w=3.3u l=3.3u
XCD112 avss avss cap_cmim w=3.3u l=3.3u
XCD113 avss avss cap_cmim w=3.3u l=3.3u
XCD114 avss avss cap_cmim w=3.3u l=3.3u
XCD115 avss avss cap_cmim w=3.3u l=3.3u
XCD116 avss avss cap_cmim w=3.3u l=3.3u
XCD117 avss avss cap_cmim w=3.3u l=3.3u
XCD118 avss avss cap_cmim w=3.3u l=3.3u
XCD119 avss avss cap_cmim w=3.3u l=3.3u
XCD120 avss avss cap_cmim w=3.3u l=3.3u
XCD121 avss avss cap_cmim w=3.3u l=3.3u
XCD122 avss avss cap_cmim w=3.3u l=3.3u
XCD123 avss avss cap_cmim w=3.3u l=3.3u
XCD124 avss avss cap_cmim w=3.3u l=3.3u
XCD125 avss avss cap_cmim w=3.3u l=3.3u
XCD126 avss avss cap_cmim w=3.3u l=3.3u
XCD127 avss avss cap_cmim w=3.3u l=3.3u
XCD128 avss avss cap_cmim w=3.3u l=3.3u
XCD129 avss avss cap_cmim w=3.3u l=3.3u
XCD130 avss avss cap_cmim w=3.3u l=3.3u
XCD131 avss avss cap_cmim w=3.3u l=3.3u
.ends cdac_array
