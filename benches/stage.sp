* stage delay of the INV-NOR line with flip-flop inputs on every node

.option klu method=gear reltol=1e-3

* rails ramp up from zero, so the run starts from power-up and needs no operating point
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vmon vmon_rail 0 pwl(0 0 0.2n {vmon})

* clock through a 50 ohm source, clear and launch from core-rail inverters
Vclk clk_src 0 pwl(0 0 1.5n 0 1.55n {vdd})
Rclk clk_src clk 50
Xbuf1_n clk_b clk 0 0 sg13_lv_nmos w=1u l=0.13u
Xbuf1_p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u
Xbuf2_n clk_d clk_b 0 0 sg13_lv_nmos w=4u l=0.13u
Xbuf2_p clk_d clk_b vdd vdd sg13_lv_pmos w=8u l=0.13u
Xclr_n clear clk_d 0 0 sg13_lv_nmos w=16u l=0.13u
Xclr_p clear clk_d vdd vdd sg13_lv_pmos w=32u l=0.13u
Xlau_n launch clear 0 0 sg13_lv_nmos w=1u l=0.13u
Xlau_p launch clear vdd vdd sg13_lv_pmos w=2u l=0.13u

* line with a grounded gate on every tap, of the charge of a precharged flip-flop input (0.6 fF)
Xline launch clear i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47 i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63 i64 i65 i66 i67 i68 i69 i70 i71 i72 i73 i74 i75 i76 i77 i78 i79 i80 i81 i82 i83 i84 i85 i86 i87 i88 i89 i90 i91 i92 i93 i94 i95 i96 i97 i98 i99 i100 i101 i102 i103 i104 i105 i106 i107 i108 i109 i110 i111 i112 i113 i114 i115 i116 i117 i118 i119 i120 i121 i122 i123 i124 i125 i126 i127 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 n64 n65 n66 n67 n68 n69 n70 n71 n72 n73 n74 n75 n76 n77 n78 n79 n80 n81 n82 n83 n84 n85 n86 n87 n88 n89 n90 n91 n92 n93 n94 n95 n96 n97 n98 n99 n100 n101 n102 n103 n104 n105 n106 n107 n108 n109 n110 n111 n112 n113 n114 n115 n116 n117 n118 n119 n120 n121 n122 n123 n124 n125 n126 n127 vmon_rail 0 line
Xtap_i1 0 i1 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n1 0 n1 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i2 0 i2 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n2 0 n2 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i3 0 i3 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n3 0 n3 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i4 0 i4 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n4 0 n4 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i5 0 i5 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n5 0 n5 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i6 0 i6 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n6 0 n6 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i7 0 i7 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n7 0 n7 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i8 0 i8 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n8 0 n8 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i9 0 i9 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n9 0 n9 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i10 0 i10 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n10 0 n10 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i11 0 i11 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n11 0 n11 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i12 0 i12 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n12 0 n12 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i13 0 i13 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n13 0 n13 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i14 0 i14 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n14 0 n14 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i15 0 i15 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n15 0 n15 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i16 0 i16 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n16 0 n16 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i17 0 i17 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n17 0 n17 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i18 0 i18 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n18 0 n18 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i19 0 i19 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n19 0 n19 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i20 0 i20 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n20 0 n20 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i21 0 i21 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n21 0 n21 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i22 0 i22 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n22 0 n22 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i23 0 i23 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n23 0 n23 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i24 0 i24 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n24 0 n24 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i25 0 i25 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n25 0 n25 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i26 0 i26 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n26 0 n26 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i27 0 i27 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n27 0 n27 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i28 0 i28 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n28 0 n28 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i29 0 i29 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n29 0 n29 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i30 0 i30 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n30 0 n30 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i31 0 i31 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n31 0 n31 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i32 0 i32 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n32 0 n32 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i33 0 i33 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n33 0 n33 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i34 0 i34 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n34 0 n34 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i35 0 i35 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n35 0 n35 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i36 0 i36 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n36 0 n36 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i37 0 i37 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n37 0 n37 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i38 0 i38 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n38 0 n38 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i39 0 i39 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n39 0 n39 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i40 0 i40 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n40 0 n40 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i41 0 i41 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n41 0 n41 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i42 0 i42 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n42 0 n42 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i43 0 i43 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n43 0 n43 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i44 0 i44 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n44 0 n44 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i45 0 i45 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n45 0 n45 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i46 0 i46 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n46 0 n46 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i47 0 i47 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n47 0 n47 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i48 0 i48 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n48 0 n48 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i49 0 i49 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n49 0 n49 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i50 0 i50 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n50 0 n50 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i51 0 i51 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n51 0 n51 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i52 0 i52 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n52 0 n52 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i53 0 i53 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n53 0 n53 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i54 0 i54 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n54 0 n54 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i55 0 i55 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n55 0 n55 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i56 0 i56 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n56 0 n56 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i57 0 i57 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n57 0 n57 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i58 0 i58 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n58 0 n58 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i59 0 i59 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n59 0 n59 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i60 0 i60 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n60 0 n60 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i61 0 i61 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n61 0 n61 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i62 0 i62 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n62 0 n62 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i63 0 i63 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n63 0 n63 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i64 0 i64 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n64 0 n64 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i65 0 i65 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n65 0 n65 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i66 0 i66 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n66 0 n66 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i67 0 i67 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n67 0 n67 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i68 0 i68 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n68 0 n68 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i69 0 i69 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n69 0 n69 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i70 0 i70 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n70 0 n70 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i71 0 i71 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n71 0 n71 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i72 0 i72 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n72 0 n72 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i73 0 i73 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n73 0 n73 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i74 0 i74 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n74 0 n74 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i75 0 i75 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n75 0 n75 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i76 0 i76 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n76 0 n76 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i77 0 i77 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n77 0 n77 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i78 0 i78 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n78 0 n78 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i79 0 i79 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n79 0 n79 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i80 0 i80 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n80 0 n80 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i81 0 i81 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n81 0 n81 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i82 0 i82 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n82 0 n82 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i83 0 i83 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n83 0 n83 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i84 0 i84 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n84 0 n84 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i85 0 i85 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n85 0 n85 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i86 0 i86 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n86 0 n86 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i87 0 i87 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n87 0 n87 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i88 0 i88 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n88 0 n88 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i89 0 i89 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n89 0 n89 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i90 0 i90 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n90 0 n90 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i91 0 i91 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n91 0 n91 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i92 0 i92 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n92 0 n92 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i93 0 i93 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n93 0 n93 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i94 0 i94 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n94 0 n94 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i95 0 i95 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n95 0 n95 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i96 0 i96 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n96 0 n96 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i97 0 i97 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n97 0 n97 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i98 0 i98 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n98 0 n98 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i99 0 i99 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n99 0 n99 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i100 0 i100 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n100 0 n100 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i101 0 i101 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n101 0 n101 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i102 0 i102 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n102 0 n102 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i103 0 i103 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n103 0 n103 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i104 0 i104 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n104 0 n104 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i105 0 i105 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n105 0 n105 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i106 0 i106 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n106 0 n106 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i107 0 i107 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n107 0 n107 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i108 0 i108 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n108 0 n108 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i109 0 i109 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n109 0 n109 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i110 0 i110 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n110 0 n110 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i111 0 i111 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n111 0 n111 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i112 0 i112 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n112 0 n112 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i113 0 i113 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n113 0 n113 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i114 0 i114 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n114 0 n114 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i115 0 i115 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n115 0 n115 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i116 0 i116 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n116 0 n116 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i117 0 i117 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n117 0 n117 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i118 0 i118 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n118 0 n118 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i119 0 i119 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n119 0 n119 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i120 0 i120 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n120 0 n120 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i121 0 i121 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n121 0 n121 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i122 0 i122 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n122 0 n122 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i123 0 i123 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n123 0 n123 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i124 0 i124 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n124 0 n124 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i125 0 i125 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n125 0 n125 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i126 0 i126 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n126 0 n126 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_i127 0 i127 0 0 sg13_lv_nmos w=0.38u l=0.13u
Xtap_n127 0 n127 0 0 sg13_lv_nmos w=0.38u l=0.13u

.control
save v(vmon_rail) v(i8) v(i24) v(n8)
tran 10p 10n uic
let half = v(vmon_rail)[length(v(vmon_rail)) - 1] / 2
meas tran t_i8 when v(i8)=half fall=1 from=1.5n
meas tran t_i24 when v(i24)=half fall=1 from=1.5n
meas tran t_n8 when v(n8)=half rise=1 from=1.5n
let stage = (t_i24 - t_i8) / 16 * 1e12
let inverter = (t_i24 - t_n8 - 15 * (t_i24 - t_i8) / 16) * 1e12
echo "stage_delay_ps = $&stage"
echo "inverter_part_ps = $&inverter"
.endc
.end
