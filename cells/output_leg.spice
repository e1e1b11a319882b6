* output_leg
* Typed out by cells/slices.py; edit there and run it again.
.subckt output_leg vdd vss en low_power pmirror pcas vraw

* local complements
XILN on low_power vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XILP on low_power vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XION off on vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XIOP off on vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XIEN enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XIEP enb en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1

* disable
XPV vraw enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* slice 0
XMC_0_0 copy_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_0_1 copy_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_0_2 copy_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMCC_0 top_0 cgate_0 copy_0 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds the copy's drain as M2's, and stops the leg when off
XSCP_0 cgate_0 vss pcas vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XSCU_0 cgate_0 vdd vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1_0_0 top_0 r1_0_1 vss rppd w=1u l=20u b=0 m=1  $ R1/R cancels the diode's falling VGS
XR1_0_1 r1_0_1 r1_0_2 vss rppd w=1u l=20u b=0 m=1
XR1_0_2 r1_0_2 r1_0_3 vss rppd w=1u l=20u b=0 m=1
XR1_0_3 r1_0_3 r1_0_4 vss rppd w=1u l=20u b=0 m=1
XR1_0_4 r1_0_4 r1_0_5 vss rppd w=1u l=20u b=0 m=1
XR1_0_5 r1_0_5 r1_0_6 vss rppd w=1u l=20u b=0 m=1
XR1_0_6 r1_0_6 r1_0_7 vss rppd w=1u l=20u b=0 m=1
XR1_0_7 r1_0_7 r1_0_8 vss rppd w=1u l=20u b=0 m=1
XR1_0_8 r1_0_8 r1_0_9 vss rppd w=1u l=20u b=0 m=1
XR1_0_9 r1_0_9 r1_0_10 vss rppd w=1u l=20u b=0 m=1
XR1_0_10 r1_0_10 r1_0_11 vss rppd w=1u l=20u b=0 m=1
XR1_0_11 r1_0_11 r1_0_12 vss rppd w=1u l=20u b=0 m=1
XR1_0_12 r1_0_12 r1_0_13 vss rppd w=1u l=20u b=0 m=1
XR1_0_13 r1_0_13 r1_0_14 vss rppd w=1u l=20u b=0 m=1
XR1_0_14 r1_0_14 r1_0_15 vss rppd w=1u l=20u b=0 m=1
XR1_0_15 r1_0_15 r1_0_16 vss rppd w=1u l=20u b=0 m=1
XR1_0_16 r1_0_16 r1_0_17 vss rppd w=1u l=20u b=0 m=1
XR1_0_17 r1_0_17 r1_0_18 vss rppd w=1u l=20u b=0 m=1
XR1_0_18 r1_0_18 r1_0_19 vss rppd w=1u l=20u b=0 m=1
XR1_0_19 r1_0_19 r1_0_20 vss rppd w=1u l=20u b=0 m=1
XR1_0_20 r1_0_20 r1_0_21 vss rppd w=1u l=20u b=0 m=1
XR1_0_21 r1_0_21 r1_0_22 vss rppd w=1u l=20u b=0 m=1
XR1_0_22 r1_0_22 r1_0_23 vss rppd w=1u l=20u b=0 m=1
XR1_0_23 r1_0_23 r1_0_24 vss rppd w=1u l=20u b=0 m=1
XR1_0_24 r1_0_24 r1_0_25 vss rppd w=1u l=20u b=0 m=1
XR1_0_25 r1_0_25 r1_0_26 vss rppd w=1u l=20u b=0 m=1
XR1_0_26 r1_0_26 r1_0_27 vss rppd w=1u l=20u b=0 m=1
XR1_0_27 r1_0_27 r1_0_28 vss rppd w=1u l=20u b=0 m=1
XR1_0_28 r1_0_28 r1_0_29 vss rppd w=1u l=20u b=0 m=1
XR1_0_29 r1_0_29 r1_0_30 vss rppd w=1u l=20u b=0 m=1
XR1_0_30 r1_0_30 r1_0_31 vss rppd w=1u l=20u b=0 m=1
XR1_0_31 r1_0_31 r1_0_32 vss rppd w=1u l=20u b=0 m=1
XR1_0_32 r1_0_32 r1_0_33 vss rppd w=1u l=20u b=0 m=1
XR1_0_33 r1_0_33 r1_0_34 vss rppd w=1u l=20u b=0 m=1
XR1_0_34 r1_0_34 r1_0_35 vss rppd w=1u l=20u b=0 m=1
XR1_0_35 r1_0_35 r1_0_36 vss rppd w=1u l=20u b=0 m=1
XR1_0_36 r1_0_36 r1_0_37 vss rppd w=1u l=20u b=0 m=1
XR1_0_37 r1_0_37 diode_0 vss rppd w=1u l=20u b=0 m=1
XMD_0 diode_0 diode_0 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit
XSG_0 top_0 vss vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current

