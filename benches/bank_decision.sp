* bank decision: every flip-flop of the bank decides a passed tap (n at 0.80 V, i at 0) within its strobe,
* rising and falling

.option klu method=gear reltol=1e-3

* rails from zero, as the bank finds no operating point
Vdd vdd_core 0 pwl(0 0 0.2n {vdd})

* taps at the lowest monitored rail, reversed for the first strobe, passed for the second and reversed
* again for the third, each through 2 kohm as a line stage drives it
Vtap_n tap_n 0 pwl(0 0 1n 0 4.5n 0 4.6n 0.80 8.5n 0.80 8.6n 0)
Vtap_i tap_i 0 pwl(0 0 1n 0.80 4.5n 0.80 4.6n 0 8.5n 0 8.6n 0.80)
Rtap_n1 tap_n n1 2k
Rtap_i1 tap_i i1 2k
Rtap_n2 tap_n n2 2k
Rtap_i2 tap_i i2 2k
Rtap_n3 tap_n n3 2k
Rtap_i3 tap_i i3 2k
Rtap_n4 tap_n n4 2k
Rtap_i4 tap_i i4 2k
Rtap_n5 tap_n n5 2k
Rtap_i5 tap_i i5 2k
Rtap_n6 tap_n n6 2k
Rtap_i6 tap_i i6 2k
Rtap_n7 tap_n n7 2k
Rtap_i7 tap_i i7 2k
Rtap_n8 tap_n n8 2k
Rtap_i8 tap_i i8 2k
Rtap_n9 tap_n n9 2k
Rtap_i9 tap_i i9 2k
Rtap_n10 tap_n n10 2k
Rtap_i10 tap_i i10 2k
Rtap_n11 tap_n n11 2k
Rtap_i11 tap_i i11 2k
Rtap_n12 tap_n n12 2k
Rtap_i12 tap_i i12 2k
Rtap_n13 tap_n n13 2k
Rtap_i13 tap_i i13 2k
Rtap_n14 tap_n n14 2k
Rtap_i14 tap_i i14 2k
Rtap_n15 tap_n n15 2k
Rtap_i15 tap_i i15 2k
Rtap_n16 tap_n n16 2k
Rtap_i16 tap_i i16 2k
Rtap_n17 tap_n n17 2k
Rtap_i17 tap_i i17 2k
Rtap_n18 tap_n n18 2k
Rtap_i18 tap_i i18 2k
Rtap_n19 tap_n n19 2k
Rtap_i19 tap_i i19 2k
Rtap_n20 tap_n n20 2k
Rtap_i20 tap_i i20 2k
Rtap_n21 tap_n n21 2k
Rtap_i21 tap_i i21 2k
Rtap_n22 tap_n n22 2k
Rtap_i22 tap_i i22 2k
Rtap_n23 tap_n n23 2k
Rtap_i23 tap_i i23 2k
Rtap_n24 tap_n n24 2k
Rtap_i24 tap_i i24 2k
Rtap_n25 tap_n n25 2k
Rtap_i25 tap_i i25 2k
Rtap_n26 tap_n n26 2k
Rtap_i26 tap_i i26 2k
Rtap_n27 tap_n n27 2k
Rtap_i27 tap_i i27 2k
Rtap_n28 tap_n n28 2k
Rtap_i28 tap_i i28 2k
Rtap_n29 tap_n n29 2k
Rtap_i29 tap_i i29 2k
Rtap_n30 tap_n n30 2k
Rtap_i30 tap_i i30 2k
Rtap_n31 tap_n n31 2k
Rtap_i31 tap_i i31 2k
Rtap_n32 tap_n n32 2k
Rtap_i32 tap_i i32 2k
Rtap_n33 tap_n n33 2k
Rtap_i33 tap_i i33 2k
Rtap_n34 tap_n n34 2k
Rtap_i34 tap_i i34 2k
Rtap_n35 tap_n n35 2k
Rtap_i35 tap_i i35 2k
Rtap_n36 tap_n n36 2k
Rtap_i36 tap_i i36 2k
Rtap_n37 tap_n n37 2k
Rtap_i37 tap_i i37 2k
Rtap_n38 tap_n n38 2k
Rtap_i38 tap_i i38 2k
Rtap_n39 tap_n n39 2k
Rtap_i39 tap_i i39 2k
Rtap_n40 tap_n n40 2k
Rtap_i40 tap_i i40 2k
Rtap_n41 tap_n n41 2k
Rtap_i41 tap_i i41 2k
Rtap_n42 tap_n n42 2k
Rtap_i42 tap_i i42 2k
Rtap_n43 tap_n n43 2k
Rtap_i43 tap_i i43 2k
Rtap_n44 tap_n n44 2k
Rtap_i44 tap_i i44 2k
Rtap_n45 tap_n n45 2k
Rtap_i45 tap_i i45 2k
Rtap_n46 tap_n n46 2k
Rtap_i46 tap_i i46 2k
Rtap_n47 tap_n n47 2k
Rtap_i47 tap_i i47 2k
Rtap_n48 tap_n n48 2k
Rtap_i48 tap_i i48 2k
Rtap_n49 tap_n n49 2k
Rtap_i49 tap_i i49 2k
Rtap_n50 tap_n n50 2k
Rtap_i50 tap_i i50 2k
Rtap_n51 tap_n n51 2k
Rtap_i51 tap_i i51 2k
Rtap_n52 tap_n n52 2k
Rtap_i52 tap_i i52 2k
Rtap_n53 tap_n n53 2k
Rtap_i53 tap_i i53 2k
Rtap_n54 tap_n n54 2k
Rtap_i54 tap_i i54 2k
Rtap_n55 tap_n n55 2k
Rtap_i55 tap_i i55 2k
Rtap_n56 tap_n n56 2k
Rtap_i56 tap_i i56 2k
Rtap_n57 tap_n n57 2k
Rtap_i57 tap_i i57 2k
Rtap_n58 tap_n n58 2k
Rtap_i58 tap_i i58 2k
Rtap_n59 tap_n n59 2k
Rtap_i59 tap_i i59 2k
Rtap_n60 tap_n n60 2k
Rtap_i60 tap_i i60 2k
Rtap_n61 tap_n n61 2k
Rtap_i61 tap_i i61 2k
Rtap_n62 tap_n n62 2k
Rtap_i62 tap_i i62 2k
Rtap_n63 tap_n n63 2k
Rtap_i63 tap_i i63 2k
Rtap_n64 tap_n n64 2k
Rtap_i64 tap_i i64 2k
Rtap_n65 tap_n n65 2k
Rtap_i65 tap_i i65 2k
Rtap_n66 tap_n n66 2k
Rtap_i66 tap_i i66 2k
Rtap_n67 tap_n n67 2k
Rtap_i67 tap_i i67 2k
Rtap_n68 tap_n n68 2k
Rtap_i68 tap_i i68 2k
Rtap_n69 tap_n n69 2k
Rtap_i69 tap_i i69 2k
Rtap_n70 tap_n n70 2k
Rtap_i70 tap_i i70 2k
Rtap_n71 tap_n n71 2k
Rtap_i71 tap_i i71 2k
Rtap_n72 tap_n n72 2k
Rtap_i72 tap_i i72 2k
Rtap_n73 tap_n n73 2k
Rtap_i73 tap_i i73 2k
Rtap_n74 tap_n n74 2k
Rtap_i74 tap_i i74 2k
Rtap_n75 tap_n n75 2k
Rtap_i75 tap_i i75 2k
Rtap_n76 tap_n n76 2k
Rtap_i76 tap_i i76 2k
Rtap_n77 tap_n n77 2k
Rtap_i77 tap_i i77 2k
Rtap_n78 tap_n n78 2k
Rtap_i78 tap_i i78 2k
Rtap_n79 tap_n n79 2k
Rtap_i79 tap_i i79 2k
Rtap_n80 tap_n n80 2k
Rtap_i80 tap_i i80 2k
Rtap_n81 tap_n n81 2k
Rtap_i81 tap_i i81 2k
Rtap_n82 tap_n n82 2k
Rtap_i82 tap_i i82 2k
Rtap_n83 tap_n n83 2k
Rtap_i83 tap_i i83 2k
Rtap_n84 tap_n n84 2k
Rtap_i84 tap_i i84 2k
Rtap_n85 tap_n n85 2k
Rtap_i85 tap_i i85 2k
Rtap_n86 tap_n n86 2k
Rtap_i86 tap_i i86 2k
Rtap_n87 tap_n n87 2k
Rtap_i87 tap_i i87 2k
Rtap_n88 tap_n n88 2k
Rtap_i88 tap_i i88 2k
Rtap_n89 tap_n n89 2k
Rtap_i89 tap_i i89 2k
Rtap_n90 tap_n n90 2k
Rtap_i90 tap_i i90 2k
Rtap_n91 tap_n n91 2k
Rtap_i91 tap_i i91 2k
Rtap_n92 tap_n n92 2k
Rtap_i92 tap_i i92 2k
Rtap_n93 tap_n n93 2k
Rtap_i93 tap_i i93 2k
Rtap_n94 tap_n n94 2k
Rtap_i94 tap_i i94 2k
Rtap_n95 tap_n n95 2k
Rtap_i95 tap_i i95 2k
Rtap_n96 tap_n n96 2k
Rtap_i96 tap_i i96 2k
Rtap_n97 tap_n n97 2k
Rtap_i97 tap_i i97 2k
Rtap_n98 tap_n n98 2k
Rtap_i98 tap_i i98 2k
Rtap_n99 tap_n n99 2k
Rtap_i99 tap_i i99 2k
Rtap_n100 tap_n n100 2k
Rtap_i100 tap_i i100 2k
Rtap_n101 tap_n n101 2k
Rtap_i101 tap_i i101 2k
Rtap_n102 tap_n n102 2k
Rtap_i102 tap_i i102 2k
Rtap_n103 tap_n n103 2k
Rtap_i103 tap_i i103 2k
Rtap_n104 tap_n n104 2k
Rtap_i104 tap_i i104 2k
Rtap_n105 tap_n n105 2k
Rtap_i105 tap_i i105 2k
Rtap_n106 tap_n n106 2k
Rtap_i106 tap_i i106 2k
Rtap_n107 tap_n n107 2k
Rtap_i107 tap_i i107 2k
Rtap_n108 tap_n n108 2k
Rtap_i108 tap_i i108 2k
Rtap_n109 tap_n n109 2k
Rtap_i109 tap_i i109 2k
Rtap_n110 tap_n n110 2k
Rtap_i110 tap_i i110 2k
Rtap_n111 tap_n n111 2k
Rtap_i111 tap_i i111 2k
Rtap_n112 tap_n n112 2k
Rtap_i112 tap_i i112 2k
Rtap_n113 tap_n n113 2k
Rtap_i113 tap_i i113 2k
Rtap_n114 tap_n n114 2k
Rtap_i114 tap_i i114 2k
Rtap_n115 tap_n n115 2k
Rtap_i115 tap_i i115 2k
Rtap_n116 tap_n n116 2k
Rtap_i116 tap_i i116 2k
Rtap_n117 tap_n n117 2k
Rtap_i117 tap_i i117 2k
Rtap_n118 tap_n n118 2k
Rtap_i118 tap_i i118 2k
Rtap_n119 tap_n n119 2k
Rtap_i119 tap_i i119 2k
Rtap_n120 tap_n n120 2k
Rtap_i120 tap_i i120 2k
Rtap_n121 tap_n n121 2k
Rtap_i121 tap_i i121 2k
Rtap_n122 tap_n n122 2k
Rtap_i122 tap_i i122 2k
Rtap_n123 tap_n n123 2k
Rtap_i123 tap_i i123 2k
Rtap_n124 tap_n n124 2k
Rtap_i124 tap_i i124 2k
Rtap_n125 tap_n n125 2k
Rtap_i125 tap_i i125 2k
Rtap_n126 tap_n n126 2k
Rtap_i126 tap_i i126 2k
Rtap_n127 tap_n n127 2k
Rtap_i127 tap_i i127 2k

