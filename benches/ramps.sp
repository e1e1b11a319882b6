* lento_peak supply ramp bench
.include top_wires.spice

.param ramp=10u
.param swap=0
.param first_range={abs(swap-low_power)}
.param range_edge=1

* supply ramp
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vdd 1

* range pin tied to the supply, or moved part-way up the ramp
* The pin starts in the range first_range and takes the run's range at range_edge, in 100 ns.
Vselect select 0 pwl(0 {first_range} {range_edge} {first_range} {range_edge+100n} {low_power})
Brange range_source 0 V = v(supply)*v(select)
Rrange range_source low_power 10k

* en tied to vdd as an integrator ties it
Ren vdd en 10k

Xdut vdd 0 en low_power vout lento_peak
Cload vout 0 10p

.control
save v(vout)
set wr_singlescale
set wr_vecnames
compose ramps values 10e-6 100e-6 1e-3 10e-3
let index = 0

* run each ramp from zero supply, to 2.5 ms after its end
foreach name 10us 100us 1ms 10ms
  let length = ramps[index]
  let stop = length+2.5e-3
  alterparam ramp = $&length
  reset
  tran 2u $&stop 0 5u
  wrdata ramp_{$name}.dat v(vout)
  echo "ramp of $name written"
  let index = index+1
end

* 1 ms ramp that starts in the other range and takes the run's range at 60 % of the supply
alterparam ramp = 1e-3
alterparam swap = 1
alterparam range_edge = 0.6e-3
reset
tran 2u 3.5e-3 0 5e-6
wrdata ramp_range.dat v(vout)
echo "ramp with a range edge written"
.endc
.end
