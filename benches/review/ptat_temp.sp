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
let const_current_m40_ua = current[33] * 1e6
let const_current_25_ua = current[20] * 1e6
let const_current_125_ua = current[0] * 1e6
print const_diode_min_ut const_line_deviation_pct const_current_m40_ua const_current_25_ua const_current_125_ua

* vds - vdsat in thermal voltages at both temperature ends and both supply ends, the lower
* of the two ends for each device; a diode has vds = vgs and is printed for reference
alter vsup dc=1.08
alter ven dc=1.08
dc temp 125 -40 -5
let temps = 125 - vector(34) * 5
let thermal = 8.617333e-5 * (temps + 273.15)
let margin = (abs(@n.xptat.xmp2.nsg13_lv_pmos[vds]) - @n.xptat.xmp2.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp2_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmp2c.nsg13_lv_pmos[vds]) - @n.xptat.xmp2c.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp2c_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmn1.nsg13_lv_nmos[vds]) - @n.xptat.xmn1.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn1_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmn1c.nsg13_lv_nmos[vds]) - @n.xptat.xmn1c.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn1c_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpb.nsg13_lv_pmos[vds]) - @n.xptat.xmpb.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpb_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpo.nsg13_lv_pmos[vds]) - @n.xptat.xmpo.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpo_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpoc.nsg13_lv_pmos[vds]) - @n.xptat.xmpoc.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpoc_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmnpb.nsg13_lv_nmos[vds]) - @n.xptat.xmnpb.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnpb_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmp1.nsg13_lv_pmos[vds]) - @n.xptat.xmp1.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp1_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmn2.nsg13_lv_nmos[vds]) - @n.xptat.xmn2.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn2_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmnb1.nsg13_lv_nmos[vds]) - @n.xptat.xmnb1.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnb1_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmnb2.nsg13_lv_nmos[vds]) - @n.xptat.xmnb2.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnb2_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpr1.nsg13_lv_pmos[vds]) - @n.xptat.xmpr1.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpr1_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpr2.nsg13_lv_pmos[vds]) - @n.xptat.xmpr2.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpr2_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmp2.nsg13_lv_pmos[vds]) - @n.xconst.xmp2.nsg13_lv_pmos[vdss]) / thermal
let const_mp2_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmp2c.nsg13_lv_pmos[vds]) - @n.xconst.xmp2c.nsg13_lv_pmos[vdss]) / thermal
let const_mp2c_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmn1.nsg13_lv_nmos[vds]) - @n.xconst.xmn1.nsg13_lv_nmos[vdss]) / thermal
let const_mn1_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmn1c.nsg13_lv_nmos[vds]) - @n.xconst.xmn1c.nsg13_lv_nmos[vdss]) / thermal
let const_mn1c_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpb.nsg13_lv_pmos[vds]) - @n.xconst.xmpb.nsg13_lv_pmos[vdss]) / thermal
let const_mpb_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpo.nsg13_lv_pmos[vds]) - @n.xconst.xmpo.nsg13_lv_pmos[vdss]) / thermal
let const_mpo_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpoc.nsg13_lv_pmos[vds]) - @n.xconst.xmpoc.nsg13_lv_pmos[vdss]) / thermal
let const_mpoc_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmnpb.nsg13_lv_nmos[vds]) - @n.xconst.xmnpb.nsg13_lv_nmos[vdss]) / thermal
let const_mnpb_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmp1.nsg13_lv_pmos[vds]) - @n.xconst.xmp1.nsg13_lv_pmos[vdss]) / thermal
let const_mp1_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmn2.nsg13_lv_nmos[vds]) - @n.xconst.xmn2.nsg13_lv_nmos[vdss]) / thermal
let const_mn2_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmnb1.nsg13_lv_nmos[vds]) - @n.xconst.xmnb1.nsg13_lv_nmos[vdss]) / thermal
let const_mnb1_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmnb2.nsg13_lv_nmos[vds]) - @n.xconst.xmnb2.nsg13_lv_nmos[vdss]) / thermal
let const_mnb2_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpr1.nsg13_lv_pmos[vds]) - @n.xconst.xmpr1.nsg13_lv_pmos[vdss]) / thermal
let const_mpr1_low_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpr2.nsg13_lv_pmos[vds]) - @n.xconst.xmpr2.nsg13_lv_pmos[vdss]) / thermal
let const_mpr2_low_ut = min(margin[0], margin[33])
let worst_low_ut = ptat_mp2_low_ut
let worst_low_ut = min(worst_low_ut, ptat_mp2c_low_ut)
let worst_low_ut = min(worst_low_ut, ptat_mn1_low_ut)
let worst_low_ut = min(worst_low_ut, ptat_mn1c_low_ut)
let worst_low_ut = min(worst_low_ut, ptat_mpb_low_ut)
let worst_low_ut = min(worst_low_ut, ptat_mpo_low_ut)
let worst_low_ut = min(worst_low_ut, ptat_mpoc_low_ut)
let worst_low_ut = min(worst_low_ut, ptat_mnpb_low_ut)
let worst_low_ut = min(worst_low_ut, const_mp2_low_ut)
let worst_low_ut = min(worst_low_ut, const_mp2c_low_ut)
let worst_low_ut = min(worst_low_ut, const_mn1_low_ut)
let worst_low_ut = min(worst_low_ut, const_mn1c_low_ut)
let worst_low_ut = min(worst_low_ut, const_mpb_low_ut)
let worst_low_ut = min(worst_low_ut, const_mpo_low_ut)
let worst_low_ut = min(worst_low_ut, const_mpoc_low_ut)
let worst_low_ut = min(worst_low_ut, const_mnpb_low_ut)
print ptat_mp2_low_ut ptat_mp2c_low_ut ptat_mn1_low_ut ptat_mn1c_low_ut ptat_mpb_low_ut ptat_mpo_low_ut ptat_mpoc_low_ut ptat_mnpb_low_ut
print ptat_mp1_low_ut ptat_mn2_low_ut ptat_mnb1_low_ut ptat_mnb2_low_ut ptat_mpr1_low_ut ptat_mpr2_low_ut
print const_mp2_low_ut const_mp2c_low_ut const_mn1_low_ut const_mn1c_low_ut const_mpb_low_ut const_mpo_low_ut const_mpoc_low_ut const_mnpb_low_ut
print const_mp1_low_ut const_mn2_low_ut const_mnb1_low_ut const_mnb2_low_ut const_mpr1_low_ut const_mpr2_low_ut
print worst_low_ut
alter vsup dc=1.32
alter ven dc=1.32
dc temp 125 -40 -5
let temps = 125 - vector(34) * 5
let thermal = 8.617333e-5 * (temps + 273.15)
let margin = (abs(@n.xptat.xmp2.nsg13_lv_pmos[vds]) - @n.xptat.xmp2.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp2_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmp2c.nsg13_lv_pmos[vds]) - @n.xptat.xmp2c.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp2c_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmn1.nsg13_lv_nmos[vds]) - @n.xptat.xmn1.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn1_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmn1c.nsg13_lv_nmos[vds]) - @n.xptat.xmn1c.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn1c_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpb.nsg13_lv_pmos[vds]) - @n.xptat.xmpb.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpb_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpo.nsg13_lv_pmos[vds]) - @n.xptat.xmpo.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpo_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpoc.nsg13_lv_pmos[vds]) - @n.xptat.xmpoc.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpoc_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmnpb.nsg13_lv_nmos[vds]) - @n.xptat.xmnpb.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnpb_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmp1.nsg13_lv_pmos[vds]) - @n.xptat.xmp1.nsg13_lv_pmos[vdss]) / thermal
let ptat_mp1_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmn2.nsg13_lv_nmos[vds]) - @n.xptat.xmn2.nsg13_lv_nmos[vdss]) / thermal
let ptat_mn2_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmnb1.nsg13_lv_nmos[vds]) - @n.xptat.xmnb1.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnb1_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmnb2.nsg13_lv_nmos[vds]) - @n.xptat.xmnb2.nsg13_lv_nmos[vdss]) / thermal
let ptat_mnb2_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpr1.nsg13_lv_pmos[vds]) - @n.xptat.xmpr1.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpr1_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xptat.xmpr2.nsg13_lv_pmos[vds]) - @n.xptat.xmpr2.nsg13_lv_pmos[vdss]) / thermal
let ptat_mpr2_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmp2.nsg13_lv_pmos[vds]) - @n.xconst.xmp2.nsg13_lv_pmos[vdss]) / thermal
let const_mp2_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmp2c.nsg13_lv_pmos[vds]) - @n.xconst.xmp2c.nsg13_lv_pmos[vdss]) / thermal
let const_mp2c_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmn1.nsg13_lv_nmos[vds]) - @n.xconst.xmn1.nsg13_lv_nmos[vdss]) / thermal
let const_mn1_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmn1c.nsg13_lv_nmos[vds]) - @n.xconst.xmn1c.nsg13_lv_nmos[vdss]) / thermal
let const_mn1c_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpb.nsg13_lv_pmos[vds]) - @n.xconst.xmpb.nsg13_lv_pmos[vdss]) / thermal
let const_mpb_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpo.nsg13_lv_pmos[vds]) - @n.xconst.xmpo.nsg13_lv_pmos[vdss]) / thermal
let const_mpo_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpoc.nsg13_lv_pmos[vds]) - @n.xconst.xmpoc.nsg13_lv_pmos[vdss]) / thermal
let const_mpoc_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmnpb.nsg13_lv_nmos[vds]) - @n.xconst.xmnpb.nsg13_lv_nmos[vdss]) / thermal
let const_mnpb_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmp1.nsg13_lv_pmos[vds]) - @n.xconst.xmp1.nsg13_lv_pmos[vdss]) / thermal
let const_mp1_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmn2.nsg13_lv_nmos[vds]) - @n.xconst.xmn2.nsg13_lv_nmos[vdss]) / thermal
let const_mn2_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmnb1.nsg13_lv_nmos[vds]) - @n.xconst.xmnb1.nsg13_lv_nmos[vdss]) / thermal
let const_mnb1_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmnb2.nsg13_lv_nmos[vds]) - @n.xconst.xmnb2.nsg13_lv_nmos[vdss]) / thermal
let const_mnb2_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpr1.nsg13_lv_pmos[vds]) - @n.xconst.xmpr1.nsg13_lv_pmos[vdss]) / thermal
let const_mpr1_high_ut = min(margin[0], margin[33])
let margin = (abs(@n.xconst.xmpr2.nsg13_lv_pmos[vds]) - @n.xconst.xmpr2.nsg13_lv_pmos[vdss]) / thermal
let const_mpr2_high_ut = min(margin[0], margin[33])
let worst_high_ut = ptat_mp2_high_ut
let worst_high_ut = min(worst_high_ut, ptat_mp2c_high_ut)
let worst_high_ut = min(worst_high_ut, ptat_mn1_high_ut)
let worst_high_ut = min(worst_high_ut, ptat_mn1c_high_ut)
let worst_high_ut = min(worst_high_ut, ptat_mpb_high_ut)
let worst_high_ut = min(worst_high_ut, ptat_mpo_high_ut)
let worst_high_ut = min(worst_high_ut, ptat_mpoc_high_ut)
let worst_high_ut = min(worst_high_ut, ptat_mnpb_high_ut)
let worst_high_ut = min(worst_high_ut, const_mp2_high_ut)
let worst_high_ut = min(worst_high_ut, const_mp2c_high_ut)
let worst_high_ut = min(worst_high_ut, const_mn1_high_ut)
let worst_high_ut = min(worst_high_ut, const_mn1c_high_ut)
let worst_high_ut = min(worst_high_ut, const_mpb_high_ut)
let worst_high_ut = min(worst_high_ut, const_mpo_high_ut)
let worst_high_ut = min(worst_high_ut, const_mpoc_high_ut)
let worst_high_ut = min(worst_high_ut, const_mnpb_high_ut)
print ptat_mp2_high_ut ptat_mp2c_high_ut ptat_mn1_high_ut ptat_mn1c_high_ut ptat_mpb_high_ut ptat_mpo_high_ut ptat_mpoc_high_ut ptat_mnpb_high_ut
print ptat_mp1_high_ut ptat_mn2_high_ut ptat_mnb1_high_ut ptat_mnb2_high_ut ptat_mpr1_high_ut ptat_mpr2_high_ut
print const_mp2_high_ut const_mp2c_high_ut const_mn1_high_ut const_mn1c_high_ut const_mpb_high_ut const_mpo_high_ut const_mpoc_high_ut const_mnpb_high_ut
print const_mp1_high_ut const_mn2_high_ut const_mnb1_high_ut const_mnb2_high_ut const_mpr1_high_ut const_mpr2_high_ut
print worst_high_ut
.endc
.end
