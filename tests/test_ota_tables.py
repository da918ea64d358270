import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("ota_tables", os.path.join(ROOT, "tools", "ota_tables.py"))
ota_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota_tables)

LOG = """gain_db = 66.31
pm_deg = 76.302
pm_phase = 1
cm_pm_deg = 94.235
crossover_ph1_mhz = 233.68
crossover_ph2_mhz = 141.91
i2_ratio = 1.0216
sat_margin_mv = 181.47
sat_device xinp.msky130_fd_pr__pfet_01v8_lvt
cg1_offset_mv = -0.093827
cg2_offset_mv = 2.967
idd_ma = 1.6998
op_match_mv = 0.41434
"""


def write_runs(root, text, name="ota1_loop"):
    for corner in ota_tables.CORNERS:
        for mode in ota_tables.MODES:
            folder = os.path.join(root, "spec", name, f"{corner}_mode_{mode}.0")
            os.makedirs(folder)
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(text)


def test_loop_row_reads_each_figure(tmp_path):
    write_runs(str(tmp_path), LOG)
    rows = ota_tables.loop_rows(str(tmp_path), "ota1")
    assert len(rows) == 8
    assert rows[0] == ["tt", "0", "66.3", "76.3", "1", "94.2", "234", "142", "1.022", "181", "xinp",
                       "-0.1", "3.0", "0.4", "1.700"]


def test_last_printed_value_is_taken(tmp_path):
    write_runs(str(tmp_path), LOG + "cg2_offset_mv = -9.5\n")
    assert ota_tables.loop_rows(str(tmp_path), "ota1")[3][12] == "-9.5"


def test_missing_or_garbled_figure_fails(tmp_path):
    write_runs(str(tmp_path / "short"), LOG.replace("cg2_offset_mv = 2.967\n", ""))
    with pytest.raises(ota_tables.TableError):
        ota_tables.loop_rows(str(tmp_path / "short"), "ota1")
    write_runs(str(tmp_path / "garbled"), LOG.replace("gain_db = 66.31", "gain_db = high"))
    with pytest.raises(ota_tables.TableError):
        ota_tables.loop_rows(str(tmp_path / "garbled"), "ota1")
    with pytest.raises(ota_tables.TableError):
        ota_tables.loop_rows(str(tmp_path / "absent"), "ota1")


def test_table_rules_span_each_column():
    text = ota_tables.table(["a", "bbb"], [["cccc", "d"]])
    assert text.splitlines()[0] == "==== ==="
    assert text.splitlines()[3] == "cccc d"
