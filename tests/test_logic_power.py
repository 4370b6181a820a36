import json

import pytest

from benches import logic_power
from benches.logic_power import LogicPowerError

CASES = logic_power.ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_stat_reads_cells_area_and_flops():
    stat = logic_power.parse_stat(case("logic_power_stat.json"))
    assert stat == {"cells": 12, "area_um2": pytest.approx(301.5), "flops": 4}


def test_stat_refuses_unmapped_cells():
    data = json.loads(case("logic_power_stat.json"))
    data["modules"]["\\kentri_logic"]["num_cells_by_type"]["$_DFF_P_"] = 1
    with pytest.raises(LogicPowerError, match="unmapped"):
        logic_power.parse_stat(json.dumps(data))


def test_stat_refuses_a_report_without_the_top():
    with pytest.raises(LogicPowerError):
        logic_power.parse_stat('{"modules": {"other": {}}}')


def test_power_reads_the_totals_in_watts():
    power = logic_power.parse_power(case("logic_power_sta.txt"))
    assert power["internal"] == pytest.approx(5.0e-3)
    assert power["switching"] == pytest.approx(1.9e-4)
    assert power["leakage"] == pytest.approx(7.5e-7)
    assert power["total"] == pytest.approx(5.19075e-3)


def test_power_refuses_a_zero_figure():
    text = case("logic_power_sta.txt").replace('"leakage": 7.500000e-07', '"leakage": 0.000000e+00')
    with pytest.raises(LogicPowerError, match="leakage"):
        logic_power.parse_power(text)


def test_power_refuses_a_missing_report():
    text = "\n".join(line for line in case("logic_power_sta.txt").splitlines() if '"' not in line)
    with pytest.raises(LogicPowerError):
        logic_power.parse_power(text)


def test_annotation_counts_pins_from_the_vcd():
    fraction, annotated, pins = logic_power.parse_annotation(case("logic_power_sta.txt"))
    assert (annotated, pins) == (990, 1000)
    assert fraction == pytest.approx(0.99)


def test_annotation_refuses_a_report_without_vcd():
    text = case("logic_power_sta.txt").replace("vcd           990\n", "")
    with pytest.raises(LogicPowerError, match="VCD"):
        logic_power.parse_annotation(text)


def test_testbench_values_when_locked():
    values = logic_power.parse_testbench(case("logic_power_tb_locked.txt"))
    assert values["lock_cycle"] == "8556"
    assert values["bank"] == "3"


def test_testbench_failure_carries_its_message():
    with pytest.raises(LogicPowerError, match="no lock within 5000 reference cycles"):
        logic_power.parse_testbench(case("logic_power_tb_fatal.txt"))


def test_testbench_without_result_is_a_failure():
    text = case("logic_power_tb_locked.txt").replace("result = locked\n", "")
    with pytest.raises(LogicPowerError, match="without"):
        logic_power.parse_testbench(text)


def test_rtl_list_follows_the_makefile(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("RTL := rtl/mash2.sv \\\n       rtl/kentri_logic.sv\n\nunit:\n")
    sources = logic_power.rtl_sources(makefile)
    assert [path.name for path in sources] == ["mash2.sv", "kentri_logic.sv"]


def test_rtl_list_refuses_a_missing_file(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("RTL := rtl/kentri_logic.sv rtl/absent.sv\n")
    with pytest.raises(LogicPowerError, match="absent"):
        logic_power.rtl_sources(makefile)


def test_testbench_must_print_its_lock_facts():
    text = case("logic_power_tb_locked.txt").replace("pin_cycle = 8561\n", "")
    with pytest.raises(LogicPowerError, match="pin_cycle"):
        logic_power.parse_testbench(text)


def test_rtl_list_of_the_project_holds_the_top():
    assert "kentri_logic.sv" in [path.name for path in logic_power.rtl_sources()]