* slice 1
XMC_1_0 copy_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_1_1 copy_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_1_2 copy_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMCC_1 top_1 cgate_1 copy_1 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds the copy's drain as M2's, and stops the leg when off
XSCP_1 cgate_1 off pcas vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XSCU_1 cgate_1 on vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1_1_0 top_1 r1_1_1 vss rppd w=1u l=20u b=0 m=1  $ R1/R cancels the diode's falling VGS
XR1_1_1 r1_1_1 r1_1_2 vss rppd w=1u l=20u b=0 m=1
XR1_1_2 r1_1_2 r1_1_3 vss rppd w=1u l=20u b=0 m=1
XR1_1_3 r1_1_3 r1_1_4 vss rppd w=1u l=20u b=0 m=1
XR1_1_4 r1_1_4 r1_1_5 vss rppd w=1u l=20u b=0 m=1
XR1_1_5 r1_1_5 r1_1_6 vss rppd w=1u l=20u b=0 m=1
XR1_1_6 r1_1_6 r1_1_7 vss rppd w=1u l=20u b=0 m=1
XR1_1_7 r1_1_7 r1_1_8 vss rppd w=1u l=20u b=0 m=1
XR1_1_8 r1_1_8 r1_1_9 vss rppd w=1u l=20u b=0 m=1
XR1_1_9 r1_1_9 r1_1_10 vss rppd w=1u l=20u b=0 m=1
XR1_1_10 r1_1_10 r1_1_11 vss rppd w=1u l=20u b=0 m=1
XR1_1_11 r1_1_11 r1_1_12 vss rppd w=1u l=20u b=0 m=1
XR1_1_12 r1_1_12 r1_1_13 vss rppd w=1u l=20u b=0 m=1
XR1_1_13 r1_1_13 r1_1_14 vss rppd w=1u l=20u b=0 m=1
XR1_1_14 r1_1_14 r1_1_15 vss rppd w=1u l=20u b=0 m=1
XR1_1_15 r1_1_15 r1_1_16 vss rppd w=1u l=20u b=0 m=1
XR1_1_16 r1_1_16 r1_1_17 vss rppd w=1u l=20u b=0 m=1
XR1_1_17 r1_1_17 r1_1_18 vss rppd w=1u l=20u b=0 m=1
XR1_1_18 r1_1_18 r1_1_19 vss rppd w=1u l=20u b=0 m=1
XR1_1_19 r1_1_19 r1_1_20 vss rppd w=1u l=20u b=0 m=1
XR1_1_20 r1_1_20 r1_1_21 vss rppd w=1u l=20u b=0 m=1
XR1_1_21 r1_1_21 r1_1_22 vss rppd w=1u l=20u b=0 m=1
XR1_1_22 r1_1_22 r1_1_23 vss rppd w=1u l=20u b=0 m=1
XR1_1_23 r1_1_23 r1_1_24 vss rppd w=1u l=20u b=0 m=1
XR1_1_24 r1_1_24 r1_1_25 vss rppd w=1u l=20u b=0 m=1
XR1_1_25 r1_1_25 r1_1_26 vss rppd w=1u l=20u b=0 m=1
XR1_1_26 r1_1_26 r1_1_27 vss rppd w=1u l=20u b=0 m=1
XR1_1_27 r1_1_27 r1_1_28 vss rppd w=1u l=20u b=0 m=1
XR1_1_28 r1_1_28 r1_1_29 vss rppd w=1u l=20u b=0 m=1
XR1_1_29 r1_1_29 r1_1_30 vss rppd w=1u l=20u b=0 m=1
XR1_1_30 r1_1_30 r1_1_31 vss rppd w=1u l=20u b=0 m=1
XR1_1_31 r1_1_31 r1_1_32 vss rppd w=1u l=20u b=0 m=1
XR1_1_32 r1_1_32 r1_1_33 vss rppd w=1u l=20u b=0 m=1
XR1_1_33 r1_1_33 r1_1_34 vss rppd w=1u l=20u b=0 m=1
XR1_1_34 r1_1_34 r1_1_35 vss rppd w=1u l=20u b=0 m=1
XR1_1_35 r1_1_35 r1_1_36 vss rppd w=1u l=20u b=0 m=1
XR1_1_36 r1_1_36 r1_1_37 vss rppd w=1u l=20u b=0 m=1
XR1_1_37 r1_1_37 diode_1 vss rppd w=1u l=20u b=0 m=1
XMD_1 diode_1 diode_1 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit
XSG_1 top_1 off vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current

