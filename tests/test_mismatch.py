# ----------------------------------------------------------------------------
# test_mismatch.py    mismatch record on made-up sample folders
# ----------------------------------------------------------------------------

import pytest

from upmix import mismatch

LEAKS = [-41.5, -29.25, -52.0, -24.5, -33.0, -23.75]


def write_samples(folder, values, corner="tt"):
    folder.mkdir(exist_ok=True)
    (folder / corner).mkdir()
    (folder / corner / "post.log").write_text("lo_leak_dbm = -10\n")
    for number, value in enumerate(values, start=1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir()
        text = value if isinstance(value, str) else f"lo_leak_dbm = {value:.6g}\n"
        (sample / "post.log").write_text(f"cg_db = 1.42\n{text}supply_mw = 63.8\n")
    return folder


def run(argv, capsys):
    status = mismatch.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ============================================================================
# Statistics
# ============================================================================

@pytest.mark.parametrize("values, worst_sample", [(LEAKS, 6), (LEAKS[::-1], 1)])
def test_worst_count_and_spread(tmp_path, values, worst_sample):
    result = mismatch.record(write_samples(tmp_path / "tran", values))
    assert result["samples"] == 6
    assert result["worst"] == -23.75
    assert result["sample"] == worst_sample
    assert result["above"] == 2
    assert result["spread"] == pytest.approx(28.25)
    assert result["sigma"] == pytest.approx(10.9465, abs=1e-4)


@pytest.mark.parametrize("values, worst_sample", [(LEAKS, 3), (LEAKS[::-1], 4)])
def test_lower_is_worse(tmp_path, values, worst_sample):
    # Read as a suppression with a 30 minimum: -52 is the worst, all six under
    result = mismatch.record(write_samples(tmp_path / "tran", values), limit=-30.0, lower=True)
    assert result["worst"] == -52.0
    assert result["sample"] == worst_sample
    assert result["above"] == 3
    assert result["spread"] == pytest.approx(28.25)


def test_nominal_run_is_not_a_sample(tmp_path):
    result = mismatch.record(write_samples(tmp_path / "tran", [-40.0, -30.0]))
    assert result["worst"] == -30.0
    assert result["samples"] == 2


def test_samples_sorted_by_number(tmp_path):
    values = [-50.0] * 11
    values[9] = -26.0
    result = mismatch.record(write_samples(tmp_path / "tran", values))
    assert result["sample"] == 10


def test_printed_record(tmp_path, capsys):
    folder = write_samples(tmp_path / "tran", LEAKS)
    status, out, _ = run([folder, "--samples", 6], capsys)
    assert status == 0
    rows = {line[:20].strip(): line[20:] for line in out.splitlines()[1:]}
    assert rows == {"samples": "6", "worst": "-23.75 at sample 6", "above -25": "2",
                    "spread": "28.25", "standard deviation": "10.95"}


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_folder_fails(tmp_path, capsys):
    status, out, err = run([tmp_path / "absent"], capsys)
    assert status != 0
    assert "no run folder" in err
    assert out == ""


def test_folder_without_samples_fails(tmp_path, capsys):
    (tmp_path / "tran" / "tt").mkdir(parents=True)
    status, _, err = run([tmp_path / "tran"], capsys)
    assert status != 0
    assert "no tt mismatch samples" in err


@pytest.mark.parametrize("text, message", [
    ("lo_leak_dbm = -3x.5\n", "is not a number"),
    ("lo_leak_dbm = \n", "is not a number"),
    ("lo_leak_dbm = nan\n", "is nan"),
    ("tran: no figure: window holds 2.5 periods\n", "holds 0 values"),
    ("lo_leak_dbm = -40\nlo_leak_dbm = -41\n", "holds 2 values"),
])
def test_garbled_sample_fails(tmp_path, capsys, text, message):
    folder = write_samples(tmp_path / "tran", [-40.0, text, -35.0])
    status, out, err = run([folder], capsys)
    assert status != 0
    assert message in err
    assert "tt_sample_2" in err
    assert out == ""


def test_sample_without_log_fails(tmp_path, capsys):
    folder = write_samples(tmp_path / "tran", [-40.0, -30.0, -35.0])
    (folder / "tt_sample_3" / "post.log").unlink()
    status, _, err = run([folder], capsys)
    assert status != 0
    assert "no post.log" in err


def test_gap_in_samples_fails(tmp_path, capsys):
    folder = write_samples(tmp_path / "tran", [-40.0, -30.0, -35.0])
    (folder / "tt_sample_2" / "post.log").unlink()
    (folder / "tt_sample_2").rmdir()
    status, _, err = run([folder], capsys)
    assert status != 0
    assert "sample 2" in err


def test_wrong_sample_count_fails(tmp_path, capsys):
    folder = write_samples(tmp_path / "tran", LEAKS)
    status, _, err = run([folder, "--samples", 200], capsys)
    assert status != 0
    assert "expected 200" in err