* strobe, one pwl through 50 ohm into a kit buffer for each leaf
Vstrobe strobe_source 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd})
Rstrobe strobe_source strobe_root 50
Xleaf1 strobe1 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf2 strobe2 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf3 strobe3 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf4 strobe4 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf5 strobe5 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf6 strobe6 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf7 strobe7 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf8 strobe8 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf9 strobe9 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf10 strobe10 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf11 strobe11 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf12 strobe12 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf13 strobe13 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf14 strobe14 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf15 strobe15 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf16 strobe16 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf17 strobe17 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf18 strobe18 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf19 strobe19 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf20 strobe20 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf21 strobe21 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf22 strobe22 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf23 strobe23 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf24 strobe24 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf25 strobe25 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf26 strobe26 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf27 strobe27 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf28 strobe28 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf29 strobe29 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf30 strobe30 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf31 strobe31 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf32 strobe32 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf33 strobe33 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf34 strobe34 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf35 strobe35 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf36 strobe36 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf37 strobe37 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf38 strobe38 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf39 strobe39 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf40 strobe40 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf41 strobe41 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf42 strobe42 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf43 strobe43 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf44 strobe44 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf45 strobe45 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf46 strobe46 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf47 strobe47 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf48 strobe48 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf49 strobe49 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf50 strobe50 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf51 strobe51 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf52 strobe52 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf53 strobe53 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf54 strobe54 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf55 strobe55 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf56 strobe56 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf57 strobe57 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf58 strobe58 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf59 strobe59 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf60 strobe60 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf61 strobe61 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf62 strobe62 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf63 strobe63 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf64 strobe64 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf65 strobe65 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf66 strobe66 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf67 strobe67 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf68 strobe68 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf69 strobe69 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf70 strobe70 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf71 strobe71 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf72 strobe72 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf73 strobe73 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf74 strobe74 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf75 strobe75 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf76 strobe76 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf77 strobe77 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf78 strobe78 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf79 strobe79 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf80 strobe80 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf81 strobe81 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf82 strobe82 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf83 strobe83 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf84 strobe84 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf85 strobe85 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf86 strobe86 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf87 strobe87 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf88 strobe88 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf89 strobe89 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf90 strobe90 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf91 strobe91 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf92 strobe92 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf93 strobe93 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf94 strobe94 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf95 strobe95 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf96 strobe96 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf97 strobe97 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf98 strobe98 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf99 strobe99 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf100 strobe100 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf101 strobe101 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf102 strobe102 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf103 strobe103 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf104 strobe104 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf105 strobe105 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf106 strobe106 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf107 strobe107 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf108 strobe108 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf109 strobe109 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf110 strobe110 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf111 strobe111 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf112 strobe112 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf113 strobe113 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf114 strobe114 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf115 strobe115 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf116 strobe116 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf117 strobe117 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf118 strobe118 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf119 strobe119 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf120 strobe120 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf121 strobe121 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf122 strobe122 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf123 strobe123 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf124 strobe124 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf125 strobe125 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf126 strobe126 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf127 strobe127 strobe_root vdd_core 0 sg13g2_buf_2
Xleaf128 strobe128 strobe_root vdd_core 0 sg13g2_buf_2

