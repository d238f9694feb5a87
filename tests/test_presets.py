import pytest

from filament import spicerun
from filament.spicerun import PresetError

TABLE = """* presets
.func by_corner(id, tt, slow, fast, slowcold)
+ {id == 0 ? tt : id == 1 ? slow : id == 2 ? fast : id == 3 ? slowcold : 1e30}
.param preset_band = {by_corner(corner_id, 7, 2, 12, 3)}
.param preset_trim = {by_corner(corner_id, 6, 11, 4, 9)}
.param preset_vtune = {by_corner(corner_id, 1.4443, 1.0336, 1.50, 0.98)}
"""


def written(tmp_path, text):
    path = tmp_path / "presets.sp"
    path.write_text(text)
    return path


def test_preset_known_answer_by_corner_id(tmp_path):
    path = written(tmp_path, TABLE)
    corners, table = spicerun.preset_table(path)
    assert corners == ["tt", "slow", "fast", "slowcold"]
    assert spicerun.preset(1, path) == {"band": 2, "trim": 11, "vtune": pytest.approx(1.0336)}
    assert spicerun.preset(3, path)["trim"] == 9
    assert spicerun.preset(0, path)["vtune"] != spicerun.preset(2, path)["vtune"]


def test_project_presets_key_every_corner():
    corners, table = spicerun.preset_table()
    assert corners == ["tt", "slow", "fast", "slowcold", "fasthot", "slowbcs", "fastwcs"]
    assert {"band", "trim", "vtune", "c1", "amp", "vbdrop", "lock_offset_ps"} <= set(table)


def test_corner_id_out_of_the_table_fails(tmp_path):
    path = written(tmp_path, TABLE)
    with pytest.raises(PresetError, match="corner_id 4 has no column"):
        spicerun.preset(4, path)
    with pytest.raises(PresetError, match="corner_id -1"):
        spicerun.preset(-1, path)


def test_short_or_garbled_column_fails(tmp_path):
    with pytest.raises(PresetError, match="3 values for 4 corners"):
        spicerun.preset_table(written(tmp_path, TABLE.replace("7, 2, 12, 3)", "7, 2, 12)")))
    with pytest.raises(PresetError, match="not a number"):
        spicerun.preset_table(written(tmp_path, TABLE.replace("1.0336", "1.03x")))
    with pytest.raises(PresetError, match="no by_corner"):
        spicerun.preset_table(written(tmp_path, TABLE.replace(".func by_corner", ".func other")))


def test_code_that_is_no_code_fails(tmp_path):
    with pytest.raises(PresetError, match="preset_trim at fast is 4.5"):
        spicerun.preset(2, written(tmp_path, TABLE.replace("6, 11, 4, 9", "6, 11, 4.5, 9")))
    with pytest.raises(PresetError, match="preset_band at slow is 16"):
        spicerun.preset(1, written(tmp_path, TABLE.replace("7, 2, 12, 3", "7, 16, 12, 3")))


def test_corner_id_comes_from_signoff():
    assert spicerun.corner_id({"SIGNOFF_CORNER_ID": "2"}) == 2
    with pytest.raises(PresetError, match="not set"):
        spicerun.corner_id({})
    with pytest.raises(PresetError, match="not an integer"):
        spicerun.corner_id({"SIGNOFF_CORNER_ID": "fast"})


def configured_corners():
    import tomllib

    corners = {}
    for path in (spicerun.PRESETS.parents[1] / "signoff" / "txpll.limits.toml",
                 spicerun.PRESETS.parents[1] / "benches" / "crossings.toml"):
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            corners[corner["name"]] = corner["params"]["corner_id"]
    return corners


def test_every_configured_corner_has_its_own_column():
    names, _ = spicerun.preset_table()
    corners = configured_corners()
    assert set(corners) == set(names)
    for name, number in corners.items():
        assert names[number] == name


def test_hand_header_gives_each_corner_its_configured_id():
    import re

    header = (spicerun.PRESETS.parents[1] / "benches" / "header.sh").read_text()
    found = dict((name, int(number)) for name, number in re.findall(r"^\s+(\w+)\)\s+id=(\d+);", header, re.M))
    assert found == configured_corners()
