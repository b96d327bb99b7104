# ----------------------------------------------------------------------------
# test_tables.py    results tables from a small run
# ----------------------------------------------------------------------------

import pytest

from upmix import tables


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


LIMITS = """
[[spec]]
name = "cg"
figure = "tran.cg_db"
min = -3
unit = "dB"
about = "conversion gain"

[[spec]]
name = "lo_leak_mismatch"
figure = "tran.lo_leak_dbm"
max = -25
unit = "dBm"
samples = 2
corners = ["tt"]
about = "LO at the RF port"

[[spec]]
name = "oip3"
figure = "model.oip3_dbm"
min = 6
unit = "dBm"
about = "output IP3"
"""

OWN = """include = "signoff/frieze_upmix.limits.toml"

[[spec]]
name = "off_vce_low"
figure = "enable.vce_low_max_v"
max = 1.5
unit = "V"
about = "largest Vce with EN low"

[[spec]]
name = "oip3_transistors"
figure = "model.tr_oip3_20mhz_dbm"
min = 10
unit = "dBm"
about = "output IP3 on transistors"
"""

LEAF = """[[spec]]
name = "{row}"
figure = "gain.cg_db"
min = -3
unit = "dB"
about = "leaf row"
"""

README = """# part

<!-- generated table rows -->
stale line
<!-- end of generated table rows -->

<!-- generated table disabled -->
<!-- end of generated table disabled -->

<!-- generated table iq_rows -->
<!-- end of generated table iq_rows -->
"""

IQ = """[[spec]]
name = "ssb_suppression"
figure = "ssb.ssb_dbc"
min = 35
unit = "dBc"
about = "upper over lower sideband"

[[spec]]
name = "ssb_suppression_mismatch"
figure = "ssbmc.ssb_dbc"
min = 30
unit = "dBc"
samples = 20
corners = ["tt"]
about = "upper over lower sideband, every mismatch sample"
"""

DATASHEET = """part
====

.. generated table rows
.. end of generated table rows

.. generated table disabled
.. end of generated table disabled

.. generated table enable
.. end of generated table enable

.. generated table straps
.. end of generated table straps

.. generated table model
.. end of generated table model
"""

MODEL = {name: 1.0 for _, name, _ in (
    ("", "gain", ""), ("", "vsat_v", ""), ("", "c3", ""), ("", "vlo_v", ""), ("", "kft", ""),
    ("", "rout_ohm", ""), ("", "cout_pf", ""), ("", "fit_if_rms_db", ""), ("", "fit_lo_rms_db", ""),
    ("", "tr_cg_db", ""), ("", "cg_db", ""), ("", "tr_op1db_dbm", ""), ("", "op1db_dbm", ""),
    ("", "tr_oip3_20mhz_dbm", ""), ("", "oip3_dbm", ""), ("", "tr_lo_ft_dbm", ""),
    ("", "lo_ft_dbm", ""))}


def small_run(root, samples=(-40.0, -30.0), oip3=10.7, iq_samples=(41.0, 29.5)):
    configs = root / "signoff"
    write(configs / "frieze_upmix.limits.toml", LIMITS)
    write(configs / "frieze_upmix.toml", OWN)
    for config, _ in tables.CONFIGS[1:]:
        write(configs / f"{config}.toml", LEAF.format(row=f"cg_{config}"))
    write(configs / "frieze_iq.toml", IQ)

    runs = root / "build" / "signoff"
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(tables.CORNERS):
        lines += [f"cg,{corner},{1.5 + index},dB,configured",
                  f"oip3,{corner},{oip3},dBm,configured",
                  f"off_vce_low,{corner},2.6,V,configured",
                  f"oip3_transistors,{corner},10.5,dBm,configured"]
    lines += [f"lo_leak_mismatch,tt sample {k + 1},{value},dBm,configured"
              for k, value in enumerate(samples)]
    write(runs / "frieze_upmix" / "spec" / "values.csv", "\n".join(lines) + "\n")
    for config, _ in tables.CONFIGS[1:]:
        write(runs / config / "spec" / "values.csv", "row,where,value,unit,netlist\n" + "".join(
            f"cg_{config},{corner},1.2,dB,configured\n" for corner in tables.CORNERS))
    write(runs / "frieze_iq" / "spec" / "values.csv", "row,where,value,unit,netlist\n" + "".join(
        f"ssb_suppression,{corner},{36.5 - 2 * index},dBc,schematic\n"
        for index, corner in enumerate(tables.CORNERS)) + "".join(
        f"ssb_suppression_mismatch,tt sample {k + 1},{value},dBc,schematic\n"
        for k, value in enumerate(iq_samples)))

    units = {"xbias_x1": (2.63, 2.63, 2.64, 169.0), "xbias_xqh": (0.1, 0.1, 1.1, 0.0),
             "xbuf_x10": (2.6, 2.5, 2.6, 7.0), "xcore_x45": (2.4, 2.4, 2.4, 126.0)}
    for corner in tables.CORNERS:
        spec = runs / "frieze_upmix" / "spec"
        write(spec / "enable" / corner / "run.log", "Circuit: enable\n" + "".join(
            f"vce_low_{unit} = {low}\nvce_open_{unit} = {opened}\nvce_rise_{unit} = {rise}\n"
            f"above_1v5_ns_{unit} = {above}\n"
            for unit, (low, opened, rise, above) in units.items()))
        write(spec / "enable" / corner / "post.log",
              "enabled_stiff_ma = 23.5\nen_pin_stiff_ma = 2.92\nidle_low_ua = 0.018\n"
              "idle_open_ua = 0.017\n")
        write(spec / "model" / corner / "command.log",
              "".join(f"{name} = {value}\n" for name, value in MODEL.items()))
    write(root / "build" / "rules.txt", "core:\nstrap vee_bus: 12.000 mA, Metal2 9.000 um wide, "
          "limit 18.000 mA, ratio 0.67\nstrap ef_unit_1: 1.476 mA, Metal1 2.000 um wide, "
          "limit 2.000 mA, ratio 0.74\nlatch-up: fine\n")
    write(root / "README.md", README)
    write(root / "doc" / "datasheet.rst", DATASHEET)
    return root


