* ptat_core
* Typed out by cells/slices.py; edit there and run it again.
.subckt ptat_core vdd vss en low_power pgate pmirror ngate ibias pcas

* local complements
XILN on low_power vss vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1
XILP on low_power vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 m=1
XION off on vss vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1
XIOP off on vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 m=1
XIMP1 late low_power vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 m=1
XIMP2 late off vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XIMN1 late low_power late_pull vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1
XIMN2 late_pull off vss vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1
XINN late_b late vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XINP late_b late vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XIEN enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XIEP enb en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1

* disable
XPG pgate en vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XPM pmirror en vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XPB ibias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNG ngate enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* cascode bias
XMBS pcas ngate vss vss sg13_lv_nmos w=1u l=30u ng=1 m=1  $ half an MF current
XMBP pcas pcas vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1  $ VSG about 0.3 V above a cascode's
XMBQ ncas pcas vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
XMBN ncas ncas nbase vss sg13_lv_nmos w=20u l=1u ng=2 m=1  $ a cascode's density four times over, so MF1 sits just under MF2
XMBF nbase nbase vss vss sg13_lv_nmos w=1u l=30u ng=1 m=1  $ MF's density

* slice 0
XHNG_0 ngate vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1  $ parks the gates at vss, so that the off slice draws nothing
XM1_0 drain1_0 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking diode unit, IC about 0.25
XSAN_0 drain1_0 vdd pmirror vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XR_0_0 drain1_0 r_0_1 vss rppd w=1u l=20u b=0 m=1  $ sets I = n VT ln3 / R
XR_0_1 r_0_1 r_0_2 vss rppd w=1u l=20u b=0 m=1
XR_0_2 r_0_2 r_0_3 vss rppd w=1u l=20u b=0 m=1
XR_0_3 r_0_3 r_0_4 vss rppd w=1u l=20u b=0 m=1
XR_0_4 r_0_4 r_0_5 vss rppd w=1u l=20u b=0 m=1
XR_0_5 r_0_5 r_0_6 vss rppd w=1u l=20u b=0 m=1
XR_0_6 r_0_6 rbottom_0 vss rppd w=1u l=20u b=0 m=1
XSRN_0 rbottom_0 vdd pgate vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XMFC_0 rbottom_0 ncas held_0 vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ holds MF1's drain as MF2's
XMF1_0 held_0 ngate vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror
XM2_0_0 drain2_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_0_1 drain2_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_0_2 drain2_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XMCP_0 cascode2_0 pcas drain2_0 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds M2's drain as the leg copy's
XSD_0 cascode2_0 vdd ngate vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMF2_0 force2_0 ngate vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror diode
XSE_0 force2_0 vdd ngate vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMB_0_0 bias_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_0_1 bias_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_0_2 bias_0 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XSB_0 bias_0 vdd ibias vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch

* slice 1
XHNG_1 ngate_1 late_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1  $ parks the gates at vss, so that the off slice draws nothing
XM1_1 drain1_1 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking diode unit, IC about 0.25
XSAN_1 drain1_1 on pmirror vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XR_1_0 drain1_1 r_1_1 vss rppd w=1u l=20u b=0 m=1  $ sets I = n VT ln3 / R
XR_1_1 r_1_1 r_1_2 vss rppd w=1u l=20u b=0 m=1
XR_1_2 r_1_2 r_1_3 vss rppd w=1u l=20u b=0 m=1
XR_1_3 r_1_3 r_1_4 vss rppd w=1u l=20u b=0 m=1
XR_1_4 r_1_4 r_1_5 vss rppd w=1u l=20u b=0 m=1
XR_1_5 r_1_5 r_1_6 vss rppd w=1u l=20u b=0 m=1
XR_1_6 r_1_6 rbottom_1 vss rppd w=1u l=20u b=0 m=1
XSRN_1 rbottom_1 on pgate vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XMFC_1 rbottom_1 ncas held_1 vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ holds MF1's drain as MF2's
XMF1_1 held_1 ngate_1 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror
XM2_1_0 drain2_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_1_1 drain2_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_1_2 drain2_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XMCP_1 cascode2_1 pcas drain2_1 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds M2's drain as the leg copy's
XSD_1 cascode2_1 late ngate_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMF2_1 force2_1 ngate_1 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror diode
XSE_1 force2_1 late ngate_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMB_1_0 bias_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_1_1 bias_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_1_2 bias_1 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XSB_1 bias_1 on ibias vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch

