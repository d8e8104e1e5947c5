"""The integral-path accumulator of rtl/ inside ngspice, through d_cosim and Icarus Verilog."""

import subprocess
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "accumulator.sv"
FRACTION_BITS = 12
FULL_SCALE = (1 << (8 + FRACTION_BITS)) - 1
MODULE = "accumulator_cosim"
SETTLED = "settled"

# Raised after the falling edge of ref_clk at which the last WINDOW decisions first balance within LIMIT,
# counting only windows that end at decision MINIMUM or later. The delay lets the code that this edge
# sets reach the dac before ngspice stops on it.
MONITOR = """
    // balance of the last decisions
    logic [{window_top}:0] recent = '0;
    logic [15:0] decided = 16'd0;
    logic [{window_top}:0] next_recent;
    int late_count;

    assign next_recent = {{recent[{window_top_less}:0], late}};

    initial settled = 1'b0;

    always_comb begin
        late_count = 0;
        for (int k = 0; k <= {window_top}; k++)
            late_count += next_recent[k];
    end

    always @(negedge ref_clk) begin
        recent <= next_recent;
        if (decided != 16'hffff)
            decided <= decided + 16'd1;
        if (decided + 17'd1 >= {minimum} && 2 * late_count - {window} <= {limit}
                && {window} - 2 * late_count <= {limit})
            settled <= #{delay} 1'b1;
    end
"""

WRAPPER = """`timescale 1ps/1ps

module {module} #(
    parameter logic [19:0] PRESET_VALUE = 20'd{value},
    parameter logic [11:0] PRESET_RESIDUE = 12'd{residue},
    parameter logic [1:0] GEAR = 2'd{gear},
    parameter logic [1:0] FIRST_GEAR = 2'd{first_gear},
    parameter int FIRST_DECISIONS = {first_decisions}
) (
    input  logic       ref_clk,
    input  logic       late,
    output logic [7:0] code_change{settled_port}
);

    localparam logic [20:0] PRESET_SUM = {{1'b0, PRESET_VALUE}} + {{9'd0, PRESET_RESIDUE}};
    localparam logic [7:0] PRESET_CODE = PRESET_SUM[20] ? 8'd255 : PRESET_SUM[19:12];

    logic reset_n = 1'b1;
    logic ready = 1'b0;
    logic [7:0] code;
    logic [7:0] decisions = 8'd0;

    // acquisition gear for the first decisions, then the run's own gear
    always_ff @(negedge ref_clk)
        if (decisions != 8'hff)
            decisions <= decisions + 8'd1;

    accumulator #(.RESET_VALUE(PRESET_VALUE), .RESET_RESIDUE(PRESET_RESIDUE)) core (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .hold(1'b0),
        .gear(decisions < FIRST_DECISIONS ? FIRST_GEAR : GEAR),
        .late(late),
        .load(1'b0),
        .load_value(20'd0),
        .load_residue(12'd0),
        .code(code),
        .value(),
        .residue()
    );

    // d_cosim starts every output at 0, so the bits leave as changes from the preset code
    // and the operating point already sees the preset
    assign code_change = ready ? code ^ PRESET_CODE : 8'd0;

    // a reset pulse after time zero, since a register only resets on an edge of reset_n
    initial begin
        #1 reset_n = 1'b0;
        #1 reset_n = 1'b1;
        ready = 1'b1;
    end
{monitor}
endmodule
"""


def to_counts(code, residue=0.0):
    """Accumulator value and residue as integers in units of 2^-12 code LSB."""
    value = min(max(round(code * (1 << FRACTION_BITS)), 0), FULL_SCALE)
    residue = round((residue % 1.0) * (1 << FRACTION_BITS)) % (1 << FRACTION_BITS)
    return value, residue


class Settle(NamedTuple):
    """Balance that ends a run: the last window decisions within limit, from decision minimum on."""
    minimum: int
    window: int = 20
    limit: int = 4
    delay: float = 1.5e-9


def _monitor(settle):
    if settle is None:
        return "", ""
    if not (2 <= settle.window <= settle.minimum < 1 << 16 and 0 <= settle.limit < settle.window):
        raise ValueError(f"settle window {settle.window}, limit {settle.limit} and minimum {settle.minimum} "
                         "do not fit")
    if not 0 < settle.delay < 1e-6:
        raise ValueError(f"settle delay {settle.delay:g} s is outside 0 to 1 us")
    text = MONITOR.format(window_top=settle.window - 1, window_top_less=settle.window - 2, window=settle.window,
                          minimum=settle.minimum, limit=settle.limit, delay=round(settle.delay * 1e12))
    return f",\n    output logic       {SETTLED}", text


