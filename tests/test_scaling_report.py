import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import scaling_report  # noqa: E402

CASES = Path(__file__).parent / "cases" / "scaling_report"
RUN = ["--run", "unsure scale --profile ci --jobs 4", "abc1234", "2025-01-01"]


def copied(tmp_path):
    for name in ("fits.csv", "gate.csv"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edited(tmp_path, name, old, new):
    folder = copied(tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new, 1))
    return folder


def report(folder, capsys):
    assert scaling_report.main(["--folder", str(folder), *RUN]) == 0
    return capsys.readouterr().out


# REPORT
def test_report_of_the_made_run(capsys):
    text = report(CASES, capsys)
    assert "| Command | `unsure scale --profile ci --jobs 4` |" in text and "| Commit | abc1234 |" in text
    # The 2 ps floor makes -4.8% at 200 ps worse than +9% at 20 ps.
    assert ("The worst was fall_transition 320 ps 46.08 fF at 0.55 V 105 C, -9.60 ps (-4.80%) against a bound "
            "of 10.00 ps.") in text
    assert "compared 6 times, and 3 lay past the bound. The worst was fall_transition 320 ps 46.08 fF at 0.225 V 25 C" in text
    assert "| alpha | 1.810 to 2.430 | 1.900 to 2.310 | 2.310 to 2.780 | 2.420 to 2.860 |" in text
    assert "| c (ps) | 19.63 to 96.34 | 8.39 to 110.80 | 0.78 to 14.65 | 8.17 to 18.12 |" in text
    assert "| b (1/V) | -35.99 to -34.76 | -40.08 to -35.66 | -38.06 to -36.50 | -39.03 |" in text
    assert "| forms cross at 25 C | 1 of 2 | 0 of 2 | 1 of 2 | 0 of 2 |" in text
    assert ("| worst gated error | -1.41% (320 ps 46.08 fF, 0.35 V 85 C) | +4.50% (320 ps 46.08 fF, 0.45 V 85 C) | "
            "-2.04% (5 ps 0.72 fF, 0.4 V 55 C) | -4.80% (320 ps 46.08 fF, 0.55 V 105 C) |") in text
    assert "| simple model, worst | -14.64% (5 ps 0.72 fF, 0.45 V 85 C) |" in text
    assert "| refused range, past the bound | 0 of 1 | 1 of 2 | 0 of 1 | 2 of 2 |" in text
    assert "Fits that failed" not in text


def test_failed_fit_is_listed_and_left_out_of_the_ranges(tmp_path, capsys):
    folder = edited(tmp_path, "fits.csv", '0.2 V 25 C,9.0,4.5,0.45 V 85 C,',
                    '0.2 V 25 C,9.0,4.5,0.45 V 85 C,Va above its bound')
    text = report(folder, capsys)
    assert "| points fitted | 2 of 2 | 1 of 2 | 2 of 2 | 2 of 2 |" in text
    assert "| alpha | 1.810 to 2.430 | 2.310 | 2.310 to 2.780 |" in text
    assert "- rise_transition 320 ps 46.08 fF: Va above its bound" in text


def test_refused_rows_absent_read_as_none(tmp_path, capsys):
    folder = copied(tmp_path)
    lines = (folder / "gate.csv").read_text().splitlines(True)
    (folder / "gate.csv").write_text("".join(line for line in lines if not line.startswith("refused,")))
    text = report(folder, capsys)
    assert "| refused range, worst | none | none | none | none |" in text and "In the refused range" not in text


# WORST
GATED = [{"name": "a", "error_ps": 1.8, "bound_ps": 2.0, "error_pct": 9.0},
         {"name": "b", "error_ps": -9.6, "bound_ps": 10.0, "error_pct": -4.8}]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_gated_is_the_largest_share_of_its_bound_in_either_order(reverse):
    entries = GATED[::-1] if reverse else GATED
    assert scaling_report.worst_gated(entries)["name"] == "b"
    assert scaling_report.worst_relative(entries)["name"] == "a"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_ties_go_to_the_larger_error_then_the_name(reverse):
    tied = [{"name": "a", "error_ps": 2.0, "bound_ps": 4.0, "error_pct": 5.0},
            {"name": "b", "error_ps": -1.0, "bound_ps": 2.0, "error_pct": -5.0}]
    entries = tied[::-1] if reverse else tied
    assert scaling_report.worst_gated(entries)["name"] == "a"
    assert scaling_report.worst_relative(entries)["name"] == "b"
    assert scaling_report.worst_gated([]) is None and scaling_report.worst_relative([]) is None


