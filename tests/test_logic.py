import re
import subprocess
from pathlib import Path

import pytest

from eldring import logic_sim, model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"


def simulate(folder, top, sources):
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_reset_leaves_no_unknown_output(tmp_path):
    output = simulate(tmp_path, "reset_tb", [*sorted(RTL.glob("*.sv")), BENCHES / "reset_tb.sv"])
    found = re.search(r"^reset_unknown_outputs = (\d+)$", output, re.MULTILINE)
    assert found is not None, output
    assert found.group(1) == "0", output


def test_reset_test_sees_a_missing_reset(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in RTL.glob("*.sv"):
        (rtl / source.name).write_text(source.read_text())
    registers = rtl / "registers.sv"
    text = registers.read_text()
    assert "            reg_rdata <= '0;\n" in text
    registers.write_text(text.replace("            reg_rdata <= '0;\n", "            reg_rdata <= reg_rdata;\n", 1))
    output = simulate(tmp_path, "reset_tb", [*sorted(rtl.glob("*.sv")), BENCHES / "reset_tb.sv"])
    assert "reset_unknown_outputs = 8" in output, output


def test_accumulator(tmp_path):
    output = simulate(tmp_path, "accumulator_tb", [RTL / "accumulator.sv", BENCHES / "accumulator_tb.sv"])
    summary = re.search(r"accumulator_tb: (\d+) errors", output)
    assert summary is not None, output
    assert summary.group(1) == "0", output


def test_sequencer_schedule_follows_the_start_code(tmp_path):
    output = simulate(tmp_path, "sequencer_tb", [RTL / "sequencer.sv", BENCHES / "sequencer_tb.sv"])
    assert "sequencer_tb done" in output, output
    lines = re.findall(r"^schedule (steady|alternating) start (\d+) settle (\d+) gear (\d+) decisions (\d+) (\d+) (\d+) "
                       r"state (\d+)$", output, re.MULTILINE)
    assert len(lines) == 12, output
    for kind, start, settle, gear, *decisions, state in lines:
        shallow = int(start) >= 224
        limit = 5 if kind == "alternating" else (256 if shallow else 64)
        assert int(settle) == (64 if shallow else 16), (kind, start)
        assert int(gear) == (1 if shallow else 0), (kind, start)
        assert [int(value) for value in decisions] == [0 if shallow else limit, limit, limit], (kind, start)
        assert int(state) == 6, (kind, start)
    stop = re.search(r"^divider stop waited (\d+) wrong (\d+) then state (\d+)$", output, re.MULTILINE)
    assert stop is not None, output
    assert stop.groups() == ("40", "0", "1"), output


@pytest.fixture(scope="module")
def detector(tmp_path_factory):
    folder = tmp_path_factory.mktemp("detector")
    output = simulate(folder, "lock_detector_tb", [RTL / "lock_detector.sv", RTL / "synchroniser.sv",
                                                   BENCHES / "lock_detector_tb.sv"])
    assert "lock_detector_tb done" in output, output
    return output


def detector_figure(output, pattern):
    found = re.findall("^" + pattern + "$", output, re.MULTILINE)
    assert found, (pattern, output)
    return found


def test_lock_rises_after_one_balanced_window(detector):
    assert detector_figure(detector, r"acquisition low (\d+) of 300") == ["300"]
    periods = int(detector_figure(detector, r"balanced lock (-?\d+)")[0])
    assert 63 <= periods <= 66
    assert detector_figure(detector, r"windows late (\d+) low (\d+) of 256") == [("15", "256"), ("49", "256")]


def test_one_sided_windows_keep_lock(detector):
    assert detector_figure(detector, r"one-sided windows low (\d+) of 2048") == ["0"]


def test_unmatched_edge_drops_lock_for_two_windows(detector):
    found = detector_figure(detector, r"edges (\d) fell (-?\d+) relock (-?\d+)")
    assert [edges for edges, _, _ in found] == ["0", "2"]
    for _, fell, relock in found:
        assert 0 <= int(fell) <= 4
        assert 128 <= int(relock) <= 134


def test_first_balanced_window_after_a_slip_is_spent(detector):
    found = detector_figure(detector, r"recovery (\d+) fell (-?\d+) relock (-?\d+)")
    assert [late for late, _, _ in found] == ["30", "40"]
    for late, fell, relock in found:
        assert 0 <= int(fell) <= 4
        windows = 2 if late == "30" else 3
        assert 64 * windows <= int(relock) <= 64 * windows + 6, (late, relock)


def test_run_of_512_drops_lock(detector):
    assert detector_figure(detector, r"run 511 late (\d) fell (-?\d+)") == [("0", "-1"), ("1", "-1")]
    found = detector_figure(detector, r"run 512 late (\d) fell (-?\d+) relock (-?\d+)")
    assert [late for late, _, _ in found] == ["0", "1"]
    for _, fell, relock in found:
        assert 511 <= int(fell) <= 516
        assert 128 <= int(relock) <= 134


def test_acquisition_slips_on_a_difference_of_two(detector):
    assert detector_figure(detector, r"acquisition one missed slips (\d+)") == ["0"]
    assert detector_figure(detector, r"acquisition two missed slips (\d+)") == ["1"]


def expected_band(counts):
    """Slowest band still at or above 64, or band 0, against the next slower band: the nearer to 64."""
    reaching = [band for band, count in enumerate(counts) if count >= 64]
    result = max(reaching) if reaching else 0
    if result == len(counts) - 1:
        return result
    return result + 1 if abs(counts[result + 1] - 64) < abs(counts[result] - 64) else result


@pytest.fixture(scope="module")
def calibration(tmp_path_factory):
    folder = tmp_path_factory.mktemp("calibration")
    output = simulate(folder, "calibration_tb", [RTL / "band_search.sv", RTL / "gain_trim.sv",
                                                 RTL / "trim_tables.sv", BENCHES / "calibration_tb.sv"])
    assert "calibration_tb done" in output, output
    return output


def test_band_search_keeps_the_nearest_count(calibration):
    lines = re.findall(r"^search ([\d ]+) band (\d+)$", calibration, re.MULTILINE)
    assert len(lines) == 55
    for counts, band in lines:
        counts = [int(value) for value in counts.split()]
        assert len(counts) == 16
        assert int(band) == expected_band(counts), counts
        assert int(band) == model.band_choice(lambda index: counts[index]), counts


def test_band_search_ties_go_to_the_faster_band(calibration):
    lines = re.findall(r"^search ([\d ]+) band (\d+)$", calibration, re.MULTILINE)
    chosen = {}
    for counts, band in lines:
        counts = [int(value) for value in counts.split()]
        result = max([index for index, count in enumerate(counts) if count >= 64], default=-1)
        if 0 <= result < 15:
            chosen[(counts[result], counts[result + 1])] = int(band) - result
    # 67 and 61 both lie 3 from the target
    assert chosen[(67, 61)] == 0
    assert chosen[(66, 61)] == 0 and chosen[(67, 62)] == 1
    assert chosen[(64, 63)] == 0 and chosen[(65, 63)] == 0 and chosen[(66, 63)] == 1
    assert chosen[(68, 60)] == 0 and chosen[(69, 60)] == 1
    assert chosen[(70, 58)] == 0 and chosen[(69, 58)] == 0 and chosen[(71, 58)] == 1


def test_band_search_reads_each_window_on_its_own(calibration):
    lines = re.findall(r"^sequence ((?:\d+:\d+ ?)+) band (\d+)$", calibration, re.MULTILINE)
    assert len(lines) == 200
    lengths = set()
    for pairs, band in lines:
        windows = [tuple(int(value) for value in pair.split(":")) for pair in pairs.split()]
        lengths.add(len(windows))
        taken = iter(windows)
        measured = []

        def read(index):
            expected, count = next(taken)
            measured.append((index, expected))
            return count

        assert model.band_choice(read) == int(band), windows
        assert all(index == expected for index, expected in measured), windows
        assert len(measured) == len(windows), windows
    assert lengths == {4, 5}


def test_gain_trim_follows_the_integer_rules(calibration):
    lines = re.findall(r"^trim (\d+) (\d+) pump (\d+) start (\d+) out (\d)$", calibration, re.MULTILINE)
    assert len(lines) == 477
    out_of_range = 0
    pumps = set()
    for low, high, pump, start, out in lines:
        low, high, pump, start, out = map(int, (low, high, pump, start, out))
        difference = high - low
        if difference <= 0:
            assert out == 1
            out_of_range += 1
            continue
        unclamped = 16 + model.round_ratio((256 ** 2 - low ** 2) * 224, high ** 2 - low ** 2)
        reach = 0 <= unclamped <= 255
        assert start == model.start_code(low, difference), (low, high)
        assert out == (not (model.trim_in_range(difference, 56, start=start) and reach)), (low, high)
        assert out == model.calibration_fails(low, high, 56), (low, high)
        assert pump == model.pump_code_for(difference, 56, start=start), (low, high)
        out_of_range += out
        pumps.add(pump)
    assert 0 < out_of_range < len(lines)
    assert pumps == set(range(8))


def test_band_rule_orders():
    assert expected_band([70, 67, 62] + [10] * 13) == 2
    assert expected_band([70, 66, 62] + [10] * 13) == 1
    assert expected_band([70, 68, 58] + [10] * 13) == 1
    assert expected_band([60, 50] + [10] * 14) == 0
    assert expected_band([200] * 16) == 15


def test_lock_time_at_typical(tmp_path):
    parameters = model.Parameters.from_json(ROOT / "tests" / "cases" / "model_tt.json")
    times = logic_sim.lock_times(parameters, [250e6], [0.0, 8.0], tmp_path)
    assert [(fref, phase) for fref, phase, _ in times] == [(250e6, 0.0), (250e6, 8.0)]
    for _, _, seconds in times:
        assert seconds is not None and 1e-6 < seconds < 5e-6


def test_lock_time_none_without_lock(tmp_path):
    parameters = model.Parameters.from_json(ROOT / "tests" / "cases" / "model_tt.json")
    parameters.table = parameters.table * 0.45
    times = logic_sim.lock_times(parameters, [250e6], [0.0], tmp_path)
    assert times == [(250e6, 0.0, None)]


def test_build_fails_on_garbled_logic(tmp_path):
    broken = tmp_path / "eldring_logic.sv"
    broken.write_text("module eldring_logic (input logic ref_clk;\nendmodule\n")
    with pytest.raises(logic_sim.SimulationError):
        logic_sim.build(tmp_path, rtl=[broken])
