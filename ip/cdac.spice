* dahcorr 10-bit binary CDAC, typed out by tools/gen_cdac.tcl; do not edit
.subckt cdac top bal vref tie pull d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 avdd avss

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
XCDUMMY top avss cap_cmim w=3.3u l=3.3u

* bottom plates: d high puts the plate at vref
* switch width follows the group down to 0.3 um; the MSB's 6.7 um is about 0.6 kohm at tt and up to 5.4 kohm at slow_cold
XDB01P d0_n d0 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB01N d0_n d0 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB02P d0_p d0_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB02N d0_p d0_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV0N bot0 d0_p vref avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSV0P bot0 d0_n vref avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSG0N bot0 d0_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB11P d1_n d1 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB11N d1_n d1 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB12P d1_p d1_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB12N d1_p d1_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV1N bot1 d1_p vref avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSV1P bot1 d1_n vref avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSG1N bot1 d1_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB21P d2_n d2 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB21N d2_n d2 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB22P d2_p d2_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB22N d2_p d2_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV2N bot2 d2_p vref avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSV2P bot2 d2_n vref avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSG2N bot2 d2_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB31P d3_n d3 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB31N d3_n d3 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB32P d3_p d3_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB32N d3_p d3_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV3N bot3 d3_p vref avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSV3P bot3 d3_n vref avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSG3N bot3 d3_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB41P d4_n d4 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB41N d4_n d4 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB42P d4_p d4_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB42N d4_p d4_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV4N bot4 d4_p vref avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSV4P bot4 d4_n vref avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSG4N bot4 d4_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB51P d5_n d5 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB51N d5_n d5 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB52P d5_p d5_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB52N d5_p d5_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV5N bot5 d5_p vref avss sg13_lv_nmos w=0.41875u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u
XSV5P bot5 d5_n vref avdd sg13_lv_pmos w=0.8375u l=0.13u ng=1 as=0.251p ad=0.251p ps=2.27u pd=2.27u
XSG5N bot5 d5_n avss avss sg13_lv_nmos w=0.41875u l=0.13u ng=1 as=0.126p ad=0.126p ps=1.44u pd=1.44u
XDB61P d6_n d6 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB61N d6_n d6 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB62P d6_p d6_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB62N d6_p d6_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV6N bot6 d6_p vref avss sg13_lv_nmos w=0.8375u l=0.13u ng=1 as=0.251p ad=0.251p ps=2.27u pd=2.27u
XSV6P bot6 d6_n vref avdd sg13_lv_pmos w=1.675u l=0.13u ng=1 as=0.502p ad=0.502p ps=3.95u pd=3.95u
XSG6N bot6 d6_n avss avss sg13_lv_nmos w=0.8375u l=0.13u ng=1 as=0.251p ad=0.251p ps=2.27u pd=2.27u
XDB71P d7_n d7 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB71N d7_n d7 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB72P d7_p d7_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB72N d7_p d7_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV7N bot7 d7_p vref avss sg13_lv_nmos w=1.675u l=0.13u ng=1 as=0.502p ad=0.502p ps=3.95u pd=3.95u
XSV7P bot7 d7_n vref avdd sg13_lv_pmos w=3.35u l=0.13u ng=1 as=1p ad=1p ps=7.3u pd=7.3u
XSG7N bot7 d7_n avss avss sg13_lv_nmos w=1.675u l=0.13u ng=1 as=0.502p ad=0.502p ps=3.95u pd=3.95u
XDB81P d8_n d8 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB81N d8_n d8 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB82P d8_p d8_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB82N d8_p d8_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV8N bot8 d8_p vref avss sg13_lv_nmos w=3.35u l=0.13u ng=1 as=1p ad=1p ps=7.3u pd=7.3u
XSV8P bot8 d8_n vref avdd sg13_lv_pmos w=6.7u l=0.13u ng=1 as=2.01p ad=2.01p ps=14u pd=14u
XSG8N bot8 d8_n avss avss sg13_lv_nmos w=3.35u l=0.13u ng=1 as=1p ad=1p ps=7.3u pd=7.3u
XDB91P d9_n d9 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB91N d9_n d9 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB92P d9_p d9_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB92N d9_p d9_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV9N bot9 d9_p vref avss sg13_lv_nmos w=6.7u l=0.13u ng=1 as=2.01p ad=2.01p ps=14u pd=14u
XSV9P bot9 d9_n vref avdd sg13_lv_pmos w=13.4u l=0.13u ng=1 as=4.02p ad=4.02p ps=27.4u pd=27.4u
XSG9N bot9 d9_n avss avss sg13_lv_nmos w=6.7u l=0.13u ng=1 as=2.01p ad=2.01p ps=14u pd=14u

* top plate: tied to bal, or pulled to vref below the balance level
* At slow_cold both halves sit near threshold at 0.5 to 0.6 V. The pull gate is
* 7 kohm at worst there and 0.6 kohm at vref, so the top plate reaches vref in one
* clock from any code; the tie gate, 5 kohm at worst, is small beside the diodes.
XDT1P tie_n tie avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDT1N tie_n tie avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDT2P tie_p tie_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDT2N tie_p tie_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XDP1P pull_n pull avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDP1N pull_n pull avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDP2P pull_p pull_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDP2N pull_p pull_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTBN top tie_p bal avss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u
XTBP top tie_n bal avdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
XTVN top pull_p vref avss sg13_lv_nmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
XTVP top pull_n vref avdd sg13_lv_pmos w=40u l=0.13u ng=1 as=12p ad=12p ps=80.6u pd=80.6u

* wire load estimates
CWTOP top avss 220f
CWBOT0 bot0 avss 2f
CWBOT1 bot1 avss 2f
CWBOT2 bot2 avss 2f
CWBOT3 bot3 avss 2f
CWBOT4 bot4 avss 4f
CWBOT5 bot5 avss 8f
CWBOT6 bot6 avss 16f
CWBOT7 bot7 avss 32f
CWBOT8 bot8 avss 64f
CWBOT9 bot9 avss 128f
.ends cdac