* slice 2
XMC_2_0 copy_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_2_1 copy_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_2_2 copy_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMCC_2 top_2 cgate_2 copy_2 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds the copy's drain as M2's, and stops the leg when off
XSCP_2 cgate_2 off pcas vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XSCU_2 cgate_2 on vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1_2_0 top_2 r1_2_1 vss rppd w=1u l=20u b=0 m=1  $ R1/R cancels the diode's falling VGS
XR1_2_1 r1_2_1 r1_2_2 vss rppd w=1u l=20u b=0 m=1
XR1_2_2 r1_2_2 r1_2_3 vss rppd w=1u l=20u b=0 m=1
XR1_2_3 r1_2_3 r1_2_4 vss rppd w=1u l=20u b=0 m=1
XR1_2_4 r1_2_4 r1_2_5 vss rppd w=1u l=20u b=0 m=1
XR1_2_5 r1_2_5 r1_2_6 vss rppd w=1u l=20u b=0 m=1
XR1_2_6 r1_2_6 r1_2_7 vss rppd w=1u l=20u b=0 m=1
XR1_2_7 r1_2_7 r1_2_8 vss rppd w=1u l=20u b=0 m=1
XR1_2_8 r1_2_8 r1_2_9 vss rppd w=1u l=20u b=0 m=1
XR1_2_9 r1_2_9 r1_2_10 vss rppd w=1u l=20u b=0 m=1
XR1_2_10 r1_2_10 r1_2_11 vss rppd w=1u l=20u b=0 m=1
XR1_2_11 r1_2_11 r1_2_12 vss rppd w=1u l=20u b=0 m=1
XR1_2_12 r1_2_12 r1_2_13 vss rppd w=1u l=20u b=0 m=1
XR1_2_13 r1_2_13 r1_2_14 vss rppd w=1u l=20u b=0 m=1
XR1_2_14 r1_2_14 r1_2_15 vss rppd w=1u l=20u b=0 m=1
XR1_2_15 r1_2_15 r1_2_16 vss rppd w=1u l=20u b=0 m=1
XR1_2_16 r1_2_16 r1_2_17 vss rppd w=1u l=20u b=0 m=1
XR1_2_17 r1_2_17 r1_2_18 vss rppd w=1u l=20u b=0 m=1
XR1_2_18 r1_2_18 r1_2_19 vss rppd w=1u l=20u b=0 m=1
XR1_2_19 r1_2_19 r1_2_20 vss rppd w=1u l=20u b=0 m=1
XR1_2_20 r1_2_20 r1_2_21 vss rppd w=1u l=20u b=0 m=1
XR1_2_21 r1_2_21 r1_2_22 vss rppd w=1u l=20u b=0 m=1
XR1_2_22 r1_2_22 r1_2_23 vss rppd w=1u l=20u b=0 m=1
XR1_2_23 r1_2_23 r1_2_24 vss rppd w=1u l=20u b=0 m=1
XR1_2_24 r1_2_24 r1_2_25 vss rppd w=1u l=20u b=0 m=1
XR1_2_25 r1_2_25 r1_2_26 vss rppd w=1u l=20u b=0 m=1
XR1_2_26 r1_2_26 r1_2_27 vss rppd w=1u l=20u b=0 m=1
XR1_2_27 r1_2_27 r1_2_28 vss rppd w=1u l=20u b=0 m=1
XR1_2_28 r1_2_28 r1_2_29 vss rppd w=1u l=20u b=0 m=1
XR1_2_29 r1_2_29 r1_2_30 vss rppd w=1u l=20u b=0 m=1
XR1_2_30 r1_2_30 r1_2_31 vss rppd w=1u l=20u b=0 m=1
XR1_2_31 r1_2_31 r1_2_32 vss rppd w=1u l=20u b=0 m=1
XR1_2_32 r1_2_32 r1_2_33 vss rppd w=1u l=20u b=0 m=1
XR1_2_33 r1_2_33 r1_2_34 vss rppd w=1u l=20u b=0 m=1
XR1_2_34 r1_2_34 r1_2_35 vss rppd w=1u l=20u b=0 m=1
XR1_2_35 r1_2_35 r1_2_36 vss rppd w=1u l=20u b=0 m=1
XR1_2_36 r1_2_36 r1_2_37 vss rppd w=1u l=20u b=0 m=1
XR1_2_37 r1_2_37 diode_2 vss rppd w=1u l=20u b=0 m=1
XMD_2 diode_2 diode_2 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit
XSG_2 top_2 off vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current

