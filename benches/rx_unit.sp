* clock receiver rx: duty-cycle distortion, clear and launch timing, strobe root and logic clock delays

.option method=gear reltol=1e-4

* rails, loads on their own supply so the rx current stands alone
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vmon vmon_rail 0 {vmon}

* 125 mhz clock, 100 ps edges, 50 ohm source
Vclk clk_src 0 pulse(0 {vdd} 0.5n 100p 100p 3.9n 8n)
Rclk clk_src clk_in 50

* device under test
Xrx clk_in launch clear strobe_root clk_logic vdd 0 rx

* line with one 0.8u flip-flop input gate on every tap, estimated
Xline launch clear i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47 i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63 i64 i65 i66 i67 i68 i69 i70 i71 i72 i73 i74 i75 i76 i77 i78 i79 i80 i81 i82 i83 i84 i85 i86 i87 i88 i89 i90 i91 i92 i93 i94 i95 i96 i97 i98 i99 i100 i101 i102 i103 i104 i105 i106 i107 i108 i109 i110 i111 i112 i113 i114 i115 i116 i117 i118 i119 i120 i121 i122 i123 i124 i125 i126 i127 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 n64 n65 n66 n67 n68 n69 n70 n71 n72 n73 n74 n75 n76 n77 n78 n79 n80 n81 n82 n83 n84 n85 n86 n87 n88 n89 n90 n91 n92 n93 n94 n95 n96 n97 n98 n99 n100 n101 n102 n103 n104 n105 n106 n107 n108 n109 n110 n111 n112 n113 n114 n115 n116 n117 n118 n119 n120 n121 n122 n123 n124 n125 n126 n127 vmon_rail 0 line
Xtap_i1 0 i1 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n1 0 n1 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i2 0 i2 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n2 0 n2 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i3 0 i3 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n3 0 n3 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i4 0 i4 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n4 0 n4 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i5 0 i5 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n5 0 n5 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i6 0 i6 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n6 0 n6 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i7 0 i7 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n7 0 n7 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i8 0 i8 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n8 0 n8 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i9 0 i9 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n9 0 n9 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i10 0 i10 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n10 0 n10 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i11 0 i11 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n11 0 n11 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i12 0 i12 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n12 0 n12 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i13 0 i13 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n13 0 n13 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i14 0 i14 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n14 0 n14 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i15 0 i15 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n15 0 n15 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i16 0 i16 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n16 0 n16 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i17 0 i17 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n17 0 n17 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i18 0 i18 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n18 0 n18 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i19 0 i19 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n19 0 n19 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i20 0 i20 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n20 0 n20 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i21 0 i21 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n21 0 n21 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i22 0 i22 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n22 0 n22 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i23 0 i23 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n23 0 n23 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i24 0 i24 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n24 0 n24 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i25 0 i25 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n25 0 n25 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i26 0 i26 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n26 0 n26 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i27 0 i27 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n27 0 n27 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i28 0 i28 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n28 0 n28 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i29 0 i29 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n29 0 n29 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i30 0 i30 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n30 0 n30 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i31 0 i31 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n31 0 n31 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i32 0 i32 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n32 0 n32 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i33 0 i33 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n33 0 n33 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i34 0 i34 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n34 0 n34 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i35 0 i35 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n35 0 n35 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i36 0 i36 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n36 0 n36 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i37 0 i37 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n37 0 n37 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i38 0 i38 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n38 0 n38 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i39 0 i39 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n39 0 n39 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i40 0 i40 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n40 0 n40 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i41 0 i41 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n41 0 n41 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i42 0 i42 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n42 0 n42 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i43 0 i43 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n43 0 n43 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i44 0 i44 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n44 0 n44 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i45 0 i45 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n45 0 n45 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i46 0 i46 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n46 0 n46 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i47 0 i47 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n47 0 n47 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i48 0 i48 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n48 0 n48 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i49 0 i49 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n49 0 n49 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i50 0 i50 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n50 0 n50 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i51 0 i51 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n51 0 n51 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i52 0 i52 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n52 0 n52 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i53 0 i53 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n53 0 n53 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i54 0 i54 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n54 0 n54 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i55 0 i55 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n55 0 n55 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i56 0 i56 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n56 0 n56 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i57 0 i57 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n57 0 n57 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i58 0 i58 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n58 0 n58 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i59 0 i59 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n59 0 n59 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i60 0 i60 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n60 0 n60 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i61 0 i61 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n61 0 n61 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i62 0 i62 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n62 0 n62 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i63 0 i63 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n63 0 n63 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i64 0 i64 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n64 0 n64 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i65 0 i65 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n65 0 n65 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i66 0 i66 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n66 0 n66 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i67 0 i67 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n67 0 n67 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i68 0 i68 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n68 0 n68 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i69 0 i69 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n69 0 n69 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i70 0 i70 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n70 0 n70 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i71 0 i71 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n71 0 n71 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i72 0 i72 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n72 0 n72 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i73 0 i73 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n73 0 n73 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i74 0 i74 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n74 0 n74 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i75 0 i75 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n75 0 n75 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i76 0 i76 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n76 0 n76 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i77 0 i77 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n77 0 n77 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i78 0 i78 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n78 0 n78 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i79 0 i79 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n79 0 n79 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i80 0 i80 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n80 0 n80 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i81 0 i81 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n81 0 n81 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i82 0 i82 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n82 0 n82 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i83 0 i83 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n83 0 n83 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i84 0 i84 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n84 0 n84 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i85 0 i85 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n85 0 n85 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i86 0 i86 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n86 0 n86 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i87 0 i87 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n87 0 n87 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i88 0 i88 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n88 0 n88 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i89 0 i89 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n89 0 n89 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i90 0 i90 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n90 0 n90 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i91 0 i91 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n91 0 n91 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i92 0 i92 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n92 0 n92 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i93 0 i93 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n93 0 n93 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i94 0 i94 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n94 0 n94 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i95 0 i95 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n95 0 n95 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i96 0 i96 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n96 0 n96 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i97 0 i97 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n97 0 n97 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i98 0 i98 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n98 0 n98 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i99 0 i99 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n99 0 n99 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i100 0 i100 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n100 0 n100 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i101 0 i101 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n101 0 n101 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i102 0 i102 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n102 0 n102 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i103 0 i103 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n103 0 n103 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i104 0 i104 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n104 0 n104 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i105 0 i105 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n105 0 n105 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i106 0 i106 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n106 0 n106 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i107 0 i107 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n107 0 n107 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i108 0 i108 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n108 0 n108 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i109 0 i109 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n109 0 n109 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i110 0 i110 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n110 0 n110 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i111 0 i111 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n111 0 n111 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i112 0 i112 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n112 0 n112 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i113 0 i113 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n113 0 n113 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i114 0 i114 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n114 0 n114 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i115 0 i115 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n115 0 n115 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i116 0 i116 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n116 0 n116 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i117 0 i117 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n117 0 n117 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i118 0 i118 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n118 0 n118 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i119 0 i119 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n119 0 n119 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i120 0 i120 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n120 0 n120 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i121 0 i121 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n121 0 n121 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i122 0 i122 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n122 0 n122 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i123 0 i123 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n123 0 n123 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i124 0 i124 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n124 0 n124 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i125 0 i125 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n125 0 n125 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i126 0 i126 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n126 0 n126 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_i127 0 i127 0 0 sg13_lv_nmos w=0.8u l=0.13u
Xtap_n127 0 n127 0 0 sg13_lv_nmos w=0.8u l=0.13u

