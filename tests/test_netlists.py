"""The leaf netlists keep the project's circuit rules: kit devices, junction areas, ports, no copies by m."""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "netlist")
PORTS = {
    "bias": "VDD VSS IBIAS EN VCM_IN VCM_C IBT IBP IBSQ IBSL IR",
    "vga_in": "VSS INP INN GP1 GN1 GP2 GN2 VCM_IN VG1 VG2",
    "vga": "VDD VSS GP1 GN1 GP2 GN2 OUTP OUTN SP SN MID IBP PC",
    "vga_ctl": "VDD VSS SP SN MID PC VCP VCN IBT IBP VG1 VG2 CMO CMI",
    "squarer": "VDD VSS INP INN IB ISQ IREF",
    "lpf": "VDD VSS ISQ IREF IF ISQF IREFG",
    "invsqrt": "VDD VSS IF IR VCM_C VCP VCN",
    "slicer_ac": "VSS INP INN OUTP OUTN VCMS",
    "slicer": "VDD VSS INP INN IB EN VCMS OUT",
}
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|pfet_01v8_hvt|res_high_po|res_generic_\w+|cap_mim_m3_1)\b")


def cards(cell):
    path = os.path.join(NETLIST, f"{cell}.spice")
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing: run 'make netlist' first")
    text = open(path).read().replace("\n+", " ")
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


@pytest.mark.parametrize("cell", PORTS)
def test_ports_in_order(cell):
    head = [line for line in cards(cell) if line.lower().startswith(".subckt")]
    assert len(head) == 1, f"{cell}: {len(head)} .subckt lines"
    assert head[0].split()[1:] == [cell] + PORTS[cell].split()


@pytest.mark.parametrize("cell", PORTS)
def test_kit_devices_only(cell):
    for line in cards(cell):
        first = line[0].upper()
        if line.startswith("."):
            continue
        if first == "C":
            # estimated wire loads are the only elements outside the kit
            assert re.fullmatch(r"C\w+ \S+ \S+ [\d.]+f( m=1)?", line), f"{cell}: not a small wire-load estimate: {line}"
            continue
        assert first == "X" and KIT.search(line), f"{cell}: not a kit device: {line}"


@pytest.mark.parametrize("cell", PORTS)
def test_mos_have_junction_areas_and_no_copies(cell):
    mos = [line for line in cards(cell) if re.search(r"sky130_fd_pr__[np]fet", line)]
    for line in mos:
        for name in ("ad", "as", "pd", "ps"):
            match = re.search(rf"\b{name}=('[^']*'|\S+)", line)
            assert match and match[1] not in ("0", "'0'"), f"{cell}: no {name} on {line.split()[0]}"
    for line in mos:
        for name in ("m", "mult"):
            match = re.search(rf"\b{name}=(\S+)", line)
            assert not match or match[1] == "1", f"{cell}: {name}={match[1]} on {line.split()[0]}: copies share one mismatch draw"


# drawn leaves: their extraction replaces the estimated wire loads
DRAWN = {"vga"}


def test_every_leaf_has_a_wire_load_estimate():
    for cell in PORTS:
        has = any(line[0].upper() == "C" for line in cards(cell))
        if cell in DRAWN:
            assert not has, f"{cell} is drawn, so it keeps no estimated wire load"
        else:
            assert has, f"{cell} has no estimated wire load"
