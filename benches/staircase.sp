* staircase of the monitored rail through the whole circuit, with the logic in d_cosim

* With an XSPICE device in the deck ngspice drops trtol from 7 to 1, which took half again as many
* time points and most of the run's time. xtrtol keeps the setting of the other whole-circuit decks.
.option klu method=gear reltol=1e-3 xtrtol=7
.include $ROOT/ip/jamb_tap_core.spice

* the droop starts droop_at after the seventh cycle's rising edge, 0.2 ns after its launch unless
* a run sets another phase (make droop-phases)
.param droop_at=0.55e-9

* The core rail ramps up from zero in 0.2 ns, so the run starts from power-up and needs no operating
* point. The monitored rail stays dead for the two cycles after reset, which must read 0, and then
* comes up for the warm-up cycle.
Vdd vdd_core 0 pwl(0 0 0.2n {vdd})
Vmon_source vmon_source 0 pwl(0n 0 15.5n 0 15.7n 1.00 23.5n 1.00 23.7n 0.80 31.5n 0.80 31.7n 0.85 39.5n 0.85 39.7n 0.95 47.5n 0.95 47.7n 1.05 55.5n 1.05 55.7n 1.20 63.5n 1.20 63.7n 1.05 71.5n 1.05 71.7n 1.05 {73e-9 + droop_at} 1.05 {73.1e-9 + droop_at} 1.00 87.5n 1.00 87.7n 1.00)
* the monitored rail's source impedance
Rmon vmon_source vmon_rail 1

* 125 MHz clock from a 50 ohm source, 100 ps edges, first rising 50% at 1.0 ns
Vclk clk_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 3.9n 8n)
Rclk clk_source clk_in 50

* reset released in the warm-up cycle, static target 60
Vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
Vtarget6 target6 0 0
Vtarget5 target5 0 {vdd}
Vtarget4 target4 0 {vdd}
Vtarget3 target3 0 {vdd}
Vtarget2 target2 0 {vdd}
Vtarget1 target1 0 0
Vtarget0 target0 0 0

* device under test
Xcore clk_in q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48
+ q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72
+ q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96
+ q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 q112 q113 q114 q115 q116
+ q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 clk_logic vmon_rail vdd_core 0 jamb_tap_core