# GARBLED INPUT
@pytest.mark.parametrize("name, column", [("fits.csv", "b_per_v"), ("fits.csv", "crossed_85c"),
                                          ("gate.csv", "role"), ("gate.csv", "bound_ps")])
def test_missing_column_fails(tmp_path, capsys, name, column):
    folder = copied(tmp_path)
    text = (folder / name).read_text()
    header, rest = text.split("\n", 1)
    (folder / name).write_text(header.replace(column, column + "_x", 1) + "\n" + rest)
    assert scaling_report.main(["--folder", str(folder), *RUN]) == 1
    assert f"no column {column}" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["fits.csv", "gate.csv"])
@pytest.mark.parametrize("header", [False, True])
def test_empty_file_fails(tmp_path, capsys, name, header):
    folder = copied(tmp_path)
    first = (folder / name).read_text().split("\n", 1)[0] + "\n" if header else ""
    (folder / name).write_text(first)
    assert scaling_report.main(["--folder", str(folder), *RUN]) == 1
    assert ("no rows" if header else "empty") in capsys.readouterr().err


@pytest.mark.parametrize("name", ["fits.csv", "gate.csv"])
def test_missing_file_fails(tmp_path, capsys, name):
    folder = copied(tmp_path)
    (folder / name).unlink()
    assert scaling_report.main(["--folder", str(folder), *RUN]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("name, old, new, message", [
    ("fits.csv", "2.43,1.12", "2.43x,1.12", "alpha '2.43x' is not a number"),
    ("fits.csv", "0.3101,0.445,1.445,False", "0.3101,0.445,1.445,no", "crossed_25c 'no' is neither"),
    ("fits.csv", "cell_fall,delay,5.0", "cell_falls,delay,5.0", "table 'cell_falls' is none of"),
    ("fits.csv", "0.2 V 25 C,-0.31,-0.25,0.475 V 25 C,\n", "0.2 V 25 C,-0.31\n", "not as many fields"),
    ("gate.csv", "gated,cell_rise,delay,5.0", "held,cell_rise,delay,5.0", "role 'held' is none of"),
    ("gate.csv", ",-0.31,", ",nan,", "error_ps is nan"),
    ("gate.csv", "6.2,False", "6.2,false", "missed 'false' is neither"),
])
def test_garbled_field_fails(tmp_path, name, old, new, message):
    folder = edited(tmp_path, name, old, new)
    with pytest.raises(scaling_report.ReportError, match=message):
        scaling_report.read_fits(folder / "fits.csv")
        scaling_report.read_gate(folder / "gate.csv")


def test_table_without_a_gated_comparison_fails(tmp_path):
    folder = copied(tmp_path)
    lines = (folder / "gate.csv").read_text().splitlines(True)
    (folder / "gate.csv").write_text("".join(line for line in lines if not line.startswith("gated,cell_fall,")))
    with pytest.raises(scaling_report.ReportError, match="no gated comparison of cell_fall"):
        scaling_report.read_gate(folder / "gate.csv")


def test_table_without_a_fitted_point_fails(tmp_path):
    folder = copied(tmp_path)
    lines = (folder / "fits.csv").read_text().splitlines(True)
    (folder / "fits.csv").write_text("".join(line for line in lines if not line.startswith("cell_rise,")))
    with pytest.raises(scaling_report.ReportError, match="no fitted point of cell_rise"):
        scaling_report.read_fits(folder / "fits.csv")


def test_run_is_required(capsys):
    with pytest.raises(SystemExit):
        scaling_report.main(["--folder", str(CASES)])