* slice 3
XMC_3_0 copy_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_3_1 copy_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_3_2 copy_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMCC_3 top_3 cgate_3 copy_3 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds the copy's drain as M2's, and stops the leg when off
XSCP_3 cgate_3 off pcas vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XSCU_3 cgate_3 on vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1_3_0 top_3 r1_3_1 vss rppd w=1u l=20u b=0 m=1  $ R1/R cancels the diode's falling VGS
XR1_3_1 r1_3_1 r1_3_2 vss rppd w=1u l=20u b=0 m=1
XR1_3_2 r1_3_2 r1_3_3 vss rppd w=1u l=20u b=0 m=1
XR1_3_3 r1_3_3 r1_3_4 vss rppd w=1u l=20u b=0 m=1
XR1_3_4 r1_3_4 r1_3_5 vss rppd w=1u l=20u b=0 m=1
XR1_3_5 r1_3_5 r1_3_6 vss rppd w=1u l=20u b=0 m=1
XR1_3_6 r1_3_6 r1_3_7 vss rppd w=1u l=20u b=0 m=1
XR1_3_7 r1_3_7 r1_3_8 vss rppd w=1u l=20u b=0 m=1
XR1_3_8 r1_3_8 r1_3_9 vss rppd w=1u l=20u b=0 m=1
XR1_3_9 r1_3_9 r1_3_10 vss rppd w=1u l=20u b=0 m=1
XR1_3_10 r1_3_10 r1_3_11 vss rppd w=1u l=20u b=0 m=1
XR1_3_11 r1_3_11 r1_3_12 vss rppd w=1u l=20u b=0 m=1
XR1_3_12 r1_3_12 r1_3_13 vss rppd w=1u l=20u b=0 m=1
XR1_3_13 r1_3_13 r1_3_14 vss rppd w=1u l=20u b=0 m=1
XR1_3_14 r1_3_14 r1_3_15 vss rppd w=1u l=20u b=0 m=1
XR1_3_15 r1_3_15 r1_3_16 vss rppd w=1u l=20u b=0 m=1
XR1_3_16 r1_3_16 r1_3_17 vss rppd w=1u l=20u b=0 m=1
XR1_3_17 r1_3_17 r1_3_18 vss rppd w=1u l=20u b=0 m=1
XR1_3_18 r1_3_18 r1_3_19 vss rppd w=1u l=20u b=0 m=1
XR1_3_19 r1_3_19 r1_3_20 vss rppd w=1u l=20u b=0 m=1
XR1_3_20 r1_3_20 r1_3_21 vss rppd w=1u l=20u b=0 m=1
XR1_3_21 r1_3_21 r1_3_22 vss rppd w=1u l=20u b=0 m=1
XR1_3_22 r1_3_22 r1_3_23 vss rppd w=1u l=20u b=0 m=1
XR1_3_23 r1_3_23 r1_3_24 vss rppd w=1u l=20u b=0 m=1
XR1_3_24 r1_3_24 r1_3_25 vss rppd w=1u l=20u b=0 m=1
XR1_3_25 r1_3_25 r1_3_26 vss rppd w=1u l=20u b=0 m=1
XR1_3_26 r1_3_26 r1_3_27 vss rppd w=1u l=20u b=0 m=1
XR1_3_27 r1_3_27 r1_3_28 vss rppd w=1u l=20u b=0 m=1
XR1_3_28 r1_3_28 r1_3_29 vss rppd w=1u l=20u b=0 m=1
XR1_3_29 r1_3_29 r1_3_30 vss rppd w=1u l=20u b=0 m=1
XR1_3_30 r1_3_30 r1_3_31 vss rppd w=1u l=20u b=0 m=1
XR1_3_31 r1_3_31 r1_3_32 vss rppd w=1u l=20u b=0 m=1
XR1_3_32 r1_3_32 r1_3_33 vss rppd w=1u l=20u b=0 m=1
XR1_3_33 r1_3_33 r1_3_34 vss rppd w=1u l=20u b=0 m=1
XR1_3_34 r1_3_34 r1_3_35 vss rppd w=1u l=20u b=0 m=1
XR1_3_35 r1_3_35 r1_3_36 vss rppd w=1u l=20u b=0 m=1
XR1_3_36 r1_3_36 r1_3_37 vss rppd w=1u l=20u b=0 m=1
XR1_3_37 r1_3_37 diode_3 vss rppd w=1u l=20u b=0 m=1
XMD_3 diode_3 diode_3 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit
XSG_3 top_3 off vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current

