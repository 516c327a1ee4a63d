* strobe tree leaf skew: rising leaf crossings at the flip-flops' strobe nodes, tree on the bank

.option klu method=gear reltol=1e-3

* rails
* Ramped from zero, because the bank finds no operating point. Long instance lines never name a
* rail vdd, since ngspice turns a node named like a parameter into a stray node far along a line.
Vdd vdd_core 0 pwl(0 0 0.2n {vdd})

* clock through 50 ohm, 100 ps edges, rising at 1 ns and 4.5 ns
* The first cycle is cut to 3.5 ns, long enough for the bank to decide and precharge, so the measured
* second strobe finds the bank as in normal operation at well under half the run time.
Vclk clk_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 1.9n 3.5n)
Rclk clk_source clk_in 50

* strobe root, the two inverters of rx
Xsr1_n strobe_b clk_in 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xsr1_p strobe_b clk_in vdd_core vdd_core sg13_lv_pmos w=1.0u l=0.13u
Xsr2_n strobe_root strobe_b 0 0 sg13_lv_nmos w=1.0u l=0.13u
Xsr2_p strobe_root strobe_b vdd_core vdd_core sg13_lv_pmos w=2.5u l=0.13u

* device under test
Xtree strobe_root strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 strobe8 strobe9 strobe10
+ strobe11 strobe12 strobe13 strobe14 strobe15 strobe16 strobe17 strobe18 strobe19 strobe20 strobe21
+ strobe22 strobe23 strobe24 strobe25 strobe26 strobe27 strobe28 strobe29 strobe30 strobe31 strobe32
+ strobe33 strobe34 strobe35 strobe36 strobe37 strobe38 strobe39 strobe40 strobe41 strobe42 strobe43
+ strobe44 strobe45 strobe46 strobe47 strobe48 strobe49 strobe50 strobe51 strobe52 strobe53 strobe54
+ strobe55 strobe56 strobe57 strobe58 strobe59 strobe60 strobe61 strobe62 strobe63 strobe64 strobe65
+ strobe66 strobe67 strobe68 strobe69 strobe70 strobe71 strobe72 strobe73 strobe74 strobe75 strobe76
+ strobe77 strobe78 strobe79 strobe80 strobe81 strobe82 strobe83 strobe84 strobe85 strobe86 strobe87
+ strobe88 strobe89 strobe90 strobe91 strobe92 strobe93 strobe94 strobe95 strobe96 strobe97 strobe98
+ strobe99 strobe100 strobe101 strobe102 strobe103 strobe104 strobe105 strobe106 strobe107 strobe108
+ strobe109 strobe110 strobe111 strobe112 strobe113 strobe114 strobe115 strobe116 strobe117
+ strobe118 strobe119 strobe120 strobe121 strobe122 strobe123 strobe124 strobe125 strobe126
+ strobe127 strobe128 vdd_core 0 strobe

* flip-flop bank, every tap idle and not passed
Vi i_idle 0 pwl(0 0 0.2n {vmon})
Vn n_idle 0 0
Xbank i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle i_idle
+ i_idle i_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle n_idle
+ n_idle n_idle n_idle strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 strobe8 strobe9
+ strobe10 strobe11 strobe12 strobe13 strobe14 strobe15 strobe16 strobe17 strobe18 strobe19 strobe20
+ strobe21 strobe22 strobe23 strobe24 strobe25 strobe26 strobe27 strobe28 strobe29 strobe30 strobe31
+ strobe32 strobe33 strobe34 strobe35 strobe36 strobe37 strobe38 strobe39 strobe40 strobe41 strobe42
+ strobe43 strobe44 strobe45 strobe46 strobe47 strobe48 strobe49 strobe50 strobe51 strobe52 strobe53
+ strobe54 strobe55 strobe56 strobe57 strobe58 strobe59 strobe60 strobe61 strobe62 strobe63 strobe64
+ strobe65 strobe66 strobe67 strobe68 strobe69 strobe70 strobe71 strobe72 strobe73 strobe74 strobe75
+ strobe76 strobe77 strobe78 strobe79 strobe80 strobe81 strobe82 strobe83 strobe84 strobe85 strobe86
+ strobe87 strobe88 strobe89 strobe90 strobe91 strobe92 strobe93 strobe94 strobe95 strobe96 strobe97
+ strobe98 strobe99 strobe100 strobe101 strobe102 strobe103 strobe104 strobe105 strobe106 strobe107
+ strobe108 strobe109 strobe110 strobe111 strobe112 strobe113 strobe114 strobe115 strobe116
+ strobe117 strobe118 strobe119 strobe120 strobe121 strobe122 strobe123 strobe124 strobe125
+ strobe126 strobe127 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46
+ q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70
+ q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94
+ q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 q112 q113 q114
+ q115 q116 q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 strobe128 vdd_core 0 saff_bank

