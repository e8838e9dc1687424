# Band-gap schematic generator tests

import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cistern.bandgap import sizing as s

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "cells" / "bandgap_schematic.py"
DESIGN = ROOT / "cells" / "bandgap_design.toml"
NETLIST = ROOT / "cells" / "bandgap.spice"
KIT_SUBCIRCUITS = {"npn13G2", "rppd", "rhigh", "sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim"}
DEVICES = ("q1", "q5", "q2", "q4", "q3", "q2r")
LAYOUT_MODULES = ("cistern.primitives", "cistern.klayout_writer", "cistern.build")

# Nets of every instance of the band-gap, by the port of the subcircuit it places
TOP_NETS = {
    "xnpn": {
        "c1": "b0", "b1": "b0", "e1": "vss",
        "c2": "a", "b2": "a", "e2": "b0",
        "c3": "y", "b3": "b0", "e3": "e2",
        "c4": "x", "b4": "b4", "e4": "y",
        "c5": "c3", "b5": "y", "e5": "vss",
        "c6": "cr", "b6": "b0", "e6": "er",
        "sub": "vss",
    },
    "xcore": {
        "r1_a": "z", "r1_b": "a", "r2_a": "x", "r2_t": "t", "r2_b": "z", "r3_a": "e2", "r3_b": "vss",
        "r4_a": "x", "r4_b": "b4", "r3r_a": "er", "r3r_b": "vss", "sub": "vss",
    },
    "xdivider": {"upper_a": "z", "upper_b": "vref", "lower_a": "vref", "lower_b": "vss", "sub": "vss"},
    "xmirror": {"mi": "mi", "vdd": "vdd", "mo": "z"},
    "xcascodes": {"z": "z", "t": "t", "c3": "c3", "mi": "mi", "cr": "cr", "sub": "vss"},
    "xstartup": {"vdd": "vdd", "z": "z", "mi": "mi", "vss": "vss"},
}
TOP_CELLS = {
    "xnpn": "bandgap_npn", "xcore": "rppd_strip", "xdivider": "rhigh_strip", "xmirror": "hvp_mirror",
    "xcascodes": "hvn_group", "xstartup": "bandgap_startup",
}

# Start-up chains with the prefix of their inner nets, drain, gate, source and bulk of the whole chain
STARTUP_NETS = {
    "pull_up": ("XMPU", "pu", ("sn", "z", "vdd", "vdd")),
    "sense": ("XMSENSE", "se", ("sn", "z", "dn", "vss")),
    "level": ("XMLEVEL", "lv", ("dn", "dn", "vss", "vss")),
    "switch": ("XMSWITCH", "sw", ("mi", "sn", "dn", "vss")),
}

# Start-up instances as drawn, each with drain, gate, source and bulk
STARTUP_INSTANCES = [
    ("XMPU_1", ["pu_1", "z", "vdd", "vdd"]),
    ("XMPU_2", ["sn", "z", "pu_1", "vdd"]),
    ("XMSENSE", ["sn", "z", "dn", "vss"]),
    ("XMLEVEL", ["dn", "dn", "vss", "vss"]),
    ("XMSWITCH_1", ["mi", "sn", "sw_1", "vss"]),
    ("XMSWITCH_2", ["sw_1", "sn", "dn", "vss"]),
]

# Decoupling units of a design file that has them, with top and bottom plate
DECOUPLING_NETS = {"mirror_gate": ("XCMI", ("mi", "vdd")), "rail": ("XCZ", ("z", "vss"))}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = load("bandgap_schematic", GENERATOR)
npn_array = load("npn_array_schematic", ROOT / "cells" / "npn_array_schematic.py")


@pytest.fixture(scope="module")
def design():
    return tomllib.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def netlist():
    return subcircuits(NETLIST.read_text())


def element(words):
    """Split an instance line into its name, nodes, subcircuit and parameters."""
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return {"name": positional[0], "nodes": positional[1:-1], "model": positional[-1], "parameters": parameters}


def subcircuits(text):
    """Return {name: (ports, elements)} of a netlist, in file order."""
    found = {}
    name = None
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            assert name is None, line
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            assert words[1:] == [name], line
            name = None
        else:
            assert name is not None, line
            found[name][1].append(element(words))
    assert name is None
    return found


def by_prefix(elements, prefix):
    return [item for item in elements if re.fullmatch(rf"{prefix}_\d+", item["name"])]


