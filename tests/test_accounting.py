# ------------------------------------------------------------------------------
# test_accounting.py: device groups and the ledger of the noise bench
# ------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllbench import accounting, impulse, netlists, noise_sources, rawfile
from pllbench.accounting import AccountingError, Ledger

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CELLS = """
.subckt toy_tail VDD VSS VGM
RB VDD ND 20k
MD ND ND VSS VSS nbias w=1u l=1u
MT VGM ND VSS VSS nbias w=50u l=1u
C1 ND VSS 1p
.ends toy_tail
.subckt toy_logic VDD VSS A Y
N1 Y A VDD VDD pmos_lvt l=20n nfin=2
N2 Y A VSS VSS nmos_lvt l=20n nfin=2
.ends toy_logic
"""


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def test_an_exact_name_beats_a_prefix_and_a_longer_prefix_a_shorter_one():
    table = {"tail": ("NT",), "mirror": ("NT*",), "diode": ("NTD*",)}
    assert accounting.group_of("NT", table) == "tail"
    assert accounting.group_of("NTK", table) == "mirror"
    assert accounting.group_of("NTD", table) == "diode"
    assert accounting.group_of("nt", table) == "tail"
    assert accounting.group_of("RB", table) is None


def test_two_groups_that_claim_a_device_equally_raise():
    with pytest.raises(AccountingError):
        accounting.group_of("NS1", {"slow": ("NS*",), "switch": ("NS*",)})


def test_the_present_tail_falls_into_its_groups():
    devices = netlists.device_terminals(netlists.subcircuits((ROOT / "build/netlist/pll_tail.spice").read_text()),
                                        "pll_tail")
    found = accounting.grouped(devices, noise_sources.TAIL_GROUPS, "pll_tail")
    assert sorted(found["slow"]) == ["NR1", "NR2", "NR3", "NR4", "NR5", "NR6", "NR7", "NS1", "NS2", "RR"]
    assert sorted(found["filter"]) == ["NF1", "NF2", "NF3", "NF4", "RF"]
    assert sorted(found["fast"]) == ["NV1", "NV3", "NV4", "NV5", "NV6", "RV"]
    assert found["nt"] == ["NT"] and sorted(found["enable"]) == ["NE1", "NE2", "NE3", "NE4"]


def test_the_filtered_tail_falls_into_its_groups_and_an_unknown_device_stops_the_bench():
    names = ["NR1", "NR2", "RR", "NS1", "NSD", "RF", "NF1", "NF2", "NV1", "NVP", "RV", "NT", "NE1", "NE2"]
    found = accounting.grouped(names, noise_sources.TAIL_GROUPS, "pll_tail")
    assert found == {"slow": ["NR1", "NR2", "RR", "NS1", "NSD"], "filter": ["RF", "NF1", "NF2"],
                     "fast": ["NV1", "NVP", "RV"], "nt": ["NT"], "enable": ["NE1", "NE2"]}
    with pytest.raises(AccountingError, match="NX1"):
        accounting.grouped(names + ["NX1"], noise_sources.TAIL_GROUPS, "pll_tail")


# ------------------------------------------------------------------------------
# Ledger
# ------------------------------------------------------------------------------

def ledger():
    return Ledger(netlists.subcircuits(CELLS), ["toy_tail", "toy_logic"])


def test_the_ledger_lists_transistors_and_resistors_but_not_capacitors():
    book = ledger()
    assert book.expected == {"toy_tail": ["RB", "MD", "MT"], "toy_logic": ["N1", "N2"]}


def test_a_device_neither_counted_nor_bounded_fails_the_check():
    book = ledger()
    for cell, device in (("toy_tail", "RB"), ("toy_tail", "MD"), ("toy_tail", "MT"), ("toy_logic", "N1")):
        book.add(cell, device, "source", 1e-26)
    with pytest.raises(AccountingError, match="N2"):
        book.check(4e-26)
    book.add("toy_logic", "N2", "source", 1e-26)
    book.check(5e-26)


def test_a_device_entered_twice_or_outside_the_named_cells_raises():
    book = ledger()
    book.add("toy_tail", "RB", "source", 1e-26)
    with pytest.raises(AccountingError):
        book.add("toy_tail", "RB", "other", 1e-26)
    with pytest.raises(AccountingError):
        book.add("toy_tail", "MX", "source", 1e-26)
    with pytest.raises(AccountingError):
        book.add("nokit_cell", "N1", "source", 1e-26)
    with pytest.raises(AccountingError):
        book.add("toy_logic", "N1", "source", -1e-26)


