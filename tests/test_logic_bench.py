# ==============================================================================
# test_logic_bench.py  reset test of sd_ctrl against unknown outputs
# ==============================================================================

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sd_ctrl.sv"
BENCH = ROOT / "rtl" / "sd_ctrl_tb.sv"

OUTPUTS = ["dac_hi", "dac_hi_b", "dac_lo", "dac_lo_b", "int_rst", "int_rst_b", "dout"]

# ------------------------------------------------------------------------------
# Conditions for the unknown value
# ------------------------------------------------------------------------------
# Each holds only once rst_n has been asserted and released. The short pulse
# and the late clock are timed in the copy itself, so that the bench's own
# sequence has to reach those cases.

AFTER_RESET = ("", "rst_sync_n")

SHORT_PULSE = ("""
    realtime reset_fall = 0;
    logic    short_pulse = 1'b0;
    always @(negedge rst_n) begin
        reset_fall  = $realtime;
        short_pulse = 1'b0;
    end
    always @(posedge rst_n) short_pulse = ($realtime - reset_fall < 10);
""", "short_pulse")

# No clock edge for 250 ns after the release, longer than a half period
LATE_CLOCK = ("""
    logic clock_seen = 1'b0;
    logic clock_late = 1'b0;
    always @(clk) begin
        clock_seen = 1'b1;
        clock_late = 1'b0;
    end
    always @(negedge rst_n) clock_seen = 1'b0;
    always @(posedge rst_n) begin
        #250;
        if (rst_n && !clock_seen) clock_late = 1'b1;
    end
""", "clock_late")

CONDITIONS = {"after_reset": AFTER_RESET, "short_pulse": SHORT_PULSE, "late_clock": LATE_CLOCK}


def make_unknown(text, output, condition):
    """Drive the output from a renamed core net, unknown while the condition holds."""
    declarations, expression = condition
    header, separator, body = text.partition(");\n")
    assert separator and f"output logic {output}" in header
    body, count = re.subn(rf"\b{output}\b", f"{output}_core", body)
    assert count > 0
    tail = body.rindex("endmodule")
    # The RTL has no timescale of its own, and the timed conditions need the bench's.
    return ("`timescale 1ns / 1ps\n" + header + separator + f"\n    logic {output}_core;\n" + body[:tail] + declarations
            + f"    assign {output} = ({expression}) ? 1'bx : {output}_core;\n\n" + body[tail:])


def run_bench(folder, rtl_text):
    rtl = folder / "sd_ctrl.sv"
    image = folder / "sd_ctrl_tb.vvp"
    rtl.write_text(rtl_text)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCH)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout
    return {name: int(value) for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_unchanged_rtl_is_clean(tmp_path):
    assert run_bench(tmp_path, RTL.read_text()) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("condition", CONDITIONS)
@pytest.mark.parametrize("output", OUTPUTS)
def test_unknown_output_is_counted(tmp_path, output, condition):
    text = make_unknown(RTL.read_text(), output, CONDITIONS[condition])
    figures = run_bench(tmp_path, text)
    assert figures["unknown_outputs"] > 0


@pytest.mark.parametrize("output", OUTPUTS)
def test_copy_without_unknowns_matches(tmp_path, output):
    # The renamed core net alone leaves the function unchanged.
    text = make_unknown(RTL.read_text(), output, ("", "1'b0"))
    assert run_bench(tmp_path, text) == {"failures": 0, "unknown_outputs": 0}