def micrometres(value):
    return f"{value:g}u"


def chain(segments, start):
    """Return the nets along segments joined end to end from start."""
    nets = [start]
    for segment in segments:
        assert segment["nodes"][0] == nets[-1], segment
        nets.append(segment["nodes"][1])
    return nets


# netlist against the design file


def test_npn_units_and_dummies(design, netlist):
    ports, elements = netlist["bandgap_npn"]
    units = [design["units"][device] for device in DEVICES]
    print(f"bandgap schematic: bandgap_npn holds {dict(zip(DEVICES, units))} units of [units]")
    assert ports == [f"{terminal}{index}" for index in range(1, 7) for terminal in "cbe"] + ["sub"]
    for item in elements:
        assert item["model"] == "npn13G2"
        assert item["parameters"] == {"Nx": "1", "le": "0.9u", "we": "0.07u", "selft": "0"}
    for index, device in enumerate(DEVICES, start=1):
        nets = [f"c{index}", f"b{index}", f"e{index}", "sub"]
        assert sum(item["nodes"] == nets for item in elements) == design["units"][device], device

    # every dummy, ring and inner, sits on sub
    dummies = [item for item in elements if len(set(item["nodes"][:3])) == 1]
    expected = npn_array.dummy_count(units, 1) + npn_array.inner_dummy_count(units)
    print(f"bandgap schematic: {len(dummies)} dummies, {expected} from one ring and the inner cells")
    assert len(dummies) == expected
    assert all(item["nodes"] == ["sub"] * 4 for item in dummies)
    assert len(elements) == sum(units) + expected

    # check the text, since the parameters above do not keep their order
    lines = subcircuit_lines(NETLIST.read_text(), "bandgap_npn")
    print(f"bandgap schematic: every one of the {len(lines)} npn13G2 lines of bandgap_npn ends in selft=0")
    assert len(lines) == len(elements)
    assert all(line.split()[-1] == "selft=0" for line in lines)


