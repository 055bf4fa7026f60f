from test_memory import macro_waves
from rfmeasure import memory
from rfmeasure.__main__ import main


def write(waves, path, extra=None):
    names = list(waves.columns)
    columns = [waves.columns[name] for name in names]
    if extra:
        names.append(extra[0])
        columns.append(0 * waves.time + extra[1])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_checkerboard_figures(build, tmp_path, capsys):
    schedule = memory.write_then_read_schedule(1, 3)
    path = tmp_path / "waves.txt"
    write(macro_waves(build, schedule, flip=(10, 3)), path, ("v(pattern)", 1.0))
    assert main(["checkerboard", str(path)]) == 0
    out = capsys.readouterr().out
    assert "errors = 1" in out
    assert "flags = 0" in out


def test_unknown_pattern_level_fails(build, tmp_path):
    schedule = memory.write_then_read_schedule(0, 3)
    path = tmp_path / "waves.txt"
    write(macro_waves(build, schedule), path, ("v(pattern)", 0.5))
    assert main(["checkerboard", str(path)]) == 1


def test_missing_file_and_missing_reads_fail(tmp_path):
    assert main(["checkerboard", str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "waves.txt"
    path.write_text("time v(vdd)\n0 1.2\n1e-9 1.2\n")
    assert main(["window", str(path)]) == 1
    assert main(["window", str(path), "--reads", "1:2"]) == 1


def test_entry_without_a_pd_rise_fails(build, tmp_path):
    schedule = memory.write_then_read_schedule(0, 3)
    path = tmp_path / "waves.txt"
    waves = macro_waves(build, schedule)
    write(waves, path, ("v(pattern)", 0.0))
    text = path.read_text().splitlines()
    # PD held low for the whole run
    text[0] += " v(pd)"
    text[1:] = [line + " 0.0" for line in text[1:]]
    path.write_text("\n".join(text) + "\n")
    assert main(["entry", str(path)]) == 1
    assert main(["wake", str(path)]) == 1


def test_window_figures_need_the_shadow_close(build, tmp_path, capsys):
    from test_window import read_waves
    waves = read_waves(build, [(1, -112e-12, 1, False), (2, 1.48e-9, 0, True)])
    path = tmp_path / "waves.txt"
    write(waves, path, ("shadow_close", -10e-12))
    assert main(["window", str(path), "--reads", "1:1,2:1"]) == 0
    out = capsys.readouterr().out
    assert "band_reads = 1" in out
    assert "band_flags = 0" in out
    assert "close_gap_ps = 30." in out or "close_gap_ps = 29." in out
    write(waves, path)
    assert main(["window", str(path), "--reads", "1:1,2:1"]) == 1
