* range switches and their segments, each drawn as in the reference
* Typed out by cells/slices.py; edit there and run it again.

.subckt core_tap node bus gate vdd vss
XSW node gate bus vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
.ends core_tap

.subckt leg_link top vraw gate vdd vss
XSW top gate vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current
.ends leg_link

.subckt core_segment top bottom vss
XR_0 top r_1 vss rppd w=1u l=20u b=0 m=1
XR_1 r_1 r_2 vss rppd w=1u l=20u b=0 m=1
XR_2 r_2 r_3 vss rppd w=1u l=20u b=0 m=1
XR_3 r_3 r_4 vss rppd w=1u l=20u b=0 m=1
XR_4 r_4 r_5 vss rppd w=1u l=20u b=0 m=1
XR_5 r_5 r_6 vss rppd w=1u l=20u b=0 m=1
XR_6 r_6 bottom vss rppd w=1u l=20u b=0 m=1
.ends core_segment

.subckt leg_segment top bottom vss
XR1_0 top r1_1 vss rppd w=1u l=20u b=0 m=1
XR1_1 r1_1 r1_2 vss rppd w=1u l=20u b=0 m=1
XR1_2 r1_2 r1_3 vss rppd w=1u l=20u b=0 m=1
XR1_3 r1_3 r1_4 vss rppd w=1u l=20u b=0 m=1
XR1_4 r1_4 r1_5 vss rppd w=1u l=20u b=0 m=1
XR1_5 r1_5 r1_6 vss rppd w=1u l=20u b=0 m=1
XR1_6 r1_6 r1_7 vss rppd w=1u l=20u b=0 m=1
XR1_7 r1_7 r1_8 vss rppd w=1u l=20u b=0 m=1
XR1_8 r1_8 r1_9 vss rppd w=1u l=20u b=0 m=1
XR1_9 r1_9 r1_10 vss rppd w=1u l=20u b=0 m=1
XR1_10 r1_10 r1_11 vss rppd w=1u l=20u b=0 m=1
XR1_11 r1_11 r1_12 vss rppd w=1u l=20u b=0 m=1
XR1_12 r1_12 r1_13 vss rppd w=1u l=20u b=0 m=1
XR1_13 r1_13 r1_14 vss rppd w=1u l=20u b=0 m=1
XR1_14 r1_14 r1_15 vss rppd w=1u l=20u b=0 m=1
XR1_15 r1_15 r1_16 vss rppd w=1u l=20u b=0 m=1
XR1_16 r1_16 r1_17 vss rppd w=1u l=20u b=0 m=1
XR1_17 r1_17 r1_18 vss rppd w=1u l=20u b=0 m=1
XR1_18 r1_18 r1_19 vss rppd w=1u l=20u b=0 m=1
XR1_19 r1_19 r1_20 vss rppd w=1u l=20u b=0 m=1
XR1_20 r1_20 r1_21 vss rppd w=1u l=20u b=0 m=1
XR1_21 r1_21 r1_22 vss rppd w=1u l=20u b=0 m=1
XR1_22 r1_22 r1_23 vss rppd w=1u l=20u b=0 m=1
XR1_23 r1_23 r1_24 vss rppd w=1u l=20u b=0 m=1
XR1_24 r1_24 r1_25 vss rppd w=1u l=20u b=0 m=1
XR1_25 r1_25 r1_26 vss rppd w=1u l=20u b=0 m=1
XR1_26 r1_26 r1_27 vss rppd w=1u l=20u b=0 m=1
XR1_27 r1_27 r1_28 vss rppd w=1u l=20u b=0 m=1
XR1_28 r1_28 r1_29 vss rppd w=1u l=20u b=0 m=1
XR1_29 r1_29 r1_30 vss rppd w=1u l=20u b=0 m=1
XR1_30 r1_30 r1_31 vss rppd w=1u l=20u b=0 m=1
XR1_31 r1_31 r1_32 vss rppd w=1u l=20u b=0 m=1
XR1_32 r1_32 r1_33 vss rppd w=1u l=20u b=0 m=1
XR1_33 r1_33 r1_34 vss rppd w=1u l=20u b=0 m=1
XR1_34 r1_34 r1_35 vss rppd w=1u l=20u b=0 m=1
XR1_35 r1_35 r1_36 vss rppd w=1u l=20u b=0 m=1
XR1_36 r1_36 r1_37 vss rppd w=1u l=20u b=0 m=1
XR1_37 r1_37 bottom vss rppd w=1u l=20u b=0 m=1
.ends leg_segment
