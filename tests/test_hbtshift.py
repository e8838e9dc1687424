# HBT corner shift command tests

import functools
import re
from pathlib import Path

import pytest

from cistern.bandgap import hbtshift
from cistern.bandgap.bench_figures import BenchError
from cistern.spice import SpiceError

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "bandgap_header_tt.spice"
HBT_LINE = ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ"
NETLIST = "/signoff/run/cells.spice"
SECTION = re.compile(r"^\.lib \S*cornerHBT\.lib hbt_(\w+)$", re.MULTILINE)


def header_text():
    return FIXTURE.read_text()


def write_point(path, vref):
    """Write point.txt as the deck's wrdata does without wr_singlescale."""
    lines = ["".join(f" {name:<15}" for name in ("supply", "v(out)")), f"{3.3:15.8e} {vref:15.8e} "]
    Path(path).write_text("\n".join(lines) + "\n")


class FakeRun:
    """Stand in for run_deck: note each deck and write VREF of its HBT section."""

    def __init__(self, vref, fail=None, garble=None):
        self.vref = vref
        self.fail = fail
        self.garble = garble
        self.runs = []

    def __call__(self, deck, place):
        sections = SECTION.findall(deck)
        assert len(sections) == 1, deck
        section = sections[0]
        self.runs.append((section, Path(place), deck))
        if section == self.fail:
            raise SpiceError(f"ngspice exited 1 on {place}/deck.sp")
        Path(place).mkdir(parents=True, exist_ok=True)
        if section == self.garble:
            (Path(place) / "point.txt").write_text(" supply          v(out)\n 3.30000000e+00  failed\n")
        elif section in self.vref:
            write_point(Path(place) / "point.txt", self.vref[section])
        return "ngspice log"


