* rails are named apart from the parameters vdd and vmon, because ngspice turns such a name far
* down a long instance line into a stray node
.subckt jamb_tap_core clk_in q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68
+ q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92
+ q93 q94 q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 q112 q113
+ q114 q115 q116 q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 clk_logic vmon_rail vdd_core vss

Xrx clk_in launch clear strobe_root clk_logic vdd_core vss rx

Xline launch clear i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22
+ i23 i24 i25 i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46
+ i47 i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63 i64 i65 i66 i67 i68 i69 i70
+ i71 i72 i73 i74 i75 i76 i77 i78 i79 i80 i81 i82 i83 i84 i85 i86 i87 i88 i89 i90 i91 i92 i93 i94
+ i95 i96 i97 i98 i99 i100 i101 i102 i103 i104 i105 i106 i107 i108 i109 i110 i111 i112 i113 i114
+ i115 i116 i117 i118 i119 i120 i121 i122 i123 i124 i125 i126 i127 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10
+ n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34
+ n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58
+ n59 n60 n61 n62 n63 n64 n65 n66 n67 n68 n69 n70 n71 n72 n73 n74 n75 n76 n77 n78 n79 n80 n81 n82
+ n83 n84 n85 n86 n87 n88 n89 n90 n91 n92 n93 n94 n95 n96 n97 n98 n99 n100 n101 n102 n103 n104 n105
+ n106 n107 n108 n109 n110 n111 n112 n113 n114 n115 n116 n117 n118 n119 n120 n121 n122 n123 n124
+ n125 n126 n127 vmon_rail vss line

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
+ strobe127 strobe128 vdd_core vss strobe

Xbank i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26
+ i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47 i48 i49 i50
+ i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63 i64 i65 i66 i67 i68 i69 i70 i71 i72 i73 i74
+ i75 i76 i77 i78 i79 i80 i81 i82 i83 i84 i85 i86 i87 i88 i89 i90 i91 i92 i93 i94 i95 i96 i97 i98
+ i99 i100 i101 i102 i103 i104 i105 i106 i107 i108 i109 i110 i111 i112 i113 i114 i115 i116 i117 i118
+ i119 i120 i121 i122 i123 i124 i125 i126 i127 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39
+ n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ n64 n65 n66 n67 n68 n69 n70 n71 n72 n73 n74 n75 n76 n77 n78 n79 n80 n81 n82 n83 n84 n85 n86 n87
+ n88 n89 n90 n91 n92 n93 n94 n95 n96 n97 n98 n99 n100 n101 n102 n103 n104 n105 n106 n107 n108 n109
+ n110 n111 n112 n113 n114 n115 n116 n117 n118 n119 n120 n121 n122 n123 n124 n125 n126 n127 strobe1
+ strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 strobe8 strobe9 strobe10 strobe11 strobe12
+ strobe13 strobe14 strobe15 strobe16 strobe17 strobe18 strobe19 strobe20 strobe21 strobe22 strobe23
+ strobe24 strobe25 strobe26 strobe27 strobe28 strobe29 strobe30 strobe31 strobe32 strobe33 strobe34
+ strobe35 strobe36 strobe37 strobe38 strobe39 strobe40 strobe41 strobe42 strobe43 strobe44 strobe45
+ strobe46 strobe47 strobe48 strobe49 strobe50 strobe51 strobe52 strobe53 strobe54 strobe55 strobe56
+ strobe57 strobe58 strobe59 strobe60 strobe61 strobe62 strobe63 strobe64 strobe65 strobe66 strobe67
+ strobe68 strobe69 strobe70 strobe71 strobe72 strobe73 strobe74 strobe75 strobe76 strobe77 strobe78
+ strobe79 strobe80 strobe81 strobe82 strobe83 strobe84 strobe85 strobe86 strobe87 strobe88 strobe89
+ strobe90 strobe91 strobe92 strobe93 strobe94 strobe95 strobe96 strobe97 strobe98 strobe99
+ strobe100 strobe101 strobe102 strobe103 strobe104 strobe105 strobe106 strobe107 strobe108
+ strobe109 strobe110 strobe111 strobe112 strobe113 strobe114 strobe115 strobe116 strobe117
+ strobe118 strobe119 strobe120 strobe121 strobe122 strobe123 strobe124 strobe125 strobe126
+ strobe127 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48
+ q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72
+ q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96
+ q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 q112 q113 q114 q115 q116
+ q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 strobe128 vdd_core vss saff_bank
.ends jamb_tap_core
