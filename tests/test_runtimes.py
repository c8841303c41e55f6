import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import runtimes  # noqa: E402

LOG = "Circuit: bench\n\nNo. of Data Rows : 12\nTotal elapsed time (seconds) = {seconds} \nNote: done\n"


def make_runs(folder, bench, seconds, place="spec"):
    for number, value in enumerate(seconds):
        run = folder / place / bench / f"tt_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(LOG.format(seconds=value))


def table(capsys, folders):
    status = runtimes.main([str(folder) for folder in folders])
    return status, capsys.readouterr()


def test_sums_runs_of_each_bench(tmp_path, capsys):
    folder = tmp_path / "vesta_retain"
    make_runs(folder, "margins", [2.0, 4.0])
    make_runs(folder, "pattern", [300.0])
    status, out = table(capsys, [folder])
    assert status == 0
    assert "| vesta_retain | margins | 2 | 0.1 | 3.0 |" in out.out
    assert "| vesta_retain | pattern | 1 | 5.0 | 300.0 |" in out.out
    assert "| all | | 3 | 5.1 | |" in out.out


def test_fault_copies_counted_apart(tmp_path, capsys):
    folder = tmp_path / "vesta_retain"
    make_runs(folder, "pattern", [120.0])
    make_runs(folder, "pattern", [240.0, 60.0], place="faults/wordline_pullup/run/spec")
    status, out = table(capsys, [folder])
    assert status == 0
    assert "| vesta_retain | pattern | 1 | 2.0 | 120.0 |" in out.out
    assert "| vesta_retain | faults | 2 | 5.0 | 150.0 |" in out.out


def test_last_time_in_a_log_counts(tmp_path, capsys):
    folder = tmp_path / "array"
    make_runs(folder, "array_standby", [1.0])
    log = folder / "spec" / "array_standby" / "tt_0" / "run.log"
    log.write_text(LOG.format(seconds=1.0) + LOG.format(seconds=30.0))
    status, out = table(capsys, [folder])
    assert "| array | array_standby | 1 | 0.5 | 30.0 |" in out.out


def test_run_without_time_fails(tmp_path, capsys):
    folder = tmp_path / "vesta_retain"
    make_runs(folder, "stress", [100.0, 100.0])
    (folder / "spec" / "stress" / "tt_1" / "run.log").write_text("Circuit: bench\nError: no such vector\n")
    status, out = table(capsys, [folder])
    assert status == 1
    assert "no run time" in out.err


def test_garbled_time_fails(tmp_path, capsys):
    folder = tmp_path / "vesta_retain"
    make_runs(folder, "stress", [100.0])
    (folder / "spec" / "stress" / "tt_0" / "run.log").write_text("Total elapsed time (seconds) = 1.2.3x\n")
    status, _ = table(capsys, [folder])
    assert status == 1


def test_missing_folder_fails(tmp_path, capsys):
    status, out = table(capsys, [tmp_path / "nothing"])
    assert status == 1
    assert "missing" in out.err


def test_bench_without_runs_fails(tmp_path, capsys):
    folder = tmp_path / "vesta_retain"
    (folder / "spec" / "power").mkdir(parents=True)
    status, out = table(capsys, [folder])
    assert status == 1
    assert "no runs" in out.err


def make_commands(folder, bench, seconds, place="spec"):
    for number, value in enumerate(seconds):
        run = folder / place / bench / f"tt_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"access_ns = 3.1\ncpu_s = {value}\n")


def test_command_benches_count_their_cpu(tmp_path, capsys):
    folder = tmp_path / "vesta_retain"
    make_runs(folder, "pattern", [300.0])
    make_commands(folder, "model", [60.0, 120.0])
    make_commands(folder, "model", [90.0], place="faults/wordline_pullup_model/run/spec")
    status, out = table(capsys, [folder])
    assert status == 0
    assert "| vesta_retain | model | 2 | 3.0 | 90.0 |" in out.out
    assert "| vesta_retain | faults | 1 | 1.5 | 90.0 |" in out.out


def test_command_without_cpu_fails(tmp_path, capsys):
    folder = tmp_path / "vesta_retain"
    make_commands(folder, "flow", [60.0])
    (folder / "spec" / "flow" / "tt_0" / "command.log").write_text("route_violations = 0\n")
    status, out = table(capsys, [folder])
    assert status == 1
    assert "cpu_s" in out.err
