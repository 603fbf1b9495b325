# ----------------------------------------------------------------------------
# test_flow_output_delay.py  output delay figures of the flow in OpenROAD
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Fixed cell delays of the case (ns)
#   slow: flop rise 0.3, fall 0.4; buffer rise 0.25, fall 0.1
#   fast: flop rise 0.12, fall 0.15; buffer rise 0.1, fall 0.04
NEAR_SLOW = 0.4
FAR_SLOW = 0.55
NEAR_FAST = 0.15
FAR_FAST = 0.22


def output_delay(tmp_path, ports, corner):
    """Runs flow/output_delay.tcl on the case; returns the delay or the error text."""
    script = tmp_path / "case.tcl"
    script.write_text(f"""
read_lef {CASES / "output_delay.lef"}
define_corners slow fast
read_liberty -corner slow {CASES / "output_delay_slow.lib"}
read_liberty -corner fast {CASES / "output_delay_fast.lib"}
read_verilog {CASES / "output_delay.v"}
link_design output_delay_case
read_sdc {CASES / "output_delay.sdc"}
source {ROOT / "flow" / "output_delay.tcl"}
if {{[catch {{output_delay {{{" ".join(ports)}}} {corner}}} result]}} {{
    puts "error = $result"
}} else {{
    puts "delay = $result"
}}
""")
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    answers = [line for line in run.stdout.splitlines()
               if line.startswith(("delay = ", "error = "))]
    assert len(answers) == 1, run.stdout
    kind, value = answers[0].split(" = ", 1)
    return float(value) if kind == "delay" else value


def test_later_edge_counts(tmp_path):
    # The flop's fall is later than its rise
    assert output_delay(tmp_path, ["near_out"], "slow") == pytest.approx(NEAR_SLOW, abs=1e-6)


@pytest.mark.parametrize("ports", [["near_out", "far_out"], ["far_out", "near_out"]])
def test_latest_port_in_both_orders(tmp_path, ports):
    assert output_delay(tmp_path, ports, "slow") == pytest.approx(FAR_SLOW, abs=1e-6)


def test_corners_apart(tmp_path):
    assert output_delay(tmp_path, ["near_out"], "fast") == pytest.approx(NEAR_FAST, abs=1e-6)
    assert output_delay(tmp_path, ["far_out", "near_out"], "fast") == pytest.approx(FAR_FAST, abs=1e-6)


@pytest.mark.parametrize("ports, corner", [
    (["loose_out"], "slow"),
    (["near_out", "loose_out"], "slow"),
    (["nothere"], "slow"),
    (["near_out"], "typical"),
])
def test_untimed_port_or_corner_fails(tmp_path, ports, corner):
    assert isinstance(output_delay(tmp_path, ports, corner), str)
