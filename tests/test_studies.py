# Output stage and trip search studies

import importlib.util

import pytest

from conftest import ROOT


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stage = load("stage", "study/output_stage/stage.py")
compare = load("compare", "study/trip_search/compare.py")


@pytest.mark.parametrize("module", [stage, compare])
def test_figure_is_read(module):
    assert module.number({"delay": "3.5e-08"}, "delay", "case") == 3.5e-08


@pytest.mark.parametrize("module", [stage, compare])
@pytest.mark.parametrize("found", [{}, {"delay": "failed"}, {"delay": "3.5e-0x"}])
def test_missing_or_garbled_figure_fails(module, found):
    with pytest.raises(module.RunError, match="case: no value for delay"):
        module.number(found, "delay", "case")


def test_stage_units_are_counted(monkeypatch, tmp_path):
    (tmp_path / "comparator.spice").write_text(
        ".subckt comparator INP INN OUT VDD VSS\n"
        "XM7_1 N7 N3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1\nXM7_2 N7 N3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1\n"
        "XM8_1 N8 N4 VDD VDD sg13_hv_pmos w=1u l=1u ng=1\nXM11_1 N9 N7 VDD VDD sg13_hv_pmos w=1u l=1u ng=1\n"
        "XM13_1 OUT N9 VDD VDD sg13_hv_pmos w=1u l=1u ng=1\nXM13_12 OUT N9 VDD VDD sg13_hv_pmos w=1u l=1u ng=1\n.ends\n")
    monkeypatch.setattr(stage, "NETLISTS", tmp_path)
    assert stage.unit_counts() == {"m7": 2, "m8": 1, "m11": 1, "m13": 2}

