* StrongARM flip-flop: a sense amplifier on one tap pair, buffered into an SR latch that holds q
* through precharge; the bank of ip/saff_bank.spice places 128 of them
.subckt saff inp inn strobe q vdd vss
* input pair, 0.8u: its drive sets how fast the inner nodes and the latch fall at 0.80 V on the slow
* corner (0.5u decided in 304 ps there, 0.8u with the 3u tail in 269 ps); each tap carries about 0.3 fF more for it
Xinput_p inner_set inp tail vss sg13_lv_nmos w=0.8u l=0.13u
Xinput_n inner_reset inn tail vss sg13_lv_nmos w=0.8u l=0.13u
* tail, wide so that it drops only a few millivolts under the wider pair
Xtail tail strobe vss vss sg13_lv_nmos w=3.0u l=0.13u
* Bleeds the reset side while strobe is high, so that inputs with no difference, as on a dead rail,
* read not passed. At 4u long it moves the sampling instant of a swinging tap by under 20 ps.
Xbleed inner_reset vdd tail vss sg13_lv_nmos w=0.15u l=4.0u

* cross-coupled pair at minimum width, because its own drains and gates load the outputs
Xlatch_sn set_b reset_b inner_set vss sg13_lv_nmos w=0.15u l=0.13u
Xlatch_rn reset_b set_b inner_reset vss sg13_lv_nmos w=0.15u l=0.13u
Xlatch_sp set_b reset_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xlatch_rp reset_b set_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* precharge, minimum width with 4 ns to restore
Xpre_s set_b strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xpre_r reset_b strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xpre_is inner_set strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xpre_ir inner_reset strobe vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* output buffers, equal on both sides and skewed to switch as soon as an output falls
* set_b and reset_b gate nothing that q drives. with a nand latch or a driver gated straight from them,
* the swing of q coupled back into the slower output and flipped boundary decisions.
* set_p and reset_p at 1.0u: at 0.5u the set inverter is the slowest stage of the extracted cell at the
* slow corner, and the wider pmos gains more there than its gate costs the latch
Xset_p set set_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xset_n set set_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xreset_p reset reset_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xreset_n reset reset_b vss vss sg13_lv_nmos w=0.15u l=0.13u
* skewed the other way, and about the gate width of drive_n so that set and reset carry equal loads
Xset_bar_p set_bar set vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xset_bar_n set_bar set vss vss sg13_lv_nmos w=0.75u l=0.13u

* sr latch, drivers sized for three logic gate inputs with the weak pmos of the slow corner
Xdrive_p q set_bar vdd vdd sg13_lv_pmos w=2.5u l=0.13u
Xdrive_n q reset vss vss sg13_lv_nmos w=0.95u l=0.13u
* keeper holds q through precharge, its feedback half long so that the drivers overpower it
Xhold_p q_b q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xhold_n q_b q vss vss sg13_lv_nmos w=0.15u l=0.13u
Xkeep_p q q_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
Xkeep_n q q_b vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends saff
