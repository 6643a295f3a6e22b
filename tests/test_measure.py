import types

import pytest

from benches import macro
from tools import bench


def test_parse_reads_figures():
    text = "Circuit: x\nrtrip               =  3.185744e+03\nvleg = 1.3\nNote: done\n"
    assert bench.parse(text) == {"rtrip": 3185.744, "vleg": 1.3}


@pytest.mark.parametrize("text", [
    "Error: measure  t1  when(WHEN) : out of interval\n meas tran t1 when v(a)=5 rise=1 failed!\nt2 = 1\n",
    "Circuit: x\nTimestep too small; time = 1e-9\nt2 = 1\n",
    "Circuit: x\nnothing printed\n",
    "",
    "Warning : voltage source vpre_s has non-increasing PWL time points.\nt2 = 1\n",
    "WARNING - time is too close to existing break.\nt2 = 1\n",
])
def test_parse_refuses_a_broken_run(text):
    with pytest.raises(bench.BenchError):
        bench.parse(text)


def test_parse_lets_a_repeated_subcircuit_pass():
    text = "Warning: redefinition of .subckt level_shifter, ignored\nt2 = 1\n"
    assert bench.parse(text) == {"t2": 1.0}


def test_parse_refuses_a_nonzero_exit():
    with pytest.raises(bench.BenchError, match="exited 1"):
        bench.parse("t = 1\n", returncode=1)


def supply_file(tmp_path, windows, vcore=1.8, step=1e-9):
    """wrdata columns (time, i(vvdd), time, i(vvcore), time, v(pre)): PRE low during each window, with its current."""
    lines, time = [], 0.0
    for low_ns, current in windows:
        for _ in range(20):
            lines.append((time, 0.0, vcore))
            time += step
        for _ in range(low_ns):
            lines.append((time, -current, 0.0))
            time += step
    for _ in range(20):
        lines.append((time, 0.0, vcore))
        time += step
    path = tmp_path / "supply.txt"
    path.write_text("".join(f" {t:.9e} {i:.6e} {t:.9e} 0 {t:.9e} {v:.3f}\n" for t, i, v in lines))
    return path, time


@pytest.mark.parametrize("order", [1, -1])
def test_row_read_current_takes_the_largest_row(tmp_path, order):
    currents = [1e-3, 1e-3, 1e-3, 4e-3, 1e-3, 1e-3, 1e-3, 2e-3][::order]
    path, end = supply_file(tmp_path, [(250, current) for current in currents])
    run = types.SimpleNamespace(vcore=1.8)
    # averages over each window equal the current within it, so the worst row is 4 mA
    assert macro.row_read_current(run, path, end) == pytest.approx(4.0, rel=0.02)


def test_row_read_current_needs_eight_rows(tmp_path):
    path, end = supply_file(tmp_path, [(250, 1e-3)] * 5)
    with pytest.raises(bench.BenchError, match="found 5 row reads"):
        macro.row_read_current(types.SimpleNamespace(vcore=1.8), path, end)


def test_row_read_current_refuses_garbled_data(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(bench.BenchError):
        macro.row_read_current(types.SimpleNamespace(vcore=1.8), path, 1.0)


def valid_file(folder, answers, vcore=1.8, step=10e-9):
    """wrdata columns (time, v(tvalid)) with the given number of rising edges."""
    lines, time = [], 0.0
    for _ in range(answers):
        lines += [(time, 0.0), (time + step, vcore)]
        time += 2 * step
    (folder / "valid.txt").write_text("".join(f" {t:.9e} {v:.3f}\n" for t, v in lines + [(time, 0.0)]))


def fake_runs(run, flip_read=None, flip_verify=None, weak=None, disturbed=None, answered_early=False, answers=8):
    valid_file(run.folder, answers)
    program, read = {}, {"ready_at": 6e-6, "held_pad_min": 4.59, "held_valid_max": 1.8 if answered_early else 0.0}
    for row in range(macro.ROWS):
        for col in range(macro.COLUMNS):
            blown = (row, col) in macro.PATTERN
            program[f"peak_{row}_{col}"] = 4.0 if blown else (0.2 if (row, col) == disturbed else 0.01)
            if blown:
                program[f"sel_{row}_{col}"] = 2.0 if (row, col) == weak else 3.8
                program[f"pad_{row}_{col}"] = 4.6
            bit = 16 * row + col
            value = blown != ((row, col) == flip_read)
            read[f"trim_before_{bit}"] = read[f"trim_after_{bit}"] = 1.8 * value
            verified = (blown and (row, col) not in macro.DRIFTED) != ((row, col) == flip_verify)
            read[f"verify_{row}_{col}"] = 1.8 * verified
    return program, read


def test_figures_count_each_kind_of_error(tmp_path, monkeypatch):
    run = types.SimpleNamespace(vcore=1.8, vpgm=4.6, corner="tt", folder=tmp_path)
    monkeypatch.setattr(macro, "row_read_current", lambda *args: 3.0)
    blown = macro.PATTERN[0]
    drifted = sorted(macro.DRIFTED)[0]
    virgin = next((row, col) for row in range(macro.ROWS) for col in range(macro.COLUMNS) if (row, col) not in macro.PATTERN)
    clean = macro.figures(run, *fake_runs(run))
    assert (tmp_path / "shadow.txt").read_text().splitlines()[-1] == "all 128 shadow bits match the pattern at tt"
    assert [clean[k] for k in ("write_errors", "read_errors", "drift_errors", "verify_errors")] == [0, 0, 0, 0]
    assert macro.figures(run, *fake_runs(run, weak=blown))["write_errors"] == 1
    assert macro.figures(run, *fake_runs(run, disturbed=virgin))["write_errors"] == 1
    assert macro.figures(run, *fake_runs(run, flip_read=virgin))["read_errors"] == 1
    verdict = (tmp_path / "shadow.txt").read_text().splitlines()[-1]
    assert verdict == f"1 shadow bit differs from the pattern at (row, column) ({virgin[0]}, {virgin[1]})"
    assert macro.figures(run, *fake_runs(run, flip_read=drifted))["drift_errors"] == 1
    assert macro.figures(run, *fake_runs(run, flip_verify=blown))["verify_errors"] == 1
    assert "1d" in (tmp_path / "shadow.txt").read_text()
    assert clean["pad_verify_answers"] == 0
    assert macro.figures(run, *fake_runs(run, answered_early=True))["pad_verify_answers"] == 1


@pytest.mark.parametrize("answers", [7, 9])
def test_figures_need_one_answer_a_verify(tmp_path, answers):
    run = types.SimpleNamespace(vcore=1.8, vpgm=4.6, corner="tt", folder=tmp_path)
    with pytest.raises(bench.BenchError, match=f"rose {answers} times"):
        macro.figures(run, *fake_runs(run, answers=answers))


def test_answers_refuses_garbled_data(tmp_path):
    (tmp_path / "valid.txt").write_text("1 2 3\n")
    with pytest.raises(bench.BenchError):
        macro.answers(types.SimpleNamespace(vcore=1.8), tmp_path / "valid.txt")