* dc solution starts from the cleared line, because at the slow corner the operating point
* of the line and its tap loads fails without it
.nodeset
+ v(i1)={vmon} v(n1)=0 v(i2)={vmon} v(n2)=0 v(i3)={vmon} v(n3)=0 v(i4)={vmon} v(n4)=0 v(i5)={vmon} v(n5)=0 v(i6)={vmon} v(n6)=0 v(i7)={vmon} v(n7)=0 v(i8)={vmon} v(n8)=0
+ v(i9)={vmon} v(n9)=0 v(i10)={vmon} v(n10)=0 v(i11)={vmon} v(n11)=0 v(i12)={vmon} v(n12)=0 v(i13)={vmon} v(n13)=0 v(i14)={vmon} v(n14)=0 v(i15)={vmon} v(n15)=0 v(i16)={vmon} v(n16)=0
+ v(i17)={vmon} v(n17)=0 v(i18)={vmon} v(n18)=0 v(i19)={vmon} v(n19)=0 v(i20)={vmon} v(n20)=0 v(i21)={vmon} v(n21)=0 v(i22)={vmon} v(n22)=0 v(i23)={vmon} v(n23)=0 v(i24)={vmon} v(n24)=0
+ v(i25)={vmon} v(n25)=0 v(i26)={vmon} v(n26)=0 v(i27)={vmon} v(n27)=0 v(i28)={vmon} v(n28)=0 v(i29)={vmon} v(n29)=0 v(i30)={vmon} v(n30)=0 v(i31)={vmon} v(n31)=0 v(i32)={vmon} v(n32)=0
+ v(i33)={vmon} v(n33)=0 v(i34)={vmon} v(n34)=0 v(i35)={vmon} v(n35)=0 v(i36)={vmon} v(n36)=0 v(i37)={vmon} v(n37)=0 v(i38)={vmon} v(n38)=0 v(i39)={vmon} v(n39)=0 v(i40)={vmon} v(n40)=0
+ v(i41)={vmon} v(n41)=0 v(i42)={vmon} v(n42)=0 v(i43)={vmon} v(n43)=0 v(i44)={vmon} v(n44)=0 v(i45)={vmon} v(n45)=0 v(i46)={vmon} v(n46)=0 v(i47)={vmon} v(n47)=0 v(i48)={vmon} v(n48)=0
+ v(i49)={vmon} v(n49)=0 v(i50)={vmon} v(n50)=0 v(i51)={vmon} v(n51)=0 v(i52)={vmon} v(n52)=0 v(i53)={vmon} v(n53)=0 v(i54)={vmon} v(n54)=0 v(i55)={vmon} v(n55)=0 v(i56)={vmon} v(n56)=0
+ v(i57)={vmon} v(n57)=0 v(i58)={vmon} v(n58)=0 v(i59)={vmon} v(n59)=0 v(i60)={vmon} v(n60)=0 v(i61)={vmon} v(n61)=0 v(i62)={vmon} v(n62)=0 v(i63)={vmon} v(n63)=0 v(i64)={vmon} v(n64)=0
+ v(i65)={vmon} v(n65)=0 v(i66)={vmon} v(n66)=0 v(i67)={vmon} v(n67)=0 v(i68)={vmon} v(n68)=0 v(i69)={vmon} v(n69)=0 v(i70)={vmon} v(n70)=0 v(i71)={vmon} v(n71)=0 v(i72)={vmon} v(n72)=0
+ v(i73)={vmon} v(n73)=0 v(i74)={vmon} v(n74)=0 v(i75)={vmon} v(n75)=0 v(i76)={vmon} v(n76)=0 v(i77)={vmon} v(n77)=0 v(i78)={vmon} v(n78)=0 v(i79)={vmon} v(n79)=0 v(i80)={vmon} v(n80)=0
+ v(i81)={vmon} v(n81)=0 v(i82)={vmon} v(n82)=0 v(i83)={vmon} v(n83)=0 v(i84)={vmon} v(n84)=0 v(i85)={vmon} v(n85)=0 v(i86)={vmon} v(n86)=0 v(i87)={vmon} v(n87)=0 v(i88)={vmon} v(n88)=0
+ v(i89)={vmon} v(n89)=0 v(i90)={vmon} v(n90)=0 v(i91)={vmon} v(n91)=0 v(i92)={vmon} v(n92)=0 v(i93)={vmon} v(n93)=0 v(i94)={vmon} v(n94)=0 v(i95)={vmon} v(n95)=0 v(i96)={vmon} v(n96)=0
+ v(i97)={vmon} v(n97)=0 v(i98)={vmon} v(n98)=0 v(i99)={vmon} v(n99)=0 v(i100)={vmon} v(n100)=0 v(i101)={vmon} v(n101)=0 v(i102)={vmon} v(n102)=0 v(i103)={vmon} v(n103)=0 v(i104)={vmon} v(n104)=0
+ v(i105)={vmon} v(n105)=0 v(i106)={vmon} v(n106)=0 v(i107)={vmon} v(n107)=0 v(i108)={vmon} v(n108)=0 v(i109)={vmon} v(n109)=0 v(i110)={vmon} v(n110)=0 v(i111)={vmon} v(n111)=0 v(i112)={vmon} v(n112)=0
+ v(i113)={vmon} v(n113)=0 v(i114)={vmon} v(n114)=0 v(i115)={vmon} v(n115)=0 v(i116)={vmon} v(n116)=0 v(i117)={vmon} v(n117)=0 v(i118)={vmon} v(n118)=0 v(i119)={vmon} v(n119)=0 v(i120)={vmon} v(n120)=0
+ v(i121)={vmon} v(n121)=0 v(i122)={vmon} v(n122)=0 v(i123)={vmon} v(n123)=0 v(i124)={vmon} v(n124)=0 v(i125)={vmon} v(n125)=0 v(i126)={vmon} v(n126)=0 v(i127)={vmon} v(n127)=0

