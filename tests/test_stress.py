from pathlib import Path

import pytest

from benches.stress import figures, read_log, sampler_devices, terminal_pairs

CASES = Path(__file__).parent / "cases"


def derived(name):
    path = CASES / name
    ports, devices = sampler_devices(path.read_text(), path.parent)
    return ports, devices, terminal_pairs(ports, devices)


def exceptions(pairs):
    return {(key, device, roles, exception) for key, uses in pairs.items()
            for device, roles, exception in uses if exception}


def test_hierarchical_netlist():
    ports, devices, pairs = derived("stress_hierarchical.spice")
    assert len(devices) == 15
    cascode = next(device for device in devices if device.name == "xp.xmcas1")
    assert cascode.nets == {"d": "xp.gate", "g": "vdd", "s": "xp.casc", "b": "vss"}
    assert exceptions(pairs) == {
        (("vss", "xp.gate"), "xp.xms1", "vgb", "switch"),
        (("vss", "xp.gate"), "xp.xms2", "vgb", "switch"),
        (("vss", "xp.gate"), "xp.xmin", "vgb", "switch"),
        (("vss", "xp.gate"), "xp.xmcas1", "vdb", "cascode"),
        (("vss", "xn.gate"), "xn.xms1", "vgb", "switch"),
        (("vss", "xn.gate"), "xn.xms2", "vgb", "switch"),
        (("vss", "xn.gate"), "xn.xmin", "vgb", "switch"),
        (("vss", "xn.gate"), "xn.xmcas1", "vdb", "cascode"),
    }
    # The PMOS on the boosted gate and the dummy on VSS stay ordinary pairs
    assert ("xp.xmtop", "vgd", None) in pairs[("xp.gate", "xp.link")]
    assert ("xmdp", "vgb", None) not in [use for uses in pairs.values() for use in uses]
    assert ("xmdp", "vds", None) in pairs[("topa_p", "vinn")]


def test_flat_netlist_with_swapped_diffusions():
    ports, devices, pairs = derived("stress_flat.spice")
    assert len(devices) == 15
    found = exceptions(pairs)
    assert {(key, roles, exception) for key, _, roles, exception in found} == {
        (("vss", "xp_gate"), "vgb", "switch"),
        (("vss", "xp_gate"), "vsb", "cascode"),
        (("vss", "xn_gate"), "vgb", "switch"),
        (("vss", "xn_gate"), "vdb", "cascode"),
    }
    assert sorted(device for _, device, _, exception in found if exception == "cascode") == ["x12", "x6"]
    assert len([1 for _, _, _, exception in found if exception == "switch"]) == 6


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(ValueError, match="four terminals"):
        derived("stress_garbled.spice")
    text = (CASES / "stress_hierarchical.spice").read_text()
    cases = {
        "unknown.spice": text.replace("cparasitic c=4f", "cparasitc c=4f"),
        "unclosed.spice": text.replace(".ends load\n", ""),
        "no_sampler.spice": text.replace("sampler", "core"),
        "short.spice": text.replace("XP VINP TOPA_P OFF VDD VSS side", "XP VINP TOPA_P OFF VDD side"),
    }
    for name, garbled in cases.items():
        (tmp_path / name).write_text(garbled)
        with pytest.raises(ValueError):
            sampler_devices(garbled, tmp_path)


PAIRS = {
    ("a", "b"): [("x1", "vds", None)],
    ("c", "vss"): [("x2", "vgb", "switch")],
    ("d", "vss"): [("x3", "vdb", "cascode")],
    ("e", "f"): [("x4", "vgs", None)],
}


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_largest_ordinary_pair_in_both_orders(first, second):
    maxima = [(first, 1e-9), (2.0, 2e-9), (1.9, 3e-9), (second, 4e-9)]
    largest, (device, roles, key, when), found = figures(PAIRS, maxima)
    assert largest == 1.5
    assert (device, key) == (("x1", ("a", "b")) if first > second else ("x4", ("e", "f")))
    assert found == {"switch": 2.0, "cascode": 1.9}


def test_exceptions_are_kept_apart_in_both_orders():
    maxima = [(1.0, 0.0), (1.7, 0.0), (1.95, 0.0), (1.1, 0.0)]
    largest, _, found = figures(PAIRS, maxima)
    assert largest == 1.1
    assert found == {"switch": 1.7, "cascode": 1.95}


def log_text(npairs, falls):
    lines = [f"pair_{index}              =  1.{index}e+00 at=  2.0e-08" for index in range(npairs)]
    lines += [f"common {k} {fall:.6E} 0.55{k}" for k, fall in enumerate(falls)]
    return "\n".join(lines) + "\n"


def test_log_of_a_run():
    falls = [75.2e-9, 85.2e-9]
    maxima, levels = read_log(log_text(3, falls), 3, 2)
    assert maxima == [(1.0, 2e-8), (1.1, 2e-8), (1.2, 2e-8)]
    assert levels == [0.550, 0.551]


def test_log_of_a_broken_run_fails():
    with pytest.raises(ValueError):
        read_log(log_text(2, [75.2e-9, 85.2e-9]), 3, 2)
    with pytest.raises(ValueError):
        read_log(log_text(3, [75.2e-9, -1]), 3, 2)
    with pytest.raises(ValueError):
        read_log(log_text(3, [75.2e-9]), 3, 2)