* slice 2
XHNG_2 ngate_2 late_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1  $ parks the gates at vss, so that the off slice draws nothing
XM1_2 drain1_2 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking diode unit, IC about 0.25
XSAN_2 drain1_2 on pmirror vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XR_2_0 drain1_2 r_2_1 vss rppd w=1u l=20u b=0 m=1  $ sets I = n VT ln3 / R
XR_2_1 r_2_1 r_2_2 vss rppd w=1u l=20u b=0 m=1
XR_2_2 r_2_2 r_2_3 vss rppd w=1u l=20u b=0 m=1
XR_2_3 r_2_3 r_2_4 vss rppd w=1u l=20u b=0 m=1
XR_2_4 r_2_4 r_2_5 vss rppd w=1u l=20u b=0 m=1
XR_2_5 r_2_5 r_2_6 vss rppd w=1u l=20u b=0 m=1
XR_2_6 r_2_6 rbottom_2 vss rppd w=1u l=20u b=0 m=1
XSRN_2 rbottom_2 on pgate vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XMFC_2 rbottom_2 ncas held_2 vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ holds MF1's drain as MF2's
XMF1_2 held_2 ngate_2 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror
XM2_2_0 drain2_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_2_1 drain2_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_2_2 drain2_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XMCP_2 cascode2_2 pcas drain2_2 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds M2's drain as the leg copy's
XSD_2 cascode2_2 late ngate_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMF2_2 force2_2 ngate_2 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror diode
XSE_2 force2_2 late ngate_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMB_2_0 bias_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_2_1 bias_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_2_2 bias_2 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XSB_2 bias_2 on ibias vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch

* slice 3
XHNG_3 ngate_3 late_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1  $ parks the gates at vss, so that the off slice draws nothing
XM1_3 drain1_3 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking diode unit, IC about 0.25
XSAN_3 drain1_3 on pmirror vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XR_3_0 drain1_3 r_3_1 vss rppd w=1u l=20u b=0 m=1  $ sets I = n VT ln3 / R
XR_3_1 r_3_1 r_3_2 vss rppd w=1u l=20u b=0 m=1
XR_3_2 r_3_2 r_3_3 vss rppd w=1u l=20u b=0 m=1
XR_3_3 r_3_3 r_3_4 vss rppd w=1u l=20u b=0 m=1
XR_3_4 r_3_4 r_3_5 vss rppd w=1u l=20u b=0 m=1
XR_3_5 r_3_5 r_3_6 vss rppd w=1u l=20u b=0 m=1
XR_3_6 r_3_6 rbottom_3 vss rppd w=1u l=20u b=0 m=1
XSRN_3 rbottom_3 on pgate vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XMFC_3 rbottom_3 ncas held_3 vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ holds MF1's drain as MF2's
XMF1_3 held_3 ngate_3 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror
XM2_3_0 drain2_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_3_1 drain2_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_3_2 drain2_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XMCP_3 cascode2_3 pcas drain2_3 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds M2's drain as the leg copy's
XSD_3 cascode2_3 late ngate_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMF2_3 force2_3 ngate_3 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror diode
XSE_3 force2_3 late ngate_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMB_3_0 bias_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_3_1 bias_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_3_2 bias_3 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XSB_3 bias_3 on ibias vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch

* slice 4
XHNG_4 ngate_4 late_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1  $ parks the gates at vss, so that the off slice draws nothing
XM1_4 drain1_4 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking diode unit, IC about 0.25
XSAN_4 drain1_4 on pmirror vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XR_4_0 drain1_4 r_4_1 vss rppd w=1u l=20u b=0 m=1  $ sets I = n VT ln3 / R
XR_4_1 r_4_1 r_4_2 vss rppd w=1u l=20u b=0 m=1
XR_4_2 r_4_2 r_4_3 vss rppd w=1u l=20u b=0 m=1
XR_4_3 r_4_3 r_4_4 vss rppd w=1u l=20u b=0 m=1
XR_4_4 r_4_4 r_4_5 vss rppd w=1u l=20u b=0 m=1
XR_4_5 r_4_5 r_4_6 vss rppd w=1u l=20u b=0 m=1
XR_4_6 r_4_6 rbottom_4 vss rppd w=1u l=20u b=0 m=1
XSRN_4 rbottom_4 on pgate vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XMFC_4 rbottom_4 ncas held_4 vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ holds MF1's drain as MF2's
XMF1_4 held_4 ngate_4 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror
XM2_4_0 drain2_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_4_1 drain2_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_4_2 drain2_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XMCP_4 cascode2_4 pcas drain2_4 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds M2's drain as the leg copy's
XSD_4 cascode2_4 late ngate_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMF2_4 force2_4 ngate_4 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror diode
XSE_4 force2_4 late ngate_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMB_4_0 bias_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_4_1 bias_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_4_2 bias_4 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XSB_4 bias_4 on ibias vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch

