# ------------------------------------------------------------------------------
# spice.py    ngspice runs for command benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error\b|.*\bfailed!\s*$|.*timestep too small|.*simulation\(s\) aborted|.*transient op failed)",
                   re.IGNORECASE)


# supply and the bias block on its 10 uA reference, for every block deck
BIAS = """
VDD   vdd 0 {vdd}
VREF  vref 0 {vdd}
IREF  vref iref 10u
RREF  vref iref 10meg
XBIAS vdd 0 iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias
"""


class SimulationError(RuntimeError):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def check_log(text):
    bad = [line for line in text.splitlines() if ERROR.match(line)]
    if bad:
        raise SimulationError("ngspice reported: " + " | ".join(bad[:5]))


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def run(name, body, expect=()):
    """Write DIR/name.sp around the signoff header and netlist, run it, return its figures."""
    env = environment()
    deck = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"{name}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")
        handle.write(".option num_threads=1\n")
        handle.write(body.strip() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=env["SIGNOFF_DIR"],
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}")
    check_log(log)
    figures = read_figures(log)
    lost = [key for key in expect if key not in figures]
    if lost:
        raise SimulationError(f"{name}: no value for " + ", ".join(lost))
    return figures


def subcircuit_parameters(netlist_text, cell):
    """Default parameters on a .subckt line (after its continuation lines)."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            text = line
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                text += " " + following[1:]
            return {key: value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text)}
    raise SimulationError(f"no subcircuit {cell} in the netlist")
