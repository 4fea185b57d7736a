# ------------------------------------------------------------------------------
# test_model_run.py    command-line runs of the real-number model
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

MODEL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model")

IDEAL = {
    "a_gm_us": 130, "a_c_ff": 390, "a_ts_ns": 1e4, "a_g_loss": 0,
    "a_q_ped_na": 0, "a_q_lin": 0, "a_q_quad_per_ua": 0,
    "b_gm_us": 130, "b_c_ff": 390, "b_ts_ns": 1e4, "b_g_loss": 0,
    "b_q_ped_na": 0, "b_q_lin": 0, "b_q_quad_per_ua": 0,
    "m_gain": 0, "m_off_na": 0, "m_tau_rise_ns": 3, "m_tau_fall_ns": 3, "m_read_ns": 1e4,
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on this machine")

    # Debian's Icarus 12 compiles the run but stops at its $fgets into a string
    banner = subprocess.run(["iverilog", "-V"], capture_output=True, text=True, timeout=60).stdout
    version = re.match(r"Icarus Verilog version (\d+)", banner)
    if version is None or int(version.group(1)) < 13:
        found = banner.splitlines()[0] if banner else "no version"
        pytest.fail(f"Icarus Verilog 13 or later is needed, {shutil.which('iverilog')} gives {found}")

    program = str(tmp_path_factory.mktemp("model") / "si_delay_run.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "si_delay_run", "-o", program,
                    *(os.path.join(MODEL, name) for name in ("si_delay.sv", "si_delay_clock.sv", "si_delay_run.sv"))],
                   check=True, timeout=60)
    return program


def run(compiled, folder, text, parameters=IDEAL):
    source = folder / "in.txt"
    result = folder / "out.txt"
    source.write_text(text)
    arguments = [f"+{name}={value}" for name, value in parameters.items()]
    process = subprocess.run(["vvp", "-n", compiled, *arguments, f"+in={source}", f"+out={result}"],
                             capture_output=True, text=True, timeout=60)
    samples = [float(line) for line in result.read_text().split()] if process.returncode == 0 else None
    return process, samples


def test_ideal_cell_returns_inverted_input_one_period_later(compiled, tmp_path):
    process, samples = run(compiled, tmp_path, "3.5\n-7.25\n10\n-10\n0.6\n")
    assert process.returncode == 0, process.stdout
    assert process.stdout == "samples = 5\n"
    assert samples == pytest.approx([0.0, -3.5, 7.25, -10.0, 10.0], abs=1e-9)


def test_pedestal_of_b_and_mirror_gain(compiled, tmp_path):
    # iout(n+1) = -1.02 * (iin(n) - 0.060 uA), so the first period reads 0.0612 uA
    parameters = dict(IDEAL, b_q_ped_na=60, m_gain=0.02)
    process, samples = run(compiled, tmp_path, "5\n-3\n8\n0\n", parameters)
    assert process.returncode == 0, process.stdout
    assert samples == pytest.approx([0.0612, -5.0388, 3.1212, -8.0988], abs=1e-8)


@pytest.mark.parametrize("name", ["a_gm_us", "b_q_quad_per_ua", "m_read_ns"])
def test_missing_plusarg_fails(compiled, tmp_path, name):
    parameters = {key: value for key, value in IDEAL.items() if key != name}
    process, _ = run(compiled, tmp_path, "1\n2\n", parameters)
    assert process.returncode != 0
    assert f"missing +{name}" in process.stdout


def test_garbled_input_fails(compiled, tmp_path):
    process, _ = run(compiled, tmp_path, "2.5\nten\n-1.0\n")
    assert process.returncode != 0
    assert "line 2" in process.stdout