* slice 4
XMC_4_0 copy_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_4_1 copy_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_4_2 copy_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMCC_4 top_4 cgate_4 copy_4 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds the copy's drain as M2's, and stops the leg when off
XSCP_4 cgate_4 off pcas vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XSCU_4 cgate_4 on vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1_4_0 top_4 r1_4_1 vss rppd w=1u l=20u b=0 m=1  $ R1/R cancels the diode's falling VGS
XR1_4_1 r1_4_1 r1_4_2 vss rppd w=1u l=20u b=0 m=1
XR1_4_2 r1_4_2 r1_4_3 vss rppd w=1u l=20u b=0 m=1
XR1_4_3 r1_4_3 r1_4_4 vss rppd w=1u l=20u b=0 m=1
XR1_4_4 r1_4_4 r1_4_5 vss rppd w=1u l=20u b=0 m=1
XR1_4_5 r1_4_5 r1_4_6 vss rppd w=1u l=20u b=0 m=1
XR1_4_6 r1_4_6 r1_4_7 vss rppd w=1u l=20u b=0 m=1
XR1_4_7 r1_4_7 r1_4_8 vss rppd w=1u l=20u b=0 m=1
XR1_4_8 r1_4_8 r1_4_9 vss rppd w=1u l=20u b=0 m=1
XR1_4_9 r1_4_9 r1_4_10 vss rppd w=1u l=20u b=0 m=1
XR1_4_10 r1_4_10 r1_4_11 vss rppd w=1u l=20u b=0 m=1
XR1_4_11 r1_4_11 r1_4_12 vss rppd w=1u l=20u b=0 m=1
XR1_4_12 r1_4_12 r1_4_13 vss rppd w=1u l=20u b=0 m=1
XR1_4_13 r1_4_13 r1_4_14 vss rppd w=1u l=20u b=0 m=1
XR1_4_14 r1_4_14 r1_4_15 vss rppd w=1u l=20u b=0 m=1
XR1_4_15 r1_4_15 r1_4_16 vss rppd w=1u l=20u b=0 m=1
XR1_4_16 r1_4_16 r1_4_17 vss rppd w=1u l=20u b=0 m=1
XR1_4_17 r1_4_17 r1_4_18 vss rppd w=1u l=20u b=0 m=1
XR1_4_18 r1_4_18 r1_4_19 vss rppd w=1u l=20u b=0 m=1
XR1_4_19 r1_4_19 r1_4_20 vss rppd w=1u l=20u b=0 m=1
XR1_4_20 r1_4_20 r1_4_21 vss rppd w=1u l=20u b=0 m=1
XR1_4_21 r1_4_21 r1_4_22 vss rppd w=1u l=20u b=0 m=1
XR1_4_22 r1_4_22 r1_4_23 vss rppd w=1u l=20u b=0 m=1
XR1_4_23 r1_4_23 r1_4_24 vss rppd w=1u l=20u b=0 m=1
XR1_4_24 r1_4_24 r1_4_25 vss rppd w=1u l=20u b=0 m=1
XR1_4_25 r1_4_25 r1_4_26 vss rppd w=1u l=20u b=0 m=1
XR1_4_26 r1_4_26 r1_4_27 vss rppd w=1u l=20u b=0 m=1
XR1_4_27 r1_4_27 r1_4_28 vss rppd w=1u l=20u b=0 m=1
XR1_4_28 r1_4_28 r1_4_29 vss rppd w=1u l=20u b=0 m=1
XR1_4_29 r1_4_29 r1_4_30 vss rppd w=1u l=20u b=0 m=1
XR1_4_30 r1_4_30 r1_4_31 vss rppd w=1u l=20u b=0 m=1
XR1_4_31 r1_4_31 r1_4_32 vss rppd w=1u l=20u b=0 m=1
XR1_4_32 r1_4_32 r1_4_33 vss rppd w=1u l=20u b=0 m=1
XR1_4_33 r1_4_33 r1_4_34 vss rppd w=1u l=20u b=0 m=1
XR1_4_34 r1_4_34 r1_4_35 vss rppd w=1u l=20u b=0 m=1
XR1_4_35 r1_4_35 r1_4_36 vss rppd w=1u l=20u b=0 m=1
XR1_4_36 r1_4_36 r1_4_37 vss rppd w=1u l=20u b=0 m=1
XR1_4_37 r1_4_37 diode_4 vss rppd w=1u l=20u b=0 m=1
XMD_4 diode_4 diode_4 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit
XSG_4 top_4 off vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current

