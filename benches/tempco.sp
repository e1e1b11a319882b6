* lento_peak tempco bench
.include top_wires.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

* replicas of the held devices of slice 0 and of their cascodes
* Each replica sits at the terminal voltages of the drawn device, which an extracted netlist names
* only by its nets, so its saturation voltage can be read from the model.
Em2_gate m2_gate 0 xdut.xref.pmirror 0 1
Em2_drain m2_drain 0 xdut.xref.xcore_drain2_0 0 1
Xm2 m2_drain m2_gate vdd vdd sg13_lv_pmos w=32u l=2u ng=4
Ecp_gate cp_gate 0 xdut.xref.pcas 0 1
Ecp_drain cp_drain 0 xdut.xref.xcore_cascode2_0 0 1
Xcp cp_drain cp_gate m2_drain vdd sg13_lv_pmos w=16u l=1u ng=2
Emc_drain mc_drain 0 xdut.xref.xleg_copy_0 0 1
Xmc mc_drain m2_gate vdd vdd sg13_lv_pmos w=32u l=2u ng=4
Ecc_gate cc_gate 0 xdut.xref.xleg_cgate_0 0 1
Ecc_drain cc_drain 0 xdut.xref.xleg_top_0 0 1
Xcc cc_drain cc_gate mc_drain vdd sg13_lv_pmos w=16u l=1u ng=2
Ef1_gate f1_gate 0 xdut.xref.ngate 0 1
Ef1_drain f1_drain 0 xdut.xref.xcore_held_0 0 1
Xf1 f1_drain f1_gate 0 0 sg13_lv_nmos w=2u l=30u ng=1
Efc_gate fc_gate 0 xdut.xref.xcore_ncas 0 1
Efc_drain fc_drain 0 xdut.xref.xcore_rbottom_0 0 1
Xfc fc_drain fc_gate f1_drain 0 sg13_lv_nmos w=10u l=1u ng=1

.control
save all @n.xm2.nsg13_lv_pmos[vdss] @n.xcp.nsg13_lv_pmos[vdss] @n.xmc.nsg13_lv_pmos[vdss] @n.xcc.nsg13_lv_pmos[vdss] @n.xf1.nsg13_lv_nmos[vdss] @n.xfc.nsg13_lv_nmos[vdss]
dc temp -40 105 5

* headroom of M1, in thermal voltages
let kelvin = "temp-sweep"+273.15
let thermal = 8.617333e-5*kelvin
let vsd_vt = (v(vdd)-v(xdut.xref.xcore_drain1_0))/thermal
let vsd_vt_min = vecmin(vsd_vt)
echo "vsd_vt_min = $&vsd_vt_min"

* leg diode and injector drive
let diode_vgs_min = vecmin(v(xdut.xref.xleg_diode_0))
let injector = v(vdd)-v(xdut.xref.xstart_sense)
let injector_vsg_max = vecmax(injector)
echo "diode_vgs_min = $&diode_vgs_min"
echo "injector_vsg_max_v = $&injector_vsg_max"

* least VDS/VDSsat of the held devices and their cascodes
let m2_ratio = vecmin((v(vdd)-v(m2_drain))/@n.xm2.nsg13_lv_pmos[vdss])
let cp_ratio = vecmin((v(m2_drain)-v(cp_drain))/@n.xcp.nsg13_lv_pmos[vdss])
let mc_ratio = vecmin((v(vdd)-v(mc_drain))/@n.xmc.nsg13_lv_pmos[vdss])
let cc_ratio = vecmin((v(mc_drain)-v(cc_drain))/@n.xcc.nsg13_lv_pmos[vdss])
let f1_ratio = vecmin(v(f1_drain)/@n.xf1.nsg13_lv_nmos[vdss])
let fc_ratio = vecmin((v(fc_drain)-v(f1_drain))/@n.xfc.nsg13_lv_nmos[vdss])
let least_saturation = min(min(min(m2_ratio, cp_ratio), min(mc_ratio, cc_ratio)), min(f1_ratio, fc_ratio))
echo "least_saturation = $&least_saturation"

* write the output for the box tempco
set wr_singlescale
set wr_vecnames
wrdata tempco.dat v(vout)
.endc
.end
