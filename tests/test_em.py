# ----------------------------------------------------------------------------
# test_em.py    tests of the current-density bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from upmix import em
from upmix.post import Figures

KIT       = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"
MODELS    = KIT / "libs.tech/ngspice/models"
OSDI      = KIT / "libs.tech/ngspice/osdi/r3_cmc.osdi"
CONT      = (6, 0)

SCHEMATIC = """.subckt balun VCC VEE CEB
xr12  CEE VEE VEE rsil w=10e-6 l=21e-6
xrbce CEB CEE VEE rppd w=1e-6 l=7.4e-6
.ends balun
.subckt core VCC VEE VCE
xbal  VCC VEE CEB balun
xrbb  VCE CEB VEE rppd w=1e-6 l=7.4e-6
.ends core
"""

EXTRACTED = """* core, extracted
.subckt core VCC VEE VCE
X0 VEE xbal_cee VEE rsil l=21u w=10u
X1 ceb xbal_cee VEE rppd l=7.4u w=1u b=0
X2 ceb VCE VEE rppd l=7.4u w=1u b=0
.ends
"""

TOP = """.subckt frieze_upmix VCC VEE VEELO EN IREF IFP IFM LO RF
xcore VCC VEE EN core
xcd   VCC VEE cap_cmim w=10e-6 l=10e-6
.ends frieze_upmix
"""


def resistor(name, model, w_um):
    return em.Resistor(name, f"xblk.{name}", model, w_um, 1.0)


def figures_of(resistors, bodies):
    figures = Figures()
    em.add_figures(figures, resistors, bodies, {pin: 1.0 for pin in em.PINS})
    return figures


def log_of(resistors, values, extra=""):
    """An ngspice log as the bench's deck leaves it."""
    devices = " ".join(f"n.xdut.{item.path}.nr1" for item in resistors)
    lines = [" r3_cmc: A simulator independent device loaded with OSDI",
             f"     device   {devices}",
             "      ibody   -1e-3"]
    lines += [f"{em.device(item)} = {value}" for item, value in zip(resistors, values)]
    lines += [f"i({source}) = -1.0e-03" for source in em.PINS.values()]
    return "\n".join(lines) + "\n" + extra


# ============================================================================
# Limits
# ============================================================================

@pytest.mark.parametrize("w_um, contacts", [
    (0.4, 1),
    (0.5, 1),
    (1.0, 3),
    (2.0, 6),
    (5.0, 14),
    (10.0, 29),
    (16.0, 47),
])
def test_rsil_contacts(w_um, contacts):
    assert em.rsil_contacts(w_um) == contacts


def test_rsil_contacts_match_the_kit_pcell(tmp_path, monkeypatch):
    # The PCell library writes its modules into the temporary folder
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    python = KIT / "libs.tech/klayout/python"
    monkeypatch.setattr(sys, "path", sys.path + [str(python),
                        str(python / "pycell4klayout-api/source/python")])
    import sg13g2_pycell_lib  # noqa: F401
    library = db.Library.library_by_name("SG13_dev")
    for w_um in (2, 10, 16):
        layout = db.Layout()
        top = layout.create_cell("top")
        variant = layout.add_pcell_variant(library, library.layout().pcell_id("rsil"),
                                           {"w": f"{w_um}u", "l": "20u", "b": "0"})
        top.insert(db.CellInstArray(variant, db.Trans()))
        top.flatten(True)
        bars = [shape.dbbox() for shape in top.shapes(layout.layer(*CONT)).each()]
        assert len(bars) == 2
        length = bars[0].width()
        fitted = int((length + em.CONTACT_SPACE) / (em.CONTACT_SIZE + em.CONTACT_SPACE) + 1e-6)
        assert em.rsil_contacts(w_um) == fitted


@pytest.mark.parametrize("model, w_um, limit", [
    ("rppd",  1.0,  1.2),
    ("rppd",  4.0,  4.8),
    ("rhigh", 2.0,  1.2),
    ("rsil",  10.0, 8.7),
])
def test_limits(model, w_um, limit):
    assert em.limit_ma(model, w_um) == pytest.approx(limit)


def test_unknown_model_has_no_limit():
    with pytest.raises(ValueError, match="no current limit"):
        em.limit_ma("rnokit", 1.0)


