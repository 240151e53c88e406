import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import kowsar_model  # noqa: E402

HEADER = """* tt level={level}
.include /kit/corners/tt.spice
.temp {temp}
.param vdd=1.8
{level_line}"""


def key(tmp_path, monkeypatch, level="0.45", temp="27", netlist="* cells\n", with_level=True):
    header = tmp_path / f"header_{level}_{temp}_{with_level}.spice"
    header.write_text(HEADER.format(level=level, temp=temp,
                                    level_line=f".param level={level}" if with_level else ""))
    cells = tmp_path / f"cells_{hash(netlist)}.spice"
    cells.write_text(netlist)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": temp,
                        "SIGNOFF_SEED": "1"}.items():
        monkeypatch.setenv(name, str(value))
    return kowsar_model.characterization_key()


def test_levels_share_one_characterization(tmp_path, monkeypatch):
    first = key(tmp_path, monkeypatch, level="-0.45")
    assert key(tmp_path, monkeypatch, level="0.45") == first
    # the model bench's header has no level at all
    assert key(tmp_path, monkeypatch, with_level=False) == first
    # each bench's netlist starts with a comment naming the bench
    assert key(tmp_path, monkeypatch, netlist="* The cells of bench model\n* cells\n") == first


def test_temperature_written_either_way(tmp_path, monkeypatch):
    # a row's --at temp=0 writes .temp 0.0, the corner's own temperature .temp 0
    assert key(tmp_path, monkeypatch, temp="0") == key(tmp_path, monkeypatch, temp="0.0")


def test_corner_and_netlist_change_the_key(tmp_path, monkeypatch):
    first = key(tmp_path, monkeypatch)
    assert key(tmp_path, monkeypatch, temp="100") != first
    assert key(tmp_path, monkeypatch, netlist="* cells\nC1 a b 1f\n") != first
