import numpy as np
import pytest

import ota2_alone_post

FREQUENCY = np.logspace(3, 9, 241)


def two_pole(gain=1e3, first=1e4, second=2e7):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain=1e3, first=1e4, second=2e7):
    frequency = np.logspace(3, 9, 200001)
    s = 1j * frequency
    loop = gain / ((1 + s / first) * (1 + s / second))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index]))


def write(path, columns):
    table = [FREQUENCY]
    for column in columns:
        column = np.broadcast_to(np.asarray(column, complex), FREQUENCY.shape)
        table += [column.real, column.imag]
    header = "frequency " + " ".join(f"v{index} v{index}" for index in range(len(columns)))
    np.savetxt(path, np.column_stack(table), header=header, comments="")


def write_bench(folder, differential, common):
    # An ideal break: the driver follows the load with gain -T, and almost no current crosses the probe.
    leak = 1e-12
    write(folder / "diff_voltage.txt", [-differential / 2, differential / 2, 0.5, -0.5])
    write(folder / "diff_current.txt", [-leak / 2, leak / 2])
    write(folder / "cm_voltage.txt", [-common, 1.0])
    write(folder / "cm_current.txt", [-leak])


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = ota2_alone_post.main()
    return status, capsys.readouterr()


def figure(text, name):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1
    return values[0]


def test_known_margins(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, two_pole(), two_pole(gain=100, second=5e6))
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figure(printed.out, "pm_deg") == pytest.approx(exact_margin(), abs=0.3)
    assert figure(printed.out, "cm_pm_deg") == pytest.approx(exact_margin(gain=100, second=5e6), abs=0.3)


def test_loops_are_not_swapped(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, two_pole(second=5e6), two_pole(second=5e7))
    _, printed = run(tmp_path, monkeypatch, capsys)
    assert figure(printed.out, "pm_deg") < figure(printed.out, "cm_pm_deg") - 10


def test_inverted_loop_fails(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, -two_pole(), two_pole())
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "pm_deg =" not in printed.out.replace("cm_pm_deg =", "")
    assert "no negative-feedback loop" in printed.err


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, two_pole(), two_pole())
    (tmp_path / "diff_current.txt").unlink()
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 1 and "pm_deg =" not in printed.out.replace("cm_pm_deg =", "")
    (tmp_path / "diff_current.txt").write_text("frequency v0\n1 2\n3 4\n")
    status, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1