def subcircuit_lines(text, name):
    """Return the instance lines of one subcircuit of a netlist as written."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", name]))
    end = lines.index(f".ends {name}", start)
    return [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("cell", ("npn_1to8", "npn_16to128"))
def test_npn_schematic_default_writes_no_selft(cell):
    print(f"bandgap schematic: schematic() of cells/{cell}.toml without options writes no selft, "
          f"as in cells/{cell}.spice")
    source = ROOT / "cells" / f"{cell}.toml"
    text = npn_array.schematic(npn_array.read_cell(source), source)
    assert "selft" not in text
    assert text == (ROOT / "cells" / f"{cell}.spice").read_text()

    print(f"bandgap schematic: the option selft=0 ends every device line of {cell}")
    lines = [line for line in npn_array.schematic(npn_array.read_cell(source), source, instance_options="selft=0")
             .splitlines() if line.startswith("X")]
    assert lines and all(line.endswith(" npn13G2 Nx=1 le=0.9u we=0.07u selft=0") for line in lines)


def test_npn_dummies_by_hand():
    # 200 units fill 14 by 15 cells with 10 left inside, and one ring of 16 by 17 adds 62
    units = [16, 16, 128, 16, 16, 8]
    assert npn_array.grid_shape(units) == (14, 15)
    assert (npn_array.dummy_count(units, 1), npn_array.inner_dummy_count(units)) == (62, 10)


@pytest.mark.parametrize("name", s.RESISTOR_NAMES)
def test_resistor_segments(name, design, netlist):
    entry = design["resistors"][name]
    cell = "rhigh_strip" if name in ("upper", "lower") else "rppd_strip"
    _, elements = netlist[cell]
    segments = by_prefix(elements, f"X{name.upper()}")
    trimmed = entry["trim_l_um"] > 0
    print(f"bandgap schematic: {name} has {len(segments)} segments in {cell}, "
          f"{entry['segments']} of {entry['l_um']} um and {'one' if trimmed else 'no'} trim")
    assert len(segments) == entry["segments"] + trimmed
    for item in segments:
        assert item["model"] == entry["material"]
        assert item["nodes"][2] == "sub"
        assert item["parameters"]["w"] == micrometres(entry["w_um"])
    lengths = [item["parameters"]["l"] for item in segments]
    assert lengths[:entry["segments"]] == [micrometres(entry["l_um"])] * entry["segments"]
    if trimmed:
        assert lengths[-1] == micrometres(entry["trim_l_um"])
    nets = chain(segments, f"{name}_a")
    assert nets[-1] == f"{name}_b"


def test_tap_after_tap_segments_from_x(design, netlist):
    tap = design["resistors"]["r2"]["tap_segments"]
    print(f"bandgap schematic: the tap t lies {tap} segments from x along r2")
    _, elements = netlist["rppd_strip"]
    nets = chain(by_prefix(elements, "XR2"), "r2_a")
    assert nets.index("r2_t") == tap
    assert nets.count("r2_t") == 1
    assert (TOP_NETS["xcore"]["r2_a"], TOP_NETS["xcore"]["r2_t"]) == ("x", "t")


def test_mirror_ratio(design, netlist):
    _, elements = netlist["hvp_mirror"]
    inputs, outputs = len(by_prefix(elements, "XMI")), len(by_prefix(elements, "XMO"))
    print(f"bandgap schematic: hvp_mirror has {outputs} output over {inputs} input units, k {design['feed_ratio']}")
    assert (inputs, outputs) == (design["mirror"]["input_units"], design["mirror"]["output_units"])
    assert outputs == design["feed_ratio"] * inputs
    assert all(item["nodes"] == ["mi", "mi", "vdd", "vdd"] for item in by_prefix(elements, "XMI"))
    assert all(item["nodes"] == ["mo", "mi", "vdd", "vdd"] for item in by_prefix(elements, "XMO"))


def chain_members(elements, name):
    """Return the instances of one start-up chain, the plain name alone or name_1 to name_N in order."""
    members = [item for item in elements if item["name"] == name or re.fullmatch(rf"{name}_\d+", item["name"])]
    if len(members) > 1:
        assert [item["name"] for item in members] == [f"{name}_{index}" for index in range(1, len(members) + 1)]
    return members


def test_startup_instances_as_drawn(netlist):
    ports, elements = netlist["bandgap_startup"]
    print(f"bandgap schematic: bandgap_startup on {' '.join(ports)} holds {len(elements)} instances")
    assert ports == ["vdd", "z", "mi", "vss"]
    assert [(item["name"], item["nodes"]) for item in elements] == STARTUP_INSTANCES


@pytest.mark.parametrize("part", STARTUP_NETS)
def test_startup_chain(part, design, netlist):
    name, prefix, (drain, gate, source, bulk) = STARTUP_NETS[part]
    entry = design["startup"][part]
    _, elements = netlist["bandgap_startup"]
    members = chain_members(elements, name)
    print(f"bandgap schematic: {name} is {len(members)} of {entry['device']} {entry['w_um']}/{entry['l_um']} um "
          f"in series from {drain} to {source}, gate on {gate}")
    assert len(members) == entry["series"]
    if entry["series"] == 1:
        assert members[0]["name"] == name
    for item in members:
        assert item["model"] == entry["device"]
        assert item["parameters"] == {"w": micrometres(entry["w_um"]), "l": micrometres(entry["l_um"]),
                                      "ng": str(entry["ng"])}
        assert (item["nodes"][1], item["nodes"][3]) == (gate, bulk)

    # walk the chain from its upper end, the source of a pmos and the drain of an nmos
    pmos = entry["device"] == "sg13_hv_pmos"
    upper, lower = (source, drain) if pmos else (drain, source)
    nets = [upper]
    for item in members:
        item_upper, item_lower = (item["nodes"][2], item["nodes"][0]) if pmos else (item["nodes"][0], item["nodes"][2])
        assert item_upper == nets[-1], item
        nets.append(item_lower)
    inner = [f"{prefix}_{index}" for index in range(1, entry["series"])]
    assert nets == [upper, *inner, lower]

    # keep each inner net between its two neighbours only
    for net in inner:
        assert sum(node == net for item in elements for node in item["nodes"]) == 2, net


def test_startup_sizes_as_given(design):
    # compare with the start-up sizes typed out apart from the constants
    assert {part: (entry["device"], entry["w_um"], entry["l_um"], entry["ng"], entry["series"])
            for part, entry in design["startup"].items()} == {
        "pull_up": ("sg13_hv_pmos", 0.3, 10, 1, 2),
        "sense": ("sg13_hv_nmos", 1, 2, 1, 1),
        "level": ("sg13_hv_nmos", 1, 2, 1, 1),
        "switch": ("sg13_hv_nmos", 0.3, 10, 1, 2),
    }


def test_no_decoupling(design, netlist):
    print("bandgap schematic: the design file has no [decoupling] table but its comment line, "
          "and the netlist no cap_cmim")
    assert "decoupling" not in design
    assert DESIGN.read_text().count(f"\n{s.NO_DECOUPLING}\n") == 1
    assert s.read_design(DESIGN).decoupling == {}
    assert not [item for _, elements in netlist.values() for item in elements if item["model"] == "cap_cmim"]
    assert "cap_cmim" not in NETLIST.read_text()


def decoupled(**units):
    """Return the design file text with cap_cmim units of 18 by 18 um in place of its comment line."""
    text = DESIGN.read_text()
    sections = "\n".join(f'[decoupling.{part}]\ndevice = "cap_cmim"\nw_um = 18\nl_um = 18\nunits = {count}\n'
                         for part, count in units.items())
    assert text.count(f"\n{s.NO_DECOUPLING}\n") == 1
    return text.replace(f"\n{s.NO_DECOUPLING}\n", f"\n{sections}", 1)


DECOUPLED = {
    "rail": ({"rail": 2}, [("XCZ_1", ["z", "vss"]), ("XCZ_2", ["z", "vss"])]),
    "mirror_gate": ({"mirror_gate": 2}, [("XCMI_1", ["mi", "vdd"]), ("XCMI_2", ["mi", "vdd"])]),
    "both": ({"rail": 1, "mirror_gate": 1}, [("XCMI_1", ["mi", "vdd"]), ("XCZ_1", ["z", "vss"])]),
}


@pytest.mark.parametrize("case", DECOUPLED)
def test_decoupling_units_when_the_design_has_them(case, tmp_path, monkeypatch):
    units, expected = DECOUPLED[case]
    print(f"bandgap schematic: a design file with decoupling {units} gives {[name for name, _ in expected]}")
    path = tmp_path / "design.toml"
    path.write_text(decoupled(**units))
    design = s.read_design(path)
    assert {part: capacitor.units for part, capacitor in design.decoupling.items()} == units

    # the cell files name the committed design file, so take that check out for this copy
    monkeypatch.setattr(generator, "check_design_key", lambda cell_path, design_path: None)
    _, elements = subcircuits(generator.netlist(path))["bandgap"]
    assert [item["name"] for item in elements[:len(TOP_NETS)]] == list(TOP_NETS)
    capacitors = elements[len(TOP_NETS):]
    assert [(item["name"], item["nodes"]) for item in capacitors] == expected
    for item in capacitors:
        assert (item["model"], item["parameters"]) == ("cap_cmim", {"w": "18u", "l": "18u"})

    print("bandgap schematic: the sizing writes the same sections back")
    text = s.design_text(design)
    assert s.NO_DECOUPLING not in text
    assert tomllib.loads(text)["decoupling"] == tomllib.loads(path.read_text())["decoupling"]


def test_generator_draws_every_decoupling_part():
    print(f"bandgap schematic: the generator has nets for the parts {', '.join(s.DECOUPLING_PARTS)}")
    assert list(generator.DECOUPLING_NETS) == list(s.DECOUPLING_PARTS)
    assert {part: (prefix, top, bottom) for part, (prefix, (top, bottom)) in DECOUPLING_NETS.items()} == \
        generator.DECOUPLING_NETS


def test_top_instances(design, netlist):
    ports, elements = netlist["bandgap"]
    print("bandgap schematic: the nets of every instance of bandgap")
    assert ports == ["vdd", "vss", "vref"]
    assert [item["name"] for item in elements] == list(TOP_NETS)
    for item in elements:
        name = item["name"]
        assert item["model"] == TOP_CELLS[name]
        assert item["parameters"] == {}
        cell_ports = netlist[item["model"]][0]
        assert sorted(cell_ports) == sorted(TOP_NETS[name]), name
        assert item["nodes"] == [TOP_NETS[name][port] for port in cell_ports], name


def test_cell_texts_are_the_sample_cells():
    text = NETLIST.read_text()
    for cell in ("rppd_strip", "rhigh_strip", "hvp_mirror", "hvn_group"):
        print(f"bandgap schematic: {cell} is the text of cells/{cell}.spice")
        assert (ROOT / "cells" / f"{cell}.spice").read_text() in text


# netlist rules


def test_no_multiplier_and_no_ideal_element():
    lines = [line for line in NETLIST.read_text().splitlines() if line.strip() and not line.startswith("*")]
    print(f"bandgap schematic: {len(lines)} lines without m= and without an ideal element")
    for line in lines:
        assert not re.search(r"(^|\s)m\s*=", line, re.IGNORECASE), line
        assert line[0].upper() not in "RCLVIEFGHB", line
        assert line.split()[0] in (".subckt", ".ends") or line[0] in "Xx", line


def test_every_subcircuit_known_and_used(netlist):
    used = {item["model"] for _, elements in netlist.values() for item in elements}
    print(f"bandgap schematic: subcircuits {', '.join(netlist)}, kit cells {', '.join(sorted(used - set(netlist)))}")
    assert used <= KIT_SUBCIRCUITS | set(netlist)
    assert set(netlist) - used == {"bandgap"}
    assert list(netlist)[-1] == "bandgap"


def test_committed_netlist_is_current(tmp_path):
    print("bandgap schematic: cells/bandgap.spice equals a fresh run of the generator")
    target = tmp_path / "bandgap.spice"
    assert generator.main([str(DESIGN), str(target)]) == 0
    assert target.read_text() == NETLIST.read_text()
    assert NETLIST.read_text().startswith(
        "* Generated by cells/bandgap_schematic.py from cells/bandgap_design.toml and the cell files "
    )


def test_generator_imports_no_layout_code():
    print("bandgap schematic: loading the generator imports no layout module")
    code = (
        "import importlib.util, sys\n"
        f"spec = importlib.util.spec_from_file_location('bandgap_schematic', {str(GENERATOR)!r})\n"
        "spec.loader.exec_module(importlib.util.module_from_spec(spec))\n"
        "print(' '.join(sorted(sys.modules)))\n"
    )
    run = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    loaded = run.stdout.split()
    assert "cistern.bandgap.sizing" in loaded
    assert not [name for name in loaded if name.startswith(LAYOUT_MODULES)]


def test_command_line_writes_the_file(tmp_path):
    print("bandgap schematic: the command writes the netlist and says so")
    target = tmp_path / "bandgap.spice"
    run = subprocess.run([sys.executable, str(GENERATOR), str(DESIGN), str(target)], capture_output=True, text=True,
                         cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout == f"bandgap_schematic: wrote {target}\n"
    assert target.read_text() == NETLIST.read_text()

    print("bandgap schematic: a wrong argument count prints the usage")
    run = subprocess.run([sys.executable, str(GENERATOR), str(DESIGN)], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2 and run.stderr.startswith("usage:")


# refused design files


def without_section(text, name):
    start = text.index(f"\n[{name}]")
    end = text.find("\n[", start + 1)
    return text[:start] + text[end:]


def with_value(text, name, key, value):
    start = text.index(f"\n[{name}]")
    end = text.find("\n[", start + 1)
    section, found = re.subn(rf"^{key} = \S+", f"{key} = {value}", text[start:end], count=1, flags=re.MULTILINE)
    assert found == 1, f"[{name}] has no {key}"
    return text[:start] + section + text[end:]


REFUSED = {
    "garbled": (lambda text: text.replace("[units]", "[units", 1), r"garbled.toml: .*line \d+"),
    "missing_switch": (lambda text: without_section(text, "startup.switch"), r"section \[startup.switch\] is missing"),
    "short_switch": (lambda text: with_value(text, "startup.switch", "l_um", "0.445"),
                     r"\[startup.switch\]: l_um = 0.445 is below the sg13_hv_nmos least of 0.45 um"),
    "short_pull_up": (lambda text: with_value(text, "startup.pull_up", "l_um", "0.395"),
                      r"\[startup.pull_up\]: l_um = 0.395 is below the sg13_hv_pmos least of 0.4 um"),
    "long_switch": (lambda text: with_value(text, "startup.switch", "l_um", "10.005"),
                    r"\[startup.switch\]: l_um = 10.005 is over the sg13_hv_nmos longest of 10 um"),
    "missing_series": (lambda text: re.sub(r"(\[startup.pull_up\][^\[]*?)\nseries = [^\n]*", r"\1", text, count=1),
                       r"\[startup.pull_up\] has no entry 'series'"),
    "missing_units": (lambda text: without_section(text, "units"), "has no entry 'units'"),
    "decoupling_value": (lambda text: text.replace("\n[currents]", "\ndecoupling = 3\n\n[currents]", 1),
                         "decoupling must be a table of \\[decoupling.PART\\] sections, got 3"),
    "decoupling_part": (lambda text: text.replace(f"\n{s.NO_DECOUPLING}\n", '\n[decoupling.bias]\ndevice = "cap_cmim"\n', 1),
                        r"\[decoupling.bias\] is not a decoupling part, which are mirror_gate and rail"),
    "garbled_rail": (lambda text: decoupled(rail=2).replace("units = 2", "units = 0", 1),
                     r"\[decoupling.rail\]: units must be a whole number of at least 1, got 0"),
}


def refused(tmp_path, source, words):
    """Run the generator on a design file that must fail, with a netlist already in place."""
    target = tmp_path / "bandgap.spice"
    target.write_text("old\n")
    run = subprocess.run([sys.executable, str(GENERATOR), str(source), str(target)], capture_output=True,
                         text=True, cwd=ROOT)
    print(f"bandgap schematic: {run.stderr.strip()}")
    assert run.returncode == 1
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1
    assert run.stderr.startswith("bandgap_schematic: ")
    assert re.search(words, run.stderr), run.stderr
    assert str(source.name) in run.stderr
    assert target.read_text() == "old\n"


def test_missing_design_file(tmp_path):
    refused(tmp_path, tmp_path / "absent.toml", "the design file .*absent.toml is missing")


@pytest.mark.parametrize("case", REFUSED)
def test_refused_design_file(case, tmp_path):
    change, words = REFUSED[case]
    source = tmp_path / f"{case}.toml"
    source.write_text(change(DESIGN.read_text()))
    refused(tmp_path, source, words)


def test_refused_copy_that_the_cell_files_do_not_name(tmp_path):
    # the strips and rows read the design file that their cell files name, so a copy elsewhere would mix two designs
    source = tmp_path / "copy.toml"
    source.write_text(DESIGN.read_text())
    refused(tmp_path, source, "cells/rppd_strip.toml: key 'design' names cells/bandgap_design.toml, not the design "
                              "file copy.toml")


# size limits of the start-up and decoupling


def design_with(tmp_path, name, key, value):
    path = tmp_path / "design.toml"
    text = decoupled(mirror_gate=4, rail=4) if name.startswith("decoupling.") else DESIGN.read_text()
    path.write_text(with_value(text, name, key, value))
    return path


LIMITS = {
    "pmos length": ("startup.pull_up", "l_um", "0.4", "0.395", "below the sg13_hv_pmos least of 0.4 um"),
    "pmos longest length": ("startup.pull_up", "l_um", "10", "10.005", "over the sg13_hv_pmos longest of 10 um"),
    "nmos longest length": ("startup.sense", "l_um", "10", "10.005", "over the sg13_hv_nmos longest of 10 um"),
    "switch longest length": ("startup.switch", "l_um", "10", "10.005", "over the sg13_hv_nmos longest of 10 um"),
    "nmos length": ("startup.sense", "l_um", "0.45", "0.445", "below the sg13_hv_nmos least of 0.45 um"),
    "nmos width": ("startup.level", "w_um", "0.3", "0.295", "below the sg13_hv_nmos least of 0.3 um"),
    "pmos width": ("startup.pull_up", "w_um", "0.3", "0.295", "below the sg13_hv_pmos least of 0.3 um"),
    "length grid": ("startup.level", "l_um", "2.005", "2.002", "off the 5 nm grid"),
    "width grid": ("startup.sense", "w_um", "1.01", "1.003", "off the 5 nm grid"),
    "cmim width": ("decoupling.mirror_gate", "w_um", "1.14", "1.135", "below the cap_cmim least of 1.14 um"),
    "cmim length": ("decoupling.rail", "l_um", "1.14", "1.135", "below the cap_cmim least of 1.14 um"),
    "cmim grid": ("decoupling.rail", "w_um", "17.995", "17.998", "off the 5 nm grid"),
}


@pytest.mark.parametrize("limit", LIMITS)
def test_size_at_and_just_past_limit(limit, tmp_path):
    name, key, good, bad, words = LIMITS[limit]
    print(f"bandgap schematic: [{name}] {key} = {good} is read and {bad} is refused")
    design = s.read_design(design_with(tmp_path, name, key, good))
    group, part = name.split(".")
    read = getattr(design, group)[part]
    assert getattr(read, "length" if key == "l_um" else "width") == pytest.approx(float(good) * 1e-6, rel=1e-12)
    with pytest.raises(s.SizingError, match=rf"\[{name}\]: {key} = {bad} is {words}"):
        s.read_design(design_with(tmp_path, name, key, bad))


def test_finger_width_at_and_just_past(tmp_path):
    print("bandgap schematic: a finger of 0.3 um is read, one of 0.295 um and an off-step one are refused")
    path = tmp_path / "design.toml"
    text = with_value(DESIGN.read_text(), "startup.level", "ng", "2")
    path.write_text(with_value(text, "startup.level", "w_um", "0.6"))
    assert s.read_design(path).startup["level"].fingers == 2
    path.write_text(with_value(text, "startup.level", "w_um", "0.59"))
    with pytest.raises(s.SizingError, match=r"finger width w_um / ng = 0.59 / 2 is below the least of 0.3 um"):
        s.read_design(path)
    text = with_value(DESIGN.read_text(), "startup.level", "ng", "3")
    path.write_text(with_value(text, "startup.level", "w_um", "0.9"))
    assert s.read_design(path).startup["level"].fingers == 3
    path.write_text(with_value(text, "startup.level", "w_um", "1"))
    with pytest.raises(s.SizingError, match=r"finger width w_um / ng = 1 / 3 is not a multiple of 0.01 um"):
        s.read_design(path)


def test_cmim_area_at_and_just_past(tmp_path):
    print("bandgap schematic: a cap_cmim unit of 75 by 75 um is read, 75 by 75.005 um is refused")
    path = tmp_path / "design.toml"
    text = with_value(decoupled(rail=4), "decoupling.rail", "w_um", "75")
    path.write_text(with_value(text, "decoupling.rail", "l_um", "75"))
    assert s.read_design(path).decoupling["rail"].length == pytest.approx(75e-6)
    path.write_text(with_value(text, "decoupling.rail", "l_um", "75.005"))
    with pytest.raises(s.SizingError, match=r"one unit of 75 by 75.005 um is over the largest cap_cmim of 5625 um2"):
        s.read_design(path)


GARBLED = {
    "nokit device": ("startup.sense", "device", '"nokit_nmos"', r"device is 'nokit_nmos', the sense must be sg13_hv_nmos"),
    "swapped device": ("startup.pull_up", "device", '"sg13_hv_nmos"', "the pull up must be sg13_hv_pmos"),
    "capacitor device": ("decoupling.rail", "device", '"nokit_cap"', "the rail must be cap_cmim"),
    "text width": ("startup.switch", "w_um", '"0.5"', r"w_um must be a positive number of um, got '0.5'"),
    "zero length": ("startup.switch", "l_um", "0", "l_um must be a positive number of um, got 0"),
    "boolean fingers": ("startup.switch", "ng", "true", "ng must be a whole number of at least 1, got True"),
    "zero fingers": ("startup.sense", "ng", "0", "ng must be a whole number of at least 1, got 0"),
    "zero series": ("startup.switch", "series", "0", "series must be a whole number of at least 1, got 0"),
    "negative series": ("startup.pull_up", "series", "-2", "series must be a whole number of at least 1, got -2"),
    "fractional series": ("startup.pull_up", "series", "1.5", "series must be a whole number of at least 1, got 1.5"),
    "text series": ("startup.level", "series", '"2"', r"series must be a whole number of at least 1, got '2'"),
    "boolean series": ("startup.sense", "series", "true", "series must be a whole number of at least 1, got True"),
    "fractional units": ("decoupling.mirror_gate", "units", "4.5", "units must be a whole number of at least 1, got 4.5"),
    "zero units": ("decoupling.rail", "units", "0", "units must be a whole number of at least 1, got 0"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_entry(case, tmp_path):
    name, key, value, words = GARBLED[case]
    print(f"bandgap schematic: [{name}] {key} = {value} is refused")
    with pytest.raises(s.SizingError, match=rf"design.toml: \[{name}\]:? .*{words}"):
        s.read_design(design_with(tmp_path, name, key, value))


@pytest.mark.parametrize("key", ("device", "w_um", "l_um", "ng", "series"))
def test_missing_startup_entry(key, tmp_path):
    print(f"bandgap schematic: [startup.level] without {key} is refused")
    path = tmp_path / "design.toml"
    path.write_text(re.sub(rf"(\[startup.level\][^\[]*?)\n{key} = [^\n]*", r"\1", DESIGN.read_text(), count=1))
    with pytest.raises(s.SizingError, match=rf"\[startup.level\] has no entry '{key}'"):
        s.read_design(path)


@pytest.mark.parametrize("key", ("device", "w_um", "l_um", "units"))
def test_missing_decoupling_entry(key, tmp_path):
    print(f"bandgap schematic: [decoupling.rail] without {key} is refused")
    path = tmp_path / "design.toml"
    path.write_text(re.sub(rf"(\[decoupling.rail\][^\[]*?)\n{key} = [^\n]*", r"\1", decoupled(rail=4), count=1))
    with pytest.raises(s.SizingError, match=rf"\[decoupling.rail\] has no entry '{key}'"):
        s.read_design(path)


def test_series_count_read_and_drawn(tmp_path):
    print("bandgap schematic: series = 3 on the pull-up and 1 on the switch are read and drawn")
    text = with_value(DESIGN.read_text(), "startup.pull_up", "series", "3")
    path = tmp_path / "design.toml"
    path.write_text(with_value(text, "startup.switch", "series", "1"))
    design = s.read_design(path)
    assert (design.startup["pull_up"].series, design.startup["switch"].series) == (3, 1)
    _, elements = subcircuits(generator.startup(design))["bandgap_startup"]
    assert [(item["name"], item["nodes"]) for item in elements] == [
        ("XMPU_1", ["pu_1", "z", "vdd", "vdd"]),
        ("XMPU_2", ["pu_2", "z", "pu_1", "vdd"]),
        ("XMPU_3", ["sn", "z", "pu_2", "vdd"]),
        ("XMSENSE", ["sn", "z", "dn", "vss"]),
        ("XMLEVEL", ["dn", "dn", "vss", "vss"]),
        ("XMSWITCH", ["mi", "sn", "dn", "vss"]),
    ]

    print("bandgap schematic: series = 2 on the sense and the level gives se_1 and lv_1")
    text = with_value(DESIGN.read_text(), "startup.sense", "series", "2")
    path.write_text(with_value(text, "startup.level", "series", "2"))
    _, elements = subcircuits(generator.startup(s.read_design(path)))["bandgap_startup"]
    assert [(item["name"], item["nodes"]) for item in elements][2:6] == [
        ("XMSENSE_1", ["sn", "z", "se_1", "vss"]),
        ("XMSENSE_2", ["se_1", "z", "dn", "vss"]),
        ("XMLEVEL_1", ["dn", "dn", "lv_1", "vss"]),
        ("XMLEVEL_2", ["lv_1", "dn", "vss", "vss"]),
    ]


def test_design_reads_the_constants():
    print("bandgap schematic: the design file holds the sizing's start-up constants and its empty decoupling")
    design = s.read_design(DESIGN)
    assert design.startup == s.default_startup()
    assert design.decoupling == s.default_decoupling() == {}


def test_generator_refuses_ports_it_does_not_tie():
    print("bandgap schematic: a cell with a port the band-gap does not tie, or with no .subckt, is refused")
    text = (ROOT / "cells" / "hvp_mirror.spice").read_text()
    with pytest.raises(generator.CellFileError, match="hvp_mirror has ports mi vdd mo, but the band-gap ties mi vdd"):
        generator.instance("xmirror", text, {"mi": "mi", "vdd": "vdd"}, ROOT / "cells" / "hvp_mirror.toml")
    with pytest.raises(generator.CellFileError, match="ports mi vdd mo, but the band-gap ties mi vdd mo sub"):
        generator.instance("xmirror", text, {"mi": "mi", "vdd": "vdd", "mo": "z", "sub": "vss"}, DESIGN)
    assert generator.instance("xmirror", text, {"mo": "z", "vdd": "vdd", "mi": "mi"}, DESIGN) == "xmirror mi vdd z hvp_mirror"
    with pytest.raises(generator.CellFileError, match="no .subckt line"):
        generator.subcircuit_ports("* comment only\n")


def test_generator_refuses_cell_without_design_key():
    print("bandgap schematic: a cell file that names no design file is refused")
    with pytest.raises(generator.CellFileError, match="rppd_narrow.toml: key 'design' names None"):
        generator.check_design_key(ROOT / "cells" / "rppd_narrow.toml", DESIGN)
    generator.check_design_key(ROOT / "cells" / "rppd_strip.toml", DESIGN)