def test_the_check_fails_when_the_bounds_pass_a_tenth_of_the_total():
    for bound, fails in ((0.90e-26, False), (0.92e-26, True)):
        book = ledger()
        for device in ("RB", "MD", "MT"):
            book.add("toy_tail", device, "tail", 3e-26)
        book.add("toy_logic", "N1", "logic", 1e-27)
        book.leave_out("toy_logic", "N2", "logic", bound)
        assert book.bound() == pytest.approx(bound)
        if fails:
            with pytest.raises(AccountingError, match="N2"):
                book.check(9.1e-26)
        else:
            book.check(9.1e-26)


def test_the_largest_entries_come_first_in_either_order_of_entry():
    for order in (("RB", "MD"), ("MD", "RB")):
        book = ledger()
        for device in order:
            book.add("toy_tail", device, "tail", 4e-26 if device == "MD" else 1e-26)
        assert [device for _, _, device, _ in book.largest(2)] == ["MD", "RB"]
    rows = dict((cell, (count, kept, left)) for cell, count, kept, left, _ in book.cells())
    assert rows == {"toy_tail": (3, 2, 0), "toy_logic": (2, 0, 0)}


# ------------------------------------------------------------------------------
# A noisy bias behind a mirror
# ------------------------------------------------------------------------------

def mirror_raw(folder):
    """Runs the mirror deck in folder; a missing ngspice or a failed run fails the test."""
    deck = folder / "tail_mirror.sp"
    deck.write_text((CASES / "tail_mirror.sp").read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    raw = folder / "tail_mirror_noise.raw"
    assert done.returncode == 0 and raw.is_file(), f"ngspice on tail_mirror.sp failed:\n{done.stdout[-2000:]}"
    return raw


def mirror_spectra(folder):
    cells = netlists.subcircuits((CASES / "tail_mirror.sp").read_text())
    names = {rawfile.device_key("xtail", name): name for name in netlists.device_terminals(cells, "toy_tail")}
    _, vectors, table = rawfile.read_raw(mirror_raw(folder))
    spectra = rawfile.device_spectra(vectors, table, names)
    return table[:, 0], {names[key]: density for key, density in spectra.items()}


def test_the_bias_behind_a_1_to_50_mirror_is_the_dominant_source(tmp_path):
    frequency, spectra = mirror_spectra(tmp_path)
    groups = accounting.grouped(list(spectra), {"bias": ("RB", "MD"), "output": ("MT",)}, "toy_tail")
    at = np.array([1e6])
    shares = {}
    for group, names in groups.items():
        density = sum(np.interp(at, frequency, spectra[name][0]) for name in names)
        shares[group] = float(impulse.fm_phase_noise(at, density, 1e12)[0])
    total = sum(shares.values())
    assert shares["bias"] / total > 0.9
    # an accounting that kept only the device on VGM would see a twentieth of the noise
    assert shares["output"] / total < 0.05


def test_the_mirror_carries_the_bias_resistor_with_its_gain(tmp_path):
    frequency, spectra = mirror_spectra(tmp_path)
    thermal = 4 * 1.380649e-23 * 300.15 / 20e3
    gain = spectra["RB"][0][np.argmin(np.abs(frequency - 1e6))] / thermal
    # 50 squared less what the diode's own conductance takes from the resistor's current
    assert 300 < gain < 2500
    assert np.all(spectra["RB"][1] == 0)
    assert spectra["MD"][1][0] > 0.5 * spectra["MD"][0][0]


def test_a_missing_device_in_the_noise_table_raises(tmp_path):
    _, vectors, table = rawfile.read_raw(mirror_raw(tmp_path))
    with pytest.raises(Exception, match="m.xtail.mx"):
        rawfile.device_spectra(vectors, table, ["m.xtail.md", "m.xtail.mx"])
    with pytest.raises(Exception, match="make up"):
        rawfile.device_spectra(vectors, table, ["m.xtail.md", "m.xtail.mt"])


def test_fm_of_the_mirror_has_its_known_jitter_scale(tmp_path):
    frequency, spectra = mirror_spectra(tmp_path)
    total = sum(density for density, _ in spectra.values())
    level = float(np.interp(1e6, frequency, total))
    assert impulse.fm_phase_noise([1e6], [level], 1e12)[0] == pytest.approx(1e24 * level / 2e12, rel=1e-12)
    assert math.isfinite(level) and level > 0
