import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import model_bench
from model_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 250e-15
SMALL_UNIT = 62.5e-15
UNITS = {(12.86e-6, 12.86e-6): UNIT, (6.4e-6, 6.4e-6): SMALL_UNIT}
# pytest.approx keeps an absolute tolerance of 1e-12 unless abs=0 is given, and would pass any
# capacitance in farads.
FEMTO = 1e-15

# Sums of tests/cases/model_core.spice on XN in fF. Every gain has Cin 2000 + 10 - 4. Each X
# carries 2431.4 in all: 8 Cin, Cf8, Cf32, its couplings and the 20 fF to the other X twice.
CIN = 2006.0
X_TOTAL = 2431.4


def core_caps(path=CASES / "model_core.spice", text=None):
    if text is not None:
        path = Path(text[0]) / "core.spice"
        path.write_text(text[1])
    units, parasitics, driven = model_bench.core_elements(model_bench.read_subckt(path, "pga_core"))
    return model_bench.capacitances(units, parasitics, UNITS, driven)


# CAPACITANCE SUMS

def test_gain_8_from_the_capacitors():
    # Cf 250 + 0.4 - 0.1 on F8, 1 - 0.2 on Y, 0.3 - 0.1 on OUT
    gain, beta = model_bench.feedback_network(core_caps(), 8)
    assert gain == pytest.approx(CIN / 251.3, rel=1e-9)
    assert beta == pytest.approx(251.3 / X_TOTAL, rel=1e-9)


def test_gain_2_joins_cx_to_cf():
    # Cx adds 750 to Cf. X-Z own (1.5) leaves the total, and the X-Z couplings of 0.5 fF each
    # way become X-X couplings that count twice.
    gain, beta = model_bench.feedback_network(core_caps(), 2)
    assert gain == pytest.approx(CIN / 1001.3, rel=1e-9)
    assert beta == pytest.approx(1001.3 / (X_TOTAL - 2.0 + 750 + 2.0), rel=1e-9)


def test_gain_32_parks_cf8():
    # Cf 62.5 + 0.6 - 0.2 on F32, 1 - 0.2 on Y, 0.3 - 0.1 on OUT. Cf8 and its couplings stay in
    # the total, because its bottom plate is parked on vcm.
    gain, beta = model_bench.feedback_network(core_caps(), 32)
    assert gain == pytest.approx(CIN / 63.9, rel=1e-9)
    assert gain == pytest.approx(31.39280125, rel=1e-9)
    assert beta == pytest.approx(63.9 / X_TOTAL, rel=1e-9)


@pytest.mark.parametrize("gain, feedback, total", [(8, 251.3, X_TOTAL), (2, 1001.3, X_TOTAL + 750), (32, 63.9, X_TOTAL)])
def test_gate_capacitance_counts_in_beta_only(gain, feedback, total):
    loaded_gain, loaded_beta = model_bench.feedback_network(core_caps(), gain, gate=100 * FEMTO)
    assert loaded_gain == pytest.approx(CIN / feedback, rel=1e-9)
    assert loaded_beta == pytest.approx(feedback / (total + 100), rel=1e-9)


@pytest.mark.parametrize("gain, feedback, total", [(8, 251.3, X_TOTAL), (2, 1001.3, X_TOTAL + 750), (32, 63.9, X_TOTAL)])
def test_own_feedback_of_the_ota_counts_in_cf(gain, feedback, total):
    # 0.5 fF from each X to its own output: 0.8 % of Cf at gain 32, 0.2 % at gain 8
    found_gain, found_beta = model_bench.feedback_network(core_caps(), gain, gate=100 * FEMTO, feedback=0.5 * FEMTO)
    assert found_gain == pytest.approx(CIN / (feedback + 0.5), rel=1e-9)
    assert found_beta == pytest.approx((feedback + 0.5) / (total + 100.5), rel=1e-9)


# 5 fF from each X to its own folding node and 1 fF to the other. The folding nodes move 0.002 V
# per volt of differential output, so each side gains (5 - 1) x 0.004 = 0.016 fF of Cf.
FOLD_SWING = {"foldp": 0.002, "foldn": -0.002}


def fold_caps(mark="_"):
    return core_caps() + [("xn", f"xota{mark}foldp", 5 * FEMTO), ("xn", f"xota{mark}foldn", FEMTO),
                          ("xp", f"xota{mark}foldn", 5 * FEMTO), ("xp", f"xota{mark}foldp", FEMTO)]


@pytest.mark.parametrize("mark", ["_", "."])
@pytest.mark.parametrize("gain, feedback, total", [(8, 251.3, X_TOTAL), (2, 1001.3, X_TOTAL + 750), (32, 63.9, X_TOTAL)])
def test_ota_nets_beside_x_count_in_cf_by_their_swing(mark, gain, feedback, total):
    found_gain, found_beta = model_bench.feedback_network(fold_caps(mark), gain, swing=FOLD_SWING)
    assert found_gain == pytest.approx(CIN / (feedback + 0.016), rel=1e-9)
    assert found_beta == pytest.approx((feedback + 0.016) / (total + 6), rel=1e-9)


def test_ota_nets_count_on_the_side_they_follow():
    # The N side alone: its own folding node is foldn, which falls as OUTP rises.
    caps = core_caps() + [("xp", "xota_foldn", 5 * FEMTO)]
    found, _ = model_bench.feedback_network(caps, 32, swing=FOLD_SWING)
    assert found == pytest.approx((CIN / 63.9 * 2014 + CIN / (63.9 + 0.02) * 2017) / 4031, rel=1e-9)


def test_ota_nets_without_a_swing_are_load_alone():
    gain, beta = model_bench.feedback_network(fold_caps(), 8)
    assert gain == pytest.approx(CIN / 251.3, rel=1e-9)
    assert beta == pytest.approx(251.3 / (X_TOTAL + 6), rel=1e-9)