* strobe tree, each leaf loaded by one gate the size of a flip-flop's strobe input, estimated
Xstrobe strobe_root strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 strobe8 strobe9 strobe10 strobe11 strobe12 strobe13 strobe14 strobe15 strobe16 strobe17 strobe18 strobe19 strobe20 strobe21 strobe22 strobe23 strobe24 strobe25 strobe26 strobe27 strobe28 strobe29 strobe30 strobe31 strobe32 strobe33 strobe34 strobe35 strobe36 strobe37 strobe38 strobe39 strobe40 strobe41 strobe42 strobe43 strobe44 strobe45 strobe46 strobe47 strobe48 strobe49 strobe50 strobe51 strobe52 strobe53 strobe54 strobe55 strobe56 strobe57 strobe58 strobe59 strobe60 strobe61 strobe62 strobe63 strobe64 strobe65 strobe66 strobe67 strobe68 strobe69 strobe70 strobe71 strobe72 strobe73 strobe74 strobe75 strobe76 strobe77 strobe78 strobe79 strobe80 strobe81 strobe82 strobe83 strobe84 strobe85 strobe86 strobe87 strobe88 strobe89 strobe90 strobe91 strobe92 strobe93 strobe94 strobe95 strobe96 strobe97 strobe98 strobe99 strobe100 strobe101 strobe102 strobe103 strobe104 strobe105 strobe106 strobe107 strobe108 strobe109 strobe110 strobe111 strobe112 strobe113 strobe114 strobe115 strobe116 strobe117 strobe118 strobe119 strobe120 strobe121 strobe122 strobe123 strobe124 strobe125 strobe126 strobe127 strobe128 vdd_load 0 strobe
Xleaf1 0 strobe1 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf2 0 strobe2 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf3 0 strobe3 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf4 0 strobe4 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf5 0 strobe5 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf6 0 strobe6 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf7 0 strobe7 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf8 0 strobe8 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf9 0 strobe9 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf10 0 strobe10 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf11 0 strobe11 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf12 0 strobe12 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf13 0 strobe13 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf14 0 strobe14 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf15 0 strobe15 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf16 0 strobe16 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf17 0 strobe17 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf18 0 strobe18 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf19 0 strobe19 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf20 0 strobe20 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf21 0 strobe21 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf22 0 strobe22 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf23 0 strobe23 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf24 0 strobe24 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf25 0 strobe25 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf26 0 strobe26 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf27 0 strobe27 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf28 0 strobe28 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf29 0 strobe29 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf30 0 strobe30 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf31 0 strobe31 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf32 0 strobe32 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf33 0 strobe33 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf34 0 strobe34 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf35 0 strobe35 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf36 0 strobe36 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf37 0 strobe37 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf38 0 strobe38 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf39 0 strobe39 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf40 0 strobe40 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf41 0 strobe41 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf42 0 strobe42 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf43 0 strobe43 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf44 0 strobe44 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf45 0 strobe45 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf46 0 strobe46 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf47 0 strobe47 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf48 0 strobe48 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf49 0 strobe49 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf50 0 strobe50 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf51 0 strobe51 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf52 0 strobe52 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf53 0 strobe53 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf54 0 strobe54 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf55 0 strobe55 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf56 0 strobe56 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf57 0 strobe57 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf58 0 strobe58 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf59 0 strobe59 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf60 0 strobe60 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf61 0 strobe61 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf62 0 strobe62 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf63 0 strobe63 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf64 0 strobe64 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf65 0 strobe65 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf66 0 strobe66 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf67 0 strobe67 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf68 0 strobe68 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf69 0 strobe69 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf70 0 strobe70 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf71 0 strobe71 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf72 0 strobe72 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf73 0 strobe73 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf74 0 strobe74 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf75 0 strobe75 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf76 0 strobe76 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf77 0 strobe77 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf78 0 strobe78 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf79 0 strobe79 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf80 0 strobe80 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf81 0 strobe81 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf82 0 strobe82 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf83 0 strobe83 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf84 0 strobe84 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf85 0 strobe85 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf86 0 strobe86 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf87 0 strobe87 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf88 0 strobe88 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf89 0 strobe89 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf90 0 strobe90 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf91 0 strobe91 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf92 0 strobe92 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf93 0 strobe93 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf94 0 strobe94 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf95 0 strobe95 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf96 0 strobe96 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf97 0 strobe97 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf98 0 strobe98 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf99 0 strobe99 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf100 0 strobe100 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf101 0 strobe101 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf102 0 strobe102 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf103 0 strobe103 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf104 0 strobe104 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf105 0 strobe105 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf106 0 strobe106 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf107 0 strobe107 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf108 0 strobe108 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf109 0 strobe109 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf110 0 strobe110 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf111 0 strobe111 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf112 0 strobe112 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf113 0 strobe113 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf114 0 strobe114 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf115 0 strobe115 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf116 0 strobe116 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf117 0 strobe117 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf118 0 strobe118 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf119 0 strobe119 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf120 0 strobe120 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf121 0 strobe121 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf122 0 strobe122 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf123 0 strobe123 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf124 0 strobe124 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf125 0 strobe125 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf126 0 strobe126 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf127 0 strobe127 0 0 sg13_lv_nmos w=2.6u l=0.13u
Xleaf128 0 strobe128 0 0 sg13_lv_nmos w=2.6u l=0.13u

