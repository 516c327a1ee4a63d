* strobe tree: insertion delay, leaf skew and slew, and power into the flip-flop bank

.option method=gear reltol=1e-4

* rails
* The tree has a source of its own so that power_mw counts the tree alone. The long instance
* lines never name a rail vdd, because ngspice turns a node named like a parameter into a stray
* node once it sits past about the hundredth node of a line.
Vtree vdd_tree 0 {vdd}
Vbank vdd_bank 0 {vdd}
Vdrive vdd 0 {vdd}

* one clock cycle through 50 ohm
Vclk clk_source 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
Rclk clk_source clk 50

* output buffer of rx, estimated as a 2u/4u pair
Xdrive1_n clk_b clk 0 0 sg13_lv_nmos w=2u l=0.13u
Xdrive1_p clk_b clk vdd vdd sg13_lv_pmos w=4u l=0.13u
Xdrive2_n drive clk_b 0 0 sg13_lv_nmos w=2u l=0.13u
Xdrive2_p drive clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u
Vsense drive strobe_root 0

* device under test
Xstrobe strobe_root strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 strobe8 strobe9 strobe10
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
+ strobe127 strobe128 vdd_tree 0 strobe

* flip-flop bank with every tap held not passed, and the dummy flip-flop on leaf 128
Xbank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank
+ vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank vdd_bank 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 strobe8 strobe9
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
+ q115 q116 q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 strobe128 vdd_bank 0 saff_bank

.control
save v(vdd_tree) v(strobe_root) i(Vtree) i(Vsense)
let k = 1
while k <= 128
  save v(strobe{$&k})
  let k = k + 1
end
tran 5p 9n

let half = v(vdd_tree)[0] / 2
let low = v(vdd_tree)[0] * 0.1
let high = v(vdd_tree)[0] * 0.9
meas tran root_rise when v(strobe_root)=half rise=1
meas tran root_fall when v(strobe_root)=half fall=1

* both edges at every leaf
let rise_max = 0
let rise_min = 1
let fall_max = 0
let fall_min = 1
let slew_max = 0
let fall_slew_max = 0
let k = 1
while k <= 128
  meas tran leaf_rise when v(strobe{$&k})=half rise=1
  meas tran leaf_fall when v(strobe{$&k})=half fall=1
  meas tran rise_low when v(strobe{$&k})=low rise=1
  meas tran rise_high when v(strobe{$&k})=high rise=1
  meas tran fall_high when v(strobe{$&k})=high fall=1
  meas tran fall_low when v(strobe{$&k})=low fall=1
  if leaf_rise > rise_max
    let rise_max = leaf_rise
  end
  if leaf_rise < rise_min
    let rise_min = leaf_rise
  end
  if leaf_fall > fall_max
    let fall_max = leaf_fall
  end
  if leaf_fall < fall_min
    let fall_min = leaf_fall
  end
  if rise_high - rise_low > slew_max
    let slew_max = rise_high - rise_low
  end
  if fall_low - fall_high > fall_slew_max
    let fall_slew_max = fall_low - fall_high
  end
  let k = k + 1
end

* supply current over one 8 ns cycle, and the charge that rx puts into the root
meas tran tree_current avg i(Vtree) from=0.5n to=8.5n
meas tran root_charge integ i(Vsense) from=0.5n to=4.5n

let insertion_ps = (rise_max - root_rise) * 1e12
let insertion_min_ps = (rise_min - root_rise) * 1e12
let skew_ps = (rise_max - rise_min) * 1e12
let leaf_slew_ps = slew_max * 1e12
let insertion_fall_ps = (fall_max - root_fall) * 1e12
let skew_fall_ps = (fall_max - fall_min) * 1e12
let leaf_fall_slew_ps = fall_slew_max * 1e12
let power_mw = -tree_current * v(vdd_tree)[0] * 1e3
let root_cap_ff = root_charge / v(vdd_tree)[0] * 1e15
echo "insertion_ps = $&insertion_ps"
echo "insertion_min_ps = $&insertion_min_ps"
echo "skew_ps = $&skew_ps"
echo "leaf_slew_ps = $&leaf_slew_ps"
echo "insertion_fall_ps = $&insertion_fall_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "leaf_fall_slew_ps = $&leaf_fall_slew_ps"
echo "power_mw = $&power_mw"
echo "root_cap_ff = $&root_cap_ff"
.endc
.end
