* kowsar_cdac_array, unit list written by scripts/gen_kowsar_cdac.py
.subckt kowsar_cdac_array topp topn botp_b7 botp_b6 botp_b5 botp_b4 botp_b3 botp_b2 botp_b1 botp_b0 botp_d botn_b7 botn_b6 botn_b5 botn_b4 botn_b3 botn_b2 botn_b1 botn_b0 botn_d vss

* p side bit 7, 128 units
XCp_b7_0 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_1 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_2 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_3 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_4 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_5 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_6 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_7 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_8 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_9 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_10 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_11 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_12 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_13 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_14 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_15 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_16 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_17 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_18 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_19 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_20 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_21 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_22 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_23 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_24 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_25 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_26 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_27 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_28 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_29 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_30 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_31 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_32 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_33 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_34 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_35 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_36 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_37 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_38 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_39 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_40 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_41 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_42 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_43 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_44 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_45 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_46 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_47 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_48 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_49 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_50 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_51 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_52 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_53 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_54 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_55 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_56 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_57 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_58 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_59 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_60 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_61 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_62 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_63 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_64 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_65 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_66 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_67 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_68 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_69 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_70 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_71 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_72 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_73 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_74 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_75 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_76 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_77 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_78 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_79 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_80 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_81 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_82 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_83 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_84 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_85 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_86 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_87 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_88 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_89 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_90 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_91 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_92 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_93 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_94 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_95 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_96 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_97 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_98 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_99 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_100 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_101 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_102 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_103 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_104 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_105 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_106 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_107 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_108 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_109 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_110 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_111 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_112 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_113 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_114 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_115 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_116 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_117 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_118 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_119 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_120 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_121 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_122 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_123 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_124 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_125 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_126 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b7_127 topp botp_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side bit 6, 64 units
XCp_b6_0 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_1 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_2 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_3 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_4 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_5 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_6 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_7 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_8 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_9 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_10 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_11 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_12 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_13 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_14 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_15 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_16 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_17 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_18 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_19 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_20 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_21 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_22 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_23 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_24 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_25 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_26 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_27 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_28 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_29 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_30 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_31 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_32 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_33 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_34 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_35 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_36 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_37 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_38 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_39 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_40 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_41 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_42 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_43 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_44 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_45 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_46 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_47 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_48 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_49 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_50 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_51 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_52 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_53 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_54 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_55 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_56 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_57 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_58 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_59 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_60 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_61 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_62 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b6_63 topp botp_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side bit 5, 32 units
XCp_b5_0 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_1 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_2 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_3 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_4 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_5 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_6 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_7 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_8 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_9 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_10 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_11 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_12 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_13 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_14 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_15 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_16 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_17 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_18 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_19 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_20 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_21 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_22 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_23 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_24 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_25 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_26 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_27 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_28 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_29 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_30 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b5_31 topp botp_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side bit 4, 16 units
XCp_b4_0 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_1 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_2 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_3 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_4 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_5 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_6 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_7 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_8 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_9 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_10 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_11 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_12 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_13 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_14 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b4_15 topp botp_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side bit 3, 8 units
XCp_b3_0 topp botp_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b3_1 topp botp_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b3_2 topp botp_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b3_3 topp botp_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b3_4 topp botp_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b3_5 topp botp_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b3_6 topp botp_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b3_7 topp botp_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side bit 2, 4 units
XCp_b2_0 topp botp_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b2_1 topp botp_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b2_2 topp botp_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b2_3 topp botp_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side bit 1, 2 units
XCp_b1_0 topp botp_b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCp_b1_1 topp botp_b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side bit 0, 1 units
XCp_b0_0 topp botp_b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side dummy unit
XCp_d_0 topp botp_d sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side bit 7, 128 units
XCn_b7_0 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_1 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_2 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_3 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_4 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_5 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_6 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_7 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_8 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_9 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_10 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_11 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_12 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_13 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_14 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_15 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_16 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_17 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_18 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_19 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_20 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_21 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_22 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_23 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_24 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_25 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_26 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_27 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_28 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_29 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_30 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_31 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_32 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_33 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_34 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_35 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_36 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_37 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_38 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_39 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_40 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_41 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_42 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_43 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_44 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_45 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_46 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_47 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_48 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_49 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_50 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_51 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_52 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_53 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_54 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_55 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_56 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_57 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_58 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_59 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_60 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_61 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_62 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_63 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_64 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_65 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_66 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_67 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_68 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_69 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_70 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_71 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_72 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_73 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_74 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_75 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_76 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_77 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_78 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_79 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_80 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_81 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_82 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_83 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_84 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_85 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_86 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_87 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_88 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_89 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_90 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_91 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_92 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_93 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_94 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_95 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_96 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_97 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_98 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_99 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_100 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_101 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_102 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_103 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_104 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_105 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_106 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_107 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_108 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_109 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_110 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_111 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_112 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_113 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_114 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_115 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_116 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_117 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_118 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_119 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_120 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_121 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_122 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_123 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_124 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_125 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_126 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b7_127 topn botn_b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side bit 6, 64 units
XCn_b6_0 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_1 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_2 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_3 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_4 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_5 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_6 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_7 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_8 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_9 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_10 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_11 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_12 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_13 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_14 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_15 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_16 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_17 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_18 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_19 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_20 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_21 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_22 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_23 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_24 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_25 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_26 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_27 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_28 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_29 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_30 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_31 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_32 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_33 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_34 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_35 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_36 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_37 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_38 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_39 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_40 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_41 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_42 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_43 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_44 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_45 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_46 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_47 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_48 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_49 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_50 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_51 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_52 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_53 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_54 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_55 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_56 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_57 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_58 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_59 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_60 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_61 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_62 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b6_63 topn botn_b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side bit 5, 32 units
XCn_b5_0 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_1 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_2 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_3 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_4 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_5 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_6 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_7 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_8 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_9 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_10 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_11 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_12 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_13 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_14 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_15 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_16 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_17 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_18 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_19 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_20 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_21 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_22 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_23 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_24 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_25 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_26 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_27 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_28 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_29 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_30 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b5_31 topn botn_b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side bit 4, 16 units
XCn_b4_0 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_1 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_2 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_3 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_4 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_5 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_6 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_7 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_8 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_9 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_10 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_11 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_12 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_13 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_14 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b4_15 topn botn_b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side bit 3, 8 units
XCn_b3_0 topn botn_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b3_1 topn botn_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b3_2 topn botn_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b3_3 topn botn_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b3_4 topn botn_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b3_5 topn botn_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b3_6 topn botn_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b3_7 topn botn_b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side bit 2, 4 units
XCn_b2_0 topn botn_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b2_1 topn botn_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b2_2 topn botn_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b2_3 topn botn_b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side bit 1, 2 units
XCn_b1_0 topn botn_b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCn_b1_1 topn botn_b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side bit 0, 1 units
XCn_b0_0 topn botn_b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n side dummy unit
XCn_d_0 topn botn_d sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends kowsar_cdac_array