def test_wiring_share_of_the_ota():
    assert model_bench.ota_wiring(fold_caps(), FOLD_SWING) == pytest.approx(0.016 * FEMTO, rel=1e-9, abs=0)
    assert model_bench.ota_wiring(core_caps(), FOLD_SWING) == 0.0


@pytest.mark.parametrize("gain, feedback", [(8, 251.3), (32, 63.9)])
def test_coupling_to_the_other_side_lowers_the_gain(gain, feedback):
    caps = core_caps()
    plain, _ = model_bench.feedback_network(caps, gain)
    more_own, _ = model_bench.feedback_network(caps + [("xn", "yp", FEMTO), ("xp", "yn", FEMTO)], gain)
    more_other, _ = model_bench.feedback_network(caps + [("xn", "yn", FEMTO), ("xp", "yp", FEMTO)], gain)
    assert more_own == pytest.approx(CIN / (feedback + 1), rel=1e-9)
    assert more_other == pytest.approx(CIN / (feedback - 1), rel=1e-9)
    assert more_own < plain < more_other


@pytest.mark.parametrize("net, joined, parked", [("f8p", 8, 32), ("f32p", 32, 8), ("f8n", 2, 32), ("f32n", 32, 2)])
def test_a_coupling_counts_only_in_its_own_range(net, joined, parked):
    # 1 fF from XN to a group's bottom plate is feedback, with the sign of its side, while the
    # group is joined to Y, and load while it is parked. Only the P side changes, and G weighs it
    # by AN's 2014 fF against AP's 2017 fF.
    feedback = {8: 251.3, 2: 1001.3, 32: 63.9}
    sign = 1 if net.endswith("p") else -1
    extra = core_caps() + [("xn", net, FEMTO)]
    for gain, change in ((joined, sign), (parked, 0)):
        want = (CIN / (feedback[gain] + change) * 2014 + CIN / feedback[gain] * 2017) / 4031
        assert model_bench.feedback_network(extra, gain)[0] == pytest.approx(want, rel=1e-9)


def test_the_a_nodes_share_charge(tmp_path):
    # One Cin unit of the P side on a plate of its own: AP keeps 7 units plus 10 + 4 + 3 fF and
    # the floating plate's 250 fF in series with its 2 fF to VSS, AN keeps 8 units plus 14 fF.
    text = (CASES / "model_core.spice").read_text().replace("X14 xn ap", "X14 xfloat ap")
    text = text.replace(".ends pga_core", "Cw21 xfloat VSS 2f\n.ends pga_core")
    gain, _ = model_bench.feedback_network(core_caps(text=(tmp_path, text)), 8)
    plate = 250 * 2 / 252.0
    cap_ap, cap_an = 1750 + 17 + plate, 2014.0
    p_gain, n_gain = (1750 + 10 - 4) / 251.3, CIN / 251.3
    assert gain == pytest.approx((p_gain * cap_an + n_gain * cap_ap) / (cap_ap + cap_an), rel=1e-9)
    assert gain < (p_gain + n_gain) / 2