* nine logic registers, plus 20 ff of estimated clock wire
Xreg1 reg_q1 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xreg2 reg_q2 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xreg3 reg_q3 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xreg4 reg_q4 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xreg5 reg_q5 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xreg6 reg_q6 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xreg7 reg_q7 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xreg8 reg_q8 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Xreg9 reg_q9 clk_logic 0 vdd_load vdd_load 0 sg13g2_dfrbpq_1
Clogic_wire clk_logic 0 20f

.control
save v(vdd) v(vmon_rail) v(clk_in) v(xrx.clk_b) v(clear) v(launch) v(strobe_root) v(strobe1) v(clk_logic) v(i8) i(vdd)
tran 5p 16.6n

let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let idle = v(vmon_rail)[0] * 0.9

* second cycle, so the ramp and the line start from a cycle of their own
meas tran in_rise when v(clk_in)=half rise=2
meas tran in_fall when v(clk_in)=half fall=2
meas tran recv_fall when v(xrx.clk_b)=half fall=2
meas tran recv_rise when v(xrx.clk_b)=half rise=2
meas tran clear_fall when v(clear)=half fall=2
meas tran clear_rise when v(clear)=half rise=2
meas tran launch_rise when v(launch)=half rise=2
meas tran root_rise when v(strobe_root)=half rise=2
meas tran leaf_rise when v(strobe1)=half rise=2
meas tran logic_rise when v(clk_logic)=half rise=2
meas tran logic_fall when v(clk_logic)=half fall=2
meas tran clear_edge trig v(clear) val=high fall=2 targ v(clear) val=low fall=2

