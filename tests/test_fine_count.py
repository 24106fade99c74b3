# Fine count arithmetic of the code logic
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

BENCH = """`timescale 1ps/1ps
module fine_count_bench;
  logic [3:0] phase = 4'b0001;
  logic [2:0] laps;
  logic [1:0] stage;
  logic [12:0] code;
  logic past_range, error;

  tdc_code #(.N_OFFSET(0)) dut (
    .phase, .x_low(2'b11), .y_low(2'b11), .x_s1(7'd3), .x_s2(7'd3), .y_s1(7'd3), .y_s2(7'd3),
    .laps, .stage, .code, .past_range, .error
  );

  initial begin
    for (int l = 0; l < 5; l++)
      for (int s = 0; s < 4; s++) begin
        laps = l[2:0];
        stage = s[1:0];
        #1 $display("laps %0d stage %0d code %0d error %0d", l, s, code, error);
      end
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def codes(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.skip("iverilog is not installed")
    folder = tmp_path_factory.mktemp("fine_count")
    bench = folder / "bench.sv"
    bench.write_text(BENCH)
    binary = folder / "bench.vvp"
    print("compiling tdc_code with Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/tdc_code.sv"), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    found = {}
    for line in output.splitlines():
        if line.startswith("laps "):
            words = line.split()
            found[int(words[1]), int(words[3])] = (int(words[5]), int(words[7]))
    return found


def test_every_lap_and_stage_is_read(codes):
    assert sorted(codes) == [(laps, stage) for laps in range(5) for stage in range(4)]


def test_fine_count_is_four_laps_plus_stage(codes):
    # Stage i is given as i - 1, so n = 4 L + i - 1 = 4 laps + stage
    zero, _ = codes[0, 0]
    for (laps, stage), (code, _) in codes.items():
        assert zero - code == 4 * laps + stage, (laps, stage)


def test_code_at_a_known_reference_edge(codes):
    # Phase 0001 gives k = 1 and R = PH3; Y reads lap 3 * 4 + 2 = 14, so 8 (4 * 14 + 3) - n
    for (laps, stage), (code, error) in codes.items():
        assert code == 8 * (4 * 14 + 3) - (4 * laps + stage)
        assert error == 0
