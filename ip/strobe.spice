.subckt strobe_trunk_driver in out vdd vss
* drawn as two halves of six fingers, one beside each row driver, joined by the trunk straps
* nmos times the rise into both row driver inputs and the straps, 12 fingers of 0.66u
Xn out in vss vss sg13_lv_nmos w=7.92u l=0.13u
* narrowest contacted fingers, because only the fall that starts precharge uses it and every
* micron of gate here is load on rx
Xp out in vdd vdd sg13_lv_pmos w=3.6u l=0.13u
.ends strobe_trunk_driver

.subckt strobe_row_driver in out vdd vss
* pmos times the rise into the row tree and eight group inputs, 16 fingers of 1.25u
Xp out in vdd vdd sg13_lv_pmos w=20u l=0.13u
* 16 fingers of 0.32u, the narrowest finger that holds a contact, on the pmos gate lines
Xn out in vss vss sg13_lv_nmos w=5.12u l=0.13u
.ends strobe_row_driver

.subckt strobe_group_driver in out vdd vss
* nmos times the rise into the group tree and eight leaf inputs, six fingers of 0.7u
Xn out in vss vss sg13_lv_nmos w=4.2u l=0.13u
* on the same gate lines, a third of the balanced width
Xp out in vdd vdd sg13_lv_pmos w=2.82u l=0.13u
.ends strobe_group_driver

.subckt strobe_leaf_driver in out vdd vss
* pmos keeps the rise into one flip-flop under 60 ps 10-90 at typical, two fingers of 0.75u
Xp out in vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* the fall only starts precharge
Xn out in vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends strobe_leaf_driver

.subckt strobe strobe_root strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 strobe8 strobe9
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
+ strobe126 strobe127 strobe128 vdd vss
* Every driver is skewed toward the leaf rise, which fires the flip-flops. The fall only starts
* precharge, so it is left about 170 ps behind the rise at typical.

* root at rx
Xtrunk strobe_root trunk vdd vss strobe_trunk_driver

* one row driver for each flip-flop row
Xrow1 trunk row1 vdd vss strobe_row_driver
Xrow2 trunk row2 vdd vss strobe_row_driver

* groups of eight flip-flops
Xgroup1 row1 group1 vdd vss strobe_group_driver
Xgroup2 row1 group2 vdd vss strobe_group_driver
Xgroup3 row1 group3 vdd vss strobe_group_driver
Xgroup4 row1 group4 vdd vss strobe_group_driver
Xgroup5 row1 group5 vdd vss strobe_group_driver
Xgroup6 row1 group6 vdd vss strobe_group_driver
Xgroup7 row1 group7 vdd vss strobe_group_driver
Xgroup8 row1 group8 vdd vss strobe_group_driver
Xgroup9 row2 group9 vdd vss strobe_group_driver
Xgroup10 row2 group10 vdd vss strobe_group_driver
Xgroup11 row2 group11 vdd vss strobe_group_driver
Xgroup12 row2 group12 vdd vss strobe_group_driver
Xgroup13 row2 group13 vdd vss strobe_group_driver
Xgroup14 row2 group14 vdd vss strobe_group_driver
Xgroup15 row2 group15 vdd vss strobe_group_driver
Xgroup16 row2 group16 vdd vss strobe_group_driver

