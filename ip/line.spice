* INV-NOR delay line on the monitored rail

.subckt line_stage prev i n clear vmon vss
* inverter, falling i is the timed edge
Xinv_n i prev vss vss sg13_lv_nmos w=2.0u l=0.13u
* restores i during clear only; 0.5u brings i back to 90% of vmon within 0.95 ns of clear at
* 0.80 V slow and cold, where 0.15u needed 1.6 ns and left the next launch a partly cleared line
Xinv_p i prev vmon vmon sg13_lv_pmos w=0.5u l=0.13u

* nor2, rising n is the timed edge
* clear pmos at the rail end, wide because its gate is static while the edge runs
Xclr_p mid clear vmon vmon sg13_lv_pmos w=6.0u l=0.13u
Xdat_p n i mid vmon sg13_lv_pmos w=3.0u l=0.13u
* holds n low ahead of the edge, never timed
Xdat_n n i vss vss sg13_lv_nmos w=0.15u l=0.13u
* all stages clear in parallel, so the minimum device is fast enough
Xclr_n n clear vss vss sg13_lv_nmos w=0.15u l=0.13u

* fills the empty strip under the vss spine, and gives each stage its own charge for the clear edge
Xdecap vss vmon vss vss sg13_lv_nmos w=5.05u l=0.75u
.ends line_stage

