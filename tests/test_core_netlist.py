# ------------------------------------------------------------------------------
# test_core_netlist.py: what the analog core is made of
# ------------------------------------------------------------------------------
# Reads spice/pll_core.spice and the built leaf netlists (make netlist). Only
# kit transistors, the ideal R and C of the filter, presets, bias and band bank,
# and the wire loads may appear below pll_core.

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["pll_bias", "pll_refbuf", "pll_pfd", "pll_flag", "pll_cp", "pll_lf", "pll_preset", "pll_tail", "pll_vco", "pll_buf", "pll_div"]
KIT_MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt")}
RESISTORS_IN = {"pll_lf", "pll_preset", "pll_bias", "pll_cp", "pll_tail"}
CAPACITORS_IN = {"pll_lf", "pll_tail", "pll_vco"}
WIRE_LOAD = "{0.15f*wire_scale}"


def subcircuits(text):
    found, name = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name:
            found[name].append(words)
    return found


def core():
    parts = subcircuits((ROOT / "spice" / "pll_core.spice").read_text())
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run make netlist"
        parts |= subcircuits(path.read_text())
    return parts


def reached(parts, top="pll_core"):
    seen, todo = [], [top]
    while todo:
        name = todo.pop()
        assert name in parts, f"{name} is instantiated but not defined"
        if name not in seen:
            seen.append(name)
            todo += [[word for word in words if "=" not in word][-1] for words in parts[name] if words[0][0].lower() == "x"]
    return seen


def owner(name):
    return next((cell for cell in CELLS if name == cell or name.startswith(cell + "_")), name)


def test_every_block_is_reached():
    assert set(CELLS) <= set(reached(core()))


def faults_of(parts):
    faults = []
    for name in reached(parts):
        for words in parts[name]:
            kind, where = words[0][0].lower(), f"{name}: {' '.join(words)[:80]}"
            if kind in "nm":
                if words[5] not in KIT_MODELS:
                    faults.append(f"{where}: not a kit transistor")
            elif kind == "x":
                if any(word.lower().startswith("m=") for word in words):
                    faults.append(f"{where}: m= on a subcircuit")
            elif kind == "c":
                if words[-1] == WIRE_LOAD and words[0].startswith("Cwire_"):
                    continue
                if owner(name) not in CAPACITORS_IN or "cap_scale" not in words[3]:
                    faults.append(f"{where}: capacitor outside the filter and band bank, or without cap_scale")
            elif kind == "r":
                if owner(name) not in RESISTORS_IN or "res_scale" not in words[3]:
                    faults.append(f"{where}: resistor outside the filter, presets, bias, pump and ring, or without res_scale")
            else:
                faults.append(f"{where}: element kind {kind} is not allowed in the core")
    return faults


def test_only_kit_devices_and_allowed_passives():
    faults = faults_of(core())
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("line", ["Bsource a b V=1", "Sswitch a b c d model", "Vprobe a b 0", "Cload a VSS 1f"])
def test_the_rules_catch_a_stand_in(line):
    parts = core()
    parts["pll_vco"] = parts["pll_vco"] + [line.split()]
    assert faults_of(parts)