* leaves
Xleaf1 group1 strobe1 vdd vss strobe_leaf_driver
Xleaf2 group1 strobe2 vdd vss strobe_leaf_driver
Xleaf3 group1 strobe3 vdd vss strobe_leaf_driver
Xleaf4 group1 strobe4 vdd vss strobe_leaf_driver
Xleaf5 group1 strobe5 vdd vss strobe_leaf_driver
Xleaf6 group1 strobe6 vdd vss strobe_leaf_driver
Xleaf7 group1 strobe7 vdd vss strobe_leaf_driver
Xleaf8 group1 strobe8 vdd vss strobe_leaf_driver
Xleaf9 group2 strobe9 vdd vss strobe_leaf_driver
Xleaf10 group2 strobe10 vdd vss strobe_leaf_driver
Xleaf11 group2 strobe11 vdd vss strobe_leaf_driver
Xleaf12 group2 strobe12 vdd vss strobe_leaf_driver
Xleaf13 group2 strobe13 vdd vss strobe_leaf_driver
Xleaf14 group2 strobe14 vdd vss strobe_leaf_driver
Xleaf15 group2 strobe15 vdd vss strobe_leaf_driver
Xleaf16 group2 strobe16 vdd vss strobe_leaf_driver
Xleaf17 group3 strobe17 vdd vss strobe_leaf_driver
Xleaf18 group3 strobe18 vdd vss strobe_leaf_driver
Xleaf19 group3 strobe19 vdd vss strobe_leaf_driver
Xleaf20 group3 strobe20 vdd vss strobe_leaf_driver
Xleaf21 group3 strobe21 vdd vss strobe_leaf_driver
Xleaf22 group3 strobe22 vdd vss strobe_leaf_driver
Xleaf23 group3 strobe23 vdd vss strobe_leaf_driver
Xleaf24 group3 strobe24 vdd vss strobe_leaf_driver
Xleaf25 group4 strobe25 vdd vss strobe_leaf_driver
Xleaf26 group4 strobe26 vdd vss strobe_leaf_driver
Xleaf27 group4 strobe27 vdd vss strobe_leaf_driver
Xleaf28 group4 strobe28 vdd vss strobe_leaf_driver
Xleaf29 group4 strobe29 vdd vss strobe_leaf_driver
Xleaf30 group4 strobe30 vdd vss strobe_leaf_driver
Xleaf31 group4 strobe31 vdd vss strobe_leaf_driver
Xleaf32 group4 strobe32 vdd vss strobe_leaf_driver
Xleaf33 group5 strobe33 vdd vss strobe_leaf_driver
Xleaf34 group5 strobe34 vdd vss strobe_leaf_driver
Xleaf35 group5 strobe35 vdd vss strobe_leaf_driver
Xleaf36 group5 strobe36 vdd vss strobe_leaf_driver
Xleaf37 group5 strobe37 vdd vss strobe_leaf_driver
Xleaf38 group5 strobe38 vdd vss strobe_leaf_driver
Xleaf39 group5 strobe39 vdd vss strobe_leaf_driver
Xleaf40 group5 strobe40 vdd vss strobe_leaf_driver
Xleaf41 group6 strobe41 vdd vss strobe_leaf_driver
Xleaf42 group6 strobe42 vdd vss strobe_leaf_driver
Xleaf43 group6 strobe43 vdd vss strobe_leaf_driver
Xleaf44 group6 strobe44 vdd vss strobe_leaf_driver
Xleaf45 group6 strobe45 vdd vss strobe_leaf_driver
Xleaf46 group6 strobe46 vdd vss strobe_leaf_driver
Xleaf47 group6 strobe47 vdd vss strobe_leaf_driver
Xleaf48 group6 strobe48 vdd vss strobe_leaf_driver
Xleaf49 group7 strobe49 vdd vss strobe_leaf_driver
Xleaf50 group7 strobe50 vdd vss strobe_leaf_driver
Xleaf51 group7 strobe51 vdd vss strobe_leaf_driver
Xleaf52 group7 strobe52 vdd vss strobe_leaf_driver
Xleaf53 group7 strobe53 vdd vss strobe_leaf_driver
Xleaf54 group7 strobe54 vdd vss strobe_leaf_driver
Xleaf55 group7 strobe55 vdd vss strobe_leaf_driver
Xleaf56 group7 strobe56 vdd vss strobe_leaf_driver
Xleaf57 group8 strobe57 vdd vss strobe_leaf_driver
Xleaf58 group8 strobe58 vdd vss strobe_leaf_driver
Xleaf59 group8 strobe59 vdd vss strobe_leaf_driver
Xleaf60 group8 strobe60 vdd vss strobe_leaf_driver
Xleaf61 group8 strobe61 vdd vss strobe_leaf_driver
Xleaf62 group8 strobe62 vdd vss strobe_leaf_driver
Xleaf63 group8 strobe63 vdd vss strobe_leaf_driver
Xleaf64 group8 strobe64 vdd vss strobe_leaf_driver
Xleaf65 group9 strobe65 vdd vss strobe_leaf_driver
Xleaf66 group9 strobe66 vdd vss strobe_leaf_driver
Xleaf67 group9 strobe67 vdd vss strobe_leaf_driver
Xleaf68 group9 strobe68 vdd vss strobe_leaf_driver
Xleaf69 group9 strobe69 vdd vss strobe_leaf_driver
Xleaf70 group9 strobe70 vdd vss strobe_leaf_driver
Xleaf71 group9 strobe71 vdd vss strobe_leaf_driver
Xleaf72 group9 strobe72 vdd vss strobe_leaf_driver
Xleaf73 group10 strobe73 vdd vss strobe_leaf_driver
Xleaf74 group10 strobe74 vdd vss strobe_leaf_driver
Xleaf75 group10 strobe75 vdd vss strobe_leaf_driver
Xleaf76 group10 strobe76 vdd vss strobe_leaf_driver
Xleaf77 group10 strobe77 vdd vss strobe_leaf_driver
Xleaf78 group10 strobe78 vdd vss strobe_leaf_driver
Xleaf79 group10 strobe79 vdd vss strobe_leaf_driver
Xleaf80 group10 strobe80 vdd vss strobe_leaf_driver
Xleaf81 group11 strobe81 vdd vss strobe_leaf_driver
Xleaf82 group11 strobe82 vdd vss strobe_leaf_driver
Xleaf83 group11 strobe83 vdd vss strobe_leaf_driver
Xleaf84 group11 strobe84 vdd vss strobe_leaf_driver
Xleaf85 group11 strobe85 vdd vss strobe_leaf_driver
Xleaf86 group11 strobe86 vdd vss strobe_leaf_driver
Xleaf87 group11 strobe87 vdd vss strobe_leaf_driver
Xleaf88 group11 strobe88 vdd vss strobe_leaf_driver
Xleaf89 group12 strobe89 vdd vss strobe_leaf_driver
Xleaf90 group12 strobe90 vdd vss strobe_leaf_driver
Xleaf91 group12 strobe91 vdd vss strobe_leaf_driver
Xleaf92 group12 strobe92 vdd vss strobe_leaf_driver
Xleaf93 group12 strobe93 vdd vss strobe_leaf_driver
Xleaf94 group12 strobe94 vdd vss strobe_leaf_driver
Xleaf95 group12 strobe95 vdd vss strobe_leaf_driver
Xleaf96 group12 strobe96 vdd vss strobe_leaf_driver
Xleaf97 group13 strobe97 vdd vss strobe_leaf_driver
Xleaf98 group13 strobe98 vdd vss strobe_leaf_driver
Xleaf99 group13 strobe99 vdd vss strobe_leaf_driver
Xleaf100 group13 strobe100 vdd vss strobe_leaf_driver
Xleaf101 group13 strobe101 vdd vss strobe_leaf_driver
Xleaf102 group13 strobe102 vdd vss strobe_leaf_driver
Xleaf103 group13 strobe103 vdd vss strobe_leaf_driver
Xleaf104 group13 strobe104 vdd vss strobe_leaf_driver
Xleaf105 group14 strobe105 vdd vss strobe_leaf_driver
Xleaf106 group14 strobe106 vdd vss strobe_leaf_driver
Xleaf107 group14 strobe107 vdd vss strobe_leaf_driver
Xleaf108 group14 strobe108 vdd vss strobe_leaf_driver
Xleaf109 group14 strobe109 vdd vss strobe_leaf_driver
Xleaf110 group14 strobe110 vdd vss strobe_leaf_driver
Xleaf111 group14 strobe111 vdd vss strobe_leaf_driver
Xleaf112 group14 strobe112 vdd vss strobe_leaf_driver
Xleaf113 group15 strobe113 vdd vss strobe_leaf_driver
Xleaf114 group15 strobe114 vdd vss strobe_leaf_driver
Xleaf115 group15 strobe115 vdd vss strobe_leaf_driver
Xleaf116 group15 strobe116 vdd vss strobe_leaf_driver
Xleaf117 group15 strobe117 vdd vss strobe_leaf_driver
Xleaf118 group15 strobe118 vdd vss strobe_leaf_driver
Xleaf119 group15 strobe119 vdd vss strobe_leaf_driver
Xleaf120 group15 strobe120 vdd vss strobe_leaf_driver
Xleaf121 group16 strobe121 vdd vss strobe_leaf_driver
Xleaf122 group16 strobe122 vdd vss strobe_leaf_driver
Xleaf123 group16 strobe123 vdd vss strobe_leaf_driver
Xleaf124 group16 strobe124 vdd vss strobe_leaf_driver
Xleaf125 group16 strobe125 vdd vss strobe_leaf_driver
Xleaf126 group16 strobe126 vdd vss strobe_leaf_driver
Xleaf127 group16 strobe127 vdd vss strobe_leaf_driver
Xleaf128 group16 strobe128 vdd vss strobe_leaf_driver
.ends strobe
