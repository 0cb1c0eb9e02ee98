import os
import re
from pathlib import Path

from unsure.check import mapping

CASES = Path(__file__).parent / "cases"
FLOP = "DFFHQNx1_ASAP7_75t_R"
LATCH = "DHLx2_ASAP7_75t_R"
GATE = "ICGx2_ASAP7_75t_R"


def shipped_tt():
    return Path(os.environ["FLOW_HOME"]) / "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"


def reduced(tmp_path, cells, dropped=()):
    """The shipped tt library cut down to the named cells, with the dropped attribute lines removed."""
    text = shipped_tt().read_text()
    starts = [match.start() for match in re.finditer(r"^  cell \(", text, re.M)]
    bounds = zip(starts, starts[1:] + [text.rstrip().rfind("}")])
    kept = [text[start:end] for start, end in bounds if re.match(r"  cell \((\S+)\)", text[start:]).group(1) in cells]
    assert len(kept) == len(cells)
    body = text[:starts[0]] + "".join(kept) + "}\n"
    for attribute in dropped:
        body = re.sub(rf"^\s*{attribute} : [^;]*;\n", "", body, flags=re.M)
    path = tmp_path / "reduced.lib"
    path.write_text(body)
    return path


# LIBRARIES THAT MAP
def test_flop_only_library_maps_every_flop(tmp_path, build):
    result = mapping.check(reduced(tmp_path, [FLOP]))
    assert result.passed, result.failures
    assert result.parts == ("flop",)
    assert result.flops > 0 and result.mapped_flops == result.flops
    assert result.cells == {FLOP: result.flops}


def test_flop_latch_and_clock_gate_map(tmp_path, build):
    result = mapping.check(reduced(tmp_path, [FLOP, LATCH, GATE]))
    assert result.passed, result.failures
    assert result.parts == ("flop", "latch", "clock_gate")
    assert result.mapped_flops == result.flops
    assert result.latches == 1 and result.mapped_latches == 1
    assert result.converted > 0 and result.gates >= 1


# LIBRARIES THAT FAIL
def test_library_without_sequential_cell_fails(build):
    result = mapping.check(CASES / "mapping_no_storage.lib")
    assert not result.passed
    assert "no flop or latch cell" in result.failures[0]


def test_clock_gate_that_converts_nothing_fails(tmp_path, build):
    result = mapping.check(reduced(tmp_path, [FLOP, GATE], dropped=["clock_gate_enable_pin"]))
    assert not result.passed
    assert result.converted == 0
    assert any("clockgate converted no flops" in reason for reason in result.failures)


def test_clock_gate_without_its_attribute_fails(tmp_path, build):
    result = mapping.check(reduced(tmp_path, [FLOP, GATE], dropped=["clock_gating_integrated_cell"]))
    assert not result.passed
    assert any("no clock_gating_integrated_cell" in reason for reason in result.failures)


def test_latch_only_library_fails_on_the_flops(tmp_path, build):
    result = mapping.check(reduced(tmp_path, [LATCH]))
    assert not result.passed
    assert "Yosys stopped" in result.failures[0]


def test_missing_library_fails(tmp_path, build):
    result = mapping.check(tmp_path / "absent.lib")
    assert not result.passed
    assert "missing" in result.failures[0]


def test_time_out_fails(tmp_path, build):
    result = mapping.check(reduced(tmp_path, [FLOP]), time_limit=0.01)
    assert not result.passed
    assert "did not finish" in result.failures[0]


# COMMAND
def test_command_fails_without_written_libraries(tmp_path, build, capsys):
    profile = tmp_path / "one.toml"
    profile.write_text('name = "one"\ncorners = ["tt"]\n')
    assert mapping.main(["--profile", str(profile)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("tt: FAIL") and "0 of 1 libraries map" in output


def test_profile_that_scales_maps_the_named_uses_too(tmp_path):
    profile = tmp_path / "scaled.toml"
    profile.write_text('name = "scaled"\ncorners = ["tt"]\n\n[scaling]\ncell = "DFFHQNx1"\n')
    assert mapping.profile_corners(str(profile)) == ["tt", "near_threshold_typ", "hot_85c"]
    plain = tmp_path / "plain.toml"
    plain.write_text('name = "plain"\ncorners = ["tt"]\n')
    assert mapping.profile_corners(str(plain)) == ["tt"]


def test_missing_scaled_library_fails(tmp_path, build, capsys):
    profile = tmp_path / "scaled.toml"
    profile.write_text('name = "scaled"\ncorners = ["near_threshold_typ"]\n\n[scaling]\ncell = "DFFHQNx1"\n')
    assert mapping.main(["--profile", str(profile)]) == 1
    assert "near_threshold_typ: FAIL" in capsys.readouterr().out
