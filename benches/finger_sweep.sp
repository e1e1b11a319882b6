* current per micron against finger width
* Single-finger devices at l = 2 um, at the gate drive of the core's units.

.param vsg=0.45
.param vgs=0.35
Vsupply vdd 0 {vdd}
Vgp gp 0 {vdd-vsg}
Vgn gn 0 {vgs}
Vmid mid 0 {vdd/2}

* PMOS, one finger each, drains held at mid-supply
Vp2 mid dp2 0
XP2 dp2 gp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
Vp4 mid dp4 0
XP4 dp4 gp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
Vp6 mid dp6 0
XP6 dp6 gp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 m=1
Vp8 mid dp8 0
XP8 dp8 gp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1
Vp10 mid dp10 0
XP10 dp10 gp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Vp12 mid dp12 0
XP12 dp12 gp vdd vdd sg13_lv_pmos w=12u l=2u ng=1 m=1
Vp14 mid dp14 0
XP14 dp14 gp vdd vdd sg13_lv_pmos w=14u l=2u ng=1 m=1
Vp16 mid dp16 0
XP16 dp16 gp vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=1
Vp20 mid dp20 0
XP20 dp20 gp vdd vdd sg13_lv_pmos w=20u l=2u ng=1 m=1
Vp24 mid dp24 0
XP24 dp24 gp vdd vdd sg13_lv_pmos w=24u l=2u ng=1 m=1
Vp32 mid dp32 0
XP32 dp32 gp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1

* NMOS, one finger each
Vn2 mid dn2 0
XN2 dn2 gn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
Vn4 mid dn4 0
XN4 dn4 gn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
Vn6 mid dn6 0
XN6 dn6 gn 0 0 sg13_lv_nmos w=6u l=2u ng=1 m=1
Vn8 mid dn8 0
XN8 dn8 gn 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
Vn10 mid dn10 0
XN10 dn10 gn 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
Vn12 mid dn12 0
XN12 dn12 gn 0 0 sg13_lv_nmos w=12u l=2u ng=1 m=1
Vn14 mid dn14 0
XN14 dn14 gn 0 0 sg13_lv_nmos w=14u l=2u ng=1 m=1
Vn16 mid dn16 0
XN16 dn16 gn 0 0 sg13_lv_nmos w=16u l=2u ng=1 m=1
Vn20 mid dn20 0
XN20 dn20 gn 0 0 sg13_lv_nmos w=20u l=2u ng=1 m=1
Vn24 mid dn24 0
XN24 dn24 gn 0 0 sg13_lv_nmos w=24u l=2u ng=1 m=1
Vn32 mid dn32 0
XN32 dn32 gn 0 0 sg13_lv_nmos w=32u l=2u ng=1 m=1

.control
op
echo "finger_um  pmos_na_per_um  nmos_na_per_um"
let p = -i(vp2)*1e9/2
let n = i(vn2)*1e9/2
echo "2  $&p  $&n"
let p = -i(vp4)*1e9/4
let n = i(vn4)*1e9/4
echo "4  $&p  $&n"
let p = -i(vp6)*1e9/6
let n = i(vn6)*1e9/6
echo "6  $&p  $&n"
let p = -i(vp8)*1e9/8
let n = i(vn8)*1e9/8
echo "8  $&p  $&n"
let p = -i(vp10)*1e9/10
let n = i(vn10)*1e9/10
echo "10  $&p  $&n"
let p = -i(vp12)*1e9/12
let n = i(vn12)*1e9/12
echo "12  $&p  $&n"
let p = -i(vp14)*1e9/14
let n = i(vn14)*1e9/14
echo "14  $&p  $&n"
let p = -i(vp16)*1e9/16
let n = i(vn16)*1e9/16
echo "16  $&p  $&n"
let p = -i(vp20)*1e9/20
let n = i(vn20)*1e9/20
echo "20  $&p  $&n"
let p = -i(vp24)*1e9/24
let n = i(vn24)*1e9/24
echo "24  $&p  $&n"
let p = -i(vp32)*1e9/32
let n = i(vn32)*1e9/32
echo "32  $&p  $&n"
.endc
.end