def compile_wrapper(folder, code, gear, residue=0.0, first_gear=None, first_decisions=0, settle=None):
    """Write the wrapper with its presets and compile it with rtl/accumulator.sv; return the image.

    With first_gear, the first first_decisions decisions use that gear. With settle, the wrapper has a
    second output that rises once the decisions balance as settle asks.
    """
    first_gear = gear if first_gear is None else first_gear
    if gear not in (0, 1, 2, 3) or first_gear not in (0, 1, 2, 3):
        raise ValueError(f"gears {first_gear} and {gear} must be 0 to 3")
    if not 0 <= first_decisions < 255:
        raise ValueError(f"{first_decisions} first decisions is outside 0 to 254")
    settled_port, monitor = _monitor(settle)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    value, counts = to_counts(code, residue)
    wrapper = folder / f"{MODULE}.sv"
    wrapper.write_text(WRAPPER.format(module=MODULE, value=value, residue=counts, gear=gear,
                                      first_gear=first_gear, first_decisions=first_decisions,
                                      settled_port=settled_port, monitor=monitor))
    image = folder / f"{MODULE}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", MODULE, "-o", str(image), str(wrapper), str(SOURCE)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed on the accumulator wrapper:\n" + result.stdout + result.stderr)
    return image


def accumulator(folder, code, gear, residue=0.0, adc_delay=2e-12, logic_delay=2e-12, dac_edge=3e-12,
                ref_clk="ref_clk", late="late", code_n="code_n", prefix="acc", first_gear=None, first_decisions=0,
                settle=None):
    """SPICE lines of the accumulator between analog ref_clk, late and the inverted code nodes.

    The code leaves on code_n0 to code_n7 (0 or vdd, code_n<k> = NOT code[k]), and a kit inverter
    on every bit gives the dac its true code. With settle, node settled_node(prefix) rises to vdd
    once the decisions balance.
    """
    image = compile_wrapper(folder, code, gear, residue, first_gear, first_decisions, settle)
    value, counts = to_counts(code, residue)
    preset_code = min((value + counts) >> FRACTION_BITS, 255)
    digital_in = [f"{prefix}_ref_d", f"{prefix}_late_d"]
    digital_out = [f"{prefix}_change{bit}" for bit in range(7, -1, -1)]
    if settle is not None:
        digital_out.append(f"{prefix}_{SETTLED}_d")
    lines = [
        f".model {prefix}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={adc_delay:g} fall_delay={adc_delay:g}",
        f".model {prefix}_logic d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay={logic_delay:g}",
        f".model {prefix}_dac_keep dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"input_load=1e-15 t_rise={dac_edge:g} t_fall={dac_edge:g}",
        f".model {prefix}_dac_flip dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd/2}} "
        f"input_load=1e-15 t_rise={dac_edge:g} t_fall={dac_edge:g}",
        f"A{prefix}_adc [{ref_clk} {late}] [{' '.join(digital_in)}] {prefix}_adc",
        f"A{prefix}_logic [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_logic",
    ]

    # code_n is high where the preset bit is 0, so those bits use the flipped levels
    for bit in range(8):
        kind = "keep" if preset_code >> bit & 1 else "flip"
        lines.append(f"A{prefix}_dac{bit} [{prefix}_change{bit}] [{code_n}{bit}] {prefix}_dac_{kind}")
    if settle is not None:
        lines.append(f"A{prefix}_{SETTLED} [{prefix}_{SETTLED}_d] [{settled_node(prefix)}] {prefix}_dac_keep")
    return lines


def settled_node(prefix="acc"):
    return f"{prefix}_{SETTLED}"


def code_inverters(code_n="code_n", code="code", supply="vdd", ground="0", prefix="acc"):
    """Kit inverters from the bridge outputs to the dac's code inputs."""
    return [f"X{prefix}_inv{bit} {ground} {supply} {code_n}{bit} {code}{bit} INVx1_ASAP7_75t_R"
            for bit in range(8)]


def reference(code, gear, decisions, residue=0.0):
    """Bit-true codes of the accumulator: the preset's own code, then one after each decision."""
    value, residue = to_counts(code, residue)
    step = (2048, 256, 32, 4)[gear]
    codes = []
    for late in [None, *decisions]:
        if late is not None:
            value = min(value + step, FULL_SCALE) if late else max(value - step, 0)
        total = value + residue
        residue = total & ((1 << FRACTION_BITS) - 1)
        codes.append(min(total >> FRACTION_BITS, 255))
    return codes