* slice 5
XMC_5_0 copy_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_5_1 copy_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_5_2 copy_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMCC_5 top_5 cgate_5 copy_5 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds the copy's drain as M2's, and stops the leg when off
XSCP_5 cgate_5 off pcas vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XSCU_5 cgate_5 on vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1_5_0 top_5 r1_5_1 vss rppd w=1u l=20u b=0 m=1  $ R1/R cancels the diode's falling VGS
XR1_5_1 r1_5_1 r1_5_2 vss rppd w=1u l=20u b=0 m=1
XR1_5_2 r1_5_2 r1_5_3 vss rppd w=1u l=20u b=0 m=1
XR1_5_3 r1_5_3 r1_5_4 vss rppd w=1u l=20u b=0 m=1
XR1_5_4 r1_5_4 r1_5_5 vss rppd w=1u l=20u b=0 m=1
XR1_5_5 r1_5_5 r1_5_6 vss rppd w=1u l=20u b=0 m=1
XR1_5_6 r1_5_6 r1_5_7 vss rppd w=1u l=20u b=0 m=1
XR1_5_7 r1_5_7 r1_5_8 vss rppd w=1u l=20u b=0 m=1
XR1_5_8 r1_5_8 r1_5_9 vss rppd w=1u l=20u b=0 m=1
XR1_5_9 r1_5_9 r1_5_10 vss rppd w=1u l=20u b=0 m=1
XR1_5_10 r1_5_10 r1_5_11 vss rppd w=1u l=20u b=0 m=1
XR1_5_11 r1_5_11 r1_5_12 vss rppd w=1u l=20u b=0 m=1
XR1_5_12 r1_5_12 r1_5_13 vss rppd w=1u l=20u b=0 m=1
XR1_5_13 r1_5_13 r1_5_14 vss rppd w=1u l=20u b=0 m=1
XR1_5_14 r1_5_14 r1_5_15 vss rppd w=1u l=20u b=0 m=1
XR1_5_15 r1_5_15 r1_5_16 vss rppd w=1u l=20u b=0 m=1
XR1_5_16 r1_5_16 r1_5_17 vss rppd w=1u l=20u b=0 m=1
XR1_5_17 r1_5_17 r1_5_18 vss rppd w=1u l=20u b=0 m=1
XR1_5_18 r1_5_18 r1_5_19 vss rppd w=1u l=20u b=0 m=1
XR1_5_19 r1_5_19 r1_5_20 vss rppd w=1u l=20u b=0 m=1
XR1_5_20 r1_5_20 r1_5_21 vss rppd w=1u l=20u b=0 m=1
XR1_5_21 r1_5_21 r1_5_22 vss rppd w=1u l=20u b=0 m=1
XR1_5_22 r1_5_22 r1_5_23 vss rppd w=1u l=20u b=0 m=1
XR1_5_23 r1_5_23 r1_5_24 vss rppd w=1u l=20u b=0 m=1
XR1_5_24 r1_5_24 r1_5_25 vss rppd w=1u l=20u b=0 m=1
XR1_5_25 r1_5_25 r1_5_26 vss rppd w=1u l=20u b=0 m=1
XR1_5_26 r1_5_26 r1_5_27 vss rppd w=1u l=20u b=0 m=1
XR1_5_27 r1_5_27 r1_5_28 vss rppd w=1u l=20u b=0 m=1
XR1_5_28 r1_5_28 r1_5_29 vss rppd w=1u l=20u b=0 m=1
XR1_5_29 r1_5_29 r1_5_30 vss rppd w=1u l=20u b=0 m=1
XR1_5_30 r1_5_30 r1_5_31 vss rppd w=1u l=20u b=0 m=1
XR1_5_31 r1_5_31 r1_5_32 vss rppd w=1u l=20u b=0 m=1
XR1_5_32 r1_5_32 r1_5_33 vss rppd w=1u l=20u b=0 m=1
XR1_5_33 r1_5_33 r1_5_34 vss rppd w=1u l=20u b=0 m=1
XR1_5_34 r1_5_34 r1_5_35 vss rppd w=1u l=20u b=0 m=1
XR1_5_35 r1_5_35 r1_5_36 vss rppd w=1u l=20u b=0 m=1
XR1_5_36 r1_5_36 r1_5_37 vss rppd w=1u l=20u b=0 m=1
XR1_5_37 r1_5_37 diode_5 vss rppd w=1u l=20u b=0 m=1
XMD_5 diode_5 diode_5 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit
XSG_5 top_5 off vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current