@pytest.mark.parametrize("model, w_um, limit", [("rppd", 1.0, 1.2), ("rsil", 10.0, 8.7)])
@pytest.mark.parametrize("share, passed", [(2.0, False), (0.5, True)])
def test_twice_fails_half_passes(model, w_um, limit, share, passed):
    item = resistor("xr1", model, w_um)
    figures = figures_of([item], {"xr1": share * limit})
    assert figures.values["ratio_xr1"] == pytest.approx(share)
    assert figures.values["em_ratio"] == pytest.approx(share)
    assert (figures.values["em_ratio"] <= 0.8) is passed


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_in_both_orders(first, second, capsys):
    items = [resistor("xra", "rppd", 1.0), resistor("xrb", "rsil", 10.0)]
    bodies = {"xra": first * 1.2, "xrb": second * 8.7}
    worst, ratio = em.worst(items, bodies)
    assert worst.name == ("xrb" if second > first else "xra")
    assert ratio == pytest.approx(0.9)

    figures = figures_of(items, bodies)
    figures.print()
    out = capsys.readouterr().out
    assert "em_ratio = 0.9\n" in out
    assert f"worst resistor {worst.name} " in out
    assert "resistors = 2\n" in out


# ============================================================================
# Names
# ============================================================================

def test_schematic_and_extracted_names_match(tmp_path):
    (tmp_path / "top.sp").write_text(TOP)
    (tmp_path / "schematic.sp").write_text(SCHEMATIC)
    (tmp_path / "extracted.sp").write_text(EXTRACTED)
    schematic = em.find_resistors([tmp_path / "schematic.sp", tmp_path / "top.sp"])
    extracted = em.find_resistors([tmp_path / "extracted.sp", tmp_path / "top.sp"])

    names = {"xcore_xbal_cee__vee", "xcore_ceb__xbal_cee", "xcore_ceb__vce"}
    assert {item.name for item in schematic} == names
    assert {item.name for item in extracted} == names
    assert {item.path for item in schematic} == {"xcore.xbal.xr12", "xcore.xbal.xrbce",
                                                 "xcore.xrbb"}
    assert {item.path for item in extracted} == {"xcore.x0", "xcore.x1", "xcore.x2"}
    r12 = next(item for item in extracted if item.name == "xcore_xbal_cee__vee")
    assert (r12.model, r12.w_um, r12.l_um) == ("rsil", 10.0, 21.0)


def test_unit_groups_match_in_schematic_and_extraction(tmp_path):
    (tmp_path / "top.sp").write_text(TOP)
    (tmp_path / "schematic.sp").write_text(
        ".subckt balun VCC VEE CEB\n"
        "xce1 NODE CEB CEE VEE npn13G2 Nx=1\n"
        "xce2 NODE CEB CEE VEE npn13G2 Nx=1\n"
        ".ends balun\n"
        ".subckt core VCC VEE VCE\n"
        "xbal VCC VEE VCE balun\n"
        "xq1  VCC VCE OUT VEE npn13G2 Nx=1\n"
        ".ends core\n")
    (tmp_path / "extracted.sp").write_text(
        ".subckt core VCC VEE VCE\n"
        "X0 xbal_node VCE xbal_cee VEE npn13g2 nx=1\n"
        "X1 VCC VCE out VEE npn13g2 nx=1\n"
        "X2 xbal_node VCE xbal_cee VEE npn13g2 nx=1\n"
        ".ends\n")
    schematic = em.find_units([tmp_path / "schematic.sp", tmp_path / "top.sp"])
    extracted = em.find_units([tmp_path / "extracted.sp", tmp_path / "top.sp"])
    assert sorted(unit.group for unit in schematic) == sorted(unit.group for unit in extracted) == [
        "xcore_vcc_unit", "xcore_xbal_node_unit", "xcore_xbal_node_unit"]
    assert {unit.path for unit in schematic} == {"xcore.xbal.xce1", "xcore.xbal.xce2", "xcore.xq1"}


def test_parallel_resistors_are_numbered(tmp_path):
    (tmp_path / "top.sp").write_text(TOP)
    (tmp_path / "core.sp").write_text(
        ".subckt core VCC VEE VCE\n"
        "xrb VCC VEE VEE rppd w=2u l=1u\n"
        "xra VEE VCC VEE rppd w=1u l=1u\n"
        ".ends\n")
    found = em.find_resistors([tmp_path / "core.sp", tmp_path / "top.sp"])
    assert [(item.name, item.path) for item in found] == [
        ("xcore_vcc__vee_2", "xcore.xrb"), ("xcore_vcc__vee_1", "xcore.xra")]


