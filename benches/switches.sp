* lento_peak switches bench
* Every MOS switch that joins an rppd segment, as a resistance against its own segment.
.include top_wires.spice
.include switch_replicas.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vrange range_source 0 {low_power*vdd}
Rrange range_source low_power 10k
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

* A switch that carries no DC current in use shows no drop across it, so each one is measured
* on a replica drawn as in the reference (cells/slices.py types the cells and their probes into
* switch_replicas.spice). A probe copies the drawn switch's terminal voltages through controlled
* sources, which load nothing, and sets its replica's drain 0.5 mV above and below the drawn
* drain's voltage. Its on-resistance is 1 mV over the difference of the two currents, which the
* probe gives as voltages in microamperes. A segment's probe sits between its drawn ends' voltages
* and gives the segment's resistance there as that span over its current.

* slice 0 is never switched off, and its switches' gates are tied to the rails; each replica's
* gate is its drawn switch's gate net
Xsan_0 xdut.xref.xcore_drain1_0 xdut.xref.pmirror vdd vdd 0 san_above_0 san_below_0 core_tap_probe
Xsrn_0 xdut.xref.xcore_rbottom_0 xdut.xref.pgate vdd vdd 0 srn_above_0 srn_below_0 core_tap_probe
Xsg_0 xdut.xref.xleg_top_0 xdut.vraw 0 vdd 0 sg_above_0 sg_below_0 leg_link_probe
Xr_0 xdut.xref.xcore_drain1_0 xdut.xref.xcore_rbottom_0 0 r_ua_0 core_segment_probe
Xr1_0 xdut.xref.xleg_top_0 xdut.xref.xleg_diode_0 0 r1_ua_0 leg_segment_probe
Xsan_1 xdut.xref.xcore_drain1_1 xdut.xref.pmirror xdut.xref.xcore_on vdd 0 san_above_1 san_below_1 core_tap_probe
Xsrn_1 xdut.xref.xcore_rbottom_1 xdut.xref.pgate xdut.xref.xcore_on vdd 0 srn_above_1 srn_below_1 core_tap_probe
Xsg_1 xdut.xref.xleg_top_1 xdut.vraw xdut.xref.xleg_off vdd 0 sg_above_1 sg_below_1 leg_link_probe
Xr_1 xdut.xref.xcore_drain1_1 xdut.xref.xcore_rbottom_1 0 r_ua_1 core_segment_probe
Xr1_1 xdut.xref.xleg_top_1 xdut.xref.xleg_diode_1 0 r1_ua_1 leg_segment_probe
Xsan_2 xdut.xref.xcore_drain1_2 xdut.xref.pmirror xdut.xref.xcore_on vdd 0 san_above_2 san_below_2 core_tap_probe
Xsrn_2 xdut.xref.xcore_rbottom_2 xdut.xref.pgate xdut.xref.xcore_on vdd 0 srn_above_2 srn_below_2 core_tap_probe
Xsg_2 xdut.xref.xleg_top_2 xdut.vraw xdut.xref.xleg_off vdd 0 sg_above_2 sg_below_2 leg_link_probe
Xr_2 xdut.xref.xcore_drain1_2 xdut.xref.xcore_rbottom_2 0 r_ua_2 core_segment_probe
Xr1_2 xdut.xref.xleg_top_2 xdut.xref.xleg_diode_2 0 r1_ua_2 leg_segment_probe
Xsan_3 xdut.xref.xcore_drain1_3 xdut.xref.pmirror xdut.xref.xcore_on vdd 0 san_above_3 san_below_3 core_tap_probe
Xsrn_3 xdut.xref.xcore_rbottom_3 xdut.xref.pgate xdut.xref.xcore_on vdd 0 srn_above_3 srn_below_3 core_tap_probe
Xsg_3 xdut.xref.xleg_top_3 xdut.vraw xdut.xref.xleg_off vdd 0 sg_above_3 sg_below_3 leg_link_probe
Xr_3 xdut.xref.xcore_drain1_3 xdut.xref.xcore_rbottom_3 0 r_ua_3 core_segment_probe
Xr1_3 xdut.xref.xleg_top_3 xdut.xref.xleg_diode_3 0 r1_ua_3 leg_segment_probe
Xsan_4 xdut.xref.xcore_drain1_4 xdut.xref.pmirror xdut.xref.xcore_on vdd 0 san_above_4 san_below_4 core_tap_probe
Xsrn_4 xdut.xref.xcore_rbottom_4 xdut.xref.pgate xdut.xref.xcore_on vdd 0 srn_above_4 srn_below_4 core_tap_probe
Xsg_4 xdut.xref.xleg_top_4 xdut.vraw xdut.xref.xleg_off vdd 0 sg_above_4 sg_below_4 leg_link_probe
Xr_4 xdut.xref.xcore_drain1_4 xdut.xref.xcore_rbottom_4 0 r_ua_4 core_segment_probe
Xr1_4 xdut.xref.xleg_top_4 xdut.xref.xleg_diode_4 0 r1_ua_4 leg_segment_probe
Xsan_5 xdut.xref.xcore_drain1_5 xdut.xref.pmirror xdut.xref.xcore_on vdd 0 san_above_5 san_below_5 core_tap_probe
Xsrn_5 xdut.xref.xcore_rbottom_5 xdut.xref.pgate xdut.xref.xcore_on vdd 0 srn_above_5 srn_below_5 core_tap_probe
Xsg_5 xdut.xref.xleg_top_5 xdut.vraw xdut.xref.xleg_off vdd 0 sg_above_5 sg_below_5 leg_link_probe
Xr_5 xdut.xref.xcore_drain1_5 xdut.xref.xcore_rbottom_5 0 r_ua_5 core_segment_probe
Xr1_5 xdut.xref.xleg_top_5 xdut.xref.xleg_diode_5 0 r1_ua_5 leg_segment_probe
Xsan_6 xdut.xref.xcore_drain1_6 xdut.xref.pmirror xdut.xref.xcore_on vdd 0 san_above_6 san_below_6 core_tap_probe
Xsrn_6 xdut.xref.xcore_rbottom_6 xdut.xref.pgate xdut.xref.xcore_on vdd 0 srn_above_6 srn_below_6 core_tap_probe
Xsg_6 xdut.xref.xleg_top_6 xdut.vraw xdut.xref.xleg_off vdd 0 sg_above_6 sg_below_6 leg_link_probe
Xr_6 xdut.xref.xcore_drain1_6 xdut.xref.xcore_rbottom_6 0 r_ua_6 core_segment_probe
Xr1_6 xdut.xref.xleg_top_6 xdut.xref.xleg_diode_6 0 r1_ua_6 leg_segment_probe
Xsan_7 xdut.xref.xcore_drain1_7 xdut.xref.pmirror xdut.xref.xcore_on vdd 0 san_above_7 san_below_7 core_tap_probe
Xsrn_7 xdut.xref.xcore_rbottom_7 xdut.xref.pgate xdut.xref.xcore_on vdd 0 srn_above_7 srn_below_7 core_tap_probe
Xsg_7 xdut.xref.xleg_top_7 xdut.vraw xdut.xref.xleg_off vdd 0 sg_above_7 sg_below_7 leg_link_probe
Xr_7 xdut.xref.xcore_drain1_7 xdut.xref.xcore_rbottom_7 0 r_ua_7 core_segment_probe
Xr1_7 xdut.xref.xleg_top_7 xdut.xref.xleg_diode_7 0 r1_ua_7 leg_segment_probe

