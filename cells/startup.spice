* startup
* Typed out by cells/slices.py; edit there and run it again.
.subckt startup vdd vss en pgate ngate

* local complement
XIEN enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XIEP enb en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1

* sense, one M1 unit at pgate
XMS sense pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 m=1  $ copies the current of one M1 unit

* weak stack
XMK1 sense en stack1 vss sg13_lv_nmos w=0.15u l=25u ng=1 m=1  $ weak stack, at most a fifth of the sense current at ff and -40 C
XMK2 stack1 en stack2 vss sg13_lv_nmos w=0.15u l=25u ng=1 m=1
XMK3 stack2 en stack3 vss sg13_lv_nmos w=0.15u l=25u ng=1 m=1
XMK4 stack3 en stack4 vss sg13_lv_nmos w=0.15u l=25u ng=1 m=1
XMK5 stack4 en stack5 vss sg13_lv_nmos w=0.15u l=25u ng=1 m=1
XMK6 stack5 en stack6 vss sg13_lv_nmos w=0.15u l=25u ng=1 m=1
XMK7 stack6 en stack7 vss sg13_lv_nmos w=0.15u l=25u ng=1 m=1
XMK8 stack7 en vss vss sg13_lv_nmos w=0.15u l=25u ng=1 m=1

* hold the injector off while disabled
XMH sense en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1  $ small, only pulls sense to vdd

* injector into the forcing mirror, current limited by its length
XMI ngate sense vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1  $ L of 2 um limits the injected current

.ends startup
