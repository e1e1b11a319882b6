* output_leg
* Typed out by cells/slices.py; edit there and run it again.
.subckt output_leg vdd vss en low_power pmirror vraw

* local complements
XILN on low_power vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XILP on low_power vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XIEN enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XIEP enb en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1

* disable
XPV vraw enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1

* slice 0
XMC_0_0 top_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_0_1 top_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_0_2 top_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XR1_0 top_0 r1bottom_0 vss rppd w=1u l=760u b=0 m=1  $ R1/R cancels the diode's falling VGS
XSF_0 r1bottom_0 vdd diode_0 vss sg13_lv_nmos w=30u l=0.5u ng=3 m=1  $ string switch, below 0.1 % of R1
XMD_0 diode_0 diode_0 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit, VGS above 0.16 V at fast_hot
XSG_0 top_0 vdd vraw vss sg13_lv_nmos w=2u l=1u ng=1 m=1  $ link, no DC current

* slice 1
XMC_1_0 top_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_1_1 top_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_1_2 top_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XR1_1 top_1 r1bottom_1 vss rppd w=1u l=760u b=0 m=1  $ R1/R cancels the diode's falling VGS
XSF_1 r1bottom_1 on diode_1 vss sg13_lv_nmos w=30u l=0.5u ng=3 m=1  $ string switch, below 0.1 % of R1
XMD_1 diode_1 diode_1 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit, VGS above 0.16 V at fast_hot
XSG_1 top_1 on vraw vss sg13_lv_nmos w=2u l=1u ng=1 m=1  $ link, no DC current

* slice 2
XMC_2_0 top_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_2_1 top_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_2_2 top_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XR1_2 top_2 r1bottom_2 vss rppd w=1u l=760u b=0 m=1  $ R1/R cancels the diode's falling VGS
XSF_2 r1bottom_2 on diode_2 vss sg13_lv_nmos w=30u l=0.5u ng=3 m=1  $ string switch, below 0.1 % of R1
XMD_2 diode_2 diode_2 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit, VGS above 0.16 V at fast_hot
XSG_2 top_2 on vraw vss sg13_lv_nmos w=2u l=1u ng=1 m=1  $ link, no DC current

* slice 3
XMC_3_0 top_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_3_1 top_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_3_2 top_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XR1_3 top_3 r1bottom_3 vss rppd w=1u l=760u b=0 m=1  $ R1/R cancels the diode's falling VGS
XSF_3 r1bottom_3 on diode_3 vss sg13_lv_nmos w=30u l=0.5u ng=3 m=1  $ string switch, below 0.1 % of R1
XMD_3 diode_3 diode_3 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit, VGS above 0.16 V at fast_hot
XSG_3 top_3 on vraw vss sg13_lv_nmos w=2u l=1u ng=1 m=1  $ link, no DC current

* slice 4
XMC_4_0 top_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_4_1 top_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_4_2 top_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XR1_4 top_4 r1bottom_4 vss rppd w=1u l=760u b=0 m=1  $ R1/R cancels the diode's falling VGS
XSF_4 r1bottom_4 on diode_4 vss sg13_lv_nmos w=30u l=0.5u ng=3 m=1  $ string switch, below 0.1 % of R1
XMD_4 diode_4 diode_4 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit, VGS above 0.16 V at fast_hot
XSG_4 top_4 on vraw vss sg13_lv_nmos w=2u l=1u ng=1 m=1  $ link, no DC current

* slice 5
XMC_5_0 top_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_5_1 top_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_5_2 top_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XR1_5 top_5 r1bottom_5 vss rppd w=1u l=760u b=0 m=1  $ R1/R cancels the diode's falling VGS
XSF_5 r1bottom_5 on diode_5 vss sg13_lv_nmos w=30u l=0.5u ng=3 m=1  $ string switch, below 0.1 % of R1
XMD_5 diode_5 diode_5 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit, VGS above 0.16 V at fast_hot
XSG_5 top_5 on vraw vss sg13_lv_nmos w=2u l=1u ng=1 m=1  $ link, no DC current

* slice 6
XMC_6_0 top_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_6_1 top_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_6_2 top_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XR1_6 top_6 r1bottom_6 vss rppd w=1u l=760u b=0 m=1  $ R1/R cancels the diode's falling VGS
XSF_6 r1bottom_6 on diode_6 vss sg13_lv_nmos w=30u l=0.5u ng=3 m=1  $ string switch, below 0.1 % of R1
XMD_6 diode_6 diode_6 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit, VGS above 0.16 V at fast_hot
XSG_6 top_6 on vraw vss sg13_lv_nmos w=2u l=1u ng=1 m=1  $ link, no DC current

* slice 7
XMC_7_0 top_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_7_1 top_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XMC_7_2 top_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copy of an M2 unit, same size
XR1_7 top_7 r1bottom_7 vss rppd w=1u l=760u b=0 m=1  $ R1/R cancels the diode's falling VGS
XSF_7 r1bottom_7 on diode_7 vss sg13_lv_nmos w=30u l=0.5u ng=3 m=1  $ string switch, below 0.1 % of R1
XMD_7 diode_7 diode_7 vss vss sg13_lv_nmos w=8u l=0.15u ng=1 m=1  $ leg diode unit, VGS above 0.16 V at fast_hot
XSG_7 top_7 on vraw vss sg13_lv_nmos w=2u l=1u ng=1 m=1  $ link, no DC current

.ends output_leg
