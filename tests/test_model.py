# ----------------------------------------------------------------------------
# test_model.py    tests of the model bench's decks and tone reading
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from upmix import measure, model

DECK = """bench title
.include $ROOT/cells/frieze_upmix.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/filter.sp
.include $ROOT/benches/vce_probes.inc
.param plo = -3
.control
tran 2p 30n
wrdata tran.txt v(rf)
wrdata vce.txt $vce_vectors
.endc
.end
"""


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def prepared(tmp_path, text=DECK, substitutions=(), preamble=".include header\n.include cells"):
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "benches" / "deck.sp").write_text(text)
    run = model.Run("step", "benches/deck.sp", ["tran.txt"], substitutions)
    run.prepare(tmp_path / "runs", tmp_path, preamble, {"bias", "core"})
    return (tmp_path / "runs" / "step" / "run.sp").read_text()


# ============================================================================
# Decks
# ============================================================================

def test_prepare_replaces_top_and_listed_cells(tmp_path):
    text = prepared(tmp_path, substitutions=[(".param plo = -3\n", ".param plo = -6\n")])
    assert text.startswith("bench title\n.include header\n.include cells\n")
    assert "cells/bias.sp" not in text
    assert f".include {tmp_path}/cells/filter.sp" in text
    assert "vce" not in text
    assert ".param plo = -6" in text and "plo = -3" not in text
    assert "$ROOT" not in text


@pytest.mark.parametrize("substitution", [
    (".param plo = -4\n", ".param plo = -6\n"),
    ("wrdata", "print"),
])
def test_prepare_refuses_substitution_not_found_once(tmp_path, substitution):
    with pytest.raises(ValueError, match="not once"):
        prepared(tmp_path, substitutions=[substitution])


def test_lo_runs_keep_one_transient_of_the_tran_deck(tmp_path):
    root = Path(__file__).resolve().parents[1]
    runs = [run for run in model.transistor_runs() if run.name.startswith("lo_")]
    assert len(runs) == len(model.LO_POWERS) - 1
    for run in runs:
        run.prepare(tmp_path, root, ".include header", {"bias", "lo_buffer", "core"})
        text = (run.folder / "run.sp").read_text()
        assert text.count("\ntran ") == 1
        assert "alter rend" not in text and "tran_stiff" not in text
        assert "wrdata tran.txt" in text


def test_prepare_refuses_deck_without_top_cell(tmp_path):
    with pytest.raises(ValueError, match="top cell"):
        prepared(tmp_path, text=DECK.replace("frieze_upmix.sp", "other.sp"))


def test_model_deck_keeps_its_own_lines(tmp_path):
    text = prepared(tmp_path, text="model deck\n.include model_card.inc\n.end\n", preamble=None)
    assert text == "model deck\n.include model_card.inc\n.end\n"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_execute_fails_on_a_bad_deck(tmp_path):
    good = "good\nv1 a 0 1\nr1 a 0 1\n.control\nop\nwrdata tran.txt v(a)\n.endc\n.end\n"
    bad = "bad\nv1 a 0 1\nr1 a 0 1\n.control\nop\nwrdata tran.txt v(b)\n.endc\n.end\n"
    silent = "silent\nv1 a 0 1\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    for name, text in (("good", good), ("bad", bad), ("silent", silent)):
        (tmp_path / "benches").mkdir(exist_ok=True)
        (tmp_path / "benches" / f"{name}.sp").write_text(text)
        run = model.Run(name, f"benches/{name}.sp", ["tran.txt"])
        run.prepare(tmp_path / "runs", tmp_path, None, set())
        if name == "good":
            run.execute()
        else:
            with pytest.raises(RuntimeError, match=name):
                run.execute()


# ============================================================================
# Two-tone products
# ============================================================================

def two_tone_record(path, tones, tone_volts, product_volts, floor_volts):
    """RF record with two tones and their products about the 1.8 GHz LO."""
    time = np.arange(0, model.FIT_WINDOW[1] + 1e-9, 2e-12)
    low, high = sorted(tones)
    wave = np.zeros_like(time)
    for freq, volts in ((low, tone_volts[0]), (high, tone_volts[1]),
                        (2 * low - high, product_volts[0]), (2 * high - low, product_volts[1])):
        wave += volts * np.cos(2 * math.pi * (model.F_LO + freq) * time)
    for freq in model.FIT_EMPTY:
        wave += floor_volts * np.cos(2 * math.pi * freq * time)
    write_columns(path, ["time", "v(rf)"], [time, wave])
    return path