* slice 6
XMC_6_0 copy_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_6_1 copy_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_6_2 copy_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMCC_6 top_6 cgate_6 copy_6 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds the copy's drain as M2's, and stops the leg when off
XSCP_6 cgate_6 off pcas vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XSCU_6 cgate_6 on vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1_6_0 top_6 r1_6_1 vss rppd w=1u l=20u b=0 m=1  $ R1/R cancels the diode's falling VGS
XR1_6_1 r1_6_1 r1_6_2 vss rppd w=1u l=20u b=0 m=1
XR1_6_2 r1_6_2 r1_6_3 vss rppd w=1u l=20u b=0 m=1
XR1_6_3 r1_6_3 r1_6_4 vss rppd w=1u l=20u b=0 m=1
XR1_6_4 r1_6_4 r1_6_5 vss rppd w=1u l=20u b=0 m=1
XR1_6_5 r1_6_5 r1_6_6 vss rppd w=1u l=20u b=0 m=1
XR1_6_6 r1_6_6 r1_6_7 vss rppd w=1u l=20u b=0 m=1
XR1_6_7 r1_6_7 r1_6_8 vss rppd w=1u l=20u b=0 m=1
XR1_6_8 r1_6_8 r1_6_9 vss rppd w=1u l=20u b=0 m=1
XR1_6_9 r1_6_9 r1_6_10 vss rppd w=1u l=20u b=0 m=1
XR1_6_10 r1_6_10 r1_6_11 vss rppd w=1u l=20u b=0 m=1
XR1_6_11 r1_6_11 r1_6_12 vss rppd w=1u l=20u b=0 m=1
XR1_6_12 r1_6_12 r1_6_13 vss rppd w=1u l=20u b=0 m=1
XR1_6_13 r1_6_13 r1_6_14 vss rppd w=1u l=20u b=0 m=1
XR1_6_14 r1_6_14 r1_6_15 vss rppd w=1u l=20u b=0 m=1
XR1_6_15 r1_6_15 r1_6_16 vss rppd w=1u l=20u b=0 m=1
XR1_6_16 r1_6_16 r1_6_17 vss rppd w=1u l=20u b=0 m=1
XR1_6_17 r1_6_17 r1_6_18 vss rppd w=1u l=20u b=0 m=1
XR1_6_18 r1_6_18 r1_6_19 vss rppd w=1u l=20u b=0 m=1
XR1_6_19 r1_6_19 r1_6_20 vss rppd w=1u l=20u b=0 m=1
XR1_6_20 r1_6_20 r1_6_21 vss rppd w=1u l=20u b=0 m=1
XR1_6_21 r1_6_21 r1_6_22 vss rppd w=1u l=20u b=0 m=1
XR1_6_22 r1_6_22 r1_6_23 vss rppd w=1u l=20u b=0 m=1
XR1_6_23 r1_6_23 r1_6_24 vss rppd w=1u l=20u b=0 m=1
XR1_6_24 r1_6_24 r1_6_25 vss rppd w=1u l=20u b=0 m=1
XR1_6_25 r1_6_25 r1_6_26 vss rppd w=1u l=20u b=0 m=1
XR1_6_26 r1_6_26 r1_6_27 vss rppd w=1u l=20u b=0 m=1
XR1_6_27 r1_6_27 r1_6_28 vss rppd w=1u l=20u b=0 m=1
XR1_6_28 r1_6_28 r1_6_29 vss rppd w=1u l=20u b=0 m=1
XR1_6_29 r1_6_29 r1_6_30 vss rppd w=1u l=20u b=0 m=1
XR1_6_30 r1_6_30 r1_6_31 vss rppd w=1u l=20u b=0 m=1
XR1_6_31 r1_6_31 r1_6_32 vss rppd w=1u l=20u b=0 m=1
XR1_6_32 r1_6_32 r1_6_33 vss rppd w=1u l=20u b=0 m=1
XR1_6_33 r1_6_33 r1_6_34 vss rppd w=1u l=20u b=0 m=1
XR1_6_34 r1_6_34 r1_6_35 vss rppd w=1u l=20u b=0 m=1
XR1_6_35 r1_6_35 r1_6_36 vss rppd w=1u l=20u b=0 m=1
XR1_6_36 r1_6_36 r1_6_37 vss rppd w=1u l=20u b=0 m=1
XR1_6_37 r1_6_37 diode_6 vss rppd w=1u l=20u b=0 m=1
XMD_6 diode_6 diode_6 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit
XSG_6 top_6 off vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current