.subckt line launch clear i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21
+ i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45
+ i46 i47 i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63 i64 i65 i66 i67 i68 i69
+ i70 i71 i72 i73 i74 i75 i76 i77 i78 i79 i80 i81 i82 i83 i84 i85 i86 i87 i88 i89 i90 i91 i92 i93
+ i94 i95 i96 i97 i98 i99 i100 i101 i102 i103 i104 i105 i106 i107 i108 i109 i110 i111 i112 i113 i114
+ i115 i116 i117 i118 i119 i120 i121 i122 i123 i124 i125 i126 i127 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10
+ n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34
+ n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58
+ n59 n60 n61 n62 n63 n64 n65 n66 n67 n68 n69 n70 n71 n72 n73 n74 n75 n76 n77 n78 n79 n80 n81 n82
+ n83 n84 n85 n86 n87 n88 n89 n90 n91 n92 n93 n94 n95 n96 n97 n98 n99 n100 n101 n102 n103 n104 n105
+ n106 n107 n108 n109 n110 n111 n112 n113 n114 n115 n116 n117 n118 n119 n120 n121 n122 n123 n124
+ n125 n126 n127 vmon vss
Xstage1 launch i1 n1 clear vmon vss line_stage
Xstage2 n1 i2 n2 clear vmon vss line_stage
Xstage3 n2 i3 n3 clear vmon vss line_stage
Xstage4 n3 i4 n4 clear vmon vss line_stage
Xstage5 n4 i5 n5 clear vmon vss line_stage
Xstage6 n5 i6 n6 clear vmon vss line_stage
Xstage7 n6 i7 n7 clear vmon vss line_stage
Xstage8 n7 i8 n8 clear vmon vss line_stage
Xstage9 n8 i9 n9 clear vmon vss line_stage
Xstage10 n9 i10 n10 clear vmon vss line_stage
Xstage11 n10 i11 n11 clear vmon vss line_stage
Xstage12 n11 i12 n12 clear vmon vss line_stage
Xstage13 n12 i13 n13 clear vmon vss line_stage
Xstage14 n13 i14 n14 clear vmon vss line_stage
Xstage15 n14 i15 n15 clear vmon vss line_stage
Xstage16 n15 i16 n16 clear vmon vss line_stage
Xstage17 n16 i17 n17 clear vmon vss line_stage
Xstage18 n17 i18 n18 clear vmon vss line_stage
Xstage19 n18 i19 n19 clear vmon vss line_stage
Xstage20 n19 i20 n20 clear vmon vss line_stage
Xstage21 n20 i21 n21 clear vmon vss line_stage
Xstage22 n21 i22 n22 clear vmon vss line_stage
Xstage23 n22 i23 n23 clear vmon vss line_stage
Xstage24 n23 i24 n24 clear vmon vss line_stage
Xstage25 n24 i25 n25 clear vmon vss line_stage
Xstage26 n25 i26 n26 clear vmon vss line_stage
Xstage27 n26 i27 n27 clear vmon vss line_stage
Xstage28 n27 i28 n28 clear vmon vss line_stage
Xstage29 n28 i29 n29 clear vmon vss line_stage
Xstage30 n29 i30 n30 clear vmon vss line_stage
Xstage31 n30 i31 n31 clear vmon vss line_stage
Xstage32 n31 i32 n32 clear vmon vss line_stage
Xstage33 n32 i33 n33 clear vmon vss line_stage
Xstage34 n33 i34 n34 clear vmon vss line_stage
Xstage35 n34 i35 n35 clear vmon vss line_stage
Xstage36 n35 i36 n36 clear vmon vss line_stage
Xstage37 n36 i37 n37 clear vmon vss line_stage
Xstage38 n37 i38 n38 clear vmon vss line_stage
Xstage39 n38 i39 n39 clear vmon vss line_stage
Xstage40 n39 i40 n40 clear vmon vss line_stage
Xstage41 n40 i41 n41 clear vmon vss line_stage
Xstage42 n41 i42 n42 clear vmon vss line_stage
Xstage43 n42 i43 n43 clear vmon vss line_stage
Xstage44 n43 i44 n44 clear vmon vss line_stage
Xstage45 n44 i45 n45 clear vmon vss line_stage
Xstage46 n45 i46 n46 clear vmon vss line_stage
Xstage47 n46 i47 n47 clear vmon vss line_stage
Xstage48 n47 i48 n48 clear vmon vss line_stage
Xstage49 n48 i49 n49 clear vmon vss line_stage
Xstage50 n49 i50 n50 clear vmon vss line_stage
Xstage51 n50 i51 n51 clear vmon vss line_stage
Xstage52 n51 i52 n52 clear vmon vss line_stage
Xstage53 n52 i53 n53 clear vmon vss line_stage
Xstage54 n53 i54 n54 clear vmon vss line_stage
Xstage55 n54 i55 n55 clear vmon vss line_stage
Xstage56 n55 i56 n56 clear vmon vss line_stage
Xstage57 n56 i57 n57 clear vmon vss line_stage
Xstage58 n57 i58 n58 clear vmon vss line_stage
Xstage59 n58 i59 n59 clear vmon vss line_stage
Xstage60 n59 i60 n60 clear vmon vss line_stage
Xstage61 n60 i61 n61 clear vmon vss line_stage
Xstage62 n61 i62 n62 clear vmon vss line_stage
Xstage63 n62 i63 n63 clear vmon vss line_stage
Xstage64 n63 i64 n64 clear vmon vss line_stage
Xstage65 n64 i65 n65 clear vmon vss line_stage
Xstage66 n65 i66 n66 clear vmon vss line_stage
Xstage67 n66 i67 n67 clear vmon vss line_stage
Xstage68 n67 i68 n68 clear vmon vss line_stage
Xstage69 n68 i69 n69 clear vmon vss line_stage
Xstage70 n69 i70 n70 clear vmon vss line_stage
Xstage71 n70 i71 n71 clear vmon vss line_stage
Xstage72 n71 i72 n72 clear vmon vss line_stage
Xstage73 n72 i73 n73 clear vmon vss line_stage
Xstage74 n73 i74 n74 clear vmon vss line_stage
Xstage75 n74 i75 n75 clear vmon vss line_stage
Xstage76 n75 i76 n76 clear vmon vss line_stage
Xstage77 n76 i77 n77 clear vmon vss line_stage
Xstage78 n77 i78 n78 clear vmon vss line_stage
Xstage79 n78 i79 n79 clear vmon vss line_stage
Xstage80 n79 i80 n80 clear vmon vss line_stage
Xstage81 n80 i81 n81 clear vmon vss line_stage
Xstage82 n81 i82 n82 clear vmon vss line_stage
Xstage83 n82 i83 n83 clear vmon vss line_stage
Xstage84 n83 i84 n84 clear vmon vss line_stage
Xstage85 n84 i85 n85 clear vmon vss line_stage
Xstage86 n85 i86 n86 clear vmon vss line_stage
Xstage87 n86 i87 n87 clear vmon vss line_stage
Xstage88 n87 i88 n88 clear vmon vss line_stage
Xstage89 n88 i89 n89 clear vmon vss line_stage
Xstage90 n89 i90 n90 clear vmon vss line_stage
Xstage91 n90 i91 n91 clear vmon vss line_stage
Xstage92 n91 i92 n92 clear vmon vss line_stage
Xstage93 n92 i93 n93 clear vmon vss line_stage
Xstage94 n93 i94 n94 clear vmon vss line_stage
Xstage95 n94 i95 n95 clear vmon vss line_stage
Xstage96 n95 i96 n96 clear vmon vss line_stage
Xstage97 n96 i97 n97 clear vmon vss line_stage
Xstage98 n97 i98 n98 clear vmon vss line_stage
Xstage99 n98 i99 n99 clear vmon vss line_stage
Xstage100 n99 i100 n100 clear vmon vss line_stage
Xstage101 n100 i101 n101 clear vmon vss line_stage
Xstage102 n101 i102 n102 clear vmon vss line_stage
Xstage103 n102 i103 n103 clear vmon vss line_stage
Xstage104 n103 i104 n104 clear vmon vss line_stage
Xstage105 n104 i105 n105 clear vmon vss line_stage
Xstage106 n105 i106 n106 clear vmon vss line_stage
Xstage107 n106 i107 n107 clear vmon vss line_stage
Xstage108 n107 i108 n108 clear vmon vss line_stage
Xstage109 n108 i109 n109 clear vmon vss line_stage
Xstage110 n109 i110 n110 clear vmon vss line_stage
Xstage111 n110 i111 n111 clear vmon vss line_stage
Xstage112 n111 i112 n112 clear vmon vss line_stage
Xstage113 n112 i113 n113 clear vmon vss line_stage
Xstage114 n113 i114 n114 clear vmon vss line_stage
Xstage115 n114 i115 n115 clear vmon vss line_stage
Xstage116 n115 i116 n116 clear vmon vss line_stage
Xstage117 n116 i117 n117 clear vmon vss line_stage
Xstage118 n117 i118 n118 clear vmon vss line_stage
Xstage119 n118 i119 n119 clear vmon vss line_stage
Xstage120 n119 i120 n120 clear vmon vss line_stage
Xstage121 n120 i121 n121 clear vmon vss line_stage
Xstage122 n121 i122 n122 clear vmon vss line_stage
Xstage123 n122 i123 n123 clear vmon vss line_stage
Xstage124 n123 i124 n124 clear vmon vss line_stage
Xstage125 n124 i125 n125 clear vmon vss line_stage
Xstage126 n125 i126 n126 clear vmon vss line_stage
Xstage127 n126 i127 n127 clear vmon vss line_stage
Xstage128 n127 i128 n128 clear vmon vss line_stage
* stage 128 carries a grounded gate of the same charge as a precharged flip-flop input (0.6 fF),
* so tap 127 sees a normal next stage
Xdummy_i vss i128 vss vss sg13_lv_nmos w=0.38u l=0.13u
Xdummy_n vss n128 vss vss sg13_lv_nmos w=0.38u l=0.13u
.ends line