* bank under test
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
+ q117 q118 q119 q120 q121 q122 q123 q124 q125 q126 q127 strobe128 vdd_core 0 saff_bank

* logic loads: the heaviest q of the routed logic carries 40.2 fF at the slow Liberty (6 pins and 23.3 fF
* of wire), taken on every q as one kit inverter (10.55 fF) and 29.6 fF
Xload1 load1 q1 vdd_core 0 sg13g2_inv_4
Cload1 q1 0 29.6f
Xload2 load2 q2 vdd_core 0 sg13g2_inv_4
Cload2 q2 0 29.6f
Xload3 load3 q3 vdd_core 0 sg13g2_inv_4
Cload3 q3 0 29.6f
Xload4 load4 q4 vdd_core 0 sg13g2_inv_4
Cload4 q4 0 29.6f
Xload5 load5 q5 vdd_core 0 sg13g2_inv_4
Cload5 q5 0 29.6f
Xload6 load6 q6 vdd_core 0 sg13g2_inv_4
Cload6 q6 0 29.6f
Xload7 load7 q7 vdd_core 0 sg13g2_inv_4
Cload7 q7 0 29.6f
Xload8 load8 q8 vdd_core 0 sg13g2_inv_4
Cload8 q8 0 29.6f
Xload9 load9 q9 vdd_core 0 sg13g2_inv_4
Cload9 q9 0 29.6f
Xload10 load10 q10 vdd_core 0 sg13g2_inv_4
Cload10 q10 0 29.6f
Xload11 load11 q11 vdd_core 0 sg13g2_inv_4
Cload11 q11 0 29.6f
Xload12 load12 q12 vdd_core 0 sg13g2_inv_4
Cload12 q12 0 29.6f
Xload13 load13 q13 vdd_core 0 sg13g2_inv_4
Cload13 q13 0 29.6f
Xload14 load14 q14 vdd_core 0 sg13g2_inv_4
Cload14 q14 0 29.6f
Xload15 load15 q15 vdd_core 0 sg13g2_inv_4
Cload15 q15 0 29.6f
Xload16 load16 q16 vdd_core 0 sg13g2_inv_4
Cload16 q16 0 29.6f
Xload17 load17 q17 vdd_core 0 sg13g2_inv_4
Cload17 q17 0 29.6f
Xload18 load18 q18 vdd_core 0 sg13g2_inv_4
Cload18 q18 0 29.6f
Xload19 load19 q19 vdd_core 0 sg13g2_inv_4
Cload19 q19 0 29.6f
Xload20 load20 q20 vdd_core 0 sg13g2_inv_4
Cload20 q20 0 29.6f
Xload21 load21 q21 vdd_core 0 sg13g2_inv_4
Cload21 q21 0 29.6f
Xload22 load22 q22 vdd_core 0 sg13g2_inv_4
Cload22 q22 0 29.6f
Xload23 load23 q23 vdd_core 0 sg13g2_inv_4
Cload23 q23 0 29.6f
Xload24 load24 q24 vdd_core 0 sg13g2_inv_4
Cload24 q24 0 29.6f
Xload25 load25 q25 vdd_core 0 sg13g2_inv_4
Cload25 q25 0 29.6f
Xload26 load26 q26 vdd_core 0 sg13g2_inv_4
Cload26 q26 0 29.6f
Xload27 load27 q27 vdd_core 0 sg13g2_inv_4
Cload27 q27 0 29.6f
Xload28 load28 q28 vdd_core 0 sg13g2_inv_4
Cload28 q28 0 29.6f
Xload29 load29 q29 vdd_core 0 sg13g2_inv_4
Cload29 q29 0 29.6f
Xload30 load30 q30 vdd_core 0 sg13g2_inv_4
Cload30 q30 0 29.6f
Xload31 load31 q31 vdd_core 0 sg13g2_inv_4
Cload31 q31 0 29.6f
Xload32 load32 q32 vdd_core 0 sg13g2_inv_4
Cload32 q32 0 29.6f
Xload33 load33 q33 vdd_core 0 sg13g2_inv_4
Cload33 q33 0 29.6f
Xload34 load34 q34 vdd_core 0 sg13g2_inv_4
Cload34 q34 0 29.6f
Xload35 load35 q35 vdd_core 0 sg13g2_inv_4
Cload35 q35 0 29.6f
Xload36 load36 q36 vdd_core 0 sg13g2_inv_4
Cload36 q36 0 29.6f
Xload37 load37 q37 vdd_core 0 sg13g2_inv_4
Cload37 q37 0 29.6f
Xload38 load38 q38 vdd_core 0 sg13g2_inv_4
Cload38 q38 0 29.6f
Xload39 load39 q39 vdd_core 0 sg13g2_inv_4
Cload39 q39 0 29.6f
Xload40 load40 q40 vdd_core 0 sg13g2_inv_4
Cload40 q40 0 29.6f
Xload41 load41 q41 vdd_core 0 sg13g2_inv_4
Cload41 q41 0 29.6f
Xload42 load42 q42 vdd_core 0 sg13g2_inv_4
Cload42 q42 0 29.6f
Xload43 load43 q43 vdd_core 0 sg13g2_inv_4
Cload43 q43 0 29.6f
Xload44 load44 q44 vdd_core 0 sg13g2_inv_4
Cload44 q44 0 29.6f
Xload45 load45 q45 vdd_core 0 sg13g2_inv_4
Cload45 q45 0 29.6f
Xload46 load46 q46 vdd_core 0 sg13g2_inv_4
Cload46 q46 0 29.6f
Xload47 load47 q47 vdd_core 0 sg13g2_inv_4
Cload47 q47 0 29.6f
Xload48 load48 q48 vdd_core 0 sg13g2_inv_4
Cload48 q48 0 29.6f
Xload49 load49 q49 vdd_core 0 sg13g2_inv_4
Cload49 q49 0 29.6f
Xload50 load50 q50 vdd_core 0 sg13g2_inv_4
Cload50 q50 0 29.6f
Xload51 load51 q51 vdd_core 0 sg13g2_inv_4
Cload51 q51 0 29.6f
Xload52 load52 q52 vdd_core 0 sg13g2_inv_4
Cload52 q52 0 29.6f
Xload53 load53 q53 vdd_core 0 sg13g2_inv_4
Cload53 q53 0 29.6f
Xload54 load54 q54 vdd_core 0 sg13g2_inv_4
Cload54 q54 0 29.6f
Xload55 load55 q55 vdd_core 0 sg13g2_inv_4
Cload55 q55 0 29.6f
Xload56 load56 q56 vdd_core 0 sg13g2_inv_4
Cload56 q56 0 29.6f
Xload57 load57 q57 vdd_core 0 sg13g2_inv_4
Cload57 q57 0 29.6f
Xload58 load58 q58 vdd_core 0 sg13g2_inv_4
Cload58 q58 0 29.6f
Xload59 load59 q59 vdd_core 0 sg13g2_inv_4
Cload59 q59 0 29.6f
Xload60 load60 q60 vdd_core 0 sg13g2_inv_4
Cload60 q60 0 29.6f
Xload61 load61 q61 vdd_core 0 sg13g2_inv_4
Cload61 q61 0 29.6f
Xload62 load62 q62 vdd_core 0 sg13g2_inv_4
Cload62 q62 0 29.6f
Xload63 load63 q63 vdd_core 0 sg13g2_inv_4
Cload63 q63 0 29.6f
Xload64 load64 q64 vdd_core 0 sg13g2_inv_4
Cload64 q64 0 29.6f
Xload65 load65 q65 vdd_core 0 sg13g2_inv_4
Cload65 q65 0 29.6f
Xload66 load66 q66 vdd_core 0 sg13g2_inv_4
Cload66 q66 0 29.6f
Xload67 load67 q67 vdd_core 0 sg13g2_inv_4
Cload67 q67 0 29.6f
Xload68 load68 q68 vdd_core 0 sg13g2_inv_4
Cload68 q68 0 29.6f
Xload69 load69 q69 vdd_core 0 sg13g2_inv_4
Cload69 q69 0 29.6f
Xload70 load70 q70 vdd_core 0 sg13g2_inv_4
Cload70 q70 0 29.6f
Xload71 load71 q71 vdd_core 0 sg13g2_inv_4
Cload71 q71 0 29.6f
Xload72 load72 q72 vdd_core 0 sg13g2_inv_4
Cload72 q72 0 29.6f
Xload73 load73 q73 vdd_core 0 sg13g2_inv_4
Cload73 q73 0 29.6f
Xload74 load74 q74 vdd_core 0 sg13g2_inv_4
Cload74 q74 0 29.6f
Xload75 load75 q75 vdd_core 0 sg13g2_inv_4
Cload75 q75 0 29.6f
Xload76 load76 q76 vdd_core 0 sg13g2_inv_4
Cload76 q76 0 29.6f
Xload77 load77 q77 vdd_core 0 sg13g2_inv_4
Cload77 q77 0 29.6f
Xload78 load78 q78 vdd_core 0 sg13g2_inv_4
Cload78 q78 0 29.6f
Xload79 load79 q79 vdd_core 0 sg13g2_inv_4
Cload79 q79 0 29.6f
Xload80 load80 q80 vdd_core 0 sg13g2_inv_4
Cload80 q80 0 29.6f
Xload81 load81 q81 vdd_core 0 sg13g2_inv_4
Cload81 q81 0 29.6f
Xload82 load82 q82 vdd_core 0 sg13g2_inv_4
Cload82 q82 0 29.6f
Xload83 load83 q83 vdd_core 0 sg13g2_inv_4
Cload83 q83 0 29.6f
Xload84 load84 q84 vdd_core 0 sg13g2_inv_4
Cload84 q84 0 29.6f
Xload85 load85 q85 vdd_core 0 sg13g2_inv_4
Cload85 q85 0 29.6f
Xload86 load86 q86 vdd_core 0 sg13g2_inv_4
Cload86 q86 0 29.6f
Xload87 load87 q87 vdd_core 0 sg13g2_inv_4
Cload87 q87 0 29.6f
Xload88 load88 q88 vdd_core 0 sg13g2_inv_4
Cload88 q88 0 29.6f
Xload89 load89 q89 vdd_core 0 sg13g2_inv_4
Cload89 q89 0 29.6f
Xload90 load90 q90 vdd_core 0 sg13g2_inv_4
Cload90 q90 0 29.6f
Xload91 load91 q91 vdd_core 0 sg13g2_inv_4
Cload91 q91 0 29.6f
Xload92 load92 q92 vdd_core 0 sg13g2_inv_4
Cload92 q92 0 29.6f
Xload93 load93 q93 vdd_core 0 sg13g2_inv_4
Cload93 q93 0 29.6f
Xload94 load94 q94 vdd_core 0 sg13g2_inv_4
Cload94 q94 0 29.6f
Xload95 load95 q95 vdd_core 0 sg13g2_inv_4
Cload95 q95 0 29.6f
Xload96 load96 q96 vdd_core 0 sg13g2_inv_4
Cload96 q96 0 29.6f
Xload97 load97 q97 vdd_core 0 sg13g2_inv_4
Cload97 q97 0 29.6f
Xload98 load98 q98 vdd_core 0 sg13g2_inv_4
Cload98 q98 0 29.6f
Xload99 load99 q99 vdd_core 0 sg13g2_inv_4
Cload99 q99 0 29.6f
Xload100 load100 q100 vdd_core 0 sg13g2_inv_4
Cload100 q100 0 29.6f
Xload101 load101 q101 vdd_core 0 sg13g2_inv_4
Cload101 q101 0 29.6f
Xload102 load102 q102 vdd_core 0 sg13g2_inv_4
Cload102 q102 0 29.6f
Xload103 load103 q103 vdd_core 0 sg13g2_inv_4
Cload103 q103 0 29.6f
Xload104 load104 q104 vdd_core 0 sg13g2_inv_4
Cload104 q104 0 29.6f
Xload105 load105 q105 vdd_core 0 sg13g2_inv_4
Cload105 q105 0 29.6f
Xload106 load106 q106 vdd_core 0 sg13g2_inv_4
Cload106 q106 0 29.6f
Xload107 load107 q107 vdd_core 0 sg13g2_inv_4
Cload107 q107 0 29.6f
Xload108 load108 q108 vdd_core 0 sg13g2_inv_4
Cload108 q108 0 29.6f
Xload109 load109 q109 vdd_core 0 sg13g2_inv_4
Cload109 q109 0 29.6f
Xload110 load110 q110 vdd_core 0 sg13g2_inv_4
Cload110 q110 0 29.6f
Xload111 load111 q111 vdd_core 0 sg13g2_inv_4
Cload111 q111 0 29.6f
Xload112 load112 q112 vdd_core 0 sg13g2_inv_4
Cload112 q112 0 29.6f
Xload113 load113 q113 vdd_core 0 sg13g2_inv_4
Cload113 q113 0 29.6f
Xload114 load114 q114 vdd_core 0 sg13g2_inv_4
Cload114 q114 0 29.6f
Xload115 load115 q115 vdd_core 0 sg13g2_inv_4
Cload115 q115 0 29.6f
Xload116 load116 q116 vdd_core 0 sg13g2_inv_4
Cload116 q116 0 29.6f
Xload117 load117 q117 vdd_core 0 sg13g2_inv_4
Cload117 q117 0 29.6f
Xload118 load118 q118 vdd_core 0 sg13g2_inv_4
Cload118 q118 0 29.6f
Xload119 load119 q119 vdd_core 0 sg13g2_inv_4
Cload119 q119 0 29.6f
Xload120 load120 q120 vdd_core 0 sg13g2_inv_4
Cload120 q120 0 29.6f
Xload121 load121 q121 vdd_core 0 sg13g2_inv_4
Cload121 q121 0 29.6f
Xload122 load122 q122 vdd_core 0 sg13g2_inv_4
Cload122 q122 0 29.6f
Xload123 load123 q123 vdd_core 0 sg13g2_inv_4
Cload123 q123 0 29.6f
Xload124 load124 q124 vdd_core 0 sg13g2_inv_4
Cload124 q124 0 29.6f
Xload125 load125 q125 vdd_core 0 sg13g2_inv_4
Cload125 q125 0 29.6f
Xload126 load126 q126 vdd_core 0 sg13g2_inv_4
Cload126 q126 0 29.6f
Xload127 load127 q127 vdd_core 0 sg13g2_inv_4
Cload127 q127 0 29.6f

