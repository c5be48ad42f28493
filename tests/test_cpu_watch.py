# ------------------------------------------------------------------------------
# test_cpu_watch.py    CPU table of ngspice runs on known records
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import cpu_watch  # noqa: E402

TICKS = cpu_watch.TICKS


def stat_line(comm, utime, stime, start):
    # fields 3 to 22 of /proc/PID/stat, with distinct values around the three read
    fields = ["S"] + [str(1000 + k) for k in range(10)] + [str(utime), str(stime)]
    fields += [str(2000 + k) for k in range(6)] + [str(start), "4096"]
    return "4242 (%s) %s\n" % (comm, " ".join(fields))


def fake_process(proc, pid, comm, cwd, utime, stime, start):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "comm").write_text(comm + "\n")
    (folder / "stat").write_text(stat_line(comm, utime, stime, start))
    os.symlink(cwd, folder / "cwd")


def test_stat_sums_user_and_system_time():
    cpu_s, start = cpu_watch.parse_stat(stat_line("ng (odd) spice", 3 * TICKS, 1 * TICKS, 777))
    assert cpu_s == pytest.approx(4.0)
    assert start == 777


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        cpu_watch.parse_stat("4242 ngspice S 1 2 3")


def test_sample_keeps_ngspice_only(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, 11, "ngspice", "/p/build/signoff/x/spec/mod_h/tt", 60 * TICKS, 0, 5)
    fake_process(proc, 12, "python3", "/p", 99 * TICKS, 0, 6)
    runs = {}
    cpu_watch.sample(runs, proc=str(proc))
    assert list(runs) == [("11", 5)]
    assert runs[("11", 5)]["cpu_s"] == pytest.approx(60.0)


def test_table_sums_runs_and_puts_the_largest_first():
    runs = [("startup", "tt", 30.0), ("mod_h", "tt", 120.0), ("mod_h", "ff_cold", 60.0)]
    for order in (runs, runs[::-1]):
        lines = cpu_watch.table(order).splitlines()
        assert lines[2] == "| mod_h | 2 | 3.0 |"
        assert lines[3] == "| startup | 1 | 0.5 |"
        assert lines[4] == "| all ngspice runs of this sign-off | 3 | 3.5 |"


def test_read_names_bench_and_run(tmp_path):
    path = tmp_path / "cpu.csv"
    runs = {("1", 1): {"pid": "1", "start": 1, "cwd": "/p/build/signoff/a/spec/int1_settle/ss_hot", "cpu_s": 90.0}}
    cpu_watch.write(runs, str(path))
    assert cpu_watch.read(str(path)) == [("int1_settle", "ss_hot", 90.0)]


@pytest.mark.parametrize("text", [
    "",
    "pid,start,cwd,cpu_s\n",
    "pid,start,cwd,cpu_s\n1,1,/p/build/other,3.0\n",
    "pid,start,cwd\n1,1,/p/build/signoff/a/spec/b/tt\n",
    "pid,start,cwd,cpu_s\n1,1,/p/build/signoff/a/spec/b/tt,many\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "cpu.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        cpu_watch.table(cpu_watch.read(str(path)))


def test_missing_record_fails(tmp_path):
    script = os.path.join(HERE, "..", "tools", "cpu_watch.py")
    result = subprocess.run([sys.executable, script, "table", str(tmp_path / "none.csv")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def read_runs(tmp_path, folders, root="/p"):
    """Write one run for each (folder, CPU seconds) and read them back as the table sees them."""
    path = tmp_path / "cpu.csv"
    runs = {(str(pid), 1): {"pid": str(pid), "start": 1, "cwd": cwd, "cpu_s": cpu_s}
            for pid, (cwd, cpu_s) in enumerate(folders, start=1)}
    cpu_watch.write(runs, str(path))
    return sorted(cpu_watch.read(str(path), root=root))


def test_runs_outside_the_project_are_apart(tmp_path):
    assert read_runs(tmp_path, [
        ("/p/build/signoff/a/spec/startup/tt", 60.0),
        ("/var/tmp/signoff-x1/p/build/signoff/a/spec/startup/tt", 30.0),
        ("/p2/build/signoff/a/spec/startup/tt", 6.0),
        ("/w/p/build/crossings/spec/startup/tt", 12.0),
    ]) == [
        ("startup", "tt", 60.0), ("startup (fault copy)", "tt", 30.0),
        ("startup (other run on the machine)", "tt", 6.0), ("startup (other run on the machine)", "tt", 12.0)]


def test_other_runs_stay_out_of_the_total(tmp_path):
    lines = cpu_watch.table([("mod_h", "tt", 120.0), ("sw_ron (fault copy)", "ss_cold", 60.0),
                             ("startup (other run on the machine)", "tt", 600.0)]).splitlines()
    assert "| all ngspice runs of this sign-off | 2 | 3.0 |" in lines
    assert lines[-1] == "| startup (other run on the machine), not counted | 1 | 10.0 |"
    assert lines.index("| mod_h | 1 | 2.0 |") < lines.index("| sw_ron (fault copy) | 1 | 1.0 |")


def test_fault_runs_inside_the_project_are_apart(tmp_path):
    assert read_runs(tmp_path, [
        ("/p/build/signoff/a/spec/sw_ron/tt", 3.0),
        ("/p/build/signoff/a/faults/slip/run/spec/sw_ron/tt", 9.0),
    ]) == [("sw_ron", "tt", 3.0), ("sw_ron (fault copy)", "tt", 9.0)]


def test_block_runs_count_to_their_bench(tmp_path):
    runs = read_runs(tmp_path, [("/p/build/signoff/a/spec/model/tt/blocks_h", 50.0),
                                ("/p/build/signoff/a/spec/model/tt_sample_3/blocks_h", 40.0),
                                ("/p/build/signoff/a/spec/mod_h/ss_hot/blocks_h", 30.0)])
    assert runs == [("mod_h", "ss_hot", 30.0), ("model", "tt", 50.0), ("model", "tt_sample_3", 40.0)]
    with pytest.raises(ValueError):
        read_runs(tmp_path, [("/p/build/signoff/a/spec/model/tt/scratch", 50.0)])
