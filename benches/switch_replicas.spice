* probes of the range switches and of their segments, each drawn as in the reference
* Typed out by cells/slices.py; edit there and run it again.

.subckt core_tap_probe a b gate vdd vss above_ua below_ua
Ea a_copy 0 a 0 1
Eb b_copy 0 b 0 1
Egate gate_copy 0 gate 0 1
Evdd vdd_copy 0 vdd 0 1
Evss vss_copy 0 vss 0 1
Vabove above a_copy 0.5m
Vbelow below a_copy -0.5m
Xabove above b_copy gate_copy vdd_copy vss_copy core_tap_switch
Xbelow below b_copy gate_copy vdd_copy vss_copy core_tap_switch
Habove above_ua 0 Vabove 1e6
Hbelow below_ua 0 Vbelow 1e6
.ends core_tap_probe
.subckt core_tap_switch a b gate vdd vss
XSW a gate b vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
.ends core_tap_switch

.subckt leg_link_probe a b gate vdd vss above_ua below_ua
Ea a_copy 0 a 0 1
Eb b_copy 0 b 0 1
Egate gate_copy 0 gate 0 1
Evdd vdd_copy 0 vdd 0 1
Evss vss_copy 0 vss 0 1
Vabove above a_copy 0.5m
Vbelow below a_copy -0.5m
Xabove above b_copy gate_copy vdd_copy vss_copy leg_link_switch
Xbelow below b_copy gate_copy vdd_copy vss_copy leg_link_switch
Habove above_ua 0 Vabove 1e6
Hbelow below_ua 0 Vbelow 1e6
.ends leg_link_probe
.subckt leg_link_switch a b gate vdd vss
XSW a gate b b sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current
.ends leg_link_switch

.subckt core_segment_probe top bottom vss ua
Etop top_copy 0 top 0 1
Ebottom bottom_copy 0 bottom 0 1
Evss vss_copy 0 vss 0 1
Vsense top_copy sensed 0
XR_0 sensed r_1 vss_copy rppd w=1u l=20u b=0 m=1
XR_1 r_1 r_2 vss_copy rppd w=1u l=20u b=0 m=1
XR_2 r_2 r_3 vss_copy rppd w=1u l=20u b=0 m=1
XR_3 r_3 r_4 vss_copy rppd w=1u l=20u b=0 m=1
XR_4 r_4 r_5 vss_copy rppd w=1u l=20u b=0 m=1
XR_5 r_5 r_6 vss_copy rppd w=1u l=20u b=0 m=1
XR_6 r_6 bottom_copy vss_copy rppd w=1u l=20u b=0 m=1
Hsense ua 0 Vsense 1e6
.ends core_segment_probe

.subckt leg_segment_probe top bottom vss ua
Etop top_copy 0 top 0 1
Ebottom bottom_copy 0 bottom 0 1
Evss vss_copy 0 vss 0 1
Vsense top_copy sensed 0
XR1_0 sensed r1_1 vss_copy rppd w=1u l=20u b=0 m=1
XR1_1 r1_1 r1_2 vss_copy rppd w=1u l=20u b=0 m=1
XR1_2 r1_2 r1_3 vss_copy rppd w=1u l=20u b=0 m=1
XR1_3 r1_3 r1_4 vss_copy rppd w=1u l=20u b=0 m=1
XR1_4 r1_4 r1_5 vss_copy rppd w=1u l=20u b=0 m=1
XR1_5 r1_5 r1_6 vss_copy rppd w=1u l=20u b=0 m=1
XR1_6 r1_6 r1_7 vss_copy rppd w=1u l=20u b=0 m=1
XR1_7 r1_7 r1_8 vss_copy rppd w=1u l=20u b=0 m=1
XR1_8 r1_8 r1_9 vss_copy rppd w=1u l=20u b=0 m=1
XR1_9 r1_9 r1_10 vss_copy rppd w=1u l=20u b=0 m=1
XR1_10 r1_10 r1_11 vss_copy rppd w=1u l=20u b=0 m=1
XR1_11 r1_11 r1_12 vss_copy rppd w=1u l=20u b=0 m=1
XR1_12 r1_12 r1_13 vss_copy rppd w=1u l=20u b=0 m=1
XR1_13 r1_13 r1_14 vss_copy rppd w=1u l=20u b=0 m=1
XR1_14 r1_14 r1_15 vss_copy rppd w=1u l=20u b=0 m=1
XR1_15 r1_15 r1_16 vss_copy rppd w=1u l=20u b=0 m=1
XR1_16 r1_16 r1_17 vss_copy rppd w=1u l=20u b=0 m=1
XR1_17 r1_17 r1_18 vss_copy rppd w=1u l=20u b=0 m=1
XR1_18 r1_18 r1_19 vss_copy rppd w=1u l=20u b=0 m=1
XR1_19 r1_19 r1_20 vss_copy rppd w=1u l=20u b=0 m=1
XR1_20 r1_20 r1_21 vss_copy rppd w=1u l=20u b=0 m=1
XR1_21 r1_21 r1_22 vss_copy rppd w=1u l=20u b=0 m=1
XR1_22 r1_22 r1_23 vss_copy rppd w=1u l=20u b=0 m=1
XR1_23 r1_23 r1_24 vss_copy rppd w=1u l=20u b=0 m=1
XR1_24 r1_24 r1_25 vss_copy rppd w=1u l=20u b=0 m=1
XR1_25 r1_25 r1_26 vss_copy rppd w=1u l=20u b=0 m=1
XR1_26 r1_26 r1_27 vss_copy rppd w=1u l=20u b=0 m=1
XR1_27 r1_27 r1_28 vss_copy rppd w=1u l=20u b=0 m=1
XR1_28 r1_28 r1_29 vss_copy rppd w=1u l=20u b=0 m=1
XR1_29 r1_29 r1_30 vss_copy rppd w=1u l=20u b=0 m=1
XR1_30 r1_30 r1_31 vss_copy rppd w=1u l=20u b=0 m=1
XR1_31 r1_31 r1_32 vss_copy rppd w=1u l=20u b=0 m=1
XR1_32 r1_32 r1_33 vss_copy rppd w=1u l=20u b=0 m=1
XR1_33 r1_33 r1_34 vss_copy rppd w=1u l=20u b=0 m=1
XR1_34 r1_34 r1_35 vss_copy rppd w=1u l=20u b=0 m=1
XR1_35 r1_35 r1_36 vss_copy rppd w=1u l=20u b=0 m=1
XR1_36 r1_36 r1_37 vss_copy rppd w=1u l=20u b=0 m=1
XR1_37 r1_37 bottom_copy vss_copy rppd w=1u l=20u b=0 m=1
Hsense ua 0 Vsense 1e6
.ends leg_segment_probe
