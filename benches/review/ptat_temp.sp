anotherm bias cores from -40 to 125 C, headroom and diode voltage in thermal voltages

.include ../../spice/anotherm_core.sp

vsup vdda 0 {vdd}
ven en 0 {vdd}
xptat vdda 0 en iptat pgp ngp ptat_bias
xconst vdda 0 en iconst pgc ngc const_bias
xstart vdda 0 en pgp ngp pgc ngc startup
vmeter_ptat iptat iptat_ring 0
vmeter_const iconst iconst_ring 0
xring_ptat vdda 0 0 iptat_ring ring_ptat ring5
xring_ref vdda 0 0 iconst_ring ring_ref ring11

.control
set num_threads=1
save all @n.xptat.xmp2.nsg13_lv_pmos[vds] @n.xptat.xmp2.nsg13_lv_pmos[vdss] @n.xptat.xmp2c.nsg13_lv_pmos[vds] @n.xptat.xmp2c.nsg13_lv_pmos[vdss] @n.xptat.xmn1.nsg13_lv_nmos[vds] @n.xptat.xmn1.nsg13_lv_nmos[vdss] @n.xptat.xmn1c.nsg13_lv_nmos[vds] @n.xptat.xmn1c.nsg13_lv_nmos[vdss] @n.xptat.xmpb.nsg13_lv_pmos[vds] @n.xptat.xmpb.nsg13_lv_pmos[vdss] @n.xptat.xmpo.nsg13_lv_pmos[vds] @n.xptat.xmpo.nsg13_lv_pmos[vdss] @n.xptat.xmpoc.nsg13_lv_pmos[vds] @n.xptat.xmpoc.nsg13_lv_pmos[vdss] @n.xptat.xmnpb.nsg13_lv_nmos[vds] @n.xptat.xmnpb.nsg13_lv_nmos[vdss] @n.xptat.xmp1.nsg13_lv_pmos[vds] @n.xptat.xmp1.nsg13_lv_pmos[vdss] @n.xptat.xmn2.nsg13_lv_nmos[vds] @n.xptat.xmn2.nsg13_lv_nmos[vdss] @n.xptat.xmnb1.nsg13_lv_nmos[vds] @n.xptat.xmnb1.nsg13_lv_nmos[vdss] @n.xptat.xmnb2.nsg13_lv_nmos[vds] @n.xptat.xmnb2.nsg13_lv_nmos[vdss] @n.xptat.xmpr1.nsg13_lv_pmos[vds] @n.xptat.xmpr1.nsg13_lv_pmos[vdss] @n.xptat.xmpr2.nsg13_lv_pmos[vds] @n.xptat.xmpr2.nsg13_lv_pmos[vdss] @n.xconst.xmp2.nsg13_lv_pmos[vds] @n.xconst.xmp2.nsg13_lv_pmos[vdss] @n.xconst.xmp2c.nsg13_lv_pmos[vds] @n.xconst.xmp2c.nsg13_lv_pmos[vdss] @n.xconst.xmn1.nsg13_lv_nmos[vds] @n.xconst.xmn1.nsg13_lv_nmos[vdss] @n.xconst.xmn1c.nsg13_lv_nmos[vds] @n.xconst.xmn1c.nsg13_lv_nmos[vdss] @n.xconst.xmpb.nsg13_lv_pmos[vds] @n.xconst.xmpb.nsg13_lv_pmos[vdss] @n.xconst.xmpo.nsg13_lv_pmos[vds] @n.xconst.xmpo.nsg13_lv_pmos[vdss] @n.xconst.xmpoc.nsg13_lv_pmos[vds] @n.xconst.xmpoc.nsg13_lv_pmos[vdss] @n.xconst.xmnpb.nsg13_lv_nmos[vds] @n.xconst.xmnpb.nsg13_lv_nmos[vdss] @n.xconst.xmp1.nsg13_lv_pmos[vds] @n.xconst.xmp1.nsg13_lv_pmos[vdss] @n.xconst.xmn2.nsg13_lv_nmos[vds] @n.xconst.xmn2.nsg13_lv_nmos[vdss] @n.xconst.xmnb1.nsg13_lv_nmos[vds] @n.xconst.xmnb1.nsg13_lv_nmos[vdss] @n.xconst.xmnb2.nsg13_lv_nmos[vds] @n.xconst.xmnb2.nsg13_lv_nmos[vdss] @n.xconst.xmpr1.nsg13_lv_pmos[vds] @n.xconst.xmpr1.nsg13_lv_pmos[vdss] @n.xconst.xmpr2.nsg13_lv_pmos[vds] @n.xconst.xmpr2.nsg13_lv_pmos[vdss]