def test_a_floating_net_folds_into_its_neighbours():
    caps = model_bench.capacitances([], [("a", "f", 3.0), ("f", "b", 6.0), ("a", "b", 1.0), ("f", "vss", 2.0)],
                                    {}, {"a", "b", "vss"})
    found = {tuple(sorted((a, b))): value for a, b, value in caps}
    assert found == pytest.approx({("a", "b"): 1.0 + 18 / 11, ("a", "vss"): 6 / 11, ("b", "vss"): 12 / 11})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        model_bench.read_subckt(tmp_path / "none.spice", "pga_core")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Cw8 VSS xn 60f", "Cw8 VSS xn sixty"), "not a number"),
    (lambda text: text.replace(".ends pga_core", ""), "no complete subcircuit"),
    (lambda text: text.replace("cap_cmim l=12.86u w=12.86u", "cap_cmim l=12.86u"), "w and l"),
    (lambda text: text.replace(" yn ", " yq ").replace(" yn\n", " yq\n"), "no net yn"),
    (lambda text: text.replace(" f32n ", " f32q ").replace(" f32n\n", " f32q\n"), "no net f32n"),
    (lambda text: text.replace("X29 xn f32p cap_cmim", "X29 xn f32n cap_cmim"), "xn at gain 32: no input or no feedback"),
    (lambda text: text.replace(".ends pga_core", "XW1 xn VSS cparasitic\n.ends pga_core"), "cparasitic without"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "core.spice"
    path.write_text(change((CASES / "model_core.spice").read_text()))
    with pytest.raises(BenchError, match=message):
        for gain in model_bench.GAINS:
            model_bench.feedback_network(core_caps(path), gain)


def hierarchical(text):
    """tests/cases/model_core.spice as the schematic holds it: the units in a cap_array of their own."""
    units = [line for line in text.splitlines() if "cap_cmim" in line]
    ports = ["ap", "an", "xp", "xn", "yp", "yn", "zp", "zn", "f8p", "f8n", "f32p", "f32n", "VSS"]
    inner = [" ".join([line.split()[0], line.split()[1].upper(), line.split()[2].upper(), *line.split()[3:]])
             for line in units]
    cell = [f".subckt cap_array {' '.join(port.upper() for port in ports)}", *inner, ".ends cap_array"]
    core = [line for line in text.splitlines() if line not in units]
    index = next(number for number, line in enumerate(core) if line.startswith(".subckt pga_core"))
    core.insert(index + 1, f"XCAP {' '.join(ports)} cap_array")
    return "\n".join(cell + core) + "\n"


@pytest.mark.parametrize("gain", [8, 2, 32])
def test_schematic_cap_array_is_expanded(tmp_path, gain):
    flat = model_bench.feedback_network(core_caps(), gain)
    text = hierarchical((CASES / "model_core.spice").read_text())
    assert model_bench.feedback_network(core_caps(text=(tmp_path, text)), gain) == pytest.approx(flat, rel=1e-12)


def test_schematic_cap_array_with_a_missing_port_fails(tmp_path):
    text = hierarchical((CASES / "model_core.spice").read_text()).replace(" f32n VSS cap_array", " VSS cap_array")
    with pytest.raises(BenchError, match="12 nodes on 13 ports of cap_array"):
        core_caps(text=(tmp_path, text))


def test_schematic_cell_with_an_unknown_element_fails(tmp_path):
    text = hierarchical((CASES / "model_core.spice").read_text()).replace(".ends cap_array", "Q1 XN AP VSS npn\n.ends cap_array")
    with pytest.raises(BenchError, match="cannot read the element Q1"):
        core_caps(text=(tmp_path, text))


def test_wire_load_counts_as_a_capacitance(tmp_path):
    # 20 fF from each X to VSS through the kit's cparasitic
    text = (CASES / "model_core.spice").read_text().replace(
        ".ends pga_core", "XWXN xn VSS cparasitic c=20f\nXWXP xp VSS cparasitic c=20f\n.ends pga_core")
    gain, beta = model_bench.feedback_network(core_caps(text=(tmp_path, text)), 32)
    assert gain == pytest.approx(CIN / 63.9, rel=1e-9)
    assert beta == pytest.approx(63.9 / (X_TOTAL + 20), rel=1e-9)


def drawn(text):
    """tests/cases/model_core.spice with every transistor as the extraction gives it."""
    return "\n".join(f"{line} pre_layout=0" if "mos w=" in line else line for line in text.splitlines()) + "\n"


def test_device_mode_of_the_core(tmp_path):
    text = (CASES / "model_core.spice").read_text()
    lines = model_bench.read_subckt(CASES / "model_core.spice", "pga_core")
    assert model_bench.device_mode(lines) == 1
    (tmp_path / "drawn.spice").write_text(drawn(text))
    assert model_bench.device_mode(model_bench.read_subckt(tmp_path / "drawn.spice", "pga_core")) == 0
    (tmp_path / "mixed.spice").write_text(drawn(text).replace("w=1u l=0.45u pre_layout=0", "w=1u l=0.45u"))
    with pytest.raises(BenchError, match="mixes drawn and schematic transistors"):
        model_bench.device_mode(model_bench.read_subckt(tmp_path / "mixed.spice", "pga_core"))
    bare = "\n".join(line for line in text.splitlines() if "mos w=" not in line) + "\n"
    (tmp_path / "bare.spice").write_text(bare)
    with pytest.raises(BenchError, match="no kit transistor"):
        model_bench.device_mode(model_bench.read_subckt(tmp_path / "bare.spice", "pga_core"))


def test_ota_takes_the_mode_of_the_core():
    lines = (model_bench.ROOT / "spice/ota_fc.sp").read_text().splitlines()
    lines.append("XMX a b c c sg13_hv_pmos w=1u l=1u pre_layout=1")
    found = model_bench.with_mode(lines, 0)
    transistors = [line for line in found if line.startswith("XM")]
    assert len(transistors) == 14
    assert all(line.count("pre_layout=") == 1 for line in transistors)
    assert sum("pre_layout=0" in line for line in transistors) == 13
    assert "XM1 foldn XP tail tail sg13_hv_pmos w=160u l=0.5u ng=16 pre_layout=0  ; weak inversion for gm, 40 uA" in found
    assert [line for line in found if not line.startswith("XM")] == [line for line in lines if not line.startswith("XM")]


@pytest.mark.parametrize("name, value", [("foldp", "xota_foldp"), ("tail", "xota.tail"), (None, "xotafoldp"),
                                         (None, "xota_"), (None, "xn")])
def test_names_of_ota_nets(name, value):
    assert model_bench.ota_net(value) == name


def test_kit_unit_values():
    # 1.5 fF/um2 and 0.04 fF/um of perimeter
    assert model_bench.kit_unit_value((12.86e-6, 12.86e-6)) == pytest.approx(250.1270e-15, rel=1e-6, abs=0)
    assert model_bench.kit_unit_value((6.4e-6, 6.4e-6)) == pytest.approx(62.464e-15, rel=1e-6, abs=0)


def test_extracted_gains_of_each_range(tmp_path):
    unit, small = 250.127, 62.464
    gains = model_bench.extracted_gains(CASES / "model_core.spice")
    assert gains == pytest.approx({8: (8 * unit + 6) / (unit + 1.3), 2: (8 * unit + 6) / (4 * unit + 1.3),
                                   32: (8 * unit + 6) / (small + 1.4)}, rel=1e-6)
    assert model_bench.extracted_gains(CASES / "model_core.spice", UNITS) == pytest.approx(
        {8: CIN / 251.3, 2: CIN / 1001.3, 32: CIN / 63.9}, rel=1e-9)
    text = hierarchical((CASES / "model_core.spice").read_text())
    (tmp_path / "schematic.spice").write_text(text)
    assert model_bench.extracted_gains(tmp_path / "schematic.spice") == pytest.approx(gains, rel=1e-12)
    with pytest.raises(BenchError, match="no such netlist"):
        model_bench.extracted_gains(tmp_path / "none.spice")


def test_spice_numbers():
    assert model_bench.spice_number("12.86u") == pytest.approx(12.86e-6)
    assert model_bench.spice_number("0.13332m") == pytest.approx(1.3332e-4)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("5.7335e-16") == pytest.approx(5.7335e-16, abs=0)


# TAU

def approach(tau, step, slew=60e-9, start=1e-6, stop=3e-6, count=400):
    """A slewed start, then an exponential approach of time constant tau to step."""
    time = [start + (stop - start) * index / count for index in range(-20, count + 1)]
    values = []
    for moment in time:
        since = moment - start
        if since <= 0:
            values.append(0.0)
        elif since < slew:
            values.append(step * 0.7 * since / slew)
        else:
            values.append(step * (1 - 0.3 * math.exp(-(since - slew) / tau)))
    return time, values


@pytest.mark.parametrize("tau, step", [(38e-9, 1.0), (90e-9, -1.0)])
def test_tau_of_a_synthetic_approach(tau, step):
    time, values = approach(tau, step)
    assert model_bench.fit_tau(time, values, 1e-6, 3e-6) == pytest.approx(tau, rel=0.01)


def test_tau_fails_on_a_flat_output():
    time = [index * 1e-8 for index in range(300)]
    with pytest.raises(BenchError):
        model_bench.fit_tau(time, [0.5] * 300, 0.0, 2.9e-6)


# OTA SWEEP

def feedback_line(level, gate, feedback, loop=25000 - 20000j, frequency=1e3):
    """The 1 kHz reading of an OTA whose X draws jw (gate + feedback (1 + A)) per volt of drive."""
    drive = 2j * math.pi * frequency * (gate + feedback * (1 + loop))
    return f"feedback {level:g} {drive.real} {drive.imag} {loop.real} {loop.imag}"


def sweep_output(points, gate=2.9e-13, feedback=None, nodes=None):
    lines = [f"gate {gate}"]
    for level, vout, cm, real, imag in points:
        lines += [f"level {level:g} {vout} {cm}", f"gain {level:g} {real} {imag}"]
        lines += [f"node {level:g} {net} {value}" for (where, net), value in (nodes or {}).items() if where == level]
        if feedback is None or level in feedback:
            lines.append(feedback_line(level, gate, 0.1 * FEMTO if feedback is None else feedback[level]))
    return "\n".join(lines) + "\n"


def test_sweep_reads_gain_gate_and_feedback():
    levels = [-0.1, 0.0, 0.1]
    # trapezoids over -0.1 to 0.1 V, (0.06 + 0.1) / 2 and (0.1 + 0.2) / 2: 0.115 fF, not the 0.12 of a plain mean
    own = {-0.1: 0.06 * FEMTO, 0.0: 0.1 * FEMTO, 0.1: 0.2 * FEMTO}
    text = sweep_output([(level, level * 0.99997, 0.0015, 37000 - abs(level) * 1000, -0.03) for level in levels], feedback=own)
    table, gate, feedback, swing = model_bench.read_sweep(text, levels)
    assert swing == {}
    assert gate == pytest.approx(2.9e-13, abs=0)
    assert table == [(-0.1 * 0.99997, 36900), (0.0, 37000), (0.1 * 0.99997, 36900)]
    assert feedback == pytest.approx(0.115 * FEMTO, rel=1e-9, abs=0)


@pytest.mark.parametrize("loop", [30000 + 0j, 20000 - 25000j, 300 - 3000j])
def test_feedback_of_a_known_ota(loop):
    # 0.09 fF beside 290 fF of gate: the drive is 0.09 fF (1 + A) above the gate's at any A
    drive = 2j * math.pi * 1e3 * (290 * FEMTO + 0.09 * FEMTO * (1 + loop))
    found = model_bench.own_feedback(290 * FEMTO, (drive.real, drive.imag), (loop.real, loop.imag))
    assert found == pytest.approx(0.09 * FEMTO, rel=1e-9, abs=0)


def test_feedback_that_is_no_capacitance_fails():
    drive = 2 * math.pi * 1e3 * 0.09 * FEMTO * 30000  # in phase with the drive, a conductance
    with pytest.raises(BenchError, match="not a capacitive reading"):
        model_bench.own_feedback(290 * FEMTO, (drive, 0.0), (30000.0, 0.0))


FOLD_NODES = {(-1.0, "foldp"): 0.5210, (1.0, "foldp"): 0.5250, (-1.0, "foldn"): 0.5250, (1.0, "foldn"): 0.5210,
              (0.0, "foldp"): 0.9, (0.0, "foldn"): 0.9}


def fold_sweep(nodes=FOLD_NODES):
    # The outputs reach +-0.998 V, so the secant is 0.004 V over 1.996 V.
    points = [(-1.0, -0.998, 0.0, 37000, 0.0), (0.0, 0.0, 0.0, 37000, 0.0), (1.0, 0.998, 0.0, 37000, 0.0)]
    return sweep_output(points, nodes=nodes)


def test_sweep_reads_the_swing_of_inner_nets():
    *_, swing = model_bench.read_sweep(fold_sweep(), [-1.0, 0.0, 1.0], ["foldn", "foldp"])
    assert swing == pytest.approx({"foldp": 0.004 / 1.996, "foldn": -0.004 / 1.996}, rel=1e-12, abs=0)


@pytest.mark.parametrize("nodes, message", [
    ({key: value for key, value in FOLD_NODES.items() if key != (1.0, "foldn")}, "no voltage of xota.foldn"),
    ({**FOLD_NODES, (-1.0, "foldp"): "x"}, "no voltage of xota.foldp"),
    ({**FOLD_NODES, (-1.0, "foldp"): "nan"}, "no swing of xota.foldp"),
])
def test_sweep_without_an_inner_net_fails(nodes, message):
    with pytest.raises(BenchError, match=message):
        model_bench.read_sweep(fold_sweep(nodes), [-1.0, 0.0, 1.0], ["foldn", "foldp"])


def test_sweep_deck_asks_for_the_mode_and_the_nets(tmp_path, monkeypatch):
    decks = []

    def made_up_ngspice(text, folder, name):
        decks.append(text)
        return fold_sweep()

    monkeypatch.setattr(model_bench, "ngspice", made_up_ngspice)
    monkeypatch.setattr(model_bench, "ota_levels", lambda vdd: [-1.0, 0.0, 1.0])
    *_, swing = model_bench.ota_sweep("header.spice", "cells.spice", set(), 3.3, tmp_path, 0, ["foldn", "foldp"])
    assert swing == pytest.approx({"foldp": 0.004 / 1.996, "foldn": -0.004 / 1.996}, rel=1e-12, abs=0)
    transistors = [line for line in decks[0].splitlines() if line.startswith("XM")]
    assert len(transistors) == 13 and all("pre_layout=0" in line for line in transistors)
    assert "let node0 = v(xota.foldn)" in decks[0] and "let node1 = v(xota.foldp)" in decks[0]
    model_bench.ota_sweep("header.spice", "cells.spice", set(), 3.3, tmp_path, 1, [])
    assert all("pre_layout=1" in line for line in decks[1].splitlines() if line.startswith("XM"))
    assert "let node" not in decks[1]


@pytest.mark.parametrize("couplings, nets", [("Cw30 xn xota_foldp 5f\nCw31 xota_tail VSS 9f\n", ["foldp"]), ("", None)])
def test_drawn_core_reads_the_ota_nets_beside_x(tmp_path, monkeypatch, couplings, nets):
    # The tail couples to VSS alone, so the sweep is not asked for it.
    devices = "X35 xota_foldp vbn VSS VSS sg13_hv_nmos w=1u l=1u pre_layout=0\nX36 xota_tail vbp VDD VDD sg13_hv_pmos w=1u l=1u pre_layout=0\n"
    text = drawn((CASES / "model_core.spice").read_text()).replace(".ends pga_core", devices + couplings + ".ends pga_core")
    (tmp_path / "drawn.spice").write_text(text)
    asked = []
    monkeypatch.setattr(model_bench, "measure_units", lambda sizes, header, folder: {size: UNITS[size] for size in sizes})
    monkeypatch.setattr(model_bench, "ota_sweep", lambda *arguments: asked.append(arguments[-2:]) or (MADE_UP_TABLE, 0.0, 0.0, {}))
    if nets is None:
        with pytest.raises(BenchError, match="no net of xota beside X"):
            model_bench.network("header.spice", tmp_path / "drawn.spice", 3.3, tmp_path)
    else:
        model_bench.network("header.spice", tmp_path / "drawn.spice", 3.3, tmp_path)
        assert asked == [(0, nets)]


def test_sweep_fails_without_a_feedback_reading():
    text = sweep_output([(level, level, 0.0, 37000, 0.0) for level in (-1.0, 0.0, 1.0, 1.5)], feedback={-1.0: 0.0, 1.0: 0.0, 1.5: 0.0})
    with pytest.raises(BenchError, match="no feedback reading at 0 V"):
        model_bench.read_sweep(text, [-1.0, 0.0, 1.0, 1.5])


@pytest.mark.parametrize("point, message", [
    ((0.0, 0.0, 0.040, 37000, 0.0), "output CM"),
    ((0.0, 0.0, 0.001, 37000, 100.0), "not a DC reading"),
    ((0.0, 0.0, 0.001, -37000, 0.0), "no positive gain"),
])
def test_sweep_rejects_a_bad_point(point, message):
    with pytest.raises(BenchError, match=message):
        model_bench.read_sweep(sweep_output([point]), [0.0])


def test_sweep_fails_on_a_missing_level():
    with pytest.raises(BenchError, match="no result at 0.1"):
        model_bench.read_sweep(sweep_output([(0.0, 0.0, 0.001, 37000, 0.0)]), [0.0, 0.1])


def test_input_error_of_a_constant_gain():
    table = [(-1.0, 500.0), (0.0, 500.0), (1.0, 500.0)]
    assert model_bench.input_error(table, 0.8) == pytest.approx(0.8 / 500)
    assert model_bench.input_error(table, -1.6) == pytest.approx(-1.6 / 500)
    assert model_bench.large_signal_gain(table, 1.6) == pytest.approx(500)


def test_large_signal_gain_lies_above_the_incremental_one():
    # 1/A = exp(v ln 10)/1e4 between 0 and 1 V, integral (10 - 1) / (1e4 ln 10) at 1 V
    table = [(0.0, 1e4), (1.0, 1e3)]
    assert model_bench.input_error(table, 1.0) == pytest.approx(9 / (1e4 * math.log(10)), rel=1e-9)
    assert model_bench.input_error(table, -1.0) == pytest.approx(-9 / (1e4 * math.log(10)), rel=1e-9)
    assert model_bench.large_signal_gain(table, 1.0) == pytest.approx(1e4 * math.log(10) / 9, rel=1e-9)
    assert model_bench.input_error(table, 1.5) == pytest.approx(9 / (1e4 * math.log(10)) + 0.5 / 1e3, rel=1e-9)


# MODEL RUNS

def test_runner_must_be_built_after_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="not built"):
        model_bench.check_runner(model_bench.MODEL_RUNNER)
    (tmp_path / "model").mkdir()
    (tmp_path / "build/model").mkdir(parents=True)
    runner, source = tmp_path / "build/model/run", tmp_path / "model/saicds_pga.sv"
    runner.write_text("")
    source.write_text("")
    os.utime(runner, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(BenchError, match="older than saicds_pga.sv"):
        model_bench.check_runner(model_bench.MODEL_RUNNER)
    os.utime(runner, (3000, 3000))
    model_bench.check_runner(model_bench.MODEL_RUNNER)


def test_model_output_is_read_against_its_input(tmp_path):
    inputs = [(0, 0.0), (0, 0.125), (1, -0.5)]
    path = tmp_path / "out.txt"
    path.write_text("0 0 0.0002\n0 0.125 0.9988\n1 -0.5 -0.9991\n")
    assert model_bench.read_model_output(path, inputs)[2] == (1, -0.5, -0.9991)
    path.write_text("0 0 0.0002\n1 0.125 0.9988\n1 -0.5 -0.9991\n")
    with pytest.raises(BenchError, match="sample 2"):
        model_bench.read_model_output(path, inputs)
    path.write_text("0 0 0.0002\n0 0.125 nan\n1 -0.5 -0.9991\n")
    with pytest.raises(BenchError, match=":2:"):
        model_bench.read_model_output(path, inputs)
    path.write_text("0 0 0.0002\n0 0.125 0.9988\n")
    with pytest.raises(BenchError, match="2 samples for 3"):
        model_bench.read_model_output(path, inputs)
    with pytest.raises(BenchError, match="no output"):
        model_bench.read_model_output(tmp_path / "none.txt", inputs)


@pytest.mark.parametrize("text", ["", "thd_db = -80\nthd_db = -81\n", "thd_db = nan\n", "thd_db = x\n"])
def test_thd_must_be_one_finite_number(text):
    with pytest.raises(BenchError):
        model_bench.read_thd(text)


def test_thd_is_read():
    assert model_bench.read_thd("samples 4104\nthd_db = -93.25\n") == -93.25


def test_tone_is_coherent_and_full_scale():
    tone = model_bench.tone()[model_bench.THD_LEAD:]
    assert len(tone) == 4096
    assert max(tone) == pytest.approx(0.125, rel=1e-3)
    assert sum(tone) == pytest.approx(0.0, abs=1e-9)


# DECKS

def test_includes_of_netlist_cells_are_left_out(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt pga_core a b\nR1 a b 1k\n.ends pga_core\n")
    (tmp_path / "other.sp").write_text(".subckt helper a b\nR1 a b 2k\n.ends helper\n")
    (tmp_path / "top.sp").write_text("* title\n.include core.sp\n.include other.sp\nX1 n1 n2 helper\n.end\n")
    lines = model_bench.inline(tmp_path / "top.sp", {"pga_core"})
    assert "R1 a b 2k" in lines and "R1 a b 1k" not in lines
    assert "* title" not in lines and ".end" not in lines


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text("* title\n.include gone.sp\n.end\n")
    with pytest.raises(BenchError, match="gone.sp"):
        model_bench.inline(tmp_path / "top.sp", set())


# KNOWN ANSWER THROUGH THE RUNNER
# Made-up simulator outputs go through bench(): the capacitors of tests/cases/model_core.spice,
# an OTA whose gain is low enough that beta shows in every sample, and a transistor record whose
# samples follow the model's equation. A swap of two ranges' parameters moves the model's samples
# by 1 % of full scale or more.

MADE_UP_TABLE = [(-3.0, 20.0), (-2.0, 100.0), (0.0, 400.0), (2.0, 100.0), (3.0, 20.0)]
MADE_UP_GATE = 100 * FEMTO
MADE_UP_FEEDBACK = 0.4 * FEMTO
MADE_UP_VOS = {8: 30e-6, 2: -20e-6, 32: 10e-6}
MADE_UP_CLIP = {8: (2.6, -2.7), 2: (2.6, -2.7), 32: (2.5, -2.55)}
MADE_UP_TAU = {8: 40e-9, 2: 40e-9, 32: 110e-9}
MADE_UP_NETWORK = {8: (CIN / 251.7, 251.7 / (X_TOTAL + 100.4)), 2: (CIN / 1001.7, 1001.7 / (X_TOTAL + 850.4)),
                   32: (CIN / 64.3, 64.3 / (X_TOTAL + 100.4))}


def made_up_gain(level):
    points = sorted(MADE_UP_TABLE)
    if level <= points[0][0]:
        return points[0][1]
    for (left, left_gain), (right, right_gain) in zip(points, points[1:]):
        if level <= right:
            return math.exp(math.log(left_gain) + (math.log(right_gain) - math.log(left_gain)) * (level - left) / (right - left))
    return points[-1][1]


def made_up_error(vout):
    """Simpson's rule for the integral of 1/A from 0 to vout, piece by piece."""
    low, high = sorted((0.0, vout))
    edges = [low] + [level for level, _ in MADE_UP_TABLE if low < level < high] + [high]
    total = 0.0
    for left, right in zip(edges, edges[1:]):
        width = (right - left) / 64
        total += width / 3 * sum((1 if step in (0, 64) else 4 if step % 2 else 2) / made_up_gain(left + step * width)
                                 for step in range(65))
    return total if vout >= 0 else -total


def made_up_output(vin, gain):
    closed, beta = MADE_UP_NETWORK[gain]
    low, high = -5.0, 5.0
    for _ in range(80):
        middle = (low + high) / 2
        if middle + made_up_error(middle) / beta > closed * vin:
            high = middle
        else:
            low = middle
    high_clip, low_clip = MADE_UP_CLIP[gain]
    return max(low_clip, min(high_clip, middle + closed * MADE_UP_VOS[gain]))


def edge(phase, rise, fall, vdd=3.3, width=2e-9):
    """vdd from rise to fall with linear edges of the given width, 0 outside."""
    if phase < rise or phase > fall + width:
        return 0.0
    return vdd * min(1.0, (phase - rise) / width, (fall + width - phase) / width)


def made_up_record(plan, outputs, vdd=3.3, step=2e-9):
    names = ["time", "v(outp)", "v(outn)", "v(sampp)", "v(sampn)", "v(inp)", "v(inn)", "v(xdut.p1e)", "v(xdut.p1)",
             "v(xdut.p2)", "v(p2e)", "v(xdut.vcm)", "v(clk)", "v(range)", "v(g32)"]
    record = {name: [] for name in names}
    period, cycles = 4e-6, len(plan)
    for index in range(round((cycles * period + 0.2e-6) / step) + 1):
        moment = index * step
        cycle, phase = min(int(moment // period), cycles - 1), moment - min(int(moment // period), cycles - 1) * period
        ahead = min(int((moment + period / 4) // period), cycles - 1)
        gain, level, _ = plan[ahead]
        vin = level / gain
        start = 2.011e-6
        tau = MADE_UP_TAU[plan[cycle][0]]
        vout = outputs[cycle] * (1 - math.exp(-(phase - start) / tau)) if phase > start else 0.0
        clock = vdd if phase < 2e-6 - 2.5e-9 else 0.0 if phase < 4e-6 - 2.5e-9 else vdd
        values = [moment, 1.65 + vout / 2, 1.65 - vout / 2, 1.65, 1.65, 1.65 + vin / 2, 1.65 - vin / 2,
                  edge(phase, -1e-9, 1.98e-6), edge(phase, 5e-9, 1.995e-6), edge(phase, 2.01e-6, 3.99e-6),
                  edge(phase, 2.01e-6, 3.98e-6), 1.651, clock, vdd if gain == 2 else 0.0, vdd if gain == 32 else 0.0]
        for name, value in zip(names, values):
            record[name].append(value)
    return record


@pytest.fixture(scope="module")
def built_runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runner")
    program = folder / "run"
    sources = [str(model_bench.ROOT / "model" / name) for name in ("spectrum.sv", "saicds_pga.sv", "run_saicds_pga.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], check=True)
    return f"vvp -n {program}"


def test_made_up_record_through_the_runner(tmp_path, monkeypatch, built_runner):
    plan = model_bench.RECORD
    outputs = []
    for gain, level, group in plan:
        if group == "clip":
            outputs.append(MADE_UP_CLIP[gain][0] if level > 0 else MADE_UP_CLIP[gain][1])
        else:
            outputs.append(made_up_output(level / gain, gain))
    record = made_up_record(plan, outputs)
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(CASES / "model_core.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "made_up"), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model_bench, "measure_units", lambda sizes, header, folder: {size: UNITS[size] for size in sizes})
    monkeypatch.setattr(model_bench, "ota_sweep", lambda *arguments: (MADE_UP_TABLE, MADE_UP_GATE, MADE_UP_FEEDBACK, {}))
    monkeypatch.setattr(model_bench, "whole_circuit", lambda *arguments: record)

    figures = model_bench.bench(built_runner)
    for gain in (8, 2, 32):
        closed, beta = MADE_UP_NETWORK[gain]
        assert figures[f"cap_gain_g{gain}"] == pytest.approx(closed, rel=1e-9)
        assert figures[f"beta_g{gain}"] == pytest.approx(beta, rel=1e-9)
        assert figures[f"vos_g{gain}_uv"] == pytest.approx(1e6 * MADE_UP_VOS[gain], abs=1e-3)
        assert figures[f"model_gain_g{gain}"] == pytest.approx(figures[f"transistor_gain_g{gain}"], rel=1e-7)
        assert figures[f"model_inrange_err_g{gain}_pct_fs"] < 1e-5
        assert figures[f"model_overrange_err_g{gain}_pct_fs"] < 1e-5
    assert figures["tau_ns"] == pytest.approx(40.0, rel=0.01)
    assert figures["tau_g32_ns"] == pytest.approx(110.0, rel=0.01)
    assert figures["clip_high_v"] == pytest.approx(2.6) and figures["clip_low_v"] == pytest.approx(-2.7)
    assert figures["clip_high_g32_v"] == pytest.approx(2.5) and figures["clip_low_g32_v"] == pytest.approx(-2.55)
    assert figures["model_inrange_err_pct_fs"] < 1e-5
    assert figures["model_overrange_err_pct_fs"] < 1e-5
    assert figures["ota_feedback_ff"] == pytest.approx(0.4, rel=1e-9)

    # the gain is low enough that A and beta move every sample: 1/(A beta) is about 0.1 at gain 32
    assert figures["transistor_gain_g8"] < 0.98 * MADE_UP_NETWORK[8][0]
    assert figures["transistor_gain_g32"] < 0.9 * MADE_UP_NETWORK[32][0]


@pytest.mark.parametrize("name", ["model_bench_beta_swap.patch", "model_bench_beta32_swap.patch"])
def test_known_answer_catches_a_swap_of_the_betas(tmp_path, name):
    patch = model_bench.ROOT / "tests" / "faults" / name
    assert patch.read_text().startswith("# Deliberate test bug")
    for folder in ("scripts", "model", "tests"):
        shutil.copytree(model_bench.ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             "tests/test_model_bench.py", "-k", "made_up_record"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1 and "1 failed" in result.stdout, result.stdout[-2000:]


# RECORD

SMALL_PLAN = ([(8, 0.0, "settle")] * 5 + [(8, 1.0, "in"), (8, 4.0, "clip"), (8, -4.0, "clip"),
                                          (2, 0.0, "settle"), (2, -1.0, "in"),
                                          (32, 0.0, "settle"), (32, 1.0, "in"), (32, 4.0, "clip"), (32, -4.0, "clip")])
SMALL_OUTPUTS = [8 * 1e-5] * 5 + [0.99, 3.1, -3.2, 2 * -1e-5, -0.99, 32 * 2e-5, 0.97, 2.9, -2.95]
SMALL_GAINS = {8: 8.0, 2: 2.0, 32: 32.0}


def test_stimulus_steps_in_the_p2_before_each_sample():
    plan = [(8, 0.0, "settle"), (8, 1.0, "in"), (2, 0.5, "in"), (32, 1.0, "in"), (32, -1.0, "in"), (8, 0.0, "in")]
    lines = model_bench.stimulus(3.3, plan)
    text = " ".join(line.lstrip("+ ") for line in lines)
    signal, rest = text.split("VRANGE")
    pin, g32 = rest.split("VG32")
    numbers = lambda part: [float(word) for word in part.split("pwl(")[1].replace(")", "").split()]
    assert numbers(signal) == pytest.approx([0, 0, 3e-6, 0, 3.01e-6, 0.125, 7e-6, 0.125, 7.01e-6, 0.25,
                                             11e-6, 0.25, 11.01e-6, 1 / 32, 15e-6, 1 / 32, 15.01e-6, -1 / 32,
                                             19e-6, -1 / 32, 19.01e-6, 0])
    assert numbers(pin) == pytest.approx([0, 0, 7e-6, 0, 7.01e-6, 3.3, 11e-6, 3.3, 11.01e-6, 0])
    assert numbers(g32) == pytest.approx([0, 0, 11e-6, 0, 11.01e-6, 3.3, 19e-6, 3.3, 19.01e-6, 0])


def test_stimulus_must_open_at_gain_8():
    with pytest.raises(BenchError, match="open at gain 8"):
        model_bench.stimulus(3.3, [(2, 0.0, "settle")])


def small_record(outputs=SMALL_OUTPUTS, drift=0.0):
    record = made_up_record(SMALL_PLAN, outputs)
    for name in ("v(outp)", "v(outn)"):
        record[name] = [value + drift * moment / 4e-6 for value, moment in zip(record[name], record["time"])]
    return record


def test_record_gives_offset_tau_dead_time_and_clip():
    record = small_record()
    found = model_bench.record_samples(record, 3.3, SMALL_PLAN)
    figures = model_bench.record_figures(record, found, 3.3, SMALL_GAINS, SMALL_PLAN)
    assert figures["vos8"] == pytest.approx(1e-5, rel=1e-6)
    assert figures["vos2"] == pytest.approx(-1e-5, rel=1e-6)
    assert figures["vos32"] == pytest.approx(2e-5, rel=1e-6)
    assert figures["tau"] == pytest.approx(MADE_UP_TAU[8], rel=0.01)
    assert figures["tau32"] == pytest.approx(MADE_UP_TAU[32], rel=0.01)
    assert figures["clip_high"] == pytest.approx(3.1) and figures["clip_low"] == pytest.approx(-3.2)
    assert figures["clip_high32"] == pytest.approx(2.9) and figures["clip_low32"] == pytest.approx(-2.95)
    assert figures["vcm"] == pytest.approx(1.651)
    # CLK is low for 2 us, and p2 settles from its rise (2.011 us) to 2 ns before P2E falls
    assert figures["dead_time"] == pytest.approx(2e-6 - (3.98e-6 + 0.1e-9 - 2e-9 - 2.011e-6), abs=2e-9)


def test_record_with_another_level_fails():
    plan = list(SMALL_PLAN)
    plan[5] = (8, 0.5, "in")
    with pytest.raises(BenchError, match="sample 6"):
        model_bench.record_samples(small_record(), 3.3, plan)


def test_record_with_a_moving_cm_fails():
    record = small_record(drift=1e-3)
    found = model_bench.record_samples(record, 3.3, SMALL_PLAN)
    with pytest.raises(BenchError, match="output CM moves"):
        model_bench.record_figures(record, found, 3.3, SMALL_GAINS, SMALL_PLAN)


@pytest.mark.parametrize("index, value, message", [(6, 3.99, "\\+4 FS at gain 8"), (13, -3.99, "-4 FS at gain 32")])
def test_record_without_a_clip_fails(index, value, message):
    outputs = list(SMALL_OUTPUTS)
    outputs[index] = value
    record = small_record(outputs)
    found = model_bench.record_samples(record, 3.3, SMALL_PLAN)
    with pytest.raises(BenchError, match=f"does not clip at {message}"):
        model_bench.record_figures(record, found, 3.3, SMALL_GAINS, SMALL_PLAN)


def test_record_with_the_gain_32_pin_low_fails():
    record = small_record()
    record["v(g32)"] = [0.0] * len(record["time"])
    with pytest.raises(BenchError, match="sample 11 is .* at gain 8, not .* at gain 32"):
        model_bench.record_samples(record, 3.3, SMALL_PLAN)


def test_record_without_the_gain_32_pin_fails():
    record = small_record()
    del record["v(g32)"]
    with pytest.raises(BenchError, match="no column v\\(g32\\)"):
        model_bench.record_samples(record, 3.3, SMALL_PLAN)


@pytest.mark.parametrize("first, second", [(0.004, 0.001), (0.001, 0.004)])
def test_compare_keeps_the_worst_of_each_group(first, second):
    plan = [(8, 1.0, "in"), (8, -1.0, "in"), (8, 2.0, "over"), (2, 1.0, "in"), (8, 4.0, "clip")]
    found = [{"vout": 1.0}, {"vout": -1.0}, {"vout": 2.0}, {"vout": 1.0}, {"vout": 3.0}]
    rows = [(0, 0.0, 1.0 + first), (0, 0.0, -1.0 - second), (0, 0.0, 2.02), (1, 0.0, 0.9999), (0, 0.0, 2.0)]
    worst = model_bench.compare(found, rows, plan)
    assert worst == pytest.approx({("in", 8): 100 * 0.004 / 2, ("over", 8): 100 * 0.02 / 2, ("in", 2): 100 * 1e-4 / 2})


def test_own_gain_from_made_up_capacitors_and_table(tmp_path, monkeypatch, built_runner):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(CASES / "model_core.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "made_up"), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(model_bench, "measure_units", lambda sizes, header, folder: {size: UNITS[size] for size in sizes})
    monkeypatch.setattr(model_bench, "ota_sweep", lambda *arguments: (MADE_UP_TABLE, MADE_UP_GATE, MADE_UP_FEEDBACK, {}))
    monkeypatch.setattr(model_bench, "whole_circuit", lambda *arguments: pytest.fail("no record for the own gain"))
    figures = model_bench.own_gain(built_runner)
    for gain in (8, 2, 32):
        full_scale = 1.0 / gain
        want = (made_up_output(full_scale, gain) - made_up_output(-full_scale, gain)) / (2 * full_scale)
        assert figures[f"model_gain_g{gain}"] == pytest.approx(want, rel=1e-8)
        assert figures[f"model_gain_g{gain}"] < 0.99 * MADE_UP_NETWORK[gain][0]