* analysis
.control
save v(vdd_core) v(strobe1) v(strobe2) v(strobe3) v(strobe4) v(strobe5) v(strobe6) v(strobe7)
+ v(strobe8) v(strobe9) v(strobe10) v(strobe11) v(strobe12) v(strobe13) v(strobe14) v(strobe15)
+ v(strobe16) v(strobe17) v(strobe18) v(strobe19) v(strobe20) v(strobe21) v(strobe22) v(strobe23)
+ v(strobe24) v(strobe25) v(strobe26) v(strobe27) v(strobe28) v(strobe29) v(strobe30) v(strobe31)
+ v(strobe32) v(strobe33) v(strobe34) v(strobe35) v(strobe36) v(strobe37) v(strobe38) v(strobe39)
+ v(strobe40) v(strobe41) v(strobe42) v(strobe43) v(strobe44) v(strobe45) v(strobe46) v(strobe47)
+ v(strobe48) v(strobe49) v(strobe50) v(strobe51) v(strobe52) v(strobe53) v(strobe54) v(strobe55)
+ v(strobe56) v(strobe57) v(strobe58) v(strobe59) v(strobe60) v(strobe61) v(strobe62) v(strobe63)
+ v(strobe64) v(strobe65) v(strobe66) v(strobe67) v(strobe68) v(strobe69) v(strobe70) v(strobe71)
+ v(strobe72) v(strobe73) v(strobe74) v(strobe75) v(strobe76) v(strobe77) v(strobe78) v(strobe79)
+ v(strobe80) v(strobe81) v(strobe82) v(strobe83) v(strobe84) v(strobe85) v(strobe86) v(strobe87)
+ v(strobe88) v(strobe89) v(strobe90) v(strobe91) v(strobe92) v(strobe93) v(strobe94) v(strobe95)
+ v(strobe96) v(strobe97) v(strobe98) v(strobe99) v(strobe100) v(strobe101) v(strobe102)
+ v(strobe103) v(strobe104) v(strobe105) v(strobe106) v(strobe107) v(strobe108) v(strobe109)
+ v(strobe110) v(strobe111) v(strobe112) v(strobe113) v(strobe114) v(strobe115) v(strobe116)
+ v(strobe117) v(strobe118) v(strobe119) v(strobe120) v(strobe121) v(strobe122) v(strobe123)
+ v(strobe124) v(strobe125) v(strobe126) v(strobe127) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21)
+ v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35)
+ v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49)
+ v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
+ v(q64) v(q65) v(q66) v(q67) v(q68) v(q69) v(q70) v(q71) v(q72) v(q73) v(q74) v(q75) v(q76) v(q77)
+ v(q78) v(q79) v(q80) v(q81) v(q82) v(q83) v(q84) v(q85) v(q86) v(q87) v(q88) v(q89) v(q90) v(q91)
+ v(q92) v(q93) v(q94) v(q95) v(q96) v(q97) v(q98) v(q99) v(q100) v(q101) v(q102) v(q103) v(q104)
+ v(q105) v(q106) v(q107) v(q108) v(q109) v(q110) v(q111) v(q112) v(q113) v(q114) v(q115) v(q116)
+ v(q117) v(q118) v(q119) v(q120) v(q121) v(q122) v(q123) v(q124) v(q125) v(q126) v(q127)
tran 20p 11n uic