def generate(root):
    return tables.main(["--runs", str(root / "build" / "signoff"),
                        "--rules", str(root / "build" / "rules.txt"),
                        "--configs", str(root / "signoff"), "--root", str(root),
                        "--label", "test run of 2026-12-24"])


def row_cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


# ============================================================================
# Tables from a known run
# ============================================================================

def test_rows_read_from_the_run(tmp_path):
    root = small_run(tmp_path)
    assert generate(root) == 0
    readme = (root / "README.md").read_text()
    assert "stale line" not in readme
    assert "test run of 2026-12-24" in readme

    # corners in the order tt, ss_cold, ff_hot
    assert row_cells(readme, "cg")[3:6] == ["1.50", "2.50", "3.50"]
    assert row_cells(readme, "cg")[2] == "at least -3 dB"
    assert row_cells(readme, "oip3")[6] == "model fitted in the same run, model"
    assert row_cells(readme, "oip3_transistors")[6] == "three leaves extracted, model"
    assert row_cells(readme, "cg_top")[6] == "whole part extracted, gain"
    assert row_cells(readme, "off_vce_low")[3] == "2.60 (unmet)"


@pytest.mark.parametrize("samples", [(-40.0, -30.0), (-30.0, -40.0)])
def test_worst_mismatch_sample_in_either_order(tmp_path, samples):
    root = small_run(tmp_path, samples=samples)
    assert generate(root) == 0
    cells = row_cells((root / "README.md").read_text(), "lo_leak_mismatch")
    assert cells[3:6] == ["-30.0", "", ""]


@pytest.mark.parametrize("iq_samples", [(41.0, 29.5), (29.5, 41.0)])
def test_quadrature_rows_on_the_schematic(tmp_path, iq_samples):
    root = small_run(tmp_path, iq_samples=iq_samples)
    assert generate(root) == 0
    readme = (root / "README.md").read_text()
    assert row_cells(readme, "ssb_suppression")[3:7] == [
        "36.5", "34.5 (unmet)", "32.5 (unmet)", "schematic, ssb"]
    assert row_cells(readme, "ssb_suppression_mismatch")[3] == "29.5 (unmet)"
    assert readme.count("| ssb_suppression |") == 1


def test_disabled_units_by_block(tmp_path):
    root = small_run(tmp_path)
    assert generate(root) == 0
    readme = (root / "README.md").read_text()
    assert row_cells(readme, "bias bank") == ["bias bank", "2", "2.63", "2.63", "2.64", "1", "169"]
    assert row_cells(readme, "core")[1:] == ["1", "2.40", "2.40", "2.40", "1", "126"]


def test_datasheet_tables(tmp_path):
    root = small_run(tmp_path)
    assert generate(root) == 0
    sheet = (root / "doc" / "datasheet.rst").read_text()
    assert "   * - Row" in sheet
    assert "     - ef_unit_1\n     - 0.74" in sheet
    assert "     - 23.5\n     - 23.5\n     - 23.5" in sheet


def test_second_run_changes_nothing(tmp_path):
    root = small_run(tmp_path)
    assert generate(root) == 0
    first = (root / "README.md").read_text(), (root / "doc" / "datasheet.rst").read_text()
    assert generate(root) == 0
    assert ((root / "README.md").read_text(), (root / "doc" / "datasheet.rst").read_text()) == first


# ============================================================================
# Missing or garbled input fails and writes nothing
# ============================================================================