* slice 7
XMC_7_0 copy_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_7_1 copy_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_7_2 copy_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMCC_7 top_7 cgate_7 copy_7 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds the copy's drain as M2's, and stops the leg when off
XSCP_7 cgate_7 off pcas vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XSCU_7 cgate_7 on vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XR1_7_0 top_7 r1_7_1 vss rppd w=1u l=20u b=0 m=1  $ R1/R cancels the diode's falling VGS
XR1_7_1 r1_7_1 r1_7_2 vss rppd w=1u l=20u b=0 m=1
XR1_7_2 r1_7_2 r1_7_3 vss rppd w=1u l=20u b=0 m=1
XR1_7_3 r1_7_3 r1_7_4 vss rppd w=1u l=20u b=0 m=1
XR1_7_4 r1_7_4 r1_7_5 vss rppd w=1u l=20u b=0 m=1
XR1_7_5 r1_7_5 r1_7_6 vss rppd w=1u l=20u b=0 m=1
XR1_7_6 r1_7_6 r1_7_7 vss rppd w=1u l=20u b=0 m=1
XR1_7_7 r1_7_7 r1_7_8 vss rppd w=1u l=20u b=0 m=1
XR1_7_8 r1_7_8 r1_7_9 vss rppd w=1u l=20u b=0 m=1
XR1_7_9 r1_7_9 r1_7_10 vss rppd w=1u l=20u b=0 m=1
XR1_7_10 r1_7_10 r1_7_11 vss rppd w=1u l=20u b=0 m=1
XR1_7_11 r1_7_11 r1_7_12 vss rppd w=1u l=20u b=0 m=1
XR1_7_12 r1_7_12 r1_7_13 vss rppd w=1u l=20u b=0 m=1
XR1_7_13 r1_7_13 r1_7_14 vss rppd w=1u l=20u b=0 m=1
XR1_7_14 r1_7_14 r1_7_15 vss rppd w=1u l=20u b=0 m=1
XR1_7_15 r1_7_15 r1_7_16 vss rppd w=1u l=20u b=0 m=1
XR1_7_16 r1_7_16 r1_7_17 vss rppd w=1u l=20u b=0 m=1
XR1_7_17 r1_7_17 r1_7_18 vss rppd w=1u l=20u b=0 m=1
XR1_7_18 r1_7_18 r1_7_19 vss rppd w=1u l=20u b=0 m=1
XR1_7_19 r1_7_19 r1_7_20 vss rppd w=1u l=20u b=0 m=1
XR1_7_20 r1_7_20 r1_7_21 vss rppd w=1u l=20u b=0 m=1
XR1_7_21 r1_7_21 r1_7_22 vss rppd w=1u l=20u b=0 m=1
XR1_7_22 r1_7_22 r1_7_23 vss rppd w=1u l=20u b=0 m=1
XR1_7_23 r1_7_23 r1_7_24 vss rppd w=1u l=20u b=0 m=1
XR1_7_24 r1_7_24 r1_7_25 vss rppd w=1u l=20u b=0 m=1
XR1_7_25 r1_7_25 r1_7_26 vss rppd w=1u l=20u b=0 m=1
XR1_7_26 r1_7_26 r1_7_27 vss rppd w=1u l=20u b=0 m=1
XR1_7_27 r1_7_27 r1_7_28 vss rppd w=1u l=20u b=0 m=1
XR1_7_28 r1_7_28 r1_7_29 vss rppd w=1u l=20u b=0 m=1
XR1_7_29 r1_7_29 r1_7_30 vss rppd w=1u l=20u b=0 m=1
XR1_7_30 r1_7_30 r1_7_31 vss rppd w=1u l=20u b=0 m=1
XR1_7_31 r1_7_31 r1_7_32 vss rppd w=1u l=20u b=0 m=1
XR1_7_32 r1_7_32 r1_7_33 vss rppd w=1u l=20u b=0 m=1
XR1_7_33 r1_7_33 r1_7_34 vss rppd w=1u l=20u b=0 m=1
XR1_7_34 r1_7_34 r1_7_35 vss rppd w=1u l=20u b=0 m=1
XR1_7_35 r1_7_35 r1_7_36 vss rppd w=1u l=20u b=0 m=1
XR1_7_36 r1_7_36 r1_7_37 vss rppd w=1u l=20u b=0 m=1
XR1_7_37 r1_7_37 diode_7 vss rppd w=1u l=20u b=0 m=1
XMD_7 diode_7 diode_7 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit
XSG_7 top_7 off vraw vraw sg13_lv_pmos w=40u l=0.25u ng=8 m=1  $ link, body at vraw, no DC current

.ends output_leg