* each q carries one inv_4, as the logic loads it
Xload1 q1_b q1 vdd_core 0 sg13g2_inv_4
Xload2 q2_b q2 vdd_core 0 sg13g2_inv_4
Xload3 q3_b q3 vdd_core 0 sg13g2_inv_4
Xload4 q4_b q4 vdd_core 0 sg13g2_inv_4
Xload5 q5_b q5 vdd_core 0 sg13g2_inv_4
Xload6 q6_b q6 vdd_core 0 sg13g2_inv_4
Xload7 q7_b q7 vdd_core 0 sg13g2_inv_4
Xload8 q8_b q8 vdd_core 0 sg13g2_inv_4
Xload9 q9_b q9 vdd_core 0 sg13g2_inv_4
Xload10 q10_b q10 vdd_core 0 sg13g2_inv_4
Xload11 q11_b q11 vdd_core 0 sg13g2_inv_4
Xload12 q12_b q12 vdd_core 0 sg13g2_inv_4
Xload13 q13_b q13 vdd_core 0 sg13g2_inv_4
Xload14 q14_b q14 vdd_core 0 sg13g2_inv_4
Xload15 q15_b q15 vdd_core 0 sg13g2_inv_4
Xload16 q16_b q16 vdd_core 0 sg13g2_inv_4
Xload17 q17_b q17 vdd_core 0 sg13g2_inv_4
Xload18 q18_b q18 vdd_core 0 sg13g2_inv_4
Xload19 q19_b q19 vdd_core 0 sg13g2_inv_4
Xload20 q20_b q20 vdd_core 0 sg13g2_inv_4
Xload21 q21_b q21 vdd_core 0 sg13g2_inv_4
Xload22 q22_b q22 vdd_core 0 sg13g2_inv_4
Xload23 q23_b q23 vdd_core 0 sg13g2_inv_4
Xload24 q24_b q24 vdd_core 0 sg13g2_inv_4
Xload25 q25_b q25 vdd_core 0 sg13g2_inv_4
Xload26 q26_b q26 vdd_core 0 sg13g2_inv_4
Xload27 q27_b q27 vdd_core 0 sg13g2_inv_4
Xload28 q28_b q28 vdd_core 0 sg13g2_inv_4
Xload29 q29_b q29 vdd_core 0 sg13g2_inv_4
Xload30 q30_b q30 vdd_core 0 sg13g2_inv_4
Xload31 q31_b q31 vdd_core 0 sg13g2_inv_4
Xload32 q32_b q32 vdd_core 0 sg13g2_inv_4
Xload33 q33_b q33 vdd_core 0 sg13g2_inv_4
Xload34 q34_b q34 vdd_core 0 sg13g2_inv_4
Xload35 q35_b q35 vdd_core 0 sg13g2_inv_4
Xload36 q36_b q36 vdd_core 0 sg13g2_inv_4
Xload37 q37_b q37 vdd_core 0 sg13g2_inv_4
Xload38 q38_b q38 vdd_core 0 sg13g2_inv_4
Xload39 q39_b q39 vdd_core 0 sg13g2_inv_4
Xload40 q40_b q40 vdd_core 0 sg13g2_inv_4
Xload41 q41_b q41 vdd_core 0 sg13g2_inv_4
Xload42 q42_b q42 vdd_core 0 sg13g2_inv_4
Xload43 q43_b q43 vdd_core 0 sg13g2_inv_4
Xload44 q44_b q44 vdd_core 0 sg13g2_inv_4
Xload45 q45_b q45 vdd_core 0 sg13g2_inv_4
Xload46 q46_b q46 vdd_core 0 sg13g2_inv_4
Xload47 q47_b q47 vdd_core 0 sg13g2_inv_4
Xload48 q48_b q48 vdd_core 0 sg13g2_inv_4
Xload49 q49_b q49 vdd_core 0 sg13g2_inv_4
Xload50 q50_b q50 vdd_core 0 sg13g2_inv_4
Xload51 q51_b q51 vdd_core 0 sg13g2_inv_4
Xload52 q52_b q52 vdd_core 0 sg13g2_inv_4
Xload53 q53_b q53 vdd_core 0 sg13g2_inv_4
Xload54 q54_b q54 vdd_core 0 sg13g2_inv_4
Xload55 q55_b q55 vdd_core 0 sg13g2_inv_4
Xload56 q56_b q56 vdd_core 0 sg13g2_inv_4
Xload57 q57_b q57 vdd_core 0 sg13g2_inv_4
Xload58 q58_b q58 vdd_core 0 sg13g2_inv_4
Xload59 q59_b q59 vdd_core 0 sg13g2_inv_4
Xload60 q60_b q60 vdd_core 0 sg13g2_inv_4
Xload61 q61_b q61 vdd_core 0 sg13g2_inv_4
Xload62 q62_b q62 vdd_core 0 sg13g2_inv_4
Xload63 q63_b q63 vdd_core 0 sg13g2_inv_4
Xload64 q64_b q64 vdd_core 0 sg13g2_inv_4
Xload65 q65_b q65 vdd_core 0 sg13g2_inv_4
Xload66 q66_b q66 vdd_core 0 sg13g2_inv_4
Xload67 q67_b q67 vdd_core 0 sg13g2_inv_4
Xload68 q68_b q68 vdd_core 0 sg13g2_inv_4
Xload69 q69_b q69 vdd_core 0 sg13g2_inv_4
Xload70 q70_b q70 vdd_core 0 sg13g2_inv_4
Xload71 q71_b q71 vdd_core 0 sg13g2_inv_4
Xload72 q72_b q72 vdd_core 0 sg13g2_inv_4
Xload73 q73_b q73 vdd_core 0 sg13g2_inv_4
Xload74 q74_b q74 vdd_core 0 sg13g2_inv_4
Xload75 q75_b q75 vdd_core 0 sg13g2_inv_4
Xload76 q76_b q76 vdd_core 0 sg13g2_inv_4
Xload77 q77_b q77 vdd_core 0 sg13g2_inv_4
Xload78 q78_b q78 vdd_core 0 sg13g2_inv_4
Xload79 q79_b q79 vdd_core 0 sg13g2_inv_4
Xload80 q80_b q80 vdd_core 0 sg13g2_inv_4
Xload81 q81_b q81 vdd_core 0 sg13g2_inv_4
Xload82 q82_b q82 vdd_core 0 sg13g2_inv_4
Xload83 q83_b q83 vdd_core 0 sg13g2_inv_4
Xload84 q84_b q84 vdd_core 0 sg13g2_inv_4
Xload85 q85_b q85 vdd_core 0 sg13g2_inv_4
Xload86 q86_b q86 vdd_core 0 sg13g2_inv_4
Xload87 q87_b q87 vdd_core 0 sg13g2_inv_4
Xload88 q88_b q88 vdd_core 0 sg13g2_inv_4
Xload89 q89_b q89 vdd_core 0 sg13g2_inv_4
Xload90 q90_b q90 vdd_core 0 sg13g2_inv_4
Xload91 q91_b q91 vdd_core 0 sg13g2_inv_4
Xload92 q92_b q92 vdd_core 0 sg13g2_inv_4
Xload93 q93_b q93 vdd_core 0 sg13g2_inv_4
Xload94 q94_b q94 vdd_core 0 sg13g2_inv_4
Xload95 q95_b q95 vdd_core 0 sg13g2_inv_4
Xload96 q96_b q96 vdd_core 0 sg13g2_inv_4
Xload97 q97_b q97 vdd_core 0 sg13g2_inv_4
Xload98 q98_b q98 vdd_core 0 sg13g2_inv_4
Xload99 q99_b q99 vdd_core 0 sg13g2_inv_4
Xload100 q100_b q100 vdd_core 0 sg13g2_inv_4
Xload101 q101_b q101 vdd_core 0 sg13g2_inv_4
Xload102 q102_b q102 vdd_core 0 sg13g2_inv_4
Xload103 q103_b q103 vdd_core 0 sg13g2_inv_4
Xload104 q104_b q104 vdd_core 0 sg13g2_inv_4
Xload105 q105_b q105 vdd_core 0 sg13g2_inv_4
Xload106 q106_b q106 vdd_core 0 sg13g2_inv_4
Xload107 q107_b q107 vdd_core 0 sg13g2_inv_4
Xload108 q108_b q108 vdd_core 0 sg13g2_inv_4
Xload109 q109_b q109 vdd_core 0 sg13g2_inv_4
Xload110 q110_b q110 vdd_core 0 sg13g2_inv_4
Xload111 q111_b q111 vdd_core 0 sg13g2_inv_4
Xload112 q112_b q112 vdd_core 0 sg13g2_inv_4
Xload113 q113_b q113 vdd_core 0 sg13g2_inv_4
Xload114 q114_b q114 vdd_core 0 sg13g2_inv_4
Xload115 q115_b q115 vdd_core 0 sg13g2_inv_4
Xload116 q116_b q116 vdd_core 0 sg13g2_inv_4
Xload117 q117_b q117 vdd_core 0 sg13g2_inv_4
Xload118 q118_b q118 vdd_core 0 sg13g2_inv_4
Xload119 q119_b q119 vdd_core 0 sg13g2_inv_4
Xload120 q120_b q120 vdd_core 0 sg13g2_inv_4
Xload121 q121_b q121 vdd_core 0 sg13g2_inv_4
Xload122 q122_b q122 vdd_core 0 sg13g2_inv_4
Xload123 q123_b q123 vdd_core 0 sg13g2_inv_4
Xload124 q124_b q124 vdd_core 0 sg13g2_inv_4
Xload125 q125_b q125 vdd_core 0 sg13g2_inv_4
Xload126 q126_b q126 vdd_core 0 sg13g2_inv_4
Xload127 q127_b q127 vdd_core 0 sg13g2_inv_4