@pytest.mark.parametrize("line, message", [
    ("xra VCC VEE VEE rppd l=1u", "has no w"),
    ("xra VCC VEE VEE rppd w={wide} l=1u", "not a number"),
])
def test_size_must_be_a_number(tmp_path, line, message):
    (tmp_path / "top.sp").write_text(TOP)
    (tmp_path / "core.sp").write_text(f".subckt core VCC VEE VCE\n{line}\n.ends\n")
    with pytest.raises(ValueError, match=message):
        em.find_resistors([tmp_path / "core.sp", tmp_path / "top.sp"])


@pytest.mark.parametrize("text, value", [("1e-6", 1e-6), ("2u", 2e-6), ("0.5um", 0.5e-6),
                                         ("3MEG", 3e6), ("10", 10.0)])
def test_spice_number(text, value):
    assert em.spice_number(text) == pytest.approx(value)


# ============================================================================
# Log
# ============================================================================

ITEMS = [resistor("xra", "rppd", 1.0), resistor("xrb", "rsil", 10.0)]


def test_log_values_are_magnitudes_in_ma():
    bodies, pins = em.read_currents(log_of(ITEMS, ["-2.0e-03", "4.0e-03"]), ITEMS)
    assert bodies == pytest.approx({"xra": 2.0, "xrb": 4.0})
    assert pins == pytest.approx({pin: 1.0 for pin in em.PINS})


@pytest.mark.parametrize("values, extra, message", [
    (["-2.0e-03"], "", "printed no"),
    (["-2.0e-03", "nan?"], "", "not a number"),
    (["-2.0e-03", "4.0e-03"], "Error: no such device or model name n.xdut.xblk.xrb.nr1\n", "Error"),
    (["-2.0e-03", "4.0e-03"], "Note: Transient op started\n", "Transient op"),
    (["-2.0e-03", "4.0e-03"], "doAnalyses: op simulation(s) aborted\n", "aborted"),
])
def test_bad_log_fails(values, extra, message):
    text = log_of(ITEMS, values, extra)
    if len(values) < len(ITEMS):
        text = "\n".join(line for line in text.splitlines() if "xrb.nr1[ibody]" not in line)
    with pytest.raises(RuntimeError, match=message):
        em.read_currents(text, ITEMS)


UNITS = [em.Unit("xblk_lc_unit", "xblk.xq1"), em.Unit("xblk_lc_unit", "xblk.xq2"),
         em.Unit("xblk_vcc_unit", "xblk.xq3")]


def unit_log(values):
    lines = []
    for unit, (collector, emitter) in zip(UNITS, values):
        ic, ie = em.terminals(unit)
        lines += [f"{ic} = {collector}", f"{ie} = {emitter}"]
    return "\n".join(lines) + "\n"


def test_unit_group_takes_its_largest_terminal_current():
    log = unit_log([("1.40e-03", "-1.41e-03"), ("1.45e-03", "-1.46e-03"), ("2.0e-04", "-2.1e-04")])
    assert em.read_units(log, UNITS) == pytest.approx({"xblk_lc_unit": 1.46, "xblk_vcc_unit": 0.21})


@pytest.mark.parametrize("values, message", [
    ([("1.40e-03", "-1.41e-03"), ("1.45e-03", "-1.46e-03")], "printed no"),
    ([("1.40e-03", "-1.41e-03"), ("1.45e-03", "nan?"), ("2.0e-04", "-2.1e-04")], "not a number"),
])
def test_bad_unit_log_fails(values, message):
    with pytest.raises(RuntimeError, match=message):
        em.read_units(unit_log(values), UNITS)


def test_resistor_count_must_match():
    text = log_of(ITEMS, ["-2.0e-03", "4.0e-03"]).replace(" n.xdut.xblk.xrb.nr1", "")
    with pytest.raises(RuntimeError, match="lists 1 kit resistors, the netlist 2"):
        em.read_currents(text, ITEMS)


# ============================================================================
# Bench
# ============================================================================

BLOCK = """.subckt blk VCC VEE EN IREF
xren  EN   VEE VEE rppd w=1e-6 l=20e-6
xrsup VCC  VEE VEE rsil w=2e-6 l=100e-6
xrref IREF VEE VEE rppd w=1e-6 l=2e-6
.ends blk
"""

BENCH_TOP = """.subckt frieze_upmix VCC VEE VEELO EN IREF IFP IFM LO RF
xblk VCC VEE EN IREF blk
rlo  LO  VEELO 50
rif  IFP IFM 100
rifv IFP VEE 1k
rrf  RF  VEE 1k
.ends frieze_upmix
"""