* buffer's Rz2 switch: 1 uA through Rz2 and its switch, returned to the output
* Rz2 carries no DC current in use. A second circuit held in the low-power range, where the
* switch is off, gives Rz2 alone.
Itest vout xdut.xbuf.lower dc 1u
Xalone vdd 0 en vdd vout_alone lento_peak
Cload_alone vout_alone 0 10p
Itest_alone vout_alone xalone.xbuf.lower dc 1u

.control
op
let worst = 0
let weakest = 1
let tap_worst = 0
let link_worst = 0

foreach slice 0 1 2 3 4 5 6 7
  * segments, each at its drawn span; a segment under 1 mV carries no current worth judging
  let span = v(xdut.xref.xcore_drain1_$slice)-v(xdut.xref.xcore_rbottom_$slice)
  let weakest = min(weakest, span)
  let segment = span/(1u*v(r_ua_$slice))
  let span1 = v(xdut.xref.xleg_top_$slice)-v(xdut.xref.xleg_diode_$slice)
  let weakest = min(weakest, span1)
  let segment1 = span1/(1u*v(r1_ua_$slice))

  * taps onto pmirror and pgate, and the leg's link onto vraw
  let san = 1m/abs(1u*(v(san_above_$slice)-v(san_below_$slice)))
  let srn = 1m/abs(1u*(v(srn_above_$slice)-v(srn_below_$slice)))
  let sg = 1m/abs(1u*(v(sg_above_$slice)-v(sg_below_$slice)))
  let san_pct = 100*san/segment
  let srn_pct = 100*srn/segment
  let sg_pct = 100*sg/segment1
  echo "slice $slice: segment $&segment Ohm, tap at pmirror $&san Ohm ($&san_pct %), tap at pgate $&srn Ohm ($&srn_pct %); leg segment $&segment1 Ohm, link $&sg Ohm ($&sg_pct %)"
  let tap_worst = max(tap_worst, max(san_pct, srn_pct))
  let link_worst = max(link_worst, sg_pct)
end
echo "tap_pct = $&tap_worst"
echo "link_pct = $&link_worst"

* compare the Rz2 switch with Rz2
let parallel = (v(xdut.xbuf.lower)-v(vout))/1u
let rz2 = (v(xalone.xbuf.lower)-v(vout_alone))/1u
let rz2_switch = 1/(1/parallel-1/rz2)
let rz2_share = 100*rz2_switch/rz2
echo "rz2_switch_ohm = $&rz2_switch"
echo "rz2_switch_pct = $&rz2_share"

* the worst share of any range switch
let worst = max(max(tap_worst, link_worst), rz2_share)
if weakest > 1m
  echo "ron_pct = $&worst"
else
  echo "a segment carries only $&weakest V"
end
.endc
.end