def run_main(monkeypatch, capsys, run):
    monkeypatch.setattr(hbtshift, "shift", functools.partial(hbtshift.shift, run=run))
    print("hbtshift: running main")
    capsys.readouterr()
    code = hbtshift.main()
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(header_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
    return header


# header of a signoff run


@pytest.mark.parametrize("section", hbtshift.SECTIONS)
def test_header_changes_only_the_section_and_temperature(section):
    print(f"hbtshift: the tt signoff header at hbt_{section}")
    original = [line for line in header_text().splitlines() if line.strip()]
    assert original.count(HBT_LINE) == 1 and original.count(".temp 27") == 1
    result = [line for line in hbtshift.header_for(header_text(), section).splitlines() if line.strip()]
    expected = [HBT_LINE.replace("hbt_typ", f"hbt_{section}") if line == HBT_LINE else line for line in original]
    expected = [line for line in expected if not line.startswith(".temp")] + [".temp 27"]
    assert result == expected
    changed = [line for line in result if line not in original]
    assert changed == ([] if section == "typ" else [HBT_LINE.replace("hbt_typ", f"hbt_{section}")])


def test_header_of_a_hot_corner_runs_at_27_c():
    print("hbtshift: the ff_hot header at .temp 125 and hbt_bcs runs hbt_wcs at 27 C")
    text = header_text().replace(".temp 27", ".temp 125").replace("hbt_typ", "hbt_bcs")
    result = hbtshift.header_for(text, "wcs")
    temps = [line for line in result.splitlines() if line.startswith(".temp")]
    assert temps == [".temp 27"]
    assert SECTION.findall(result) == ["wcs"]
    assert "cornerMOShv.lib mos_tt" in result and ".param vdd=3.3" in result


def test_header_without_temperature_gets_27_c():
    print("hbtshift: a header without .temp gets .temp 27")
    text = header_text().replace(".temp 27\n", "")
    assert [line for line in hbtshift.header_for(text, "bcs").splitlines() if line.startswith(".temp")] == [".temp 27"]


@pytest.mark.parametrize("case, change, count", [
    ("no HBT line", lambda text: text.replace(HBT_LINE + "\n", ""), 0),
    ("an HBT line in a comment only", lambda text: text.replace(HBT_LINE, "* " + HBT_LINE), 0),
    ("two HBT lines", lambda text: text.replace(HBT_LINE, HBT_LINE + "\n" + HBT_LINE.replace("typ", "wcs")), 2),
])
def test_header_refused(case, change, count):
    print(f"hbtshift: refusing a header with {case}")
    with pytest.raises(BenchError, match=f"holds {count} lines of cornerHBT.lib, not one"):
        hbtshift.header_for(change(header_text()), "typ")


# the three sections


@pytest.mark.parametrize("vref, shift_mv", [
    ({"typ": 1.2000, "bcs": 1.2005, "wcs": 1.2020}, 2.0),
    ({"typ": 1.2000, "bcs": 1.1990, "wcs": 1.2015}, 2.5),
    ({"typ": 1.2010, "bcs": 1.2000, "wcs": 1.1985}, 2.5),
    ({"typ": 1.2000, "bcs": 1.2012, "wcs": 1.2004}, 1.2),
])
def test_shift_is_the_largest_difference(vref, shift_mv, tmp_path):
    print(f"hbtshift: sections at {vref['typ']}, {vref['bcs']} and {vref['wcs']} V shift by {shift_mv} mV")
    run = FakeRun(vref)
    figures = hbtshift.shift(tmp_path, header_text(), NETLIST, run=run)
    assert figures["vref_shift_mv"] == pytest.approx(shift_mv, abs=1e-6)
    for section, value in vref.items():
        assert figures[f"vref_{section}_v"] == pytest.approx(value, abs=1e-9)
    assert list(figures) == ["vref_typ_v", "vref_bcs_v", "vref_wcs_v", "vref_shift_mv"]


def test_each_section_runs_its_own_deck(tmp_path):
    print("hbtshift: one deck per section, in its own folder, at 27 C with the netlist and a 1 nA load")
    run = FakeRun({"typ": 1.2, "bcs": 1.2, "wcs": 1.2})
    hbtshift.shift(tmp_path, header_text(), NETLIST, run=run)
    assert [section for section, _, _ in run.runs] == ["typ", "bcs", "wcs"]
    for section, place, deck in run.runs:
        assert place == tmp_path / f"hbt_{section}"
        lines = deck.splitlines()
        assert f".include {NETLIST}" in lines
        assert [line for line in lines if line.startswith(".temp")] == [".temp 27"]
        assert "iload out 0 dc 1n" in lines and "xdut supply 0 out bandgap" in lines
        assert "wrdata point.txt v(out)" in lines
        assert not re.search(r"\bm\s*=", deck)


@pytest.mark.parametrize("value, live", [(1.0999, False), (1.1001, True), (1.3499, True), (1.3501, False)])
def test_live_window(value, live, tmp_path):
    print(f"hbtshift: hbt_wcs at {value} V")
    run = FakeRun({"typ": 1.2, "bcs": 1.2, "wcs": value})
    if live:
        assert hbtshift.shift(tmp_path, header_text(), NETLIST, run=run)["vref_wcs_v"] == pytest.approx(value)
    else:
        with pytest.raises(BenchError, match="hbt_wcs at 27 C: VREF .* outside the live window"):
            hbtshift.shift(tmp_path, header_text(), NETLIST, run=run)


@pytest.mark.parametrize("case, run, message", [
    ("a failing ngspice run", FakeRun({"typ": 1.2, "wcs": 1.2}, fail="bcs"), "hbt_bcs: ngspice exited 1"),
    ("a run that writes no table", FakeRun({"typ": 1.2, "bcs": 1.2}), "hbt_wcs: ngspice wrote no table"),
    ("a garbled table", FakeRun({"bcs": 1.2, "wcs": 1.2}, garble="typ"), "hbt_typ: .* not a number"),
])
def test_shift_refuses_failed_run(case, run, message, tmp_path):
    print(f"hbtshift: refusing {case}")
    with pytest.raises(BenchError, match=message):
        hbtshift.shift(tmp_path, header_text(), NETLIST, run=run)


# the command as signoff runs it


def test_main_prints_the_figures(signoff_environment, monkeypatch, capsys):
    print("hbtshift: main prints the three VREF values and the shift")
    code, figures, _ = run_main(monkeypatch, capsys, FakeRun({"typ": 1.2221, "bcs": 1.2142, "wcs": 1.2328}))
    assert code == 0
    assert figures == {
        "vref_typ_v": pytest.approx(1.2221),
        "vref_bcs_v": pytest.approx(1.2142),
        "vref_wcs_v": pytest.approx(1.2328),
        "vref_shift_mv": pytest.approx(18.6, abs=1e-4),
    }


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_main_refuses_unset_environment(name, signoff_environment, monkeypatch, capsys):
    print(f"hbtshift: main refusing an unset {name}")
    monkeypatch.delenv(name)
    code, figures, error = run_main(monkeypatch, capsys, FakeRun({"typ": 1.2, "bcs": 1.2, "wcs": 1.2}))
    assert code == 1 and figures == {}
    assert f"{name} not set" in error


def test_main_refuses_missing_header(signoff_environment, monkeypatch, capsys):
    print("hbtshift: main refusing a header file that is missing")
    signoff_environment.unlink()
    code, figures, error = run_main(monkeypatch, capsys, FakeRun({"typ": 1.2, "bcs": 1.2, "wcs": 1.2}))
    assert code == 1 and figures == {} and "header.spice" in error


def test_main_refuses_header_with_two_hbt_lines(signoff_environment, monkeypatch, capsys):
    print("hbtshift: main refusing a header with two cornerHBT.lib lines")
    signoff_environment.write_text(header_text().replace(HBT_LINE, HBT_LINE + "\n" + HBT_LINE))
    code, figures, error = run_main(monkeypatch, capsys, FakeRun({"typ": 1.2, "bcs": 1.2, "wcs": 1.2}))
    assert code == 1 and figures == {} and "holds 2 lines of cornerHBT.lib" in error


def test_main_refuses_failing_run(signoff_environment, monkeypatch, capsys):
    print("hbtshift: main refusing a failing ngspice run at hbt_wcs")
    code, figures, error = run_main(monkeypatch, capsys, FakeRun({"typ": 1.2, "bcs": 1.2}, fail="wcs"))
    assert code == 1 and figures == {}
    assert "hbtshift: hbt_wcs: ngspice exited 1" in error
