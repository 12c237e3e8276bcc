"""Tests of the crossed-corner table writer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossed_table  # noqa: E402

TABLE = "| Row | Limit |\n|---|---|\n| {row} | at least 1 |\n"


def run(folder: Path, row: str, lines: list) -> Path:
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(TABLE.format(row=row))
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


def test_values_land_in_their_corner_columns(tmp_path):
    first = run(tmp_path / "a", "gain", ["gain,fs,2.5,dB,schematic", "gain,sf,7.25,dB,schematic"])
    second = run(tmp_path / "b", "error", ['error,"sf, 3sigma of 2 samples",-0.45,mV,schematic',
                                           'error,"sf, 3sigma of 2 samples",0.21,mV,schematic',
                                           "error,fs_sample_1,0.1,mV,schematic"])
    out = tmp_path / "out.md"
    assert crossed_table.main([first, second], out, ["sf", "fs", "tt"]) == 0
    text = out.read_text()
    assert "| gain | 7.25 | 2.5 | not run |" in text
    assert "| error | -0.45, 0.21 | 0.1 | not run |" in text
    assert "| gain | at least 1 |" in text and "| error | at least 1 |" in text


def test_unknown_corner_fails(tmp_path):
    folder = run(tmp_path / "a", "gain", ["gain,nokit_corner,2.5,dB,schematic"])
    with pytest.raises(SystemExit, match="unknown corner"):
        crossed_table.main([folder], tmp_path / "out.md", ["sf", "fs"])


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossed_table.main([tmp_path / "absent"], tmp_path / "out.md", ["sf"])
    folder = tmp_path / "g"
    folder.mkdir()
    (folder / "table.md").write_text(TABLE.format(row="gain"))
    (folder / "values.csv").write_text("name,place,number\ngain,sf,1\n")
    with pytest.raises(SystemExit, match="garbled"):
        crossed_table.main([folder], tmp_path / "out.md", ["sf"])
    empty = run(tmp_path / "e", "gain", [])
    with pytest.raises(SystemExit, match="no values"):
        crossed_table.main([empty], tmp_path / "out.md", ["sf"])
