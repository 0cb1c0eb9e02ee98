import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import findings_report  # noqa: E402

LISTING = Path(__file__).parent / "cases" / "findings_report" / "tables.csv"


def flagged(text, cell):
    """Rows of the cell's table of tables past the limit."""
    section = text.split(f"## {cell}\n", 1)[1].split("Every table:", 1)[0]
    return [line for line in section.splitlines() if line.startswith("| ") and not line.startswith(("| Arc", "| ---"))]


def test_report_lists_tables_just_past_each_limit(capsys):
    assert findings_report.main([str(LISTING), "--corner", "ff", "--run", "made listing"]) == 0
    text = capsys.readouterr().out
    # 10.1% is listed and 9.9% is not; 2.1 ps over 10 ps is listed and 1.9 ps is not; 3.0 ps over 40 ps is
    # within 10% and 4.1 ps is not.
    assert flagged(text, "DFFHQNx1") == [
        "| CLK->QN rising_edge | cell_rise | -10.1% | -20.0% | 320, 46.08 | no cause |",
        "| CLK->D setup_rising | rise_constraint | +2.10 ps | +5.50 ps | 5, 320 | no cause |"]
    assert flagged(text, "DLLx1") == [
        "| CLK->CLK min_pulse_width | rise_constraint | -4.10 ps | -9.00 ps | 320 | rise/fall swap |"]
    assert "| undecided | 1 |" in text and "| no cause | 4 |" in text and "| rise/fall swap | 1 |" in text
    assert "| swap cannot be seen | 1 |" in text
    assert flagged(text, "DHLx2") == []
    assert "| D->Q combinational | cell_rise | 49 | -4.0% | swap cannot be seen |" in text
    assert text.count("| CLK->D setup_rising |") == 3      # once past the limit, twice among every table


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",verdict,", ",outcome,", 1), "no column verdict"),
    (lambda text: text.replace(",undecided,", ",maybe,", 1), "are not the rules' own"),
    (lambda text: text.replace(",ff,", ",tt,", 1), "tables of tt, not ff"),
    (lambda text: text.splitlines()[0] + "\n", "no table"),
    (lambda text: "", "No columns"),
])
def test_garbled_listing_fails(tmp_path, change, message):
    listing = tmp_path / "tables.csv"
    listing.write_text(change(LISTING.read_text()))
    with pytest.raises(findings_report.ReportError, match=message):
        findings_report.read(listing, "ff")


def test_missing_listing_fails(tmp_path):
    assert findings_report.main([str(tmp_path / "tables.csv"), "--corner", "ff", "--run", "none"]) == 1
