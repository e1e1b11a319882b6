* buffer Rz2 switch
.include ../cells/buffer.spice

.param low_power=0
.param vin=0.55

* drive supply and controls
VDD vdd 0 {vdd}
VLP low_power_source 0 {low_power*vdd}
RLP low_power_source low_power 1k
REN vdd en 1k

* feed the PTAT bias current
BIB vdd ibias I={(8u*(1-low_power)+1u*low_power)*(temper+273.15)/300.15}

* follow the input with 10 pF
VIN inp 0 {vin}
XBUF vdd 0 en low_power inp out out ibias buffer
CL out 0 10p

* push 1 uA through Rz2 and its switch
* Rz2 carries no DC current in use, so the test current is the only one. It returns to the
* output, so the loop does not see it.
ITEST out xbuf.lower dc 1u

.control
set num_threads=1
set share_max = 0
set ohm_max = 0
foreach value 0.4 0.45 0.5 0.55 0.6
  alterparam vin = $value

  * read the switch in parallel with Rz2, then Rz2 alone
  alterparam low_power = 0
  reset
  op
  let parallel = (v(xbuf.lower)-v(out))/1e-6
  set parallel_ohm = "$&parallel"
  alterparam low_power = 1
  reset
  op
  let segment = (v(xbuf.lower)-v(out))/1e-6
  let switch = 1/(1/$parallel_ohm - 1/segment)
  let share = 100*switch/segment
  echo "vin $value V: switch $&switch Ohm, Rz2 $&segment Ohm, share $&share %"

  * keep the worst share
  if share > $share_max
    set share_max = "$&share"
    set ohm_max = "$&switch"
  end
end
echo "rz2_switch_ohm = $ohm_max"
echo "rz2_switch_pct = $share_max"
.endc

.end
