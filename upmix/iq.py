# ----------------------------------------------------------------------------
# iq.py    quadrature pair bench figures from ngspice output
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from upmix import measure, post
from upmix.post import F_IF, R_LOAD, Figures
from upmix.wrdata import read_wrdata

# ============================================================================
# Bench constants
# ============================================================================

UNITS_CSV  = Path("benches/iq/vce_units.csv")

# The coupling capacitors start at their steady state, so the single-sideband
# runs read 10 to 20 ns, as the mixer's compression sweep does (design note
# on the quadrature pair's benches)
WINDOW     = post.COMPRESS_WINDOW

# ssb and lopower steps in their decks' order: LO frequency and available power
SSB_STEPS      = ((1.8e9, -3.0), (1.7e9, -3.0), (1.9e9, -3.0))
LO_POWER_STEPS = ((1.8e9, -6.0), (1.8e9, 0.0))

# Quad and Gm units of both groups sit on the common emitters CP and CM
CORE_NET   = re.compile(r"xgc[iq][._]c[pm]$")
CORE_UNITS = 2 * post.CORE_UNITS

# Bias lines of the pair, under the top cell's one instance
LINES      = ("vb", "vlo", "vce", "vlob", "vef", "vlq")
PART       = "xdut.xpair"


# ============================================================================
# Single sideband
# ============================================================================

def sidebands(time, rf, f_lo, window=WINDOW):
    """Upper sideband, lower sideband and LO phasors at the RF load."""
    return (measure.tone(time, rf, f_lo + F_IF, *window),
            measure.tone(time, rf, f_lo - F_IF, *window),
            measure.tone(time, rf, f_lo, *window))


def ssb_case(folder, stem, vdd, simulated, f_lo, p_lo):
    data = read_wrdata(folder / f"{stem}.txt", ["v(rf)", "i(vsup)", "v(slo)"])

    # The LO EMF must carry the step's drive
    emf = measure.tone(data["time"], data["v(slo)"], f_lo, *WINDOW)
    post._check_level(f"{stem} LO at {f_lo / 1e6:g} MHz", abs(emf) ** 2 / (8 * R_LOAD), p_lo)

    record = folder / f"{stem.replace('ssb', 'ssb_vce', 1)}.txt"
    values, check = post.rf_case(data, record, vdd, simulated, WINDOW, f_lo, UNITS_CSV)
    usb, lsb, _ = sidebands(data["time"], data["v(rf)"], f_lo)
    values["ssb_dbc"] = measure.sideband_suppression_db(usb, lsb)
    return values, check


def _worst(figures, name, cases, lowest):
    """Add the worst of cases[label][name] and note where it lies."""
    sign = -1 if lowest else 1
    value, label = measure.largest({label: sign * values[name] for label, values in cases.items()})
    figures.add(name, sign * value)
    figures.note(f"{name} worst at {label}")
    return sign * value


def _steps(folder, vdd, steps, figures):
    """Each step's figures, added with the step's number, and their Vce checks."""
    post._expect_steps(folder, "ssb", len(steps), "ssb_[0-9]*.txt")
    simulated = post._simulated_units(folder)
    cases, checks = {}, {}
    for step, (f_lo, p_lo) in enumerate(steps):
        label = f"LO {f_lo / 1e6:g} MHz {p_lo:g} dBm"
        cases[label], checks[label] = ssb_case(folder, f"ssb_{step}", vdd, simulated, f_lo, p_lo)
        for name, value in cases[label].items():
            figures.add(f"{name}_{step}", value)
    return cases, checks, simulated


def _largest_vce(cases, checks, figures):
    _worst(figures, "vce_max_v", cases, lowest=False)
    _, label = measure.largest({name: check.largest for name, check in checks.items()})
    figures.add("vce_devices", checks[label].count)
    figures.note(f"largest Vce at {checks[label].unit}")


def ssb(folder, vdd, figures):
    cases, checks, simulated = _steps(folder, vdd, SSB_STEPS, figures)
    acceptance = next(iter(cases))
    stiff = "LO 1800 MHz -3 dBm, stiff EN driver"
    cases[stiff], checks[stiff] = ssb_case(folder, "ssb_stiff", vdd, simulated, *SSB_STEPS[0])
    for name, value in cases[stiff].items():
        figures.add(f"{name}_stiff", value)

    # Acceptance drive, the worse EN driver
    both = {label: cases[label] for label in (acceptance, stiff)}
    _worst(figures, "cg_db", both, lowest=True)
    _worst(figures, "lo_leak_dbm", both, lowest=False)
    _worst(figures, "supply_mw", both, lowest=False)

    # Suppression over LO frequency and both drivers, Vce over every step
    _worst(figures, "ssb_dbc", cases, lowest=True)
    _largest_vce(cases, checks, figures)


def lopower(folder, vdd, figures):
    cases, checks, _ = _steps(folder, vdd, LO_POWER_STEPS, figures)
    _worst(figures, "ssb_dbc", cases, lowest=True)
    _largest_vce(cases, checks, figures)


def ssbmc(folder, vdd, figures):
    """Suppression and LO leakage at the acceptance drive, one sample."""
    post._expect_steps(folder, "ssb", 1, "ssb_[0-9]*.txt")
    values, check = ssb_case(folder, "ssb_0", vdd, post._simulated_units(folder),
                             *SSB_STEPS[0])
    for name, value in values.items():
        figures.add(name, value)
    figures.note(f"largest Vce at {check.unit}")


# ============================================================================
# Other benches
# ============================================================================

def compress(folder, vdd, figures):
    post.compress(folder, vdd, figures, units_csv=UNITS_CSV, core_net=CORE_NET,
                  core_count=CORE_UNITS, source="v(sifip)")


def s22(folder, vdd, figures):
    cases = {}
    for label, stem in (("en20", "s22"), ("en0", "s22_stiff")):
        reflection = post._reflections(folder / f"{stem}.txt", post.S22_TONES)
        cases[label] = reflection[post.F_RF]
        figures.add(f"s22_db_{label}", cases[label])
    value, label = measure.largest(cases)
    figures.add("s22_db", value)
    figures.note(f"s22_db worse with EN driver {label}")


def stab(folder, vdd, figures):
    margins = {}
    for label, suffix in (("en20", ""), ("en0", "_stiff")):
        found = Figures()
        margins[label] = post.stab_margin(folder, found, suffix)
        for name, value in found.values.items():
            figures.add(f"{name}_{label}", value)
    value, label = measure.largest({name: -margin for name, margin in margins.items()})
    figures.add("pm_deg", -value)
    figures.note(f"smaller margin with EN driver {label}")

    # Peaking and step cross-checks with the 20 ohm driver
    post.stab_cross_checks(folder, figures)


def enable(folder, vdd, figures):
    post.enable(folder, vdd, figures, lines=LINES, part=PART)


BENCHES = {"ssb": ssb, "lopower": lopower, "ssbmc": ssbmc, "compress": compress, "s22": s22, "stab": stab,
           "enable": enable}

# enable holds units with no current and cannot take the thermal nodeset
# (as the single mixer's enable bench)
NAN_EXEMPT = {"enable"}


def main(argv=None):
    return post.run(BENCHES, NAN_EXEMPT, "upmix.iq", argv)


if __name__ == "__main__":
    sys.exit(main())