* each q carries about five x1 inputs of the synthesised logic, taken as one inv_4
Xload4_1 q1_load4 q1 vdd_core 0 sg13g2_inv_4
Xload4_2 q2_load4 q2 vdd_core 0 sg13g2_inv_4
Xload4_3 q3_load4 q3 vdd_core 0 sg13g2_inv_4
Xload4_4 q4_load4 q4 vdd_core 0 sg13g2_inv_4
Xload4_5 q5_load4 q5 vdd_core 0 sg13g2_inv_4
Xload4_6 q6_load4 q6 vdd_core 0 sg13g2_inv_4
Xload4_7 q7_load4 q7 vdd_core 0 sg13g2_inv_4
Xload4_8 q8_load4 q8 vdd_core 0 sg13g2_inv_4
Xload4_9 q9_load4 q9 vdd_core 0 sg13g2_inv_4
Xload4_10 q10_load4 q10 vdd_core 0 sg13g2_inv_4
Xload4_11 q11_load4 q11 vdd_core 0 sg13g2_inv_4
Xload4_12 q12_load4 q12 vdd_core 0 sg13g2_inv_4
Xload4_13 q13_load4 q13 vdd_core 0 sg13g2_inv_4
Xload4_14 q14_load4 q14 vdd_core 0 sg13g2_inv_4
Xload4_15 q15_load4 q15 vdd_core 0 sg13g2_inv_4
Xload4_16 q16_load4 q16 vdd_core 0 sg13g2_inv_4
Xload4_17 q17_load4 q17 vdd_core 0 sg13g2_inv_4
Xload4_18 q18_load4 q18 vdd_core 0 sg13g2_inv_4
Xload4_19 q19_load4 q19 vdd_core 0 sg13g2_inv_4
Xload4_20 q20_load4 q20 vdd_core 0 sg13g2_inv_4
Xload4_21 q21_load4 q21 vdd_core 0 sg13g2_inv_4
Xload4_22 q22_load4 q22 vdd_core 0 sg13g2_inv_4
Xload4_23 q23_load4 q23 vdd_core 0 sg13g2_inv_4
Xload4_24 q24_load4 q24 vdd_core 0 sg13g2_inv_4
Xload4_25 q25_load4 q25 vdd_core 0 sg13g2_inv_4
Xload4_26 q26_load4 q26 vdd_core 0 sg13g2_inv_4
Xload4_27 q27_load4 q27 vdd_core 0 sg13g2_inv_4
Xload4_28 q28_load4 q28 vdd_core 0 sg13g2_inv_4
Xload4_29 q29_load4 q29 vdd_core 0 sg13g2_inv_4
Xload4_30 q30_load4 q30 vdd_core 0 sg13g2_inv_4
Xload4_31 q31_load4 q31 vdd_core 0 sg13g2_inv_4
Xload4_32 q32_load4 q32 vdd_core 0 sg13g2_inv_4
Xload4_33 q33_load4 q33 vdd_core 0 sg13g2_inv_4
Xload4_34 q34_load4 q34 vdd_core 0 sg13g2_inv_4
Xload4_35 q35_load4 q35 vdd_core 0 sg13g2_inv_4
Xload4_36 q36_load4 q36 vdd_core 0 sg13g2_inv_4
Xload4_37 q37_load4 q37 vdd_core 0 sg13g2_inv_4
Xload4_38 q38_load4 q38 vdd_core 0 sg13g2_inv_4
Xload4_39 q39_load4 q39 vdd_core 0 sg13g2_inv_4
Xload4_40 q40_load4 q40 vdd_core 0 sg13g2_inv_4
Xload4_41 q41_load4 q41 vdd_core 0 sg13g2_inv_4
Xload4_42 q42_load4 q42 vdd_core 0 sg13g2_inv_4
Xload4_43 q43_load4 q43 vdd_core 0 sg13g2_inv_4
Xload4_44 q44_load4 q44 vdd_core 0 sg13g2_inv_4
Xload4_45 q45_load4 q45 vdd_core 0 sg13g2_inv_4
Xload4_46 q46_load4 q46 vdd_core 0 sg13g2_inv_4
Xload4_47 q47_load4 q47 vdd_core 0 sg13g2_inv_4
Xload4_48 q48_load4 q48 vdd_core 0 sg13g2_inv_4
Xload4_49 q49_load4 q49 vdd_core 0 sg13g2_inv_4
Xload4_50 q50_load4 q50 vdd_core 0 sg13g2_inv_4
Xload4_51 q51_load4 q51 vdd_core 0 sg13g2_inv_4
Xload4_52 q52_load4 q52 vdd_core 0 sg13g2_inv_4
Xload4_53 q53_load4 q53 vdd_core 0 sg13g2_inv_4
Xload4_54 q54_load4 q54 vdd_core 0 sg13g2_inv_4
Xload4_55 q55_load4 q55 vdd_core 0 sg13g2_inv_4
Xload4_56 q56_load4 q56 vdd_core 0 sg13g2_inv_4
Xload4_57 q57_load4 q57 vdd_core 0 sg13g2_inv_4
Xload4_58 q58_load4 q58 vdd_core 0 sg13g2_inv_4
Xload4_59 q59_load4 q59 vdd_core 0 sg13g2_inv_4
Xload4_60 q60_load4 q60 vdd_core 0 sg13g2_inv_4
Xload4_61 q61_load4 q61 vdd_core 0 sg13g2_inv_4
Xload4_62 q62_load4 q62 vdd_core 0 sg13g2_inv_4
Xload4_63 q63_load4 q63 vdd_core 0 sg13g2_inv_4
Xload4_64 q64_load4 q64 vdd_core 0 sg13g2_inv_4
Xload4_65 q65_load4 q65 vdd_core 0 sg13g2_inv_4
Xload4_66 q66_load4 q66 vdd_core 0 sg13g2_inv_4
Xload4_67 q67_load4 q67 vdd_core 0 sg13g2_inv_4
Xload4_68 q68_load4 q68 vdd_core 0 sg13g2_inv_4
Xload4_69 q69_load4 q69 vdd_core 0 sg13g2_inv_4
Xload4_70 q70_load4 q70 vdd_core 0 sg13g2_inv_4
Xload4_71 q71_load4 q71 vdd_core 0 sg13g2_inv_4
Xload4_72 q72_load4 q72 vdd_core 0 sg13g2_inv_4
Xload4_73 q73_load4 q73 vdd_core 0 sg13g2_inv_4
Xload4_74 q74_load4 q74 vdd_core 0 sg13g2_inv_4
Xload4_75 q75_load4 q75 vdd_core 0 sg13g2_inv_4
Xload4_76 q76_load4 q76 vdd_core 0 sg13g2_inv_4
Xload4_77 q77_load4 q77 vdd_core 0 sg13g2_inv_4
Xload4_78 q78_load4 q78 vdd_core 0 sg13g2_inv_4
Xload4_79 q79_load4 q79 vdd_core 0 sg13g2_inv_4
Xload4_80 q80_load4 q80 vdd_core 0 sg13g2_inv_4
Xload4_81 q81_load4 q81 vdd_core 0 sg13g2_inv_4
Xload4_82 q82_load4 q82 vdd_core 0 sg13g2_inv_4
Xload4_83 q83_load4 q83 vdd_core 0 sg13g2_inv_4
Xload4_84 q84_load4 q84 vdd_core 0 sg13g2_inv_4
Xload4_85 q85_load4 q85 vdd_core 0 sg13g2_inv_4
Xload4_86 q86_load4 q86 vdd_core 0 sg13g2_inv_4
Xload4_87 q87_load4 q87 vdd_core 0 sg13g2_inv_4
Xload4_88 q88_load4 q88 vdd_core 0 sg13g2_inv_4
Xload4_89 q89_load4 q89 vdd_core 0 sg13g2_inv_4
Xload4_90 q90_load4 q90 vdd_core 0 sg13g2_inv_4
Xload4_91 q91_load4 q91 vdd_core 0 sg13g2_inv_4
Xload4_92 q92_load4 q92 vdd_core 0 sg13g2_inv_4
Xload4_93 q93_load4 q93 vdd_core 0 sg13g2_inv_4
Xload4_94 q94_load4 q94 vdd_core 0 sg13g2_inv_4
Xload4_95 q95_load4 q95 vdd_core 0 sg13g2_inv_4
Xload4_96 q96_load4 q96 vdd_core 0 sg13g2_inv_4
Xload4_97 q97_load4 q97 vdd_core 0 sg13g2_inv_4
Xload4_98 q98_load4 q98 vdd_core 0 sg13g2_inv_4
Xload4_99 q99_load4 q99 vdd_core 0 sg13g2_inv_4
Xload4_100 q100_load4 q100 vdd_core 0 sg13g2_inv_4
Xload4_101 q101_load4 q101 vdd_core 0 sg13g2_inv_4
Xload4_102 q102_load4 q102 vdd_core 0 sg13g2_inv_4
Xload4_103 q103_load4 q103 vdd_core 0 sg13g2_inv_4
Xload4_104 q104_load4 q104 vdd_core 0 sg13g2_inv_4
Xload4_105 q105_load4 q105 vdd_core 0 sg13g2_inv_4
Xload4_106 q106_load4 q106 vdd_core 0 sg13g2_inv_4
Xload4_107 q107_load4 q107 vdd_core 0 sg13g2_inv_4
Xload4_108 q108_load4 q108 vdd_core 0 sg13g2_inv_4
Xload4_109 q109_load4 q109 vdd_core 0 sg13g2_inv_4
Xload4_110 q110_load4 q110 vdd_core 0 sg13g2_inv_4
Xload4_111 q111_load4 q111 vdd_core 0 sg13g2_inv_4
Xload4_112 q112_load4 q112 vdd_core 0 sg13g2_inv_4
Xload4_113 q113_load4 q113 vdd_core 0 sg13g2_inv_4
Xload4_114 q114_load4 q114 vdd_core 0 sg13g2_inv_4
Xload4_115 q115_load4 q115 vdd_core 0 sg13g2_inv_4
Xload4_116 q116_load4 q116 vdd_core 0 sg13g2_inv_4
Xload4_117 q117_load4 q117 vdd_core 0 sg13g2_inv_4
Xload4_118 q118_load4 q118 vdd_core 0 sg13g2_inv_4
Xload4_119 q119_load4 q119 vdd_core 0 sg13g2_inv_4
Xload4_120 q120_load4 q120 vdd_core 0 sg13g2_inv_4
Xload4_121 q121_load4 q121 vdd_core 0 sg13g2_inv_4
Xload4_122 q122_load4 q122 vdd_core 0 sg13g2_inv_4
Xload4_123 q123_load4 q123 vdd_core 0 sg13g2_inv_4
Xload4_124 q124_load4 q124 vdd_core 0 sg13g2_inv_4
Xload4_125 q125_load4 q125 vdd_core 0 sg13g2_inv_4
Xload4_126 q126_load4 q126 vdd_core 0 sg13g2_inv_4
Xload4_127 q127_load4 q127 vdd_core 0 sg13g2_inv_4

