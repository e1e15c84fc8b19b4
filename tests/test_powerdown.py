import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import powerdown_probes  # noqa: E402

# order matters: the mirror patch's context follows the tail clamp's removal
KNOWN_POSITIVES = ["powerdown_tail_clamp.patch", "powerdown_mirror_clamp.patch"]
EXPECTED = {"xdut.xbuf.tail", "xdut.xbuf.vm"}

SMALL = """* two blocks
.subckt leaf a b vss
XN1 a b vss vss sg13_hv_nmos w=1u l=1u
XN2 inner a b vss sg13_hv_nmos w=1u l=1u
.ends leaf
.subckt peahold vdda vddd vss vref por_n core_on core_onb samp sampb
+ gopen gopenb boost boostb bypass bypassb bufen bufenb
Xone vref vhold vss leaf
Xtwo por_n vref vss leaf
.ends peahold
"""


def small_netlist(tmp_path, text=SMALL):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / "peahold.spice").write_text(text)
    return folder


def test_probe_list_covers_every_net(tmp_path):
    subcircuits = powerdown_probes.read_subcircuits([small_netlist(tmp_path) / "peahold.spice"])
    nets, _ = powerdown_probes.probe_nets(subcircuits)
    assert sorted(nets) == ["por_n", "vref", "xdut.xone.inner", "xdut.xtwo.inner"]


def test_nets_on_one_device_never_share_a_window(tmp_path):
    subcircuits = powerdown_probes.read_subcircuits([small_netlist(tmp_path) / "peahold.spice"])
    nets, devices = powerdown_probes.probe_nets(subcircuits)
    for size in (1, 2, 24):
        groups = powerdown_probes.windows(nets, devices, size)
        assert sorted(n for g in groups for n in g) == sorted(nets)
        for group in groups:
            assert len(group) <= size
            for terminals in devices:
                assert len(set(terminals) & set(group)) <= 1


def test_missing_hold_node_fails(tmp_path):
    folder = small_netlist(tmp_path, SMALL.replace("vhold", "held"))
    with pytest.raises(ValueError):
        powerdown_probes.probe_nets(powerdown_probes.read_subcircuits([folder / "peahold.spice"]))


def test_port_count_mismatch_fails(tmp_path):
    folder = small_netlist(tmp_path, SMALL.replace("Xtwo por_n vref vss leaf", "Xtwo por_n vss leaf"))
    with pytest.raises(ValueError):
        powerdown_probes.probe_nets(powerdown_probes.read_subcircuits([folder / "peahold.spice"]))


EXTRACTED_LEAF = """* leaf, extracted
.subckt leaf a b vss
Rfloat0 net_body 0 1e15
X0 a b vss vss sg13_hv_nmos w=1u l=1u
X1 net_4_2 a b vss sg13_hv_nmos w=1u l=1u
Cw0 a net_4_2 1e-16
Cw1 net_body vss 4e-15
.ends leaf
"""


def test_extracted_cell_replaces_its_schematic(tmp_path):
    folder = small_netlist(tmp_path)
    extracted = tmp_path / "leaf.spice"
    extracted.write_text(EXTRACTED_LEAF)
    subcircuits = powerdown_probes.read_netlists(folder, {"leaf": str(extracted)})
    nets, devices = powerdown_probes.probe_nets(subcircuits)
    assert sorted(nets) == ["por_n", "vref", "xdut.xone.net_4_2", "xdut.xtwo.net_4_2"]
    assert ["vref", "xdut.xone.net_4_2"] in devices


def test_extracted_cell_with_other_ports_fails(tmp_path):
    folder = small_netlist(tmp_path)
    extracted = tmp_path / "leaf.spice"
    extracted.write_text(EXTRACTED_LEAF.replace(".subckt leaf a b vss", ".subckt leaf b a vss"))
    with pytest.raises(ValueError):
        powerdown_probes.read_netlists(folder, {"leaf": str(extracted)})


def test_extracted_resistor_between_nets_fails(tmp_path):
    folder = small_netlist(tmp_path)
    extracted = tmp_path / "leaf.spice"
    extracted.write_text(EXTRACTED_LEAF.replace("Rfloat0 net_body 0 1e15", "R1 a net_4_2 10"))
    with pytest.raises(ValueError):
        powerdown_probes.read_netlists(folder, {"leaf": str(extracted)})


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ["spice", "benches", "signoff"]:
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "build").mkdir()
    for built, rule in (("peahold_seq.vvp", "rtl"), ("gds/pea_core.gds", "layout"), ("pex/pea_core.spice", "pex"),
                        ("powerdown_probes.inc", "pex")):
        source = ROOT / "build" / built
        assert source.exists(), f"build/{built} is missing: run make {rule}"
        (copy / "build" / built).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, copy / "build" / built)
    return copy


def test_bench_finds_known_floating_nets(tmp_path):
    copy = project_copy(tmp_path)
    for case in KNOWN_POSITIVES:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / case)], cwd=copy, check=True)
    subprocess.run(["signoff", "sim", "signoff/peahold.toml", "powerdown", "--corner", "tt", "-j", "1",
                    "--out", "build/powerdown_test"], cwd=copy, capture_output=True, text=True)
    log = (copy / "build" / "powerdown_test" / "spec" / "powerdown" / "tt" / "run.log").read_text()
    found = set(re.findall(r"^undriven (\S+) at", log, flags=re.M))
    count = re.findall(r"^undriven_nodes = (\S+)", log, flags=re.M)
    assert found == EXPECTED
    assert count == [str(len(EXPECTED))]