@pytest.mark.parametrize("tones", [(90e6, 110e6), (110e6, 90e6)])
def test_products_in_both_orders(tmp_path, tones):
    path = two_tone_record(tmp_path / "record.txt", (90e6, 110e6), (0.04, 0.03), (2e-4, 1e-4), 1e-6)
    lower, upper, lower_im3, upper_im3, floor = model.checked_products(
        path, tones, model.FIT_WINDOW, model.FIT_EMPTY)
    assert lower == pytest.approx(measure.dbm(0.04), abs=0.01)
    assert upper == pytest.approx(measure.dbm(0.03), abs=0.01)
    assert lower_im3 == pytest.approx(measure.dbm(2e-4), abs=0.01)
    assert upper_im3 == pytest.approx(measure.dbm(1e-4), abs=0.01)
    assert floor == pytest.approx(measure.dbm(1e-6), abs=0.01)


def test_products_near_floor_refused(tmp_path):
    path = two_tone_record(tmp_path / "record.txt", (90e6, 110e6), (0.04, 0.04), (1e-4, 1e-4), 5e-5)
    with pytest.raises(ValueError, match="floor"):
        model.checked_products(path, (90e6, 110e6), model.FIT_WINDOW, model.FIT_EMPTY)


def test_sweep_missing_step_refused(tmp_path):
    time = np.arange(0, 31e-9, 2e-12)
    for step in (0, 2):
        write_columns(tmp_path / f"compress_{step}.txt", ["time", "v(rf)", "v(sifp)"],
                      [time, 0.1 * np.cos(2 * math.pi * model.F_RF * time),
                       0.04 * np.cos(2 * math.pi * model.F_IF * time)])
    with pytest.raises(ValueError, match="no such file"):
        model.sweep(tmp_path, "compress", 3)


def test_sweep_reads_drive_and_output(tmp_path):
    time = np.arange(0, 31e-9, 2e-12)
    write_columns(tmp_path / "compress_0.txt", ["time", "v(rf)", "v(sifp)"],
                  [time, 0.1 * np.cos(2 * math.pi * model.F_RF * time)
                   + 0.003 * np.cos(2 * math.pi * model.F_LO * time),
                   0.04472 * np.cos(2 * math.pi * model.F_IF * time)])
    drive, power, usb, (usb_first, lo_first) = model.sweep(tmp_path, "compress", 1)

    # 44.7 mV a side is 89.4 mV of EMF behind 2 x 50 ohm: -20 dBm available,
    # and 44.7 mV across the model's 100 ohm input
    assert drive[0] == pytest.approx(0.04472, rel=1e-3)
    assert power[0] == pytest.approx(-20.0, abs=0.01)
    assert usb[0] == pytest.approx(0.1, rel=1e-3)
    assert usb_first == pytest.approx(0.1, rel=1e-3)
    assert lo_first == pytest.approx(0.003, rel=1e-3)


def test_sweep_reads_steps_from_10_ns_and_the_first_step_from_20_ns(tmp_path):
    # 0.1 V of USB up to 20 ns and 0.2 V after; the LO appears at 20 ns
    time = np.arange(0, 31e-9, 2e-12)
    late = time >= 20e-9
    rf = np.where(late, 0.2, 0.1) * np.cos(2 * math.pi * model.F_RF * time) \
        + late * 0.003 * np.cos(2 * math.pi * model.F_LO * time)
    for step in (0, 1):
        write_columns(tmp_path / f"compress_{step}.txt", ["time", "v(rf)", "v(sifp)"],
                      [time, rf, 0.04472 * np.cos(2 * math.pi * model.F_IF * time)])
    _, _, usb, (usb_first, lo_first) = model.sweep(tmp_path, "compress", 2)
    assert usb == pytest.approx([0.1, 0.1], rel=1e-3)
    assert usb_first == pytest.approx(0.2, rel=1e-3)
    assert lo_first == pytest.approx(0.003, rel=1e-3)