def bench_files(tmp_path, monkeypatch, block=BLOCK):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "frieze_upmix.sp").write_text(BENCH_TOP)
    (tmp_path / "cells.spice").write_text(block)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "thermal_nodeset.inc").write_text("* the test block has no HBT\n")
    (tmp_path / "benches" / "start_nodeset.inc").write_text("* the test block is not started\n")
    (tmp_path / "header.spice").write_text(f".lib {MODELS}/cornerRES.lib res_typ\n.temp 27\n")
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    return tmp_path


def test_bench_reads_body_and_pin_currents(tmp_path, monkeypatch):
    root = bench_files(tmp_path, monkeypatch)
    figures = Figures()
    em.bench(root / "run", root, root / "header.spice", root / "cells.spice", 2.5, figures)
    values = figures.values

    assert values["resistors"] == 3
    # IREF sinks its 200 uA and the 2.5 V across the 1 Mohm beside it
    assert values["i_xblk_iref__vee_ma"] == pytest.approx(0.2024, rel=0.01)
    assert values["i_en_ma"] == pytest.approx(values["i_xblk_en__vee_ma"], rel=1e-6)
    # 20 squares of rppd and 50 of rsil
    assert 0.42 < values["i_xblk_en__vee_ma"] < 0.56
    assert 6.0 < values["i_xblk_vcc__vee_ma"] < 7.5
    assert values["i_vcc_ma"] == pytest.approx(values["i_xblk_vcc__vee_ma"], rel=1e-3)
    assert values["i_vee_ma"] == pytest.approx(values["i_xblk_vcc__vee_ma"] + values["i_en_ma"]
                                               + values["i_xblk_iref__vee_ma"], rel=1e-3)
    assert values["ratio_xblk_vcc__vee"] == pytest.approx(values["i_xblk_vcc__vee_ma"] / 1.8)
    assert values["em_ratio"] == values["ratio_xblk_vcc__vee"]
    assert (root / "run" / "em.sp").is_file()


def test_bench_reads_unit_currents(tmp_path, monkeypatch):
    # One unit with its base held by a divider and a 2 kohm emitter resistor
    block = BLOCK.replace(".ends", "xq1   VCC  QB  QE  VEE npn13G2 Nx=1\n"
                                   "xrqa  VCC  QB  VEE rppd w=1e-6 l=20e-6\n"
                                   "xrqb  QB   VEE VEE rppd w=1e-6 l=20e-6\n"
                                   "xrqe  QE   VEE VEE rppd w=1e-6 l=6e-6\n.ends")
    root = bench_files(tmp_path, monkeypatch, block)
    header = root / "header.spice"
    header.write_text(header.read_text() + f".lib {MODELS}/cornerHBT.lib hbt_typ\n")
    figures = Figures()
    em.bench(root / "run", root, header, root / "cells.spice", 2.5, figures)
    values = figures.values

    # At 2 V across the unit its base current reverses, so the collector
    # carries slightly more than the emitter resistor
    assert values["units"] == 1
    assert values["i_xblk_vcc_unit_ma"] > 0.05
    assert values["i_xblk_vcc_unit_ma"] >= values["i_xblk_qe__vee_ma"]
    assert values["i_xblk_vcc_unit_ma"] == pytest.approx(values["i_xblk_qe__vee_ma"], rel=0.02)


def test_resistor_missing_from_the_circuit_fails(tmp_path, monkeypatch):
    root = bench_files(tmp_path, monkeypatch)
    extra = BLOCK.replace(".ends", "xrx   EN   VEE VEE rppd w=1e-6 l=9e-6\n.ends")
    (root / "listed.spice").write_text(extra)
    resistors = em.find_resistors([root / "listed.spice", root / "cells" / "frieze_upmix.sp"])
    deck = root / "run" / "em.sp"
    deck.parent.mkdir()
    em.write_deck(deck, root, root / "header.spice", root / "cells.spice", 2.5, resistors)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                          capture_output=True, text=True)
    with pytest.raises(RuntimeError, match="no such device|lists 3 kit resistors"):
        em.read_currents(done.stdout + done.stderr, resistors)


def test_main_needs_the_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        em.main([])


def test_main_fails_without_netlist(tmp_path, monkeypatch, capsys):
    root = bench_files(tmp_path, monkeypatch)
    monkeypatch.chdir(root)
    code = em.main(["--folder", str(root / "run"), "--header", str(root / "header.spice"),
                    "--netlist", str(root / "none.spice"), "--vdd", "2.5"])
    assert code == 1
    assert "em: no figure" in capsys.readouterr().err