* logic as RTL in Icarus, every bridge delay set
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jamb_tap_cosim.vvp"]
* d_cosim takes each vector least significant bit first
Ain [ clk_logic rst_n q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46
+ q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70
+ q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94
+ q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 q112 q113 q114
+ q115 q116 q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 target0 target1 target2 target3
+ target4 target5 target6 ]
+ [ clk_logic_d rst_n_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d
+ q15_d q16_d q17_d q18_d q19_d q20_d q21_d q22_d q23_d q24_d q25_d q26_d q27_d q28_d q29_d q30_d
+ q31_d q32_d q33_d q34_d q35_d q36_d q37_d q38_d q39_d q40_d q41_d q42_d q43_d q44_d q45_d q46_d
+ q47_d q48_d q49_d q50_d q51_d q52_d q53_d q54_d q55_d q56_d q57_d q58_d q59_d q60_d q61_d q62_d
+ q63_d q64_d q65_d q66_d q67_d q68_d q69_d q70_d q71_d q72_d q73_d q74_d q75_d q76_d q77_d q78_d
+ q79_d q80_d q81_d q82_d q83_d q84_d q85_d q86_d q87_d q88_d q89_d q90_d q91_d q92_d q93_d q94_d
+ q95_d q96_d q97_d q98_d q99_d q100_d q101_d q102_d q103_d q104_d q105_d q106_d q107_d q108_d
+ q109_d q110_d q111_d q112_d q113_d q114_d q115_d q116_d q117_d q118_d q119_d q120_d q121_d q122_d
+ q123_d q124_d q125_d q126_d q127_d target0_d target1_d target2_d target3_d target4_d target5_d
+ target6_d ] to_logic
Alogic [ clk_logic_d rst_n_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d
+ q14_d q15_d q16_d q17_d q18_d q19_d q20_d q21_d q22_d q23_d q24_d q25_d q26_d q27_d q28_d q29_d
+ q30_d q31_d q32_d q33_d q34_d q35_d q36_d q37_d q38_d q39_d q40_d q41_d q42_d q43_d q44_d q45_d
+ q46_d q47_d q48_d q49_d q50_d q51_d q52_d q53_d q54_d q55_d q56_d q57_d q58_d q59_d q60_d q61_d
+ q62_d q63_d q64_d q65_d q66_d q67_d q68_d q69_d q70_d q71_d q72_d q73_d q74_d q75_d q76_d q77_d
+ q78_d q79_d q80_d q81_d q82_d q83_d q84_d q85_d q86_d q87_d q88_d q89_d q90_d q91_d q92_d q93_d
+ q94_d q95_d q96_d q97_d q98_d q99_d q100_d q101_d q102_d q103_d q104_d q105_d q106_d q107_d q108_d
+ q109_d q110_d q111_d q112_d q113_d q114_d q115_d q116_d q117_d q118_d q119_d q120_d q121_d q122_d
+ q123_d q124_d q125_d q126_d q127_d target0_d target1_d target2_d target3_d target4_d target5_d
+ target6_d ]
+ [ code0_d code1_d code2_d code3_d code4_d code5_d code6_d up_d down_d ] logic
Aout [ code0_d code1_d code2_d code3_d code4_d code5_d code6_d up_d down_d ]
+ [ code0 code1 code2 code3 code4 code5 code6 up down ] from_logic

.control
save v(clk_in) v(vmon_rail) v(vdd_core) v(xcore.clear) v(xcore.strobe1) v(xcore.strobe128) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(up) v(down)
tran 20p 100.1n uic
wrdata staircase.txt v(clk_in) v(vmon_rail) v(vdd_core) v(xcore.clear) v(xcore.strobe1)
+ v(xcore.strobe128) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(up) v(down)
.endc
.end