* a temperature sweep starts each point from the last one; a fresh op at each
* temperature stops at node pgc or pgp somewhere from -40 to 5 C
dc temp 125 -40 -5
let temps = 125 - vector(34) * 5
let thermal = 8.617333e-5 * (temps + 273.15)

* diode voltage and pair headroom of the ptat core, deviation from the line through the end points
let current = i(vmeter_ptat)
let diode_ut = (v(vdda) - v(pgp)) / thermal
let pair_ut = (v(xptat.ns) - v(xptat.d2)) / thermal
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

* the same for the constant core
let current = i(vmeter_const)
let const_diode_min_ut = vecmin((v(vdda) - v(pgc)) / thermal)
let slope = (current[0] - current[33]) / 165
let line = current[33] + slope * (temps + 40)
let const_line_deviation_pct = vecmax(abs((current - line) / current[20] * 100))
print const_diode_min_ut const_line_deviation_pct

* vds - vdsat in thermal voltages of each device that is not a diode, the lowest of both
* temperature ends and both supply ends; each end is echoed to the log
alter vsup dc=1.08
alter ven dc=1.08
dc temp 125 -40 -5
let temps = 125 - vector(34) * 5
let thermal = 8.617333e-5 * (temps + 273.15)
let margin = (abs(@n.xptat.xmp2.nsg13_lv_pmos[vds]) - @n.xptat.xmp2.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp2_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mp2 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmp2c.nsg13_lv_pmos[vds]) - @n.xptat.xmp2c.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp2c_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mp2c 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmn1.nsg13_lv_nmos[vds]) - @n.xptat.xmn1.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn1_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mn1 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmn1c.nsg13_lv_nmos[vds]) - @n.xptat.xmn1c.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn1c_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mn1c 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpb.nsg13_lv_pmos[vds]) - @n.xptat.xmpb.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpb_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpb 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpo.nsg13_lv_pmos[vds]) - @n.xptat.xmpo.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpo_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpo 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpoc.nsg13_lv_pmos[vds]) - @n.xptat.xmpoc.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpoc_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpoc 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmnpb.nsg13_lv_nmos[vds]) - @n.xptat.xmnpb.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnpb_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mnpb 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmp1.nsg13_lv_pmos[vds]) - @n.xptat.xmp1.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp1_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mp1 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmn2.nsg13_lv_nmos[vds]) - @n.xptat.xmn2.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn2_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mn2 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmnb1.nsg13_lv_nmos[vds]) - @n.xptat.xmnb1.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnb1_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mnb1 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmnb2.nsg13_lv_nmos[vds]) - @n.xptat.xmnb2.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnb2_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mnb2 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpr1.nsg13_lv_pmos[vds]) - @n.xptat.xmpr1.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpr1_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpr1 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpr2.nsg13_lv_pmos[vds]) - @n.xptat.xmpr2.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpr2_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpr2 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmp2.nsg13_lv_pmos[vds]) - @n.xconst.xmp2.nsg13_lv_pmos[vdss]) / thermal
let const_mp2_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mp2 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmp2c.nsg13_lv_pmos[vds]) - @n.xconst.xmp2c.nsg13_lv_pmos[vdss]) / thermal
let const_mp2c_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mp2c 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmn1.nsg13_lv_nmos[vds]) - @n.xconst.xmn1.nsg13_lv_nmos[vdss]) / thermal
let const_mn1_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mn1 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmn1c.nsg13_lv_nmos[vds]) - @n.xconst.xmn1c.nsg13_lv_nmos[vdss]) / thermal
let const_mn1c_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mn1c 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpb.nsg13_lv_pmos[vds]) - @n.xconst.xmpb.nsg13_lv_pmos[vdss]) / thermal
let const_mpb_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpb 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpo.nsg13_lv_pmos[vds]) - @n.xconst.xmpo.nsg13_lv_pmos[vdss]) / thermal
let const_mpo_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpo 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpoc.nsg13_lv_pmos[vds]) - @n.xconst.xmpoc.nsg13_lv_pmos[vdss]) / thermal
let const_mpoc_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpoc 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmnpb.nsg13_lv_nmos[vds]) - @n.xconst.xmnpb.nsg13_lv_nmos[vdss]) / thermal
let const_mnpb_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mnpb 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmp1.nsg13_lv_pmos[vds]) - @n.xconst.xmp1.nsg13_lv_pmos[vdss]) / thermal
let const_mp1_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mp1 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmn2.nsg13_lv_nmos[vds]) - @n.xconst.xmn2.nsg13_lv_nmos[vdss]) / thermal
let const_mn2_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mn2 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmnb1.nsg13_lv_nmos[vds]) - @n.xconst.xmnb1.nsg13_lv_nmos[vdss]) / thermal
let const_mnb1_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mnb1 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmnb2.nsg13_lv_nmos[vds]) - @n.xconst.xmnb2.nsg13_lv_nmos[vdss]) / thermal
let const_mnb2_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mnb2 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpr1.nsg13_lv_pmos[vds]) - @n.xconst.xmpr1.nsg13_lv_pmos[vdss]) / thermal
let const_mpr1_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpr1 1.08 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpr2.nsg13_lv_pmos[vds]) - @n.xconst.xmpr2.nsg13_lv_pmos[vdss]) / thermal
let const_mpr2_low = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpr2 1.08 V: -40 C $&cold, 125 C $&hot"
alter vsup dc=1.32
alter ven dc=1.32
dc temp 125 -40 -5
let temps = 125 - vector(34) * 5
let thermal = 8.617333e-5 * (temps + 273.15)
let margin = (abs(@n.xptat.xmp2.nsg13_lv_pmos[vds]) - @n.xptat.xmp2.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp2_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mp2 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmp2c.nsg13_lv_pmos[vds]) - @n.xptat.xmp2c.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp2c_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mp2c 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmn1.nsg13_lv_nmos[vds]) - @n.xptat.xmn1.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn1_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mn1 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmn1c.nsg13_lv_nmos[vds]) - @n.xptat.xmn1c.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn1c_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mn1c 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpb.nsg13_lv_pmos[vds]) - @n.xptat.xmpb.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpb_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpb 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpo.nsg13_lv_pmos[vds]) - @n.xptat.xmpo.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpo_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpo 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpoc.nsg13_lv_pmos[vds]) - @n.xptat.xmpoc.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpoc_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpoc 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmnpb.nsg13_lv_nmos[vds]) - @n.xptat.xmnpb.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnpb_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mnpb 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmp1.nsg13_lv_pmos[vds]) - @n.xptat.xmp1.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp1_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mp1 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmn2.nsg13_lv_nmos[vds]) - @n.xptat.xmn2.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn2_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mn2 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmnb1.nsg13_lv_nmos[vds]) - @n.xptat.xmnb1.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnb1_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mnb1 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmnb2.nsg13_lv_nmos[vds]) - @n.xptat.xmnb2.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnb2_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mnb2 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpr1.nsg13_lv_pmos[vds]) - @n.xptat.xmpr1.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpr1_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpr1 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xptat.xmpr2.nsg13_lv_pmos[vds]) - @n.xptat.xmpr2.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpr2_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin ptat mpr2 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmp2.nsg13_lv_pmos[vds]) - @n.xconst.xmp2.nsg13_lv_pmos[vdss]) / thermal
let const_mp2_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mp2 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmp2c.nsg13_lv_pmos[vds]) - @n.xconst.xmp2c.nsg13_lv_pmos[vdss]) / thermal
let const_mp2c_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mp2c 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmn1.nsg13_lv_nmos[vds]) - @n.xconst.xmn1.nsg13_lv_nmos[vdss]) / thermal
let const_mn1_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mn1 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmn1c.nsg13_lv_nmos[vds]) - @n.xconst.xmn1c.nsg13_lv_nmos[vdss]) / thermal
let const_mn1c_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mn1c 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpb.nsg13_lv_pmos[vds]) - @n.xconst.xmpb.nsg13_lv_pmos[vdss]) / thermal
let const_mpb_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpb 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpo.nsg13_lv_pmos[vds]) - @n.xconst.xmpo.nsg13_lv_pmos[vdss]) / thermal
let const_mpo_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpo 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpoc.nsg13_lv_pmos[vds]) - @n.xconst.xmpoc.nsg13_lv_pmos[vdss]) / thermal
let const_mpoc_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpoc 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmnpb.nsg13_lv_nmos[vds]) - @n.xconst.xmnpb.nsg13_lv_nmos[vdss]) / thermal
let const_mnpb_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mnpb 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmp1.nsg13_lv_pmos[vds]) - @n.xconst.xmp1.nsg13_lv_pmos[vdss]) / thermal
let const_mp1_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mp1 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmn2.nsg13_lv_nmos[vds]) - @n.xconst.xmn2.nsg13_lv_nmos[vdss]) / thermal
let const_mn2_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mn2 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmnb1.nsg13_lv_nmos[vds]) - @n.xconst.xmnb1.nsg13_lv_nmos[vdss]) / thermal
let const_mnb1_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mnb1 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmnb2.nsg13_lv_nmos[vds]) - @n.xconst.xmnb2.nsg13_lv_nmos[vdss]) / thermal
let const_mnb2_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mnb2 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpr1.nsg13_lv_pmos[vds]) - @n.xconst.xmpr1.nsg13_lv_pmos[vdss]) / thermal
let const_mpr1_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpr1 1.32 V: -40 C $&cold, 125 C $&hot"
let margin = (abs(@n.xconst.xmpr2.nsg13_lv_pmos[vds]) - @n.xconst.xmpr2.nsg13_lv_pmos[vdss]) / thermal
let const_mpr2_high = min(margin[0], margin[33])
let cold = margin[33]
let hot = margin[0]
echo "margin const mpr2 1.32 V: -40 C $&cold, 125 C $&hot"
let ptat_mp2_ut = min(dc2.ptat_mp2_low, ptat_mp2_high)
let ptat_mp2c_ut = min(dc2.ptat_mp2c_low, ptat_mp2c_high)
let ptat_mn1_ut = min(dc2.ptat_mn1_low, ptat_mn1_high)
let ptat_mn1c_ut = min(dc2.ptat_mn1c_low, ptat_mn1c_high)
let ptat_mpb_ut = min(dc2.ptat_mpb_low, ptat_mpb_high)
let ptat_mpo_ut = min(dc2.ptat_mpo_low, ptat_mpo_high)
let ptat_mpoc_ut = min(dc2.ptat_mpoc_low, ptat_mpoc_high)
let ptat_mnpb_ut = min(dc2.ptat_mnpb_low, ptat_mnpb_high)
let const_mp2_ut = min(dc2.const_mp2_low, const_mp2_high)
let const_mp2c_ut = min(dc2.const_mp2c_low, const_mp2c_high)
let const_mn1_ut = min(dc2.const_mn1_low, const_mn1_high)
let const_mn1c_ut = min(dc2.const_mn1c_low, const_mn1c_high)
let const_mpb_ut = min(dc2.const_mpb_low, const_mpb_high)
let const_mpo_ut = min(dc2.const_mpo_low, const_mpo_high)
let const_mpoc_ut = min(dc2.const_mpoc_low, const_mpoc_high)
let const_mnpb_ut = min(dc2.const_mnpb_low, const_mnpb_high)
let worst_ut = ptat_mp2_ut
let worst_ut = min(worst_ut, ptat_mp2c_ut)
let worst_ut = min(worst_ut, ptat_mn1_ut)
let worst_ut = min(worst_ut, ptat_mn1c_ut)
let worst_ut = min(worst_ut, ptat_mpb_ut)
let worst_ut = min(worst_ut, ptat_mpo_ut)
let worst_ut = min(worst_ut, ptat_mpoc_ut)
let worst_ut = min(worst_ut, ptat_mnpb_ut)
let worst_ut = min(worst_ut, const_mp2_ut)
let worst_ut = min(worst_ut, const_mp2c_ut)
let worst_ut = min(worst_ut, const_mn1_ut)
let worst_ut = min(worst_ut, const_mn1c_ut)
let worst_ut = min(worst_ut, const_mpb_ut)
let worst_ut = min(worst_ut, const_mpo_ut)
let worst_ut = min(worst_ut, const_mpoc_ut)
let worst_ut = min(worst_ut, const_mnpb_ut)
print ptat_mp2_ut ptat_mp2c_ut ptat_mn1_ut ptat_mn1c_ut ptat_mpb_ut ptat_mpo_ut ptat_mpoc_ut ptat_mnpb_ut
print const_mp2_ut const_mp2c_ut const_mn1_ut const_mn1c_ut const_mpb_ut const_mpo_ut const_mpoc_ut const_mnpb_ut
print worst_ut
.endc
.end
