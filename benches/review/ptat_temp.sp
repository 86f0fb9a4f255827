anotherm bias cores from -40 to 125 C, PTAT diode voltage and saturation margins in thermal voltages

.include ../../spice/anotherm_core.sp

vsup vdda 0 {vdd}
ven en 0 {vdd}
xptat vdda 0 en iptat pgp ngp ptat_bias
xconst vdda 0 en iconst pgc ngc const_bias
xstart vdda 0 en pgp ngp pgc ngc startup
vmeter_ptat iptat iptat_ring 0
xring_ptat vdda 0 0 iptat_ring ring_ptat ring5
xring_ref vdda 0 0 iconst ring_ref ring11

.control
set num_threads=1
save all
foreach core xptat xconst
  foreach device mp2 mpb mpo mpoc
    save @n.{$core}.x{$device}.nsg13_lv_pmos[vds] @n.{$core}.x{$device}.nsg13_lv_pmos[vdss]
  end
  foreach device mn1 mn1c mnpb
    save @n.{$core}.x{$device}.nsg13_lv_nmos[vds] @n.{$core}.x{$device}.nsg13_lv_nmos[vdss]
  end
end

* a temperature sweep starts each point from the last one; a fresh op at each
* temperature stops at node pgc or pgp somewhere from -40 to 5 C
dc temp 125 -40 -5
let temps = 125 - vector(34) * 5
let thermal = 8.617333e-5 * (temps + 273.15)
let current = i(vmeter_ptat)
let diode_ut = (v(vdda) - v(pgp)) / thermal
let pair_ut = (v(xptat.ns) - v(ngp)) / thermal
* straight line through the end points, deviation in percent of the current at 25 C
let slope = (current[0] - current[33]) / 165
let line = current[33] + slope * (temps + 40)
let deviation = (current - line) / current[20] * 100
let diode_min_ut = vecmin(diode_ut)
let pair_vds_min_ut = vecmin(pair_ut)
let line_deviation_pct = vecmax(abs(deviation))
let current_m40_ua = current[33] * 1e6
let current_25_ua = current[20] * 1e6
let current_125_ua = current[0] * 1e6
print diode_min_ut pair_vds_min_ut line_deviation_pct current_m40_ua current_25_ua current_125_ua

* vds minus vdsat of every device that is not a diode, at both supply ends,
* the lower of -40 and 125 C; the enable shunts are off and not listed
set lowest = 1e3
foreach supply 1.08 1.32
  alter vsup dc=$supply
  if $supply < 1.2
    set tag = low
  else
    set tag = high
  end
  dc temp 125 -40 -5
  let ends = vector(2)
  let ends[0] = 8.617333e-5 * (125 + 273.15)
  let ends[1] = 8.617333e-5 * (-40 + 273.15)
  foreach core xptat xconst
    foreach device mp2 mpb mpo mpoc
      let vds = abs(@n.{$core}.x{$device}.nsg13_lv_pmos[vds])
      let vdss = abs(@n.{$core}.x{$device}.nsg13_lv_pmos[vdss])
      let hot = (vds[0] - vdss[0]) / ends[0]
      let cold = (vds[33] - vdss[33]) / ends[1]
      let margin = hot
      if cold < hot
        let margin = cold
      end
      if margin < $lowest
        set lowest = "$&margin"
      end
      echo "headroom_{$core}_{$device}_{$tag}_ut = $&margin"
    end
    foreach device mn1 mn1c mnpb
      let vds = abs(@n.{$core}.x{$device}.nsg13_lv_nmos[vds])
      let vdss = abs(@n.{$core}.x{$device}.nsg13_lv_nmos[vdss])
      let hot = (vds[0] - vdss[0]) / ends[0]
      let cold = (vds[33] - vdss[33]) / ends[1]
      let margin = hot
      if cold < hot
        let margin = cold
      end
      if margin < $lowest
        set lowest = "$&margin"
      end
      echo "headroom_{$core}_{$device}_{$tag}_ut = $&margin"
    end
  end
end
echo "headroom_lowest_ut = $lowest"
.endc
.end
