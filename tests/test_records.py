import numpy as np
import pytest

from anotherm.model import ModelError
from anotherm.records import error_lines, mismatch_lines, read_model_sweep, sample_of, sweep_lines


def write_run(folder, seed=7, curvature=1e-4, errors=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* typical sample {seed}\n.option seed={seed} method=gear\n.temp 27\n")
    temps = np.arange(-40.0, 126.0)
    ratio = 2.0 + 0.01 * temps + curvature * temps * (temps - 100)
    errors = np.zeros_like(temps) if errors is None else errors
    lines = ["temp_c ratio error_c cores_c rings_c i_ptat_ua i_const_ua f_ptat_mhz f_ref_mhz"]
    for temp, value, error in zip(temps, ratio, errors):
        lines.append(f"{temp} {value} {error} {error / 2} {error / 2} {2 + temp / 100} 2.5 40 20")
    (folder / "model_sweep.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_sample_slope_and_values_at_27c(tmp_path):
    sample = sample_of(write_run(tmp_path / "run"))
    # ratio rises 1.0 from 0 to 100 C, so the code rises 2^11 / 100 a degree
    assert sample.slope_lsb == pytest.approx(20.48)
    assert sample.ratio == pytest.approx(2.27 + 1e-4 * 27 * -73)
    assert sample.i_ptat_ua == pytest.approx(2.27)
    assert sample.seed == 7


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_of_either_sign(tmp_path, sign):
    errors = np.zeros(166)
    errors[10], errors[150] = 0.8 * sign, -1.2 * sign
    sample = sample_of(write_run(tmp_path / "run", errors=errors))
    assert sample.error_c == pytest.approx(-1.2 * sign)
    assert sample.error_at_c == 110.0


def test_mismatch_table_picks_the_worst_sample(tmp_path):
    samples = []
    for seed, worst in ((3, 0.5), (1, -2.5), (2, 1.0)):
        errors = np.zeros(166)
        errors[0] = worst
        samples.append(sample_of(write_run(tmp_path / f"run{seed}", seed=seed, errors=errors)))
    text = "\n".join(mismatch_lines("slow", samples))
    assert "worst 2.50 C" in text
    assert "0 of 3 samples over 3 C and 1 over 1.5 C" in text


def test_one_sample_is_no_spread(tmp_path):
    with pytest.raises(ModelError, match="at least 2"):
        mismatch_lines("fast", [sample_of(write_run(tmp_path / "run"))])


def test_sweep_lines_keep_every_degree(tmp_path):
    lines = sweep_lines(read_model_sweep(write_run(tmp_path / "run") / "model_sweep.txt"))
    assert lines[0].split() == ["temp_c", "ratio", "error_c", "f_ptat_mhz", "f_ref_mhz"]
    assert lines[1].split()[3:] == ["40.0000", "20.0000"]
    assert len(lines) == 167


def test_missing_column_fails(tmp_path):
    (tmp_path / "model_sweep.txt").write_text("temp_c ratio\n1 2\n3 4\n")
    with pytest.raises(ModelError, match="no column error_c"):
        read_model_sweep(tmp_path / "model_sweep.txt")


def test_garbled_sweep_fails(tmp_path):
    path = write_run(tmp_path / "run") / "model_sweep.txt"
    path.write_text(path.read_text().replace("2.5 40", "2.5 forty", 1))
    with pytest.raises(ModelError, match="other than numbers"):
        read_model_sweep(path)


def test_run_without_sweep_or_seed_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        sample_of(tmp_path)
    run = write_run(tmp_path / "run")
    (run / "header.spice").write_text("* typical\n.option seed=1\n")
    with pytest.raises(ModelError, match="names no mismatch sample"):
        sample_of(run)


def test_error_lines_one_column_a_sample_in_seed_order(tmp_path):
    temps = np.arange(-40.0, 126.0)
    runs = [write_run(tmp_path / "b", seed=9, errors=temps / 100), write_run(tmp_path / "a", seed=3)]
    lines = error_lines(runs)
    assert lines[0].split() == ["temp_c", "seed_3", "seed_9"]
    assert lines[-1].split() == ["125.0", "+0.000", "+1.250"]


def test_error_lines_without_runs_fail():
    with pytest.raises(ModelError, match="no sample runs"):
        error_lines([])
