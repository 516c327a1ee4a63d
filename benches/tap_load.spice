* the devices of one idle flip-flop that its two taps see
* Only the input pair touches the taps. Its drains are held at vdd by the precharge devices and its
* common source floats on the tail, which strobe keeps off, as in the bank between strobes.
.subckt saff_tap_load inp inn vdd vss
Xinput_p inner_set inp tail vss sg13_lv_nmos w=0.8u l=0.13u
Xinput_n inner_reset inn tail vss sg13_lv_nmos w=0.8u l=0.13u
Xtail tail vss vss vss sg13_lv_nmos w=3.0u l=0.13u
Xbleed inner_reset vdd tail vss sg13_lv_nmos w=0.15u l=4.0u
Xpre_is inner_set vss vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xpre_ir inner_reset vss vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends saff_tap_load
