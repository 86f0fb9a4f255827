import pytest

from anotherm.model import ModelError
from anotherm.netlist import PROBE_PORTS, probe_core, rings_only

# a few devices of each kind, named and connected as Magic extracts anotherm_core
CELL = """\
* anotherm_core, extracted by Magic
.subckt anotherm_core vdd vss en ring_ptat ring_ref
X0 iptat vss cap_cmim l=20u w=20u
X1 iptat xptat_pc xptat_od vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=1u
X2 xptat_od xptat_pc iptat vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=1u
X3 vss iptat iptat vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.5u
X4 xring_ptat_b iptat xring_ptat_c vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=1.5u l=0.5u
X5 pgp pgp vdd vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=2u
X6 vdd pgp pgp vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=2u
X7 ngp pgp xptat_ns vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=2u
X8 xptat_od pgp vdd vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=8u l=2u
X9 iconst xconst_pc xconst_od vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=6u l=1u
X10 vss iconst iconst vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.5u
X11 vdd pgc pgc vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=6u l=4u
X12 xconst_ns pgc ngc vdd sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=6u l=4u
X13 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=8u as=0 ps=0 w=6u l=4u
C0 iptat vss 2f
.ends
* level_buffer
.subckt level_buffer vdd vss in out
XMPL u vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "X"}


def test_probe_cuts_each_core_output_from_its_ring():
    text, counts = probe_core(CELL)
    lines = devices(text)
    assert lines["X1"][1] == "iptat_core"
    assert lines["X2"][3] == "iptat_core"
    assert lines["X3"][1:4] == ["vss", "iptat", "iptat"]
    assert lines["X4"][2] == "iptat"
    assert lines["X0"][1] == "iptat"
    assert lines["X9"][1] == "iconst_core"
    assert counts["iptat_core"] == 2
    assert counts["iconst_core"] == 1
    assert "C0 iptat vss 2f" in text


def test_probe_cuts_pair_bulks_and_the_diode_source():
    text, counts = probe_core(CELL)
    lines = devices(text)
    assert lines["X5"][1:5] == ["pgp", "pgp", "ptat_pair1_source", "ptat_pair1_bulk"]
    assert lines["X6"][1:5] == ["ptat_pair1_source", "pgp", "pgp", "ptat_pair1_bulk"]
    assert lines["X7"][1:5] == ["ngp", "pgp", "xptat_ns", "ptat_pair2_bulk"]
    assert lines["X8"][1:5] == ["xptat_od", "pgp", "vdd", "vdd"]
    assert lines["X12"][4] == "const_pair2_bulk"
    assert lines["X13"][1:5] == ["vdd", "vdd", "vdd", "vdd"]
    assert counts["ptat_pair1_bulk"] == 2
    assert counts["ptat_pair2_bulk"] == 1


def test_probe_adds_the_ports_in_order():
    text, _ = probe_core(CELL)
    header = next(line for line in text.splitlines() if line.startswith(".subckt anotherm_core"))
    assert header.split()[2:] == ["vdd", "vss", "en", "ring_ptat", "ring_ref", *PROBE_PORTS]
    assert ".subckt level_buffer vdd vss in out" in text


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace(".subckt anotherm_core", ".subckt other_core"), "0 definitions of anotherm_core"),
        (lambda text: text.replace("X9 iconst xconst_pc", "X9 inode xconst_pc"), "no device terminal found for the probe iconst_core"),
        (lambda text: text.replace("X12 xconst_ns pgc ngc vdd", "X12 xconst_ns pgc ngc vss"), "const_pair2_bulk"),
        (lambda text: text.replace("X10 vss iconst iconst vss", "X10 vss vss vss vss"), "nothing is left on iconst"),
        (lambda text: text.replace("X4 xring_ptat_b", "X4 xring_ptat_b\n+"), "continuation lines"),
        (lambda text: text.replace(".ends\n* level", "* level"), "nested .subckt"),
        (lambda text: text + ".subckt anotherm_core a b\n.ends\n", "2 definitions"),
    ],
)
def test_probe_of_a_garbled_netlist_fails(edit, message):
    with pytest.raises(ModelError, match=message):
        probe_core(edit(CELL))


def test_rings_only_leaves_out_the_cores():
    probed, _ = probe_core(CELL.replace("C0 iptat vss 2f", "C0 iptat vss 2f\nC1 xring_ptat_b pgp 1f\nC2 pgp ngp 1f"))
    text, counts = rings_only(probed)
    lines = devices(text)
    assert set(lines) == {"X0", "X3", "X4", "X10", "X13", "XMPL"}
    assert "C1 xring_ptat_b vss 1f" in text
    assert "C2 " not in text
    assert "C0 iptat vss 2f" in text
    assert counts["grounded"] == 1
    assert text.splitlines()[1].split()[-len(PROBE_PORTS):] == list(PROBE_PORTS)
    assert ".subckt level_buffer" in text


def test_rings_only_without_a_ring_fails():
    with pytest.raises(ModelError, match="no ring net"):
        rings_only(".subckt anotherm_core vdd vss\nX1 pgp pgp vdd vdd sg13_lv_pmos w=1u l=1u\n.ends\n")


def test_rings_only_fails_where_a_core_net_reaches_a_ring():
    probed, _ = probe_core(CELL.replace("X4 xring_ptat_b iptat", "X4 xring_ptat_b pgp"))
    with pytest.raises(ModelError, match="pgp"):
        rings_only(probed)
