# ----------------------------------------------------------------------------
# test_noise.py    noise post-processing and kit resistor noise
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from upmix import characterise, noise
from upmix.characterise import SimulationError
from upmix.wrdata import read_printed

BOLTZMANN = 1.380649e-23

# ============================================================================
# Synthetic bench records
# ============================================================================

# Two boards, each with the quad, one Gm unit a side and one resistor
DECK = """\
* synthetic noise bench
.include cells.spice
.subckt board LOP
xdut vcc 0 lop part
.ends board
xup lopup board
xdown lopdn board
.end
"""

CELLS = """\
* synthetic cells
.subckt part VCC VEE LOP
xcore vcc vee lop core
.ends part
.subckt core VCC VEE LOP
xq1a outp lop xgc_cp vee npn13G2 Nx=1
xq1b outp lop xgc_cp vee npn13G2 Nx=1
xq1c outp lop xgc_cp vee npn13G2 Nx=1
xq1d outp lop xgc_cp vee npn13G2 Nx=1
xq1e outp lop xgc_cp vee npn13G2 Nx=1
xq1f outp lop xgc_cp vee npn13G2 Nx=1
xq2a outm lom xgc_cp vee npn13G2 Nx=1
xq2b outm lom xgc_cp vee npn13G2 Nx=1
xq2c outm lom xgc_cp vee npn13G2 Nx=1
xq2d outm lom xgc_cp vee npn13G2 Nx=1
xq2e outm lom xgc_cp vee npn13G2 Nx=1
xq2f outm lom xgc_cp vee npn13G2 Nx=1
xq3a outp lom xgc_cm vee npn13G2 Nx=1
xq3b outp lom xgc_cm vee npn13G2 Nx=1
xq3c outp lom xgc_cm vee npn13G2 Nx=1
xq3d outp lom xgc_cm vee npn13G2 Nx=1
xq3e outp lom xgc_cm vee npn13G2 Nx=1
xq3f outp lom xgc_cm vee npn13G2 Nx=1
xq4a outm lop xgc_cm vee npn13G2 Nx=1
xq4b outm lop xgc_cm vee npn13G2 Nx=1
xq4c outm lop xgc_cm vee npn13G2 Nx=1
xq4d outm lop xgc_cm vee npn13G2 Nx=1
xq4e outm lop xgc_cm vee npn13G2 Nx=1
xq4f outm lop xgc_cm vee npn13G2 Nx=1
xgp xgc_cp ifp egp vee npn13G2 Nx=1
xgm xgc_cm ifm egm vee npn13G2 Nx=1
xr1 vcc outp vee rppd w=4e-6 l=1.425e-6
.ends core
"""

# Quad units by pair, the LOP-driven device first
PAIRS = {"cp": ([f"xq1{unit}" for unit in "abcdef"], [f"xq2{unit}" for unit in "abcdef"]),
         "cm": ([f"xq4{unit}" for unit in "abcdef"], [f"xq3{unit}" for unit in "abcdef"])}

# Shares of the output noise power at 1.9 GHz, by ngspice device
SHARES = {"n.{board}.xdut.xcore.xr1.nr1": 0.5,
          "r.{board}.rifp":               0.3,
          "q.{board}.xdut.xcore.xq1a.qnpn13g2": 0.15,
          "r.{board}.xdut.xcore.xq1a.rsub":     0.05}

SPOT_HZ = np.arange(1.805e9, 2.0e9, 10e6)


def write_op(path, lop_on=("up",), share=0.998):
    lines = []
    for state, board in noise.STATES.items():
        for on, off in PAIRS.values():
            driven, other = (on, off) if state in lop_on else (off, on)
            for unit in driven:
                lines.append(f"@q.{board}.xdut.xcore.{unit}.qnpn13g2[ic] = {share * 1e-3:.10e}")
            for unit in other:
                lines.append(f"@q.{board}.xdut.xcore.{unit}.qnpn13g2[ic] = {(1 - share) * 1e-3:.10e}")
        lines.append(f"{board}.xdut.xcore.outp = 1.88")
    path.write_text("\n".join(lines) + "\n")


def write_spectrum(path, at_f_rf, freq=SPOT_HZ):
    # Power law, which log-log interpolation follows exactly
    density = at_f_rf * (freq / 1.9e9) ** -0.7
    rows = [" frequency         onoise_spectrum  "]
    rows += [f" {f:.10e}  {d:.10e} " for f, d in zip(freq, density)]
    path.write_text("\n".join(rows) + "\n")


def write_parts(path, board, other, total):
    lines = ["frequency = 1.9000000000e+09", f"inoise_spectrum = {total / 2:.10e}"]
    for device, share in SHARES.items():
        density = math.sqrt(share) * total
        lines.append(f"onoise_{device.format(board=board)} = {density:.10e}")
        lines.append(f"onoise_{device.format(board=board)}_thermal = {density:.10e}")
        lines.append(f"onoise_{device.format(board=other)} = 0.0000000000e+00")
    lines.append("onoise_n.{0}.xdut.xcore.xr1.nr1_body thermal noise = {1:.10e}".format(
        board, math.sqrt(SHARES["n.{board}.xdut.xcore.xr1.nr1"]) * total))
    lines.append(f"onoise_spectrum = {total:.10e}")
    path.write_text("\n".join(sorted(lines)) + "\n")


