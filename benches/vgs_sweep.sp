* vgs against length
* Diode-connected devices at 1 uA and a fixed W/L (PMOS 16, NMOS 4), one per length.

Vsupply vdd 0 {vdd}

* PMOS, W/L = 16
Ip05 p05 0 1u
Ip1 p1 0 1u
Ip2 p2 0 1u
Ip4 p4 0 1u
Ip8 p8 0 1u
XP05 p05 p05 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XP1 p1 p1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=1
XP2 p2 p2 vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1
XP4 p4 p4 vdd vdd sg13_lv_pmos w=64u l=4u ng=8 m=1
XP8 p8 p8 vdd vdd sg13_lv_pmos w=128u l=8u ng=16 m=1

* NMOS, W/L = 4
In013 vdd n013 1u
In05 vdd n05 1u
In1 vdd n1 1u
In2 vdd n2 1u
In4 vdd n4 1u
XN013 n013 n013 0 0 sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XN05 n05 n05 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XN1 n1 n1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
XN2 n2 n2 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
XN4 n4 n4 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1

.control
op
echo "length_um  pmos_vsg_v  nmos_vgs_v"
echo "0.13       -           $&v(n013)"
let vsg = v(vdd)-v(p05)
echo "0.5        $&vsg   $&v(n05)"
let vsg = v(vdd)-v(p1)
echo "1          $&vsg   $&v(n1)"
let vsg = v(vdd)-v(p2)
echo "2          $&vsg   $&v(n2)"
let vsg = v(vdd)-v(p4)
echo "4          $&vsg   $&v(n4)"
let vsg = v(vdd)-v(p8)
echo "8          $&vsg"
.endc
.end
