import re
import shutil
import subprocess

import pytest

from eldring import cosim

PERIOD = 4000
TESTBENCH = """`timescale 1ps/1ps
module settle_tb;
    logic ref_clk = 1'b0;
    logic late = 1'b0;
    logic [7:0] code_change;
    logic settled;
    logic [{top}:0] pattern = {count}'b{bits};

    accumulator_cosim dut (.ref_clk(ref_clk), .late(late), .code_change(code_change), .settled(settled));

    always #{half} ref_clk = ~ref_clk;

    // late changes on the rising edge, the decision is taken on the falling one
    initial begin
        for (int k = 0; k < {count}; k++) begin
            @(posedge ref_clk);
            late = pattern[{top} - k];
        end
        @(posedge ref_clk);
        #{half};
        $display("done");
        $finish;
    end

    always @(posedge settled) $display("settled at %0t", $time);
endmodule
"""


def settled_time(tmp_path, decisions, settle):
    image = cosim.compile_wrapper(tmp_path, 100.0, 2, settle=settle)
    bits = "".join("1" if late else "0" for late in decisions)
    bench = tmp_path / "settle_tb.sv"
    bench.write_text(TESTBENCH.format(top=len(bits) - 1, count=len(bits), bits=bits, half=PERIOD // 2))
    wrapper = tmp_path / f"{cosim.MODULE}.sv"
    run = tmp_path / "settle_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "settle_tb", "-o", str(run), str(bench), str(wrapper),
                    str(cosim.SOURCE)], check=True, capture_output=True, text=True)
    assert image.exists()
    result = subprocess.run(["vvp", "-n", str(run)], capture_output=True, text=True)
    assert result.returncode == 0 and "done" in result.stdout, result.stdout + result.stderr
    found = re.search(r"settled at (\d+)", result.stdout)
    return int(found.group(1)) if found else None


def falling_edge(decision):
    """Time of the falling edge of ref_clk that takes decision number decision (from 1)."""
    return (2 * decision) * (PERIOD // 2)


def expected(decisions, settle):
    for end in range(settle.minimum, len(decisions) + 1):
        recent = decisions[end - settle.window:end]
        if abs(2 * sum(recent) - len(recent)) <= settle.limit:
            return end
    return None


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@needs_icarus
def test_settled_rises_at_the_first_balanced_window(tmp_path):
    decisions = [1] * 30 + [0, 1] * 15
    settle = cosim.Settle(minimum=25, window=20, limit=4, delay=1.5e-9)
    end = expected(decisions, settle)
    assert end == 45
    assert settled_time(tmp_path, decisions, settle) == falling_edge(end) + 1500


@needs_icarus
def test_early_decisions_count_as_late_ones_do(tmp_path):
    decisions = [0] * 30 + [1, 0] * 15
    settle = cosim.Settle(minimum=25, window=20, limit=4, delay=1.5e-9)
    assert settled_time(tmp_path, decisions, settle) == falling_edge(expected(decisions, settle)) + 1500


@needs_icarus
def test_no_window_before_the_minimum(tmp_path):
    decisions = [0, 1] * 30
    settle = cosim.Settle(minimum=36, window=20, limit=0, delay=1e-9)
    assert settled_time(tmp_path, decisions, settle) == falling_edge(36) + 1000


@needs_icarus
def test_unbalanced_run_never_settles(tmp_path):
    decisions = [1] * 14 + [0] * 2 + [1] * 20
    settle = cosim.Settle(minimum=20, window=20, limit=4, delay=1e-9)
    assert expected(decisions, settle) is None
    assert settled_time(tmp_path, decisions, settle) is None


@pytest.mark.parametrize("settle", [cosim.Settle(minimum=10, window=20), cosim.Settle(minimum=30, limit=20),
                                    cosim.Settle(minimum=30, delay=0.0)])
def test_impossible_settle_is_refused(tmp_path, settle):
    with pytest.raises(ValueError):
        cosim.compile_wrapper(tmp_path, 100.0, 2, settle=settle)


def test_settled_node_is_bridged_only_when_asked(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.skip("iverilog is not installed")
    plain = cosim.accumulator(tmp_path / "plain", 100.0, 2)
    watched = cosim.accumulator(tmp_path / "watched", 100.0, 2, settle=cosim.Settle(minimum=30))
    assert not any(cosim.settled_node() in line for line in plain)
    assert sum(cosim.settled_node() in line for line in watched) == 2


STOPPED_DECK = """stop test
vramp a 0 pwl(0 0 10n 1)
rload a 0 1k
.tran 1p 20n 0 10p
.control
{stop}
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(a)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("stopping", [True, False])
def test_run_stopped_on_its_condition_has_not_failed_only_when_asked(tmp_path, stopping):
    from eldring import core, spice
    text = STOPPED_DECK.format(stop="stop when v(a) > 0.5")
    if stopping:
        core._run_followed(text, tmp_path, "stopped", [], stopping=True)
        waves = spice.read_table(tmp_path / "waves.txt")
        assert 4.9e-9 < waves["time"][-1] < 5.2e-9
    else:
        with pytest.raises(spice.SimulationError):
            core._run_followed(text, tmp_path, "stopped", [], stopping=False)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_stopping_run_that_fails_otherwise_still_fails(tmp_path):
    from eldring import core, spice
    text = STOPPED_DECK.format(stop="stop when v(a) > 0.5").replace("rload a 0 1k", "rload a 0 1k\nxmissing a 0 nothing")
    with pytest.raises(spice.SimulationError):
        core._run_followed(text, tmp_path, "broken", [], stopping=True)


def test_deck_carries_the_stop_condition():
    from eldring import core
    plain = core.deck(core.Setup(band=3, stop=1e-9))
    stopped = core.deck(core.Setup(band=3, stop=1e-9, stop_when="v(acc_settled) > 0.35"))
    assert "stop when" not in plain
    lines = stopped.splitlines()
    assert lines.index("stop when v(acc_settled) > 0.35") == lines.index(".control") + 1


def test_accumulator_image_under_capitals_is_refused():
    from eldring import core, spice
    line = '.model acc_logic d_cosim simulation="ivlng" sim_args=["/work/Build/loop/accumulator.vvp"]'
    with pytest.raises(spice.SimulationError, match="capitals"):
        core._check_accumulator(core.Setup(band=0, accumulator=[line]))
    core._check_accumulator(core.Setup(band=0, accumulator=[line.replace("Build", "build")]))


def test_cosim_that_did_not_start_fails():
    from eldring import core, spice
    setup = core.Setup(band=0, accumulator=["x"])
    with pytest.raises(spice.SimulationError, match="did not start"):
        core._check_cosim(setup, "d_cosim: unable to open input file accumulator.vvp")
    core._check_cosim(setup, "no trouble")
    core._check_cosim(core.Setup(band=0), "unable to open input file")
