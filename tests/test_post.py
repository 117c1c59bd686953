from measure.post import report
from measure.thd import MeasureError


def test_report_prints_figures_and_marks_a_dead_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []

    def live(path):
        seen.append(path)
        return True, {"settle_us": 0.123456789}

    assert report("wave.txt", live, "no figure") == 0
    assert seen == [tmp_path / "wave.txt"]
    assert capsys.readouterr().out == "settle_us = 0.123457\n"
    assert report("wave.txt", lambda path: (True, {"gain_vv": 0.999993412}), "", digits=8) == 0
    assert capsys.readouterr().out == "gain_vv = 0.99999341\n"
    assert report("wave.txt", lambda path: (False, {"vout_start_v": 0.2}), "before the steps") == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("dead:")


def test_report_fails_on_a_record_it_cannot_measure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def garbled(path):
        raise MeasureError("garbled line 3")

    assert report("wave.txt", garbled, "") == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "garbled line 3" in captured.err