.control
save v(vdd_core) v(clk_in) v(strobe_root)
let k = 1
while k <= 128
  save v(strobe{$&k})
  let k = k + 1
end
* 10 ps steps read the skew 0.13 ps wider than 5 ps steps at slow, in 40% less time
tran 10p 5.2n uic

* second rising edge, after one whole decision and precharge
let half = vecmax(v(vdd_core)) / 2
meas tran clk_rise when v(clk_in)=half rise=2
meas tran root_rise when v(strobe_root)=half rise=2
let rises = vector(128)
let k = 1
while k <= 128
  meas tran leaf_rise when v(strobe{$&k})=half rise=2
  let rises[k - 1] = leaf_rise
  let k = k + 1
end

let mean_rise = mean(rises)
let leaf_skew_ps = (vecmax(rises) - vecmin(rises)) * 1e12
let insertion_ps = (mean_rise - clk_rise) * 1e12
let root_insertion_ps = (mean_rise - root_rise) * 1e12
echo "leaf_skew_ps = $&leaf_skew_ps"
echo "insertion_ps = $&insertion_ps"
echo "root_insertion_ps = $&root_insertion_ps"
let k = 1
while k <= 128
  let offset = (rises[k - 1] - mean_rise) * 1e12
  echo "leaf{$&k}_offset_ps = $&offset"
  let k = k + 1
end
.endc
.end
