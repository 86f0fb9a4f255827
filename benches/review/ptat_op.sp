anotherm ptat_bias operating point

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
op
let branch_ua = @n.xptat.xmp1.nsg13_lv_pmos[ids] * 1e6
let out_ua = i(vmeter_ptat) * 1e6
let resistor_mv = (v(vdda) - v(xptat.ns)) * 1e3
let resistor_kohm = resistor_mv / branch_ua
print branch_ua out_ua resistor_mv resistor_kohm
let ids_ua = @n.xptat.xmp1.nsg13_lv_pmos[ids] * 1e6
echo "xmp1 ids_ua $&ids_ua vgs $&@n.xptat.xmp1.nsg13_lv_pmos[vgs] vds $&@n.xptat.xmp1.nsg13_lv_pmos[vds] vth $&@n.xptat.xmp1.nsg13_lv_pmos[vth] vdsat $&@n.xptat.xmp1.nsg13_lv_pmos[vdss]"
let ids_ua = @n.xptat.xmp2.nsg13_lv_pmos[ids] * 1e6
echo "xmp2 ids_ua $&ids_ua vgs $&@n.xptat.xmp2.nsg13_lv_pmos[vgs] vds $&@n.xptat.xmp2.nsg13_lv_pmos[vds] vth $&@n.xptat.xmp2.nsg13_lv_pmos[vth] vdsat $&@n.xptat.xmp2.nsg13_lv_pmos[vdss]"
let ids_ua = @n.xptat.xmpo.nsg13_lv_pmos[ids] * 1e6
echo "xmpo ids_ua $&ids_ua vgs $&@n.xptat.xmpo.nsg13_lv_pmos[vgs] vds $&@n.xptat.xmpo.nsg13_lv_pmos[vds] vth $&@n.xptat.xmpo.nsg13_lv_pmos[vth] vdsat $&@n.xptat.xmpo.nsg13_lv_pmos[vdss]"
let ids_ua = @n.xptat.xmpoc.nsg13_lv_pmos[ids] * 1e6
echo "xmpoc ids_ua $&ids_ua vgs $&@n.xptat.xmpoc.nsg13_lv_pmos[vgs] vds $&@n.xptat.xmpoc.nsg13_lv_pmos[vds] vth $&@n.xptat.xmpoc.nsg13_lv_pmos[vth] vdsat $&@n.xptat.xmpoc.nsg13_lv_pmos[vdss]"
let ids_ua = @n.xptat.xmpb.nsg13_lv_pmos[ids] * 1e6
echo "xmpb ids_ua $&ids_ua vgs $&@n.xptat.xmpb.nsg13_lv_pmos[vgs] vds $&@n.xptat.xmpb.nsg13_lv_pmos[vds] vth $&@n.xptat.xmpb.nsg13_lv_pmos[vth] vdsat $&@n.xptat.xmpb.nsg13_lv_pmos[vdss]"
let ids_ua = @n.xptat.xmppb.nsg13_lv_pmos[ids] * 1e6
echo "xmppb ids_ua $&ids_ua vgs $&@n.xptat.xmppb.nsg13_lv_pmos[vgs] vds $&@n.xptat.xmppb.nsg13_lv_pmos[vds] vth $&@n.xptat.xmppb.nsg13_lv_pmos[vth] vdsat $&@n.xptat.xmppb.nsg13_lv_pmos[vdss]"
let ids_ua = @n.xptat.xmn1.nsg13_lv_nmos[ids] * 1e6
echo "xmn1 ids_ua $&ids_ua vgs $&@n.xptat.xmn1.nsg13_lv_nmos[vgs] vds $&@n.xptat.xmn1.nsg13_lv_nmos[vds] vth $&@n.xptat.xmn1.nsg13_lv_nmos[vth] vdsat $&@n.xptat.xmn1.nsg13_lv_nmos[vdss]"
let ids_ua = @n.xptat.xmn1c.nsg13_lv_nmos[ids] * 1e6
echo "xmn1c ids_ua $&ids_ua vgs $&@n.xptat.xmn1c.nsg13_lv_nmos[vgs] vds $&@n.xptat.xmn1c.nsg13_lv_nmos[vds] vth $&@n.xptat.xmn1c.nsg13_lv_nmos[vth] vdsat $&@n.xptat.xmn1c.nsg13_lv_nmos[vdss]"
let ids_ua = @n.xptat.xmn2.nsg13_lv_nmos[ids] * 1e6
echo "xmn2 ids_ua $&ids_ua vgs $&@n.xptat.xmn2.nsg13_lv_nmos[vgs] vds $&@n.xptat.xmn2.nsg13_lv_nmos[vds] vth $&@n.xptat.xmn2.nsg13_lv_nmos[vth] vdsat $&@n.xptat.xmn2.nsg13_lv_nmos[vdss]"
let ids_ua = @n.xptat.xmnb2.nsg13_lv_nmos[ids] * 1e6
echo "xmnb2 ids_ua $&ids_ua vgs $&@n.xptat.xmnb2.nsg13_lv_nmos[vgs] vds $&@n.xptat.xmnb2.nsg13_lv_nmos[vds] vth $&@n.xptat.xmnb2.nsg13_lv_nmos[vth] vdsat $&@n.xptat.xmnb2.nsg13_lv_nmos[vdss]"
let ids_ua = @n.xptat.xmnb.nsg13_lv_nmos[ids] * 1e6
echo "xmnb ids_ua $&ids_ua vgs $&@n.xptat.xmnb.nsg13_lv_nmos[vgs] vds $&@n.xptat.xmnb.nsg13_lv_nmos[vds] vth $&@n.xptat.xmnb.nsg13_lv_nmos[vth] vdsat $&@n.xptat.xmnb.nsg13_lv_nmos[vdss]"
let ids_ua = @n.xptat.xmnpb.nsg13_lv_nmos[ids] * 1e6
echo "xmnpb ids_ua $&ids_ua vgs $&@n.xptat.xmnpb.nsg13_lv_nmos[vgs] vds $&@n.xptat.xmnpb.nsg13_lv_nmos[vds] vth $&@n.xptat.xmnpb.nsg13_lv_nmos[vth] vdsat $&@n.xptat.xmnpb.nsg13_lv_nmos[vdss]"
.endc
.end