* first cycle for supply current and line recovery
meas tran rx_current avg i(vdd) from=0.55n to=8.55n
meas tran in_rise_first when v(clk_in)=half rise=1
meas tran tap_back when v(i8)=idle rise=1

let dcd = ((recv_rise - recv_fall) - (in_fall - in_rise)) * 1e12
let dcd_logic = ((logic_fall - logic_rise) - (in_fall - in_rise)) * 1e12
let release = (clear_fall - in_rise) * 1e9
let launch_delay = (launch_rise - in_rise) * 1e9
let launch_gap = (launch_rise - clear_fall) * 1e12
let root_delay = (root_rise - in_fall) * 1e9
let gap = (clear_rise - root_rise) * 1e9
let leaf_delay = (leaf_rise - in_fall) * 1e9
let leaf_gap = (clear_rise - leaf_rise) * 1e9
let return = (clear_rise - in_fall) * 1e9
let logic_delay = (logic_rise - in_rise) * 1e9
let fall_time = clear_edge * 1e12
let power = -rx_current * v(vdd)[0] * 1e6
let idle_margin = (in_rise - tap_back) * 1e9
echo "dcd_ps = $&dcd"
echo "dcd_logic_ps = $&dcd_logic"
echo "clear_release_ns = $&release"
echo "clear_fall_ps = $&fall_time"
echo "launch_ns = $&launch_delay"
echo "launch_after_clear_ps = $&launch_gap"
echo "strobe_root_ns = $&root_delay"
echo "clear_gap_ns = $&gap"
echo "strobe_leaf_ns = $&leaf_delay"
echo "clear_after_leaf_ns = $&leaf_gap"
echo "clear_return_ns = $&return"
echo "clk_logic_ns = $&logic_delay"
echo "line_idle_margin_ns = $&idle_margin"
echo "rx_power_uw = $&power"
.endc
.end
