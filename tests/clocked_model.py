# ------------------------------------------------------------------------------
# clocked_model.py    Icarus benches and runs of the cells' Verilog models
# ------------------------------------------------------------------------------
import subprocess


def bench(cell, steps, wait=40):
    """a test bench that sets VDD, VDDH, VSS, CLK and D at each step and prints Q under its label"""
    lines = ["`timescale 1ns / 1ps",
             "module bench;",
             "  reg clk, d, vdd_level, vddh_level, vss_level;",
             "  wire vdd = vdd_level, vddh = vddh_level, vss = vss_level;",
             "  wire q;",
             f"  {cell} dut (.D(d), .CLK(clk), .Q(q), .VDD(vdd), .VDDH(vddh), .VSS(vss));",
             "  initial begin"]
    for label, vdd, vddh, vss, clk, d in steps:
        lines += [f"    vdd_level = 1'b{vdd}; vddh_level = 1'b{vddh}; vss_level = 1'b{vss}; "
                  f"clk = 1'b{clk}; d = 1'b{d};",
                  f'    #{wait} $display("{label} %b", q);']
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(folder, model, text, *options):
    """the labelled values of Q that the bench printed with the model"""
    (folder / "bench.v").write_text(text)
    compiled = subprocess.run(["iverilog", *options, "-o", str(folder / "bench.vvp"), str(model),
                               str(folder / "bench.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return dict(line.split() for line in run.stdout.splitlines() if len(line.split()) == 2)