def unchanged_after_failure(root):
    before = (root / "README.md").read_text()
    assert generate(root) == 1
    assert (root / "README.md").read_text() == before


def test_missing_row_figure_fails(tmp_path):
    root = small_run(tmp_path)
    values = root / "build" / "signoff" / "frieze_upmix" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("cg,ss_cold")) + "\n")
    unchanged_after_failure(root)


def test_missing_configuration_run_fails(tmp_path):
    root = small_run(tmp_path)
    (root / "build" / "signoff" / "bias" / "spec" / "values.csv").unlink()
    unchanged_after_failure(root)


def test_missing_bench_figure_fails(tmp_path):
    root = small_run(tmp_path)
    log = root / "build" / "signoff" / "frieze_upmix" / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("kft = 1.0\n", ""))
    unchanged_after_failure(root)


def test_garbled_enable_log_fails(tmp_path):
    root = small_run(tmp_path)
    log = root / "build" / "signoff" / "frieze_upmix" / "spec" / "enable" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("vce_open_xbuf_x10 = 2.5", "vce_open_xbuf_x10 = x"))
    unchanged_after_failure(root)


def test_rules_without_straps_fails(tmp_path):
    root = small_run(tmp_path)
    (root / "build" / "rules.txt").write_text("core:\nlatch-up: fine\n")
    unchanged_after_failure(root)


def test_missing_marker_fails(tmp_path):
    root = small_run(tmp_path)
    readme = root / "README.md"
    readme.write_text(readme.read_text().replace("<!-- end of generated table rows -->\n", ""))
    assert generate(root) == 1


# ============================================================================
# Records outside the sign-off
# ============================================================================

def lodrive_record(root, steps=(-9, -3, 6)):
    for corner in tables.CORNERS:
        lines = [f"lo_dbm_{k} = {p}\ncg_db_{k} = {1 + p / 10}\nlo_leak_dbm_{k} = {p - 50}\n"
                 f"vce_max_v_{k} = {1.1 + p / 100}\n" for k, p in enumerate(steps)]
        lines.append("lo_range_low_dbm = -6\nlo_range_high_dbm = 6\n")
        write(root / "lodrive" / "spec" / "lodrive" / corner / "post.log", "".join(lines))
    write(root / "doc" / "datasheet.rst", DATASHEET + "\n.. generated table lodrive\n"
          ".. end of generated table lodrive\n")
    return root


def record(root, option):
    return tables.main([option, str(root / option.strip("-")), "--root", str(root),
                        "--record-label", "make record of 2026-12-24"])


def test_lodrive_table(tmp_path):
    lodrive_record(tmp_path)
    assert record(tmp_path, "--lodrive") == 0
    sheet = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert "   * - -9\n     - +0.10 dB, -59.0 dBm, 1.01 V" in sheet
    assert "   * - +6\n" in sheet
    assert "     - -6 to +6 dBm" in sheet
    assert "make record of 2026-12-24" in sheet


def test_lodrive_missing_figure_fails(tmp_path):
    lodrive_record(tmp_path)
    log = tmp_path / "lodrive" / "spec" / "lodrive" / "ss_cold" / "post.log"
    log.write_text(log.read_text().replace("vce_max_v_1 = 1.07\n", ""))
    assert record(tmp_path, "--lodrive") == 1


def twotone_record(root, long_missing_at=()):
    for corner in tables.CORNERS:
        write(root / "twotone" / "spec" / "twotone" / corner / "post.log", "oip3_dbm = 10.72\n")
        if corner not in long_missing_at:
            write(root / "twotone" / "spec" / "twotonelong" / corner / "post.log",
                  "oip3_dbm = 10.74\n")
    write(root / "doc" / "notes" / "two_tone_window.md",
          "<!-- generated table twotone -->\n<!-- end of generated table twotone -->\n")
    return root


def test_twotone_table_side_by_side(tmp_path):
    twotone_record(tmp_path)
    assert record(tmp_path, "--twotone") == 0
    note = (tmp_path / "doc" / "notes" / "two_tone_window.md").read_text()
    assert row_cells(note, "tt") == ["tt", "10.72", "10.74", "-0.02"]


def test_twotone_failure_is_recorded(tmp_path):
    twotone_record(tmp_path, long_missing_at=("ff_hot",))
    assert record(tmp_path, "--twotone") == 0
    cells = row_cells((tmp_path / "doc" / "notes" / "two_tone_window.md").read_text(), "ff_hot")
    assert cells[1] == "10.72"
    assert cells[2].startswith("no figure")
    assert cells[3] == ""


def test_twotone_without_any_figure_fails(tmp_path):
    twotone_record(tmp_path)
    (tmp_path / "twotone" / "spec" / "twotone" / "tt" / "post.log").unlink()
    (tmp_path / "twotone" / "spec" / "twotonelong" / "tt" / "post.log").unlink()
    assert record(tmp_path, "--twotone") == 1
