import json

import pytest

from wadrel.layout.areas import END, START, AreaError, main, read_areas, replace_table, table


def write_report(path, figures):
    path.write_text(json.dumps({"figures": figures}))
    return path


def test_table_in_name_order_with_values(tmp_path):
    report = write_report(tmp_path / "report.json", {"b.area_um2": 20.04, "a.area_um2": 1234.56, "a.wiring_fF": 3})
    areas = read_areas(report, ["b", "a"])
    text = table(areas, "report.json")
    assert text.index("``a``") < text.index("``b``")
    assert "1234.6" in text and "20.0" in text


@pytest.mark.parametrize("value", [None, 0, -3.0, "12", float("nan"), True])
def test_missing_or_garbled_area_fails(tmp_path, value):
    figures = {"a.area_um2": 10.0}
    if value is not None:
        figures["b.area_um2"] = value
    report = write_report(tmp_path / "report.json", figures)
    with pytest.raises(AreaError, match="b"):
        read_areas(report, ["a", "b"])


def test_unreadable_report_fails(tmp_path):
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(AreaError):
        read_areas(tmp_path / "report.json", ["a"])
    with pytest.raises(AreaError):
        read_areas(tmp_path / "absent.json", ["a"])


def test_markers_needed_once_and_in_order():
    body = "head\n" + START + "\nold\n" + END + "\ntail\n"
    assert replace_table(body, "NEW") == "head\nNEW\ntail\n"
    for broken in ["no markers", END + "\n" + START, START + START + END]:
        with pytest.raises(AreaError):
            replace_table(broken, "NEW")


def test_command_fails_without_report(tmp_path, capsys):
    document = tmp_path / "doc.rst"
    document.write_text(START + "\n" + END + "\n")
    assert main([str(tmp_path / "absent.json"), str(document)]) == 1
    assert "areas:" in capsys.readouterr().err