let half = 0.5 * v(vdd_core)[length(time) - 1]
let index = vector(length(time))
let worst = 0
let decided = 0

* delay from the second strobe's rise to its q's rise and from the third's to q's fall; a q that does
* not change by the next strobe fall or by the end of the run, or that was not at its old level at the
* strobe, reads as the whole interval
let second_end = vecmax(index * (time lt 8n))
let third_end = length(time) - 1
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
  let before = vecmax(index * (time gt 5n) * (time lt 7n) * (v(strobe$k) lt half))
  let rise = v(strobe$k)[before + 1] - v(strobe$k)[before]
  let strobe_at = time[before] + (half - v(strobe$k)[before]) / rise * (time[before + 1] - time[before])
  let last = vecmax(index * (time gt strobe_at) * (time lt 8n) * (v(q$k) lt half))
  let moved = (v(q$k)[second_end] gt half) * (v(q$k)[before] lt half)
  let step = v(q$k)[last + moved] - v(q$k)[last]
  let step = step + (step eq 0) * 1e-9
  let crossing = time[last] + moved * (half - v(q$k)[last]) / step * (time[last + moved] - time[last])
  let delay = moved * (crossing - strobe_at) + (1 - moved) * (time[second_end] - strobe_at)
  let worst = (delay gt worst) * delay + (delay le worst) * worst
  let decided = decided + moved

  let before = vecmax(index * (time gt 9n) * (time lt 10.5n) * (v(strobe$k) lt half))
  let rise = v(strobe$k)[before + 1] - v(strobe$k)[before]
  let strobe_at = time[before] + (half - v(strobe$k)[before]) / rise * (time[before + 1] - time[before])
  let last = vecmax(index * (time gt strobe_at) * (v(q$k) gt half))
  let moved = (v(q$k)[third_end] lt half) * (v(q$k)[before] gt half)
  let step = v(q$k)[last + moved] - v(q$k)[last]
  let step = step + (step eq 0) * 1e-9
  let crossing = time[last] + moved * (half - v(q$k)[last]) / step * (time[last + moved] - time[last])
  let delay = moved * (crossing - strobe_at) + (1 - moved) * (time[third_end] - strobe_at)
  let worst = (delay gt worst) * delay + (delay le worst) * worst
  let decided = decided + moved
end
let worst_decision = worst * 1e12
echo "worst_decision_ps = $&worst_decision"
echo "decided = $&decided"
.endc

.end
