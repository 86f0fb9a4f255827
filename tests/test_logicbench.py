import re

import pytest

from anotherm.cli import main
from anotherm.logicbench import (
    LogicBenchError,
    Point,
    bench_temps,
    parse_bench,
    parse_reset,
    read_record,
    run_bench,
    select_points,
)

RECORD = """Ratio of the sensor model from -40 to 125 C at the typical corner and 1.2 V.
Written by make sweep-model (mk/model.mk).

trim_error_c = 3.3

 temp_c      ratio  error_c f_ptat_mhz  f_ref_mhz
  -40.0   1.539838   +2.994    38.4752    24.9865
   27.0   2.271901   -0.912    49.3609    21.7267
  125.0   3.458147   +3.326    65.1641    18.8437
"""


def write(tmp_path, text, name="sweep_model_typical.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_record_read_by_column_name(tmp_path):
    columns = read_record(write(tmp_path, RECORD))
    assert columns["temp_c"] == [-40.0, 27.0, 125.0]
    assert columns["f_ptat_mhz"] == [38.4752, 49.3609, 65.1641]
    assert columns["f_ref_mhz"] == [24.9865, 21.7267, 18.8437]

    # the model's own run file, columns in another order
    run = "temp_c f_ref_mhz cores_c f_ptat_mhz\n-40.0 24.9865 1.385 38.4752\n125.0 18.8437 1.877 65.1641\n"
    columns = read_record(write(tmp_path, run, "model_sweep.txt"))
    assert columns["f_ptat_mhz"] == [38.4752, 65.1641]
    assert columns["f_ref_mhz"] == [24.9865, 18.8437]


def test_temperatures_reach_both_ends():
    temps = bench_temps(5.0)
    assert len(temps) == 34
    assert temps[0] == -40.0 and temps[-1] == 125.0
    assert bench_temps(50.0) == [-40.0, 10.0, 60.0, 110.0, 125.0]


def test_points_at_the_bench_temperatures(tmp_path):
    path = write(tmp_path, RECORD)
    points = select_points("typical", read_record(path), [-40.0, 125.0], path)
    assert points == [Point("typical", -40.0, 38.4752, 24.9865), Point("typical", 125.0, 65.1641, 18.8437)]
    with pytest.raises(LogicBenchError, match=r"0 rows at 100 C"):
        select_points("typical", read_record(path), [100.0], path)


def test_known_code(tmp_path):
    # 2^11 * 45 / 20 = 4608 ptat edges in the window
    result = run_bench(tmp_path, [Point("typical", 27.0, 45.0, 20.0)], 10.0, 1, repeats=0)
    assert (result.points, result.conversions, result.failures, result.unknowns) == (1, 1, 0, 0)
    log = (tmp_path / "logic_bench_clk100.log").read_text()
    model, edges, code = re.search(r"^code typical 27\.0 C: model (\S+) edges (\d+) code (\d+)$", log, re.MULTILINE).groups()
    assert float(model) == pytest.approx(4608.0)
    assert abs(int(code) - int(edges)) <= 1
    assert abs(int(code) - 4608) <= 8


def test_record_without_frequencies_fails(tmp_path):
    old = RECORD.replace(" f_ptat_mhz  f_ref_mhz", "")
    with pytest.raises(LogicBenchError, match=r"no column f_ptat_mhz, f_ref_mhz"):
        read_record(write(tmp_path, old))


def test_missing_record_fails(tmp_path):
    with pytest.raises(LogicBenchError, match=r"no such file"):
        read_record(tmp_path / "sweep_model_slow.txt")
    assert main(["logic", "--dir", str(tmp_path), "--records", str(tmp_path / "none_{corner}.txt")]) == 1


@pytest.mark.parametrize(
    "row, message",
    [("   27.0   2.271901   -0.912    49.3609", r"line 8: 4 values under 5 columns"),
     ("   27.0   2.271901   -0.912    49.36o9    21.7267", r"line 8: a value is not a number"),
     ("   27.0   2.271901   -0.912    nan    21.7267", r"line 8: f_ptat_mhz is nan")],
)
def test_garbled_record_fails(tmp_path, row, message):
    garbled = RECORD.replace("   27.0   2.271901   -0.912    49.3609    21.7267", row)
    with pytest.raises(LogicBenchError, match=message):
        read_record(write(tmp_path, garbled))


def test_record_without_table_fails(tmp_path):
    with pytest.raises(LogicBenchError, match=r"no line starts with temp_c"):
        read_record(write(tmp_path, RECORD.replace(" temp_c ", " temp ")))


def test_bench_output_read():
    text = "code typical 27.0 C: model 4608.00 edges 4607 code 4607\n" \
           "logic_bench summary: points 1 conversions 1 checks 9 failures 0 reset_unknowns 0 samples 40000\n"
    assert parse_bench(0, text, "log").checks == 9
    with pytest.raises(LogicBenchError, match=r"stopped without its summary \(exit 1, last line: FATAL: bench stopped"):
        parse_bench(1, "code typical\nFATAL: bench stopped at 20 clk cycles\n", "log")


def test_reset_verdict_read():
    passed = parse_reset(0, "reset_unknowns = 0 (812 samples)\ntb_reset: PASS (10 checks)\n", "log")
    assert (passed.failures, passed.unknowns, passed.checks) == (0, 0, 10)
    failed = parse_reset(1, "reset_unknowns = 15 (812 samples)\nFATAL: tb_reset.sv:95: tb_reset: FAIL (2 of 10 checks)\n", "log")
    assert (failed.failures, failed.unknowns) == (2, 15)
    with pytest.raises(LogicBenchError, match=r"without its verdict"):
        parse_reset(1, "reset_unknowns = 0 (812 samples)\n", "log")