* slice 5
XHNG_5 ngate_5 late_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1  $ parks the gates at vss, so that the off slice draws nothing
XM1_5 drain1_5 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking diode unit, IC about 0.25
XSAN_5 drain1_5 on pmirror vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XR_5_0 drain1_5 r_5_1 vss rppd w=1u l=20u b=0 m=1  $ sets I = n VT ln3 / R
XR_5_1 r_5_1 r_5_2 vss rppd w=1u l=20u b=0 m=1
XR_5_2 r_5_2 r_5_3 vss rppd w=1u l=20u b=0 m=1
XR_5_3 r_5_3 r_5_4 vss rppd w=1u l=20u b=0 m=1
XR_5_4 r_5_4 r_5_5 vss rppd w=1u l=20u b=0 m=1
XR_5_5 r_5_5 r_5_6 vss rppd w=1u l=20u b=0 m=1
XR_5_6 r_5_6 rbottom_5 vss rppd w=1u l=20u b=0 m=1
XSRN_5 rbottom_5 on pgate vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XMFC_5 rbottom_5 ncas held_5 vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ holds MF1's drain as MF2's
XMF1_5 held_5 ngate_5 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror
XM2_5_0 drain2_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_5_1 drain2_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_5_2 drain2_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XMCP_5 cascode2_5 pcas drain2_5 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds M2's drain as the leg copy's
XSD_5 cascode2_5 late ngate_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMF2_5 force2_5 ngate_5 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror diode
XSE_5 force2_5 late ngate_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMB_5_0 bias_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_5_1 bias_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_5_2 bias_5 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XSB_5 bias_5 on ibias vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch

* slice 6
XHNG_6 ngate_6 late_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1  $ parks the gates at vss, so that the off slice draws nothing
XM1_6 drain1_6 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking diode unit, IC about 0.25
XSAN_6 drain1_6 on pmirror vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XR_6_0 drain1_6 r_6_1 vss rppd w=1u l=20u b=0 m=1  $ sets I = n VT ln3 / R
XR_6_1 r_6_1 r_6_2 vss rppd w=1u l=20u b=0 m=1
XR_6_2 r_6_2 r_6_3 vss rppd w=1u l=20u b=0 m=1
XR_6_3 r_6_3 r_6_4 vss rppd w=1u l=20u b=0 m=1
XR_6_4 r_6_4 r_6_5 vss rppd w=1u l=20u b=0 m=1
XR_6_5 r_6_5 r_6_6 vss rppd w=1u l=20u b=0 m=1
XR_6_6 r_6_6 rbottom_6 vss rppd w=1u l=20u b=0 m=1
XSRN_6 rbottom_6 on pgate vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XMFC_6 rbottom_6 ncas held_6 vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ holds MF1's drain as MF2's
XMF1_6 held_6 ngate_6 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror
XM2_6_0 drain2_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_6_1 drain2_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_6_2 drain2_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XMCP_6 cascode2_6 pcas drain2_6 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds M2's drain as the leg copy's
XSD_6 cascode2_6 late ngate_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMF2_6 force2_6 ngate_6 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror diode
XSE_6 force2_6 late ngate_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMB_6_0 bias_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_6_1 bias_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_6_2 bias_6 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XSB_6 bias_6 on ibias vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch

* slice 7
XHNG_7 ngate_7 late_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1  $ parks the gates at vss, so that the off slice draws nothing
XM1_7 drain1_7 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking diode unit, IC about 0.25
XSAN_7 drain1_7 on pmirror vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XR_7_0 drain1_7 r_7_1 vss rppd w=1u l=20u b=0 m=1  $ sets I = n VT ln3 / R
XR_7_1 r_7_1 r_7_2 vss rppd w=1u l=20u b=0 m=1
XR_7_2 r_7_2 r_7_3 vss rppd w=1u l=20u b=0 m=1
XR_7_3 r_7_3 r_7_4 vss rppd w=1u l=20u b=0 m=1
XR_7_4 r_7_4 r_7_5 vss rppd w=1u l=20u b=0 m=1
XR_7_5 r_7_5 r_7_6 vss rppd w=1u l=20u b=0 m=1
XR_7_6 r_7_6 rbottom_7 vss rppd w=1u l=20u b=0 m=1
XSRN_7 rbottom_7 on pgate vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ tap, VGS is one VSG at every corner
XMFC_7 rbottom_7 ncas held_7 vss sg13_lv_nmos w=10u l=1u ng=1 m=1  $ holds MF1's drain as MF2's
XMF1_7 held_7 ngate_7 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror
XM2_7_0 drain2_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_7_1 drain2_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XM2_7_2 drain2_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ peaking unit, K = 3 a slice
XMCP_7 cascode2_7 pcas drain2_7 vdd sg13_lv_pmos w=16u l=1u ng=2 m=1  $ holds M2's drain as the leg copy's
XSD_7 cascode2_7 late ngate_7 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMF2_7 force2_7 ngate_7 vss vss sg13_lv_nmos w=2u l=30u ng=1 m=1  $ forcing mirror diode
XSE_7 force2_7 late ngate_7 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch
XMB_7_0 bias_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_7_1 bias_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XMB_7_2 bias_7 pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ PTAT copy for the buffer, 1 uA a slice
XSB_7 bias_7 on ibias vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1  $ drain switch

.ends ptat_core
