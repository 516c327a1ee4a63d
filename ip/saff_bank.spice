* 127 flip-flops of ip/saff.spice on the line's tap pairs, and a dummy that loads strobe leaf 128
.subckt saff_bank i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23
+ i24 i25 i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47
+ i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63 i64 i65 i66 i67 i68 i69 i70 i71
+ i72 i73 i74 i75 i76 i77 i78 i79 i80 i81 i82 i83 i84 i85 i86 i87 i88 i89 i90 i91 i92 i93 i94 i95
+ i96 i97 i98 i99 i100 i101 i102 i103 i104 i105 i106 i107 i108 i109 i110 i111 i112 i113 i114 i115
+ i116 i117 i118 i119 i120 i121 i122 i123 i124 i125 i126 i127 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12
+ n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36
+ n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60
+ n61 n62 n63 n64 n65 n66 n67 n68 n69 n70 n71 n72 n73 n74 n75 n76 n77 n78 n79 n80 n81 n82 n83 n84
+ n85 n86 n87 n88 n89 n90 n91 n92 n93 n94 n95 n96 n97 n98 n99 n100 n101 n102 n103 n104 n105 n106
+ n107 n108 n109 n110 n111 n112 n113 n114 n115 n116 n117 n118 n119 n120 n121 n122 n123 n124 n125
+ n126 n127 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 strobe8 strobe9 strobe10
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
+ strobe127 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48
+ q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72
+ q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96
+ q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 q112 q113 q114 q115 q116
+ q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 strobe128 vdd vss
Xff1 n1 i1 strobe1 q1 vdd vss saff
Xff2 n2 i2 strobe2 q2 vdd vss saff
Xff3 n3 i3 strobe3 q3 vdd vss saff
Xff4 n4 i4 strobe4 q4 vdd vss saff
Xff5 n5 i5 strobe5 q5 vdd vss saff
Xff6 n6 i6 strobe6 q6 vdd vss saff
Xff7 n7 i7 strobe7 q7 vdd vss saff
Xff8 n8 i8 strobe8 q8 vdd vss saff
Xff9 n9 i9 strobe9 q9 vdd vss saff
Xff10 n10 i10 strobe10 q10 vdd vss saff
Xff11 n11 i11 strobe11 q11 vdd vss saff
Xff12 n12 i12 strobe12 q12 vdd vss saff
Xff13 n13 i13 strobe13 q13 vdd vss saff
Xff14 n14 i14 strobe14 q14 vdd vss saff
Xff15 n15 i15 strobe15 q15 vdd vss saff
Xff16 n16 i16 strobe16 q16 vdd vss saff
Xff17 n17 i17 strobe17 q17 vdd vss saff
Xff18 n18 i18 strobe18 q18 vdd vss saff
Xff19 n19 i19 strobe19 q19 vdd vss saff
Xff20 n20 i20 strobe20 q20 vdd vss saff
Xff21 n21 i21 strobe21 q21 vdd vss saff
Xff22 n22 i22 strobe22 q22 vdd vss saff
Xff23 n23 i23 strobe23 q23 vdd vss saff
Xff24 n24 i24 strobe24 q24 vdd vss saff
Xff25 n25 i25 strobe25 q25 vdd vss saff
Xff26 n26 i26 strobe26 q26 vdd vss saff
Xff27 n27 i27 strobe27 q27 vdd vss saff
Xff28 n28 i28 strobe28 q28 vdd vss saff
Xff29 n29 i29 strobe29 q29 vdd vss saff
Xff30 n30 i30 strobe30 q30 vdd vss saff
Xff31 n31 i31 strobe31 q31 vdd vss saff
Xff32 n32 i32 strobe32 q32 vdd vss saff
Xff33 n33 i33 strobe33 q33 vdd vss saff
Xff34 n34 i34 strobe34 q34 vdd vss saff
Xff35 n35 i35 strobe35 q35 vdd vss saff
Xff36 n36 i36 strobe36 q36 vdd vss saff
Xff37 n37 i37 strobe37 q37 vdd vss saff
Xff38 n38 i38 strobe38 q38 vdd vss saff
Xff39 n39 i39 strobe39 q39 vdd vss saff
Xff40 n40 i40 strobe40 q40 vdd vss saff
Xff41 n41 i41 strobe41 q41 vdd vss saff
Xff42 n42 i42 strobe42 q42 vdd vss saff
Xff43 n43 i43 strobe43 q43 vdd vss saff
Xff44 n44 i44 strobe44 q44 vdd vss saff
Xff45 n45 i45 strobe45 q45 vdd vss saff
Xff46 n46 i46 strobe46 q46 vdd vss saff
Xff47 n47 i47 strobe47 q47 vdd vss saff
Xff48 n48 i48 strobe48 q48 vdd vss saff
Xff49 n49 i49 strobe49 q49 vdd vss saff
Xff50 n50 i50 strobe50 q50 vdd vss saff
Xff51 n51 i51 strobe51 q51 vdd vss saff
Xff52 n52 i52 strobe52 q52 vdd vss saff
Xff53 n53 i53 strobe53 q53 vdd vss saff
Xff54 n54 i54 strobe54 q54 vdd vss saff
Xff55 n55 i55 strobe55 q55 vdd vss saff
Xff56 n56 i56 strobe56 q56 vdd vss saff
Xff57 n57 i57 strobe57 q57 vdd vss saff
Xff58 n58 i58 strobe58 q58 vdd vss saff
Xff59 n59 i59 strobe59 q59 vdd vss saff
Xff60 n60 i60 strobe60 q60 vdd vss saff
Xff61 n61 i61 strobe61 q61 vdd vss saff
Xff62 n62 i62 strobe62 q62 vdd vss saff
Xff63 n63 i63 strobe63 q63 vdd vss saff
Xff64 n64 i64 strobe64 q64 vdd vss saff
Xff65 n65 i65 strobe65 q65 vdd vss saff
Xff66 n66 i66 strobe66 q66 vdd vss saff
Xff67 n67 i67 strobe67 q67 vdd vss saff
Xff68 n68 i68 strobe68 q68 vdd vss saff
Xff69 n69 i69 strobe69 q69 vdd vss saff
Xff70 n70 i70 strobe70 q70 vdd vss saff
Xff71 n71 i71 strobe71 q71 vdd vss saff
Xff72 n72 i72 strobe72 q72 vdd vss saff
Xff73 n73 i73 strobe73 q73 vdd vss saff
Xff74 n74 i74 strobe74 q74 vdd vss saff
Xff75 n75 i75 strobe75 q75 vdd vss saff
Xff76 n76 i76 strobe76 q76 vdd vss saff
Xff77 n77 i77 strobe77 q77 vdd vss saff
Xff78 n78 i78 strobe78 q78 vdd vss saff
Xff79 n79 i79 strobe79 q79 vdd vss saff
Xff80 n80 i80 strobe80 q80 vdd vss saff
Xff81 n81 i81 strobe81 q81 vdd vss saff
Xff82 n82 i82 strobe82 q82 vdd vss saff
Xff83 n83 i83 strobe83 q83 vdd vss saff
Xff84 n84 i84 strobe84 q84 vdd vss saff
Xff85 n85 i85 strobe85 q85 vdd vss saff
Xff86 n86 i86 strobe86 q86 vdd vss saff
Xff87 n87 i87 strobe87 q87 vdd vss saff
Xff88 n88 i88 strobe88 q88 vdd vss saff
Xff89 n89 i89 strobe89 q89 vdd vss saff
Xff90 n90 i90 strobe90 q90 vdd vss saff
Xff91 n91 i91 strobe91 q91 vdd vss saff
Xff92 n92 i92 strobe92 q92 vdd vss saff
Xff93 n93 i93 strobe93 q93 vdd vss saff
Xff94 n94 i94 strobe94 q94 vdd vss saff
Xff95 n95 i95 strobe95 q95 vdd vss saff
Xff96 n96 i96 strobe96 q96 vdd vss saff
Xff97 n97 i97 strobe97 q97 vdd vss saff
Xff98 n98 i98 strobe98 q98 vdd vss saff
Xff99 n99 i99 strobe99 q99 vdd vss saff
Xff100 n100 i100 strobe100 q100 vdd vss saff
Xff101 n101 i101 strobe101 q101 vdd vss saff
Xff102 n102 i102 strobe102 q102 vdd vss saff
Xff103 n103 i103 strobe103 q103 vdd vss saff
Xff104 n104 i104 strobe104 q104 vdd vss saff
Xff105 n105 i105 strobe105 q105 vdd vss saff
Xff106 n106 i106 strobe106 q106 vdd vss saff
Xff107 n107 i107 strobe107 q107 vdd vss saff
Xff108 n108 i108 strobe108 q108 vdd vss saff
Xff109 n109 i109 strobe109 q109 vdd vss saff
Xff110 n110 i110 strobe110 q110 vdd vss saff
Xff111 n111 i111 strobe111 q111 vdd vss saff
Xff112 n112 i112 strobe112 q112 vdd vss saff
Xff113 n113 i113 strobe113 q113 vdd vss saff
Xff114 n114 i114 strobe114 q114 vdd vss saff
Xff115 n115 i115 strobe115 q115 vdd vss saff
Xff116 n116 i116 strobe116 q116 vdd vss saff
Xff117 n117 i117 strobe117 q117 vdd vss saff
Xff118 n118 i118 strobe118 q118 vdd vss saff
Xff119 n119 i119 strobe119 q119 vdd vss saff
Xff120 n120 i120 strobe120 q120 vdd vss saff
Xff121 n121 i121 strobe121 q121 vdd vss saff
Xff122 n122 i122 strobe122 q122 vdd vss saff
Xff123 n123 i123 strobe123 q123 vdd vss saff
Xff124 n124 i124 strobe124 q124 vdd vss saff
Xff125 n125 i125 strobe125 q125 vdd vss saff
Xff126 n126 i126 strobe126 q126 vdd vss saff
Xff127 n127 i127 strobe127 q127 vdd vss saff
* leaf 128's load, held to a fixed decision
Xff128 vss vdd strobe128 q_dummy vdd vss saff
.ends saff_bank