def write_bench(folder, up, down, **op):
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    write_op(folder / noise.OP_FILE, **op)
    for state, other, value in (("up", "down", up), ("down", "up", down)):
        write_spectrum(folder / noise.spectrum_file(state), value)
        write_parts(folder / noise.parts_file(state), noise.STATES[state],
                    noise.STATES[other], value)


def run(folder, capsys):
    status = noise.main(["--folder", str(folder)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    notes = [line for line in out.splitlines() if " = " not in line]
    return status, {name: float(value) for name, value in figures.items()}, notes


# ============================================================================
# Known answers
# ============================================================================

def test_density_and_power_at_f_rf(tmp_path, capsys):
    write_bench(tmp_path, 3.0e-9, 2.0e-9)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0

    # 3 nV/rtHz into 50 ohm: 1.8e-19 W/Hz
    assert figures["onoise_nv_1g9"] == pytest.approx(3.0, rel=1e-4)
    assert figures["onoise_up_nv_1g9"] == pytest.approx(3.0, rel=1e-4)
    assert figures["onoise_down_nv_1g9"] == pytest.approx(2.0, rel=1e-4)
    assert figures["onoise_dbm_hz_1g9"] == pytest.approx(-157.447, abs=0.005)
    assert figures["quad_share_min_pct"] == pytest.approx(99.8, abs=1e-6)


@pytest.mark.parametrize("up, down, worse", [(3e-9, 2e-9, "up"), (2e-9, 3e-9, "down")])
def test_worse_state_reported(tmp_path, capsys, up, down, worse):
    write_bench(tmp_path, up, down)
    status, figures, notes = run(tmp_path, capsys)
    assert status == 0
    assert figures["onoise_nv_1g9"] == pytest.approx(3.0, rel=1e-4)
    assert f"more noise with LOP {worse}" in notes


def test_contributions_summed_by_kit_device(tmp_path, capsys):
    write_bench(tmp_path, 3e-9, 2e-9)
    status, _, notes = run(tmp_path, capsys)
    assert status == 0
    listing = next(note for note in notes if note.startswith("largest contributions with LOP up"))
    assert listing.endswith("xdut.xcore.xr1 rppd (vcc outp vee) 50.0 %, rifp 30.0 %, "
                            "xdut.xcore.xq1a npn13g2 (outp lop xgc_cp vee) 20.0 %")


def test_thermal_floor_in_dbm():
    # kT at 290 K, delivered by a matched 50 ohm source: -174 dBm/Hz
    density = math.sqrt(BOLTZMANN * 290 * 50)
    assert noise.dbm_per_hz(density) == pytest.approx(-173.975, abs=0.005)


def test_spot_density_interpolates_between_points():
    freq = np.array([1.8e9, 2.0e9])
    assert noise.spot_density(freq, 1e-9 * (freq / 1.9e9) ** 2) == pytest.approx(1e-9, rel=1e-9)
    with pytest.raises(ValueError):
        noise.spot_density(np.array([1.0e9, 1.5e9]), np.array([1e-9, 1e-9]))


# ============================================================================
# Refused records
# ============================================================================

RECORDS = ["run.sp", "cells.spice", noise.OP_FILE,
           noise.spectrum_file("up"), noise.spectrum_file("down"),
           noise.parts_file("up"), noise.parts_file("down")]


@pytest.mark.parametrize("record", RECORDS)
def test_missing_record_fails(tmp_path, capsys, record):
    write_bench(tmp_path, 3e-9, 2e-9)
    (tmp_path / record).unlink()
    status, figures, _ = run(tmp_path, capsys)
    assert status == 1
    assert figures == {}


def density_of_second_row(text):
    return text.splitlines()[2].split()[1]


@pytest.mark.parametrize("record, damage", [
    (noise.OP_FILE, lambda text: text.replace("e-04", "e-04x", 1)),
    (noise.OP_FILE, lambda text: text.replace(" = ", " ", 1)),
    (noise.OP_FILE, lambda text: ""),
    (noise.spectrum_file("up"), lambda text: text.replace("e-09", "e-09 1", 1)),
    (noise.spectrum_file("down"), lambda text: text.replace("frequency", "0.0", 1)),
    (noise.spectrum_file("up"), lambda text: text.replace(density_of_second_row(text), "nan", 1)),
    (noise.parts_file("up"), lambda text: text.replace("onoise_spectrum = 3", "onoise_spectrum = nan #", 1)),
    (noise.parts_file("down"), lambda text: text.replace("frequency = 1.9", "frequency = 1.8", 1)),
], ids=["op_number", "op_separator", "op_empty", "spectrum_fields", "spectrum_header",
        "spectrum_nan", "parts_nan", "parts_frequency"])
def test_garbled_record_fails(tmp_path, capsys, record, damage):
    write_bench(tmp_path, 3e-9, 2e-9)
    path = tmp_path / record
    text = path.read_text()
    assert damage(text) != text
    path.write_text(damage(text))
    status, figures, _ = run(tmp_path, capsys)
    assert status == 1
    assert figures == {}


@pytest.mark.parametrize("factor", [2.0, 1e-9])
def test_spot_off_the_sweep_fails(tmp_path, capsys, factor):
    # A factor of 2 or volts against nanovolts between the two records
    write_bench(tmp_path, 3e-9, 2e-9)
    write_spectrum(tmp_path / noise.spectrum_file("up"), 3e-9 * factor)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_missing_contribution_fails(tmp_path, capsys):
    write_bench(tmp_path, 3e-9, 2e-9)
    path = tmp_path / noise.parts_file("up")
    kept = [line for line in path.read_text().splitlines()
            if not line.startswith("onoise_r.xup.rifp")]
    path.write_text("\n".join(kept) + "\n")
    status, figures, _ = run(tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_spectrum_that_misses_f_rf_fails(tmp_path, capsys):
    write_bench(tmp_path, 3e-9, 2e-9)
    write_spectrum(tmp_path / noise.spectrum_file("down"), 2e-9, np.linspace(1.0e9, 1.5e9, 11))
    status, figures, _ = run(tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_quad_not_fully_switched_fails(tmp_path, capsys):
    write_bench(tmp_path, 3e-9, 2e-9, share=0.9)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 1
    assert figures == {}


def test_quad_in_the_same_state_twice_fails(tmp_path, capsys):
    write_bench(tmp_path, 3e-9, 2e-9, lop_on=("up", "down"))
    status, figures, _ = run(tmp_path, capsys)
    assert status == 1
    assert figures == {}


# ============================================================================
# Kit resistors against 4kTR
# ============================================================================

# The rppd and rsil sizes of the design
RESISTORS = {
    "rppd_gm_emitter": "rppd w=2e-6 l=4.05e-6",
    "rppd_load_half":  "rppd w=4e-6 l=1.425e-6",
    "rsil_lo_39r":     "rsil w=5e-6 l=26.6e-6",
    "rsil_r11":        "rsil w=10e-6 l=33.03e-6",
}
FREQUENCIES = {"1meg": 1e6, "1g9": 1.9e9}


def resistor_deck(library, temp_c):
    elements, control = [], []
    for name, device in RESISTORS.items():
        elements.append(f"i{name} 0 n{name} dc 0 ac 1\nx{name} n{name} 0 0 {device}")
        for tag, freq in FREQUENCIES.items():
            # Each resistor is fed by its own unit AC current, so v(n) is its
            # impedance and the output noise is 4kT Re(Z) if the model is right
            control.append(f"ac lin 1 {freq:g} {freq:g}\n"
                           f"let re_z = real(v(n{name}))\n"
                           f"echo \"z_{name}_{tag} = $&re_z\" >> resistors.txt\n"
                           f"noise v(n{name}) i{name} lin 1 {freq:g} {freq:g}\n"
                           f"echo \"onoise_{name}_{tag} = $&onoise_spectrum\" >> resistors.txt\n"
                           f"destroy all")
    body = "\n".join(elements)
    runs = "\n".join(control)
    return f"""\
kit resistor thermal noise against 4kTR
.lib {library} res_typ
.temp {temp_c:g}

{body}

.control
set num_threads=1
{runs}
.endc
.end
"""


def resistor_kit():
    root = characterise.pdk_root() / characterise.KIT / "libs.tech/ngspice"
    return root / "models/cornerRES.lib", root / "osdi/r3_cmc.osdi"


def resistor_kit_present():
    return shutil.which("ngspice") is not None and all(path.is_file() for path in resistor_kit())


@pytest.mark.skipif(not resistor_kit_present(), reason="ngspice or the IHP SG13G2 models are missing")
@pytest.mark.parametrize("temp_c", [27.0, -40.0, 85.0])
def test_kit_resistors_make_thermal_noise(tmp_path, temp_c):
    library, osdi = resistor_kit()
    # rppd and rsil are r3_cmc devices, which ngspice loads at start-up
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    try:
        characterise.run_ngspice(resistor_deck(library, temp_c), tmp_path, "resistors")
    except SimulationError as error:
        pytest.fail(str(error))
    values = read_printed(tmp_path / "resistors.txt")

    kelvin = temp_c + 273.15
    for name in RESISTORS:
        for tag in FREQUENCIES:
            resistance = values[f"z_{name}_{tag}"]
            assert resistance > 1.0, f"{name} at {tag}: {resistance} ohm"
            ratio = values[f"onoise_{name}_{tag}"] ** 2 / (4 * BOLTZMANN * kelvin * resistance)
            assert ratio == pytest.approx(1.0, abs=0.05), f"{name} at {tag}: {ratio:.3f} of 4kTR"
