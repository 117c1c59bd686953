import json
import shutil

import pytest

from sizing import unchanged
from sizing.compare import SIZES


@pytest.fixture
def pair(tmp_path):
    committed, fresh = tmp_path / "committed.json", tmp_path / "fresh.json"
    shutil.copy(SIZES, committed)
    shutil.copy(SIZES, fresh)
    return committed, fresh


def verdict(committed, fresh, capsys):
    with pytest.raises(SystemExit) as stop:
        unchanged.main([str(committed), str(fresh)])
    err = capsys.readouterr().err
    assert stop.value.code == 1
    assert len(err.splitlines()) == 1 and err.startswith("sizes: ")
    return err


def test_equal_files_pass(pair, capsys):
    unchanged.main([str(pair[0]), str(pair[1])])
    assert "byte for byte" in capsys.readouterr().out


def test_one_number_in_the_last_digit_fails(pair, capsys):
    committed, fresh = pair
    document = json.loads(fresh.read_text())
    document["predicted"]["tt"]["gain_db"] *= 1 + 1e-15
    fresh.write_text(json.dumps(document, indent=1) + "\n")
    err = verdict(committed, fresh, capsys)
    assert "at 1 value(s)" in err and "predicted/tt/gain_db" in err and "device table agrees" in err


def test_a_device_change_is_named(pair, capsys):
    committed, fresh = pair
    document = json.loads(fresh.read_text())
    document["devices"]["fc_stage"]["xm1"]["w"] += 0.005
    fresh.write_text(json.dumps(document, indent=1) + "\n")
    assert "device table differs" in verdict(committed, fresh, capsys)


def test_text_only_difference_fails(pair, capsys):
    committed, fresh = pair
    fresh.write_text(json.dumps(json.loads(fresh.read_text()), indent=2) + "\n")
    assert "in its text only" in verdict(committed, fresh, capsys)


@pytest.mark.parametrize("side", [0, 1])
def test_missing_file_fails(pair, capsys, side):
    pair[side].unlink()
    assert f"{pair[side]} is missing" in verdict(*pair, capsys)


@pytest.mark.parametrize("side", [0, 1])
def test_empty_file_fails(pair, capsys, side):
    pair[side].write_text("")
    assert f"{pair[side]} is empty" in verdict(*pair, capsys)


def test_truncated_file_fails(pair, capsys):
    committed, fresh = pair
    fresh.write_text(fresh.read_text()[:5000])
    assert f"{fresh} is not valid JSON" in verdict(committed, fresh, capsys)
