"""Known-answer tests of the script that finds the noise bench's switches and sampled nodes."""
import math
import re
import subprocess
import sys

import pytest

from spice_run import CASES, ROOT, case, run_deck

BOLTZMANN = 1.380649e-23
SCRIPT = ROOT / "benches/noise_devices.py"
CORE = ["--switches", "small_core", "xcol.xcore", "clamp", "clampb", "xfer", "az",
        "--node", "node_a", "clamp", "vm", "--node", "node_b", "xfer", "node_a",
        "--node", "node_x", "az", "out"]


def run_script(netlist, folder, arguments=CORE):
    output = folder / "names.ctl"
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output), *arguments],
                            capture_output=True, text=True, timeout=60)
    text = output.read_text() if output.exists() else None
    return result, text


def settings(text):
    found = dict(re.findall(r'^set (\w+) = "(\S+)"$', text, re.MULTILINE))
    for name, items in re.findall(r"^set (\w+) = \((.*)\)$", text, re.MULTILINE):
        found[name] = items.split()
    return found


def test_schematic_cells(tmp_path):
    result, text = run_script(CASES / "core_hierarchy.spice", tmp_path)
    assert result.returncode == 0, result.stdout
    names = settings(text)
    assert text.startswith("*ng_script\n")
    assert names["node_a"] == "xcol.xcore.xsampler.a"
    assert names["node_b"] == "xcol.xcore.b"
    assert names["node_x"] == "xcol.xcore.x"
    assert names["switches_n"] == ["xcol.xcore.xsampler.xmcn", "xcol.xcore.xsampler.xmxn",
                                   "xcol.xcore.xamp.xmaz"]
    assert names["switches_p"] == ["xcol.xcore.xsampler.xmcp"]
    assert "set names_ok = 1" in text


def test_flat_extracted_core(tmp_path):
    # the amplifier devices X0 and X7 have their gates on x and VSSA, and AZ is split in two
    result, text = run_script(CASES / "core_flat.spice", tmp_path)
    assert result.returncode == 0, result.stdout
    names = settings(text)
    assert names["node_a"] == "xcol.xcore.xsampler_a"
    assert names["node_b"] == "xcol.xcore.b"
    assert names["node_x"] == "xcol.xcore.x"
    assert names["switches_n"] == ["xcol.xcore.x2", "xcol.xcore.x5", "xcol.xcore.x8", "xcol.xcore.x9"]
    assert names["switches_p"] == ["xcol.xcore.x4"]


def test_second_cell_group(tmp_path):
    arguments = CORE + ["--switches", "small_amp", "xcol.xamp", "az"]
    result, text = run_script(CASES / "core_hierarchy.spice", tmp_path, arguments)
    assert result.returncode == 0, result.stdout
    assert settings(text)["switches_n"][-1] == "xcol.xamp.xmaz"
    assert "xcol.xamp.xmwrong" not in text


@pytest.mark.parametrize("change,message", [
    (["--switches", "nosuch", "xcol.xcore", "clamp"], "no subcircuit nosuch"),
    (["--switches", "small_core", "xcol.xcore", "clamp", "azf"], "no port azf"),
    (["--switches", "small_core", "xcol.xcore", "clamp", "vm"], "gate on vm"),
    (["--switches", "small_core", "xcol.xcore"], "at least one gate"),
    (["--node", "node_a", "clamp", "vm"], "no --switches"),
    (CORE + ["--node", "node_a", "clamp"], "cannot be read"),
])
def test_wrong_cell_or_gate_fails(tmp_path, change, message):
    for netlist in ["core_hierarchy.spice", "core_flat.spice"]:
        result, text = run_script(CASES / netlist, tmp_path, change)
        assert result.returncode == 1
        assert result.stdout.startswith("Error: ") and message in result.stdout, result.stdout
        assert text is None


@pytest.mark.parametrize("node,message", [
    (["--node", "node_q", "xfer", "vm"], "reach 2 nodes"),
    (["--node", "node_v", "clamp", "node_a"], "reach the port vm"),
    (["--node", "node_q", "clampb", "col"], "reach 2 nodes"),
])
def test_unclear_node_fails(tmp_path, node, message):
    arguments = CORE[:6] + ["--node", "node_a", "clamp", "vm"] + node
    for netlist in ["core_hierarchy.spice", "core_flat.spice"]:
        result, text = run_script(CASES / netlist, tmp_path, arguments)
        assert result.returncode == 1, result.stdout
        assert message in result.stdout, result.stdout
        assert text is None


def test_garbled_netlist_fails(tmp_path):
    good = (CASES / "core_hierarchy.spice").read_text()
    broken = {
        "missing": None,
        "truncated": good[:good.index("XMXN")],
        "short_instance": good.replace("xamp B X OUT AZ VDDA VSSA small_amp", "xamp B X OUT AZ small_amp"),
        "no_nodes": good.replace("XMAZ X AZ OUT VSSA sg13_hv_nmos", "XMAZ sg13_hv_nmos"),
        "empty": "",
    }
    for name, text in broken.items():
        netlist = tmp_path / f"{name}.spice"
        if text is not None:
            netlist.write_text(text)
        (tmp_path / "names.ctl").write_text("set names_ok = 1\n")
        result, output = run_script(netlist, tmp_path)
        assert result.returncode == 1, name
        assert result.stdout.startswith("Error: "), (name, result.stdout)
        assert output is None, name


def kt_over_c_uv(capacitance, temp_c=27.0):
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


@pytest.mark.parametrize("c_node", ["100f", "400f"])
def test_found_switch_comes_out_of_noise(tmp_path, c_node):
    # two nodes of equal C add 2 kT/C, and the one behind the found switch leaves
    figures, log = run_deck(case("switch_cells.sp", c_node=c_node), tmp_path, kit=True)
    one = kt_over_c_uv(float(c_node[:-1]) * 1e-15)
    assert figures["total_uv"] == pytest.approx(math.sqrt(2) * one, rel=0.01), log
    assert figures["active_uv"] == pytest.approx(one, rel=0.005), log


@pytest.mark.parametrize("old,new,message", [
    ("--switches pair xpair g ", "--switches pair xpair ref ", "gate on ref"),
    ("--switches pair xpair g ", "--switches nosuch xpair g ", "no subcircuit nosuch"),
    ("--node node_b g ref", "--node node_b g vss", "reach 2 nodes"),
])
def test_switch_not_found_stops_the_run(tmp_path, old, new, message):
    # ngspice stops with an error when the script wrote no names to source
    text = case("switch_cells.sp")
    assert old in text
    with pytest.raises(AssertionError, match=f"(?s)ngspice exited with 1.*{message}.*Command 'source' failed"):
        run_deck(text.replace(old, new), tmp_path, kit=True)
