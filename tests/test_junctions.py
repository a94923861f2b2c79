import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^\s*[Nn]\S*\s")
JUNCTION = ("asej", "adej", "psej", "pdej")


def missing_geometry(path, text):
    """Device lines of one netlist without the four junction parameters, or with a geometry
    written for another fin count, as 'file:line: reason'."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not DEVICE.match(line):
            continue
        device = line.split("$")[0]
        fins = re.search(r"\bnfin=(\d+)", device)
        absent = [key for key in JUNCTION if not re.search(rf"\b{key}=", device)]
        if absent:
            found.append(f"{path}:{number}: no {', '.join(absent)}")
            continue
        if not fins:
            found.append(f"{path}:{number}: no nfin")
            continue
        for key in JUNCTION:
            value = re.search(rf"\b{key}=\{{(\d+)\*", device)
            if not value or value.group(1) != fins.group(1):
                found.append(f"{path}:{number}: {key} not written for nfin={fins.group(1)}")
    return found


def test_every_device_carries_its_junctions():
    found = []
    for path in sorted((ROOT / "spice").glob("*.sp")):
        found += missing_geometry(path.name, path.read_text())
    assert not found, "\n".join(found)


def test_check_names_a_bare_device():
    text = ("* comment\n"
            "Nok a b c d nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} "
            "psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}\n"
            "Nbare a b c d nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} "
            "psej={2*fin_edge+end_edge} $ pdej left out\n")
    assert missing_geometry("x.sp", text) == ["x.sp:3: no pdej"]


def test_check_names_a_geometry_for_other_fins():
    text = ("Nwide a b c d pmos_lvt l=20n nfin=8 asej={4*fin_area} adej={8*fin_area} "
            "psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}\n")
    assert missing_geometry("x.sp", text) == ["x.sp:1: asej not written for nfin=8"]
